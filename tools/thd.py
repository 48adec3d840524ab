#!/usr/bin/env python3
"""THD of the filter on transistors against the model, at tt, slow_cold and fast_hot, into doc/thd.rst.

Writes build/thd/thd.toml from signoff/biquad.toml with the thd bench (benches/thd_tran.sp),
the same deck at half its step, at a tenth of reltol and at a quarter of its frequency, and the
filter's DC transfer (benches/thd_static.sp). At each corner it runs the thd deck, the quarter
deck, the DC transfer and the model bench of signoff/biquad.toml (from build/thd/model.toml), with
`signoff sim` on the filter with four extracted OTAs; the half step and tenth of reltol run at tt
alone. From each corner's model_params.json it takes the model's THD at DC, 2.5, 10 and 40 kHz, and
checks the model's settling and step at each. A plan is KIND@CORNER,
such as tran@slow_cold. A run that gives no figure, or a numerical check that does not hold, is
recorded with its reason and makes the tool exit non-zero.

Each run keeps its command, commit, inputs, time and exit status in build/thd/CORNER/KIND.json
beside its folder, so that --only can run some plans (the model on another tree, say) and --report
can write the record again from every kept run whose inputs the tree still holds.
"""

import argparse
import dataclasses
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bauxite import configs, spectrum  # noqa: E402
from model import biquad  # noqa: E402
from records import commit, list_table  # noqa: E402

RUNS = ROOT / "build" / "thd"
CONFIG = RUNS / "thd.toml"
# signoff sim judges every row of a bench at the corner it is given, even a row held to tt alone
# (model_fc_typical), so the model runs from a copy without the project's own rows.
MODEL_CONFIG = RUNS / "model.toml"
DECK = ROOT / "benches" / "thd_tran.sp"
HALF_DECK = RUNS / "thd_tran_half.sp"
TOL_DECK = RUNS / "thd_tran_tol.sp"
QUARTER_DECK = RUNS / "thd_tran_quarter.sp"
STATIC_DECK = ROOT / "benches" / "thd_static.sp"
DOC = ROOT / "doc" / "thd.rst"
SOURCE = ROOT / "build" / "hd2_source" / "result.json"  # make hd2-source
TITLE = "THD of the filter, transistors against the model"
F0 = 10e3  # the deck's sine, Hz

# At 10 ns the transient runs about 25 minutes on one core, at half of it about 50; signoff's
# default time-out is 30 minutes.
BENCHES = '''# Benches of `make thd`: the thd deck, the same deck at half its step and at a tenth of
# reltol as checks, at a quarter of its frequency, and the filter's DC transfer.
[[bench]]
name = "thd"
deck = "benches/thd_tran.sp"
post = "python3 benches/thd_post.py"
minutes = 120

[[bench]]
name = "thd_half_step"
deck = "build/thd/thd_tran_half.sp"
post = "python3 benches/thd_post.py"
minutes = 240

[[bench]]
name = "thd_tight_tol"
deck = "build/thd/thd_tran_tol.sp"
post = "python3 benches/thd_post.py"
minutes = 240

[[bench]]
name = "thd_quarter"
deck = "build/thd/thd_tran_quarter.sp"
post = "python3 benches/thd_post.py"
minutes = 120

[[bench]]
name = "thd_static"
deck = "benches/thd_static.sp"
post = "python3 benches/thd_static_post.py"
minutes = 30
'''


CORNERS = ("tt", "slow_cold", "fast_hot")
CHECK_CORNER = "tt"  # the numerical checks' corner


@dataclasses.dataclass(frozen=True)
class Kind:
    config: str  # relative to the root
    bench: str
    words: str
    corners: tuple


TT = (CHECK_CORNER,)
KINDS = {
    "tran_half": Kind(str(CONFIG.relative_to(ROOT)), "thd_half_step", "transistors at half the step", TT),
    "tran_tol": Kind(str(CONFIG.relative_to(ROOT)), "thd_tight_tol", "transistors at a tenth of reltol", TT),
    "tran": Kind(str(CONFIG.relative_to(ROOT)), "thd", "transistors, four extracted OTAs", CORNERS),
    "tran_quarter": Kind(str(CONFIG.relative_to(ROOT)), "thd_quarter", "transistors at a quarter of the frequency",
                         CORNERS),
    "static": Kind(str(CONFIG.relative_to(ROOT)), "thd_static", "DC transfer on transistors", CORNERS),
    "model": Kind(str(MODEL_CONFIG.relative_to(ROOT)), "model", "model", CORNERS),
}


@dataclasses.dataclass(frozen=True)
class Plan:
    kind: str
    corner: str

    @property
    def name(self):
        return f"{self.kind}@{self.corner}"

    @property
    def config(self):
        return KINDS[self.kind].config

    @property
    def bench(self):
        return KINDS[self.kind].bench

    @property
    def words(self):
        return KINDS[self.kind].words


def _order():
    """Every plan, longest first: the half step, then the transients at the slow corner first, then the short runs."""
    first = [Plan("tran_half", CHECK_CORNER)]
    for corner in ("slow_cold", "fast_hot", "tt"):
        first += [Plan("tran", corner), Plan("tran_quarter", corner)]
    first.insert(first.index(Plan("tran", CHECK_CORNER)) + 1, Plan("tran_tol", CHECK_CORNER))
    rest = [Plan(kind, corner) for kind in ("static", "model") for corner in CORNERS]
    plans = first + rest
    assert sorted(p.name for p in plans) == sorted(f"{k}@{c}" for k, kind in KINDS.items() for c in kind.corners)
    return {plan.name: plan for plan in plans}


PLANS = _order()

# figures that each run must print
TRAN_FIGURES = ("thd_dbc", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "fund_mv", "vin_thd_dbc",
                "thd_first_half_dbc", "thd_second_half_dbc")
MODEL_FIGURES = ("thd_dbc", "hd2_dbc", "hd3_dbc", "hd4_dbc", "hd5_dbc", "fund_mv")
STATIC_FIGURES = ("static_thd_dbc", "static_hd2_dbc", "static_hd3_dbc", "static_gain")
QUARTER = 4  # the quarter deck's frequency divider
HARMONIC = re.compile(r"^hd(\d+)_dbc$")

# numerical checks of the transient
STEP_TOLERANCE_DB = 1.0  # THD at half the step against the figure
TOL_TOLERANCE_DB = 1.0  # THD at a tenth of reltol against the figure
TIGHTEN = 10  # signoff's reltol over that of the tolerance check
SETTLE_TOLERANCE_DB = 1.0  # the window's two halves
SOURCE_MARGIN_DB = 20.0  # THD of v(vin) under that of v(vout)

# the model against the transistors
AGREE_DB = 3.0
RATIO = 1.0  # IY/IX of the decks
MODEL_FREQUENCIES = (0.0, F0 / QUARTER, F0, 4 * F0)  # Hz, 0 for DC
PARTS = ("thd", "hd2", "hd3")
BENCH_AGREE_DB = 0.05  # the bench's printed THD against the tool's, from the same parameters
# numerical checks of the model, as biquad.thd takes it: settling, periods and a finer step
SETTLE, MODEL_PERIODS = 2, 2
SETTLE_LONGER = 6
FINER = 8
MODEL_TOLERANCE_DB = 0.2

_FAULT = re.compile(r"\b(missed|error|failed|fails|time-out)\b", re.I)
_RELTOL = re.compile(r"(?:^|\s)reltol\s*=\s*(\S+)", re.I)
_TRAN = re.compile(r"^(\s*tran\s+)(\S+)(\s+\S+\s*)$", re.M | re.I)
_SINE = re.compile(r"\bsin\(\s*(\S+)\s+(\S+)\s+([^\s)]+)\s*\)", re.I)
_F0 = re.compile(r"^(\s*let\s+thd_f0\s*=\s*)(\S+)(\s*)$", re.M | re.I)
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6, "n": 1e-9, "p": 1e-12,
           "f": 1e-15, "a": 1e-18}
# as ngspice reads them: letters after the scale factor are ignored
_NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)


class RecordError(Exception):
    """A deck or a run record that can't be read."""


def spice_number(word):
    match = _NUMBER.match(word)
    if not match:
        raise RecordError(f"not a SPICE number: {word}")
    return float(match[1]) * _SUFFIX.get((match[2] or "").lower(), 1.0)


def tran_step(deck_text):
    """The step of the deck's one tran line, s."""
    found = _TRAN.findall(deck_text)
    if len(found) != 1:
        raise RecordError(f"{len(found)} tran lines of the form 'tran STEP STOP' in the thd deck, "
                          "where one was expected")
    return spice_number(found[0][1])


def half_step_deck(deck_text):
    """The deck with the step of its tran line halved, under a title of its own."""
    step = tran_step(deck_text)
    lines = deck_text.split("\n", 1)
    text = _TRAN.sub(lambda match: f"{match[1]}{step / 2:.6g}{match[3]}", lines[1])
    return ("* thd bench at half the step, generated by tools/thd.py from benches/thd_tran.sp\n" + text)


def reltol(options):
    """reltol of an ngspice options line, such as the [spice] options of a configuration."""
    found = _RELTOL.findall(options)
    if len(found) != 1:
        raise RecordError(f"{len(found)} reltol settings in the options '{options}', where one was expected")
    value = spice_number(found[0])
    if not 0 < value < 1:
        raise RecordError(f"reltol {found[0]} is not between 0 and 1")
    return value


def signoff_reltol():
    """reltol that signoff/biquad.toml gives every bench."""
    return reltol(tomllib.loads(configs.MAIN.read_text()).get("spice", {}).get("options", ""))


def tight_tol_deck(deck_text, tight):
    """The deck with reltol set to tight just before its tran line, under a title of its own.

    The control-language option command overrides the .option line that signoff writes.
    """
    tran_step(deck_text)
    lines = deck_text.split("\n", 1)
    text = _TRAN.sub(lambda match: f"option reltol={tight:.6g}\n{match[0]}", lines[1])
    return ("* thd bench at a tenth of reltol, generated by tools/thd.py from benches/thd_tran.sp\n" + text)


def quarter_deck(deck_text, divider=QUARTER):
    """The deck at the sine's frequency over divider, its step and stop times divider, under a title of its own.

    The step keeps its share of a period, so the numerical floor stays where the checks put it.
    """
    sines, tran, f0 = _SINE.findall(deck_text), _TRAN.findall(deck_text), _F0.findall(deck_text)
    if len(sines) != 1 or len(tran) != 1 or len(f0) != 1:
        raise RecordError(f"{len(sines)} sine sources, {len(tran)} tran lines and {len(f0)} 'let thd_f0' lines in the "
                          "thd deck, where one of each was expected")
    frequency = spice_number(sines[0][2])
    if abs(spice_number(f0[0][1]) - frequency) > 1e-9 * frequency:
        raise RecordError(f"thd_f0 is {f0[0][1]}, not the sine's {sines[0][2]}")
    step, stop = spice_number(tran[0][1]), spice_number(tran[0][2].strip())
    lines = deck_text.split("\n", 1)
    text = _SINE.sub(lambda m: f"sin({m[1]} {m[2]} {frequency / divider:.6g})", lines[1])
    text = _TRAN.sub(lambda m: f"{m[1]}{step * divider:.6g} {stop * divider:.6g}{m[3][len(m[3].rstrip()):]}", text)
    text = _F0.sub(lambda m: f"{m[1]}{frequency / divider:.6g}{m[3]}", text)
    return ("* thd bench at a quarter of the frequency, generated by tools/thd.py from benches/thd_tran.sp\n" + text)


def folder(name, runs=RUNS):
    """A plan's run folder; its record and output sit beside it."""
    plan = PLANS[name]
    return runs / plan.corner / plan.kind


def command(name):
    plan = PLANS[name]
    return ["signoff", "sim", plan.config, plan.bench, "--corner", plan.corner, "--out",
            str(folder(name).relative_to(ROOT)), "-j", "1"]


def deck_of(kind):
    """(path, text) of the deck a transistor plan runs, as the tool writes it from the benches."""
    text = DECK.read_text()
    made = {"tran_half": (HALF_DECK, half_step_deck),
            "tran_tol": (TOL_DECK, lambda deck: tight_tol_deck(deck, signoff_reltol() / TIGHTEN)),
            "tran_quarter": (QUARTER_DECK, quarter_deck)}
    if kind in made:
        path, make = made[kind]
        return path, make(text)
    path = STATIC_DECK if kind == "static" else DECK
    return path, path.read_text()


def inputs(name):
    """{file: sha-256} of what a plan's run read and its figures hang on.

    Each plan reads the circuit (ip/, and layout/ota.py for the extracted OTA) under the options of
    signoff/biquad.toml; a transistor plan its deck and post, the model its code and bench. A kept
    run is read only while these are the same, whatever commit it ran on.
    """
    kind = PLANS[name].kind
    files = sorted(path for path in (ROOT / "ip").iterdir() if path.is_file()) + [ROOT / "layout" / "ota.py"]
    if kind == "model":
        files += sorted((ROOT / "model").glob("*.py")) + [ROOT / "benches" / "model_bench.py"]
    else:
        files += sorted((ROOT / "benches").glob("thd_*post.py"))
    found = {str(path.relative_to(ROOT)): path.read_bytes() for path in files}
    if kind != "model":
        path, text = deck_of(kind)
        found[str(path.relative_to(ROOT))] = text.encode()
    spice = tomllib.loads(configs.MAIN.read_text()).get("spice", {})
    found["signoff/biquad.toml [spice]"] = json.dumps(spice, sort_keys=True).encode()
    return {key: hashlib.sha256(value).hexdigest()[:16] for key, value in found.items()}


def last_line(text, failed=False):
    """The output's last line; of a failed run, its last line that names a miss or an error, where one does."""
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    if failed:
        lines = [line for line in lines if _FAULT.search(line)] or lines
    return lines[-1] if lines else "no output"


def run(name, tree, runs=RUNS):
    """Run one plan and keep its command, commit, inputs, time and exit status beside its folder."""
    line = command(name)
    where = folder(name, runs)
    where.parent.mkdir(parents=True, exist_ok=True)
    shutil.rmtree(where, ignore_errors=True)
    # an old record must not outlive its folder
    for kept in (where.with_suffix(".json"), where.with_suffix(".out")):
        kept.unlink(missing_ok=True)
    read = inputs(name)
    print("$", " ".join(line), flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        status, said = done.returncode, done.stdout + "\n" + done.stderr
    except OSError as error:
        status, said = 127, f"{line[0]} can't be run: {error}"
    seconds = time.monotonic() - start
    where.with_suffix(".out").write_text(" ".join(line) + "\n" + said)
    meta = {"command": " ".join(line), "commit": tree, "inputs": read, "seconds": round(seconds, 1), "status": status,
            "said": last_line(said, status != 0)}
    where.with_suffix(".json").write_text(json.dumps(meta, indent=1) + "\n")
    print(f"{name}: exit {status} after {seconds:.0f} s: {meta['said']}", flush=True)


@dataclasses.dataclass
class Result:
    name: str
    command: str = ""
    commit: str = ""
    seconds: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)
    spectra: dict = dataclasses.field(default_factory=dict)  # the model's {frequency: {figure: dBc}}
    checks: dict = dataclasses.field(default_factory=dict)  # the model's {frequency: (settled, finer step) THD}
    reason: str = ""  # empty when every figure was read
    ran: bool = True  # false when no record of a run was kept

    @property
    def ok(self):
        return not self.reason

    @property
    def state(self):
        return "figures read" if self.ok else "failed" if self.ran else "not run"


def read_result(name, runs=RUNS):
    """What one run gave: its figures, or the reason it gave none."""
    plan = PLANS[name]
    result = Result(name, command=" ".join(command(name)))
    meta_path = folder(name, runs).with_suffix(".json")
    label = f"{plan.corner}/{meta_path.name}"
    if not meta_path.is_file():
        result.reason = f"no record of a run ({label} is missing)"
        result.ran = False
        return result
    try:
        meta = json.loads(meta_path.read_text())
        result.command, result.commit, result.seconds = meta["command"], meta["commit"], float(meta["seconds"])
        status, said, read = int(meta["status"]), str(meta["said"]), meta["inputs"]
        if not isinstance(read, dict):
            raise TypeError("inputs is not a table")
    except (ValueError, KeyError, TypeError) as error:
        result.reason = f"{label} can't be read: {error}"
        return result
    if status != 0:
        result.reason = f"the run exited with status {status}: {said}"
        return result
    now = inputs(name)
    changed = sorted(key for key in set(now) | set(read) if now.get(key) != read.get(key))
    if changed:
        result.reason = f"it read other inputs than the tree holds: {', '.join(changed)}"
        return result
    try:
        figures = configs.run_figures(folder(name, runs) / "spec" / plan.bench / plan.corner)
    except Exception as error:  # a garbled or missing log is a failed run, whatever raised it
        result.reason = f"its figures can't be read: {error}"
        return result
    needed = {"model": MODEL_FIGURES, "static": STATIC_FIGURES}.get(plan.kind, TRAN_FIGURES)
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        result.reason = f"the run printed no {', '.join(missing)}"
        return result
    result.figures = figures
    if plan.kind == "model":
        params = folder(name, runs) / "spec" / plan.bench / plan.corner / "model_params.json"
        try:
            result.spectra, result.checks = model_spectra(params)
        except RecordError as error:
            result.figures = {}
            result.reason = str(error)
    return result


def model_spectra(path, ratio=RATIO):
    """({frequency: {figure: dBc}}, its checks) of the model fitted into path, at MODEL_FREQUENCIES; 0 is DC."""
    try:
        params = biquad.load(path)
    except biquad.ModelError as error:
        raise RecordError(f"the model's parameters can't be read: {error}") from None
    spectra = model_spectra_of(params, ratio)
    return spectra, model_checks(params, spectra, ratio)


def model_spectra_of(params, ratio=RATIO):
    """{frequency: {figure: dBc}} of the model at MODEL_FREQUENCIES; 0 is DC."""
    found = {}
    for frequency in MODEL_FREQUENCIES:
        try:
            if frequency == 0:
                distortion = biquad.static_thd(params, ratio)
            else:
                distortion = biquad.thd(params, ratio, frequency=frequency)
            figures = {"thd": distortion.thd_dbc, **{f"hd{k}": distortion.hd_dbc(k) for k in (2, 3)}}
        except Exception as error:  # a model that can't give a figure at one frequency fails its run
            raise RecordError(f"the model gives no THD at {frequency_words(frequency)}: {error}") from None
        if not all(math.isfinite(value) for value in figures.values()):
            raise RecordError(f"the model's THD at {frequency_words(frequency)} is not finite")
        found[frequency] = figures
    return found


def fine_thd(params, frequency, ratio=RATIO):
    """THD of the model's sine at a step of an eighth of its shortest time constant, a finer one than biquad.thd's.

    biquad.thd steps at a quarter of the shortest lag and C/Gm, rounded to whole 1024ths of a period.
    """
    ota = params.ota(ratio)
    constants = [abs(tau) for tau in (ota.tau_inp, ota.tau_inn) if tau]
    constants += [params.c1(ota) / abs(ota.gm), params.c2(ota) / abs(ota.gm)]
    period = 1 / frequency
    per_period = 1024 * max(1, math.ceil(period / (min(constants) / FINER) / 1024))
    w = 2 * math.pi * frequency
    t, v = biquad.transient(params, ratio, lambda t: biquad.THD_AMPLITUDE * math.sin(w * t),
                            (SETTLE + MODEL_PERIODS) * period, period / per_period,
                            lambda t: biquad.THD_AMPLITUDE * w * math.cos(w * t))
    return spectrum.thd(t, v, frequency, MODEL_PERIODS, points_per_period=per_period).thd_dbc


def model_checks(params, spectra, ratio=RATIO):
    """{frequency: (THD with longer settling, THD at a finer step)} of the model at each frequency but DC."""
    found = {}
    for frequency in MODEL_FREQUENCIES[1:]:
        try:
            settled = biquad.thd(params, ratio, frequency=frequency, settle=SETTLE_LONGER).thd_dbc
            fine = fine_thd(params, frequency, ratio)
        except Exception as error:  # a check that can't run fails
            raise RecordError(f"the model's numerical checks at {frequency_words(frequency)} can't run: "
                              f"{error}") from None
        found[frequency] = (settled, fine)
    return found


def model_check_rows(corner, result):
    """[(corner, frequency, THD, longer settling, finer step, holds)] of one corner's model checks in words.

    Without its figures a check fails.
    """
    rows = []
    for frequency in MODEL_FREQUENCIES[1:]:
        words = frequency_words(frequency)
        if not (result.ok and frequency in result.checks and frequency in result.spectra):
            rows.append((corner, words, "missing", "missing", "missing", False))
            continue
        base = result.spectra[frequency]["thd"]
        changes = [round(value - base, 2) + 0.0 for value in result.checks[frequency]]  # + 0.0: no -0.00
        rows.append((corner, words, f"{base:.2f}", *(f"{change:+.2f}" for change in changes),
                     all(abs(change) <= MODEL_TOLERANCE_DB for change in changes)))
    return rows


def against(tran, other, check, tolerance):
    """(check, value, held to, holds) of the THD of another run of the deck against the figure."""
    if not (tran.ok and other.ok):
        return (check, "missing", f"within {tolerance:g} dB", False)
    change = other.figures["thd_dbc"] - tran.figures["thd_dbc"]
    return (check, f"{other.figures['thd_dbc']:.2f} dBc, {change:+.2f} dB", f"within {tolerance:g} dB",
            abs(change) <= tolerance)


def checks(tran, half, tight):
    """[(check, value, held to, holds)] of the transient's numerical checks; a check without its figures fails."""
    found = [against(tran, half, "THD at half the step", STEP_TOLERANCE_DB),
             against(tran, tight, "THD at a tenth of reltol", TOL_TOLERANCE_DB)]
    if tran.ok:
        figures = tran.figures
        below = figures["thd_dbc"] - figures["vin_thd_dbc"]
        found.append(("THD of v(vin), the source", f"{figures['vin_thd_dbc']:.1f} dBc, {below:.1f} dB under v(vout)",
                      f"{SOURCE_MARGIN_DB:g} dB under v(vout)", below >= SOURCE_MARGIN_DB))
        change = figures["thd_second_half_dbc"] - figures["thd_first_half_dbc"]
        found.append(("THD over the window's halves", f"{figures['thd_first_half_dbc']:.2f} and "
                      f"{figures['thd_second_half_dbc']:.2f} dBc", f"within {SETTLE_TOLERANCE_DB:g} dB",
                      abs(change) <= SETTLE_TOLERANCE_DB))
    else:
        found += [("THD of v(vin), the source", "missing", f"{SOURCE_MARGIN_DB:g} dB under v(vout)", False),
                  ("THD over the window's halves", "missing", f"within {SETTLE_TOLERANCE_DB:g} dB", False)]
    return found


def cell(result, figure, form="{:.1f}"):
    if not result.ok:
        return "missing"
    return form.format(result.figures[figure]) if figure in result.figures else "not printed"


def minutes(seconds):
    return "-" if not math.isfinite(seconds) else f"{seconds / 60:.1f} min"


def frequency_words(frequency):
    return "DC" if frequency == 0 else f"{frequency / 1e3:g} kHz"


def agreement(model, tran):
    """(model minus transistors in words, within AGREE_DB or by how much it misses) of two dBc figures."""
    if model is None or tran is None:
        return "missing", "missing"
    change = model - tran
    miss = abs(change) - AGREE_DB
    return f"{change:+.1f}", "within" if miss <= 0 else f"misses by {miss:.1f} dB"


def transistor_spectra(tran, quarter, static):
    """{frequency: {figure: dBc}} of the transistors at DC, a quarter of F0 and F0, where the run gave figures."""
    found = {}
    if static.ok:
        found[0.0] = {part: static.figures[f"static_{part}_dbc"] for part in PARTS}
    for frequency, result in ((F0 / QUARTER, quarter), (F0, tran)):
        if result.ok:
            found[frequency] = {part: result.figures[f"{part}_dbc"] for part in PARTS}
    return found


def paragraph(text, width=100):
    """Lines of one paragraph and the blank line after it."""
    return textwrap.wrap(text, width, break_on_hyphens=False) + [""]



# One-OTA runs of make hd2-source that the record cites: (corner, variant)
SOURCE_SKEWS = (("tt", "extracted"), ("slow_cold", "extracted"), ("fast_hot", "extracted"), ("tt", "schematic"),
                ("tt", "fast_nmos_mirror"), ("tt", "slow_servo"), ("tt", "cap_ab"))
SOURCE_TRANS = (("tt", "extracted", "10k"), ("tt", "extracted", "2k5"), ("slow_cold", "extracted", "10k"),
                ("fast_hot", "extracted", "10k"), ("tt", "schematic", "10k"), ("tt", "fast_nmos_mirror", "10k"))


def source_runs(path):
    """{corner/plan: record} of make hd2-source's result file; {} and the reason where it can't be read."""
    try:
        runs = json.loads(Path(path).read_text())["runs"]
        if not isinstance(runs, dict):
            raise TypeError("runs is no table")
        return runs, ""
    except (OSError, ValueError, KeyError, TypeError) as error:
        return {}, f"{os.path.relpath(path, ROOT)} (make hd2-source) can't be read: {error}"


def source_figures(runs, key, names):
    """(figures, commit) of one source run, or a reason where it is missing, failed or lacks a figure."""
    record = runs.get(key)
    if not isinstance(record, dict):
        return None, f"make hd2-source has no run {key}"
    figures = record.get("figures") or {}
    if record.get("status") != 0 or any(not isinstance(figures.get(name), (int, float)) for name in names):
        return None, f"the run {key} of make hd2-source gave no {', '.join(names)}"
    return figures, record.get("commit") or "-"


STATIC_EQUAL_DB = 3.0  # static HD2 of the two drives, nearer than this, cancels in the filter


def static_words(runs, corner="tt"):
    """The sentence on how far the static HD2 of INP and INN cancels, from the extracted OTA's tran plans at 10 kHz."""
    found = {}
    for drive in ("inp", "inn"):
        figures, _ = source_figures(runs, f"{corner}/extracted_hd2_tran_{drive}_10k", ("hd2_static_dbc",))
        if figures is None:
            return "the static parts of the two drives are missing at this corner, so how far they cancel is not read."
        found[drive] = figures["hd2_static_dbc"]
    if abs(found["inp"] - found["inn"]) < STATIC_EQUAL_DB:
        return "the static parts cancel in the filter and the dynamic parts add."
    return (f"they cancel in the filter only as far as they are equal, and at {corner} they are not ({found['inp']:.1f} "
            f"dBc on INP against {found['inn']:.1f} dBc on INN), so the filter keeps a static second harmonic beside "
            "the dynamic parts, which add.")


def source_section(runs, problems):
    """The record's lines on the source of the dynamic second harmonic, from make hd2-source's runs."""
    out = paragraph(
        "Beside its static term, the transistors' HD2 has a part that grows in proportion to the frequency and lies "
        "90 deg from the static term, so it comes from a delay or a charge that is even in vd and does not cancel "
        "between X1 (driven on INP) and X4 (driven on INN). `make hd2-source` (tools/hd2_source.py) finds it on one OTA with the bias block at IY/IX = 1 and OUT "
        "held at VREF. Its gm plan reads Gm's delay at 10 kHz at DC inputs across +-0.3 V, and gives the delay's "
        "skew, its slope in vd about zero. Its tran plans drive a 0.2 V sine on INP or on INN and part the output "
        "current's second harmonic into the static one of the DC curve and the dynamic rest.")
    rows = []
    for corner, variant in SOURCE_SKEWS:
        key = f"{corner}/{variant}_hd2_gm"
        figures, found = source_figures(runs, key, ("inp_skew_ns_per_v", "inn_skew_ns_per_v"))
        if figures is None:
            problems.append(found)
            rows.append([f"{variant}_hd2_gm", corner, "missing", "missing", "-"])
            continue
        rows.append([f"{variant}_hd2_gm", corner, f"{figures['inp_skew_ns_per_v']:.1f}",
                     f"{figures['inn_skew_ns_per_v']:.1f}", found])
    out += list_table("Skew of one OTA's delay at IY/IX = 1, 10 kHz (make hd2-source, gm plans)",
                      ["Run", "Corner", "INP (ns/V)", "INN (ns/V)", "Commit"], rows)
    rows = []
    names = ("hd2_static_dbc", "hd2_dynamic_dbc", "hd2_dynamic_fund_deg")
    for corner, variant, frequency in SOURCE_TRANS:
        for drive in ("inp", "inn"):
            key = f"{corner}/{variant}_hd2_tran_{drive}_{frequency}"
            figures, found = source_figures(runs, key, names)
            if figures is None:
                problems.append(found)
                rows.append([key.split("/")[1], corner, "missing", "missing", "missing", "-"])
                continue
            rows.append([key.split("/")[1], corner, f"{figures['hd2_static_dbc']:.1f}",
                         f"{figures['hd2_dynamic_dbc']:.1f}", f"{figures['hd2_dynamic_fund_deg']:.0f}", found])
    out += list_table("Second harmonic of one OTA's output current, 0.2 V sine, OUT held (make hd2-source, tran plans)",
                      ["Run", "Corner", "Static HD2 (dBc)", "Dynamic HD2 (dBc)", "Dynamic against the fundamental (deg)",
                       "Commit"], rows)
    out += paragraph(
        "The runs on the extracted OTA show the source. Its delay moves with vd with one sign on both drives, and "
        "the dynamic parts lie in phase on INP and INN (about -90 deg against the fundamental) while the static "
        f"parts lie 180 deg apart: {static_words(runs)} From 10 kHz to "
        "2.5 kHz the dynamic parts fall by 12 dB, in proportion to the frequency. The mechanism is the output fold. "
        "The i4 branch reaches OUT through the NMOS mirror MN5 and MN6, one mirror more than i3. A mirror's delay "
        "falls as its current rises, and i4 falls as i3 rises, so the OTA's delay moves with vd by the difference "
        "of the two paths' delays. The run fast_nmos_mirror, on a copy of ip/ota.sp whose MN5 and MN6 are made "
        "fast (W/L 100u/1u, the same W/L at a third of the length), takes the skew and the dynamic part away and "
        "leaves a static part of its own (table above). Doubling the VB servo's Miller capacitor (slow_servo) or loading A and B with 0.3 pF each (cap_ab) leaves the skew as on "
        "the schematic OTA, so neither the servo nor the gain-cell diodes are the source. The model carries the "
        "skew of each drive, fitted by the model bench from Gm's phase at five DC inputs at its corner; the "
        "design failure note on the model's THD against the transistors gives the cures that were tried.")
    return out


def document(results, step, tolerance, source=None):
    """The text of doc/thd.rst and the list of what is missing or does not hold; tolerance is signoff's reltol.

    source: {corner/plan: record} of make hd2-source, read from its result file when not given.
    """
    problems = [f"{result.name}, {PLANS[result.name].words}: {result.reason}" for result in results.values()
                if not result.ok]
    for name, result in results.items():
        if PLANS[name].kind == "model" and result.ok:
            absent = [frequency_words(f) for f in MODEL_FREQUENCIES if f not in result.spectra]
            unchecked = [frequency_words(f) for f in MODEL_FREQUENCIES[1:] if f not in result.checks]
            if absent:
                problems.append(f"{name}: no model THD at {', '.join(absent)}")
            elif unchecked:
                problems.append(f"{name}: no numerical check of the model at {', '.join(unchecked)}")
            elif abs(result.spectra[F0]["thd"] - result.figures["thd_dbc"]) > BENCH_AGREE_DB:
                problems.append(f"{name}: the bench printed {result.figures['thd_dbc']:.2f} dBc at "
                                f"{frequency_words(F0)}, its parameters give {result.spectra[F0]['thd']:.2f}")
    at = {corner: {kind: results[f"{kind}@{corner}"] for kind in KINDS if corner in KINDS[kind].corners}
          for corner in CORNERS}
    tt = at[CHECK_CORNER]
    rows = checks(tt["tran"], tt["tran_half"], tt["tran_tol"])
    model_rows = [row for corner in CORNERS for row in model_check_rows(corner, at[corner]["model"])]
    problems += [f"the model at {corner}, {words}: does not hold ({base} dBc, {settled} dB with longer settling, "
                 f"{finer} dB at the finer step)" for corner, words, base, settled, finer, holds in model_rows
                 if not holds and base != "missing"]
    problems += [f"{name}: does not hold ({value})" for name, value, _, holds in rows
                 if not holds and value != "missing"]
    out = [TITLE, "=" * len(TITLE), "", ".. Generated by tools/thd.py (make thd); do not edit by hand.", ""]
    out += paragraph(
        "We compare the filter's total harmonic distortion at IY/IX = 1 for a sine of 0.2 V amplitude about VREF "
        f"(0.4 Vpp differential) at {', '.join(CORNERS[:-1])} and {CORNERS[-1]}, from two sources. The first is a "
        "transient of the filter on transistors, with four OTAs extracted from their layout and the bias block on "
        "its schematic (benches/thd_tran.sp, with the 1 kOhm source, IX = IY = 10 uA and 1 pF load of the ac bench), "
        f"at {F0 / 1e3:g} kHz and at {F0 / QUARTER / 1e3:g} kHz, the latter with its step and length scaled alike; it "
        "takes the THD of v(vout) with bauxite.spectrum.thd over its last four whole periods, harmonics 2 to 10. The "
        "filter's DC transfer on transistors (benches/thd_static.sp) gives the THD that the same sine has through a "
        "filter without capacitance. The second source is the model, fitted by the model bench of "
        "signoff/biquad.toml at each corner: from its model_params.json we take biquad.static_thd at DC and "
        f"biquad.thd at {', '.join(frequency_words(f) for f in MODEL_FREQUENCIES[1:-1])} and "
        f"{frequency_words(MODEL_FREQUENCIES[-1])}, the model's loop solved in time over whole periods after "
        "settling. The specification's stretch row asks -50 dBc or better, from the model. The transients are too "
        "long for CI, so only `make thd` runs them.")
    out += paragraph(f"We aim to hold the model within {AGREE_DB:g} dB of the transistors at each corner. The first "
                     "table gives the two at the deck's frequency, and where the model misses, by how much.")
    compare = []
    for corner in CORNERS:
        tran, model = at[corner]["tran"], at[corner]["model"]
        for part in PARTS:
            mine = tran.figures[f"{part}_dbc"] if tran.ok else None
            theirs = model.spectra.get(F0, {}).get(part) if model.ok else None
            compare.append([corner, part.upper(), "missing" if mine is None else f"{mine:.1f}",
                            "missing" if theirs is None else f"{theirs:.1f}", *agreement(theirs, mine)])
    out += list_table(f"Transistors against the model at {F0 / 1e3:g} kHz, IY/IX = 1, 0.2 V amplitude",
                      ["Corner", "Figure", "Transistors (dBc)", "Model (dBc)", "Model minus transistors (dB)",
                       f"Within {AGREE_DB:g} dB"], compare)
    if source is None:
        source, reason = source_runs(SOURCE)
        if reason:
            problems.append(reason)
    # an unread result file is one problem, not one for each run it lacks
    out += source_section(source, problems if source else [])
    out += paragraph(
        "The model is not static. Each OTA is a fitted Gm(vd) with its excess and the skew of its delay, in the loop "
        "with C1 and C2. At DC the even terms of X1 and X4 cancel as far as their fitted curves are alike; at any "
        "other frequency VOUT lags VIN and leaves a residue of that cancellation, and the skew adds a second harmonic in proportion to the frequency. The "
        "transistors' DC transfer and their transient at a quarter of the frequency show how their THD grows with "
        "the frequency, beside the model's.")
    spread = []
    for corner in CORNERS:
        mine = transistor_spectra(at[corner]["tran"], at[corner]["tran_quarter"], at[corner]["static"])
        model = at[corner]["model"]
        for frequency in MODEL_FREQUENCIES:
            ran = frequency in (0.0, F0 / QUARTER, F0)
            row = [corner, frequency_words(frequency)]
            row += [f"{mine[frequency][part]:.1f}" if frequency in mine else "missing" if ran else "not run"
                    for part in PARTS]
            row += [f"{model.spectra[frequency][part]:.1f}" if model.ok and frequency in model.spectra else "missing"
                    for part in PARTS]
            spread.append(row)
    out += list_table("THD by frequency, IY/IX = 1, 0.2 V amplitude",
                      ["Corner", "Frequency", "Transistors THD (dBc)", "HD2 (dBc)", "HD3 (dBc)", "Model THD (dBc)",
                       "HD2 (dBc)", "HD3 (dBc)"], spread)
    out += paragraph(
        "biquad.thd steps the model at a quarter of its shortest lag or C/Gm, or finer, and takes two whole periods "
        "after two to settle. We check both choices at each corner and frequency: the THD with "
        f"{SETTLE_LONGER} periods to settle, and with a step of 1/{FINER} of the shortest time constant, lag or lead, "
        f"must each lie within {MODEL_TOLERANCE_DB:g} dB of the figure.")
    out += list_table(f"Numerical checks of the model, each held within {MODEL_TOLERANCE_DB:g} dB",
                      ["Corner", "Frequency", "THD (dBc)", f"{SETTLE_LONGER} periods to settle (dB)",
                       f"Step of 1/{FINER} of the shortest time constant (dB)", "Result"],
                      [[*row[:-1], "holds" if row[-1] else "fails"] for row in model_rows])
    points = round(1 / (F0 * step))
    out += paragraph(
        f"ngspice takes the deck's step, {step * 1e9:g} ns, as its largest and keeps to it on this slow sine: "
        f"{points:,} points a period of the fundamental and {points // 10:,} of the tenth harmonic, under the options "
        f"of signoff/biquad.toml (reltol = {tolerance:g}, Gear, KLU). We check the numerical floor four ways at "
        f"{CHECK_CORNER}. The same deck at half the step must give the same THD, which shows that the step sets no "
        "floor. The step leaves Newton's tolerance as it was, so the same deck at "
        f"reltol = {tolerance / TIGHTEN:g} must give the same THD too. The THD of v(vin), which the source drives "
        "through 1 kOhm into the filter's input, shows the floor of the record's sampling and of the spectrum, and "
        "must lie well under that of v(vout). The THD over each half of the window must agree if the output has "
        "settled.")
    out += list_table(f"Numerical checks of the transient at {CHECK_CORNER}, {F0 / 1e3:g} kHz",
                      ["Check", "Figure", "Held to", "Result"],
                      [[name, value, held, "holds" if holds else "fails"] for name, value, held, holds in rows])
    out += paragraph(
        "Each run names the commit of the tree it ran on. The record reads a kept run only while the files its "
        "figures hang on are those of the tree that writes the record: ip/ and layout/ota.py, the options of "
        "signoff/biquad.toml, the deck and post of a transistor run, and model/ and benches/model_bench.py for the "
        "model. The model runs from a copy of signoff/biquad.toml without its own rows, since signoff sim would "
        "judge the row of the model's corner, held at tt alone, at each corner.")
    run_rows = [[PLANS[name].words, PLANS[name].corner, f"``{result.command}``", result.commit or "-",
                 minutes(result.seconds), result.state] for name, result in results.items()]
    out += list_table("Runs", ["Run", "Corner", "Command", "Commit", "Run time", "Result"], run_rows)
    if problems:
        out += ["This record is incomplete:", ""] + [f"- {problem}." for problem in problems] + [""]
    return "\n".join(out).rstrip("\n") + "\n", problems


def write_inputs():
    RUNS.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("# Generated by tools/thd.py from signoff/biquad.toml for `make thd`; CI does not run it.\n"
                      + configs.derived(extra=BENCHES))
    MODEL_CONFIG.write_text("# Generated by tools/thd.py from signoff/biquad.toml for `make thd`, without its own "
                            "rows; CI does not run it.\n" + configs.derived(drop=("fault", "spec")))
    HALF_DECK.write_text(half_step_deck(DECK.read_text()))
    QUARTER_DECK.write_text(quarter_deck(DECK.read_text()))
    TOL_DECK.write_text(tight_tol_deck(DECK.read_text(), signoff_reltol() / TIGHTEN))


def plan_names(text):
    """The plans that --only names, in the order of PLANS: KIND@CORNER for one, KIND for each of its corners."""
    words = [word.strip() for word in text.split(",") if word.strip()]
    unknown = [word for word in words if word not in PLANS and word not in KINDS]
    if unknown or not words:
        raise argparse.ArgumentTypeError(f"plans are {', '.join(KINDS)}, each alone or at a corner as in "
                                         f"tran@slow_cold ({', '.join(PLANS)}); not {', '.join(unknown) or 'none'}")
    return [name for name, plan in PLANS.items() if name in words or plan.kind in words]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4, help="runs at once, each on one core")
    parser.add_argument("--only", type=plan_names, default=list(PLANS), metavar="PLAN,...",
                        help=f"run only these plans (of {', '.join(KINDS)}, alone for every corner or as in "
                             "tran@slow_cold); the record reads the others' kept runs")
    parser.add_argument("--report", action="store_true", help="only rewrite the record from the kept runs")
    args = parser.parse_args(argv)
    if not args.report:
        write_inputs()
        tree = commit(ignore=(os.path.relpath(DOC, ROOT),))
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            list(pool.map(lambda name: run(name, tree), args.only))
    results = {name: read_result(name) for name in PLANS}
    text, problems = document(results, tran_step(DECK.read_text()), signoff_reltol())
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text(text)
    print(f"wrote {os.path.relpath(DOC, ROOT)}")
    if problems:
        sys.exit("thd: " + "; ".join(problems))


if __name__ == "__main__":
    main()
