#!/usr/bin/env python3
"""THD of the filter on transistors against the model, at tt, into doc/thd.rst.

Writes build/thd/thd.toml from signoff/biquad.toml with the thd bench (benches/thd_tran.sp),
the same deck at half its step, at a tenth of reltol and at a quarter of its frequency, and the
filter's DC transfer (benches/thd_static.sp), runs the five with `signoff sim` on the filter
with four extracted OTAs, runs the model bench of signoff/biquad.toml, and records all six. A run that gives no figure, or a numerical check
that does not hold, is recorded with its reason and makes the tool exit non-zero.

Each run keeps its command, commit, time and exit status in build/thd/PLAN.json beside its
folder, so that --only can run some plans (the model on another tree, say) and --report can
write the record again from every kept run.
"""

import argparse
import dataclasses
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bauxite import configs  # noqa: E402
from records import commit, list_table  # noqa: E402

RUNS = ROOT / "build" / "thd"
CONFIG = RUNS / "thd.toml"
DECK = ROOT / "benches" / "thd_tran.sp"
HALF_DECK = RUNS / "thd_tran_half.sp"
TOL_DECK = RUNS / "thd_tran_tol.sp"
QUARTER_DECK = RUNS / "thd_tran_quarter.sp"
DOC = ROOT / "doc" / "thd.rst"
CORNER = "tt"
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


@dataclasses.dataclass(frozen=True)
class Plan:
    config: str  # relative to the root
    bench: str
    words: str


# longest first, since two run at once
PLANS = {
    "tran_half": Plan(str(CONFIG.relative_to(ROOT)), "thd_half_step", "transistors at half the step"),
    "tran_tol": Plan(str(CONFIG.relative_to(ROOT)), "thd_tight_tol", "transistors at a tenth of reltol"),
    "tran": Plan(str(CONFIG.relative_to(ROOT)), "thd", "transistors, four extracted OTAs"),
    "tran_quarter": Plan(str(CONFIG.relative_to(ROOT)), "thd_quarter", "transistors at a quarter of the frequency"),
    "static": Plan(str(CONFIG.relative_to(ROOT)), "thd_static", "DC transfer on transistors"),
    "model": Plan(str(configs.MAIN.relative_to(ROOT)), "model", "model"),
}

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
        raise RecordError(f"{len(found)} tran lines of the form 'tran STEP STOP' in the thd deck, where one was expected")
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


def command(name):
    plan = PLANS[name]
    return ["signoff", "sim", plan.config, plan.bench, "--corner", CORNER, "--out", str((RUNS / name).relative_to(ROOT)),
            "-j", "1"]


def last_line(text):
    lines = [line.strip() for line in text.split("\n") if line.strip()]
    return lines[-1] if lines else "no output"


def run(name, tree, runs=RUNS):
    """Run one plan and keep its command, commit, time and exit status beside its folder."""
    line = command(name)
    shutil.rmtree(runs / name, ignore_errors=True)
    # an old record must not outlive its folder
    for kept in (runs / f"{name}.json", runs / f"{name}.out"):
        kept.unlink(missing_ok=True)
    print("$", " ".join(line), flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        status, said = done.returncode, done.stdout + "\n" + done.stderr
    except OSError as error:
        status, said = 127, f"{line[0]} can't be run: {error}"
    seconds = time.monotonic() - start
    (runs / f"{name}.out").write_text(" ".join(line) + "\n" + said)
    meta = {"command": " ".join(line), "commit": tree, "seconds": round(seconds, 1), "status": status,
            "said": last_line(said)}
    (runs / f"{name}.json").write_text(json.dumps(meta, indent=1) + "\n")
    print(f"{name}: exit {status} after {seconds:.0f} s: {meta['said']}", flush=True)


@dataclasses.dataclass
class Result:
    name: str
    command: str = ""
    commit: str = ""
    seconds: float = math.nan
    figures: dict = dataclasses.field(default_factory=dict)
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
    result = Result(name, command=" ".join(command(name)))
    meta_path = runs / f"{name}.json"
    if not meta_path.is_file():
        result.reason = f"no record of a run ({meta_path.name} is missing)"
        result.ran = False
        return result
    try:
        meta = json.loads(meta_path.read_text())
        result.command, result.commit, result.seconds = meta["command"], meta["commit"], float(meta["seconds"])
        status, said = int(meta["status"]), str(meta["said"])
    except (ValueError, KeyError, TypeError) as error:
        result.reason = f"{meta_path.name} can't be read: {error}"
        return result
    if status != 0:
        result.reason = f"the run exited with status {status}: {said}"
        return result
    folder = runs / name / "spec" / PLANS[name].bench / CORNER
    try:
        figures = configs.run_figures(folder)
    except Exception as error:  # a garbled or missing log is a failed run, whatever raised it
        result.reason = f"its figures can't be read: {error}"
        return result
    needed = {"model": MODEL_FIGURES, "static": STATIC_FIGURES}.get(name, TRAN_FIGURES)
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        result.reason = f"the run printed no {', '.join(missing)}"
        return result
    result.figures = figures
    return result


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


def document(results, step, tolerance):
    """The text of doc/thd.rst and the list of what is missing or does not hold; tolerance is signoff's reltol."""
    tran, half, tight, model = results["tran"], results["tran_half"], results["tran_tol"], results["model"]
    quarter, static = results["tran_quarter"], results["static"]
    runs = (tran, half, tight, quarter, static, model)
    problems = [f"{PLANS[result.name].words}: {result.reason}" for result in runs if not result.ok]
    rows = checks(tran, half, tight)
    problems += [f"{name}: does not hold ({value})" for name, value, _, holds in rows
                 if not holds and value != "missing"]
    out = [TITLE, "=" * len(TITLE), "",
           ".. Generated by tools/thd.py (make thd); do not edit by hand.", "",
           "We compare the filter's total harmonic distortion at IY/IX = 1 for a 10 kHz sine of 0.2 V amplitude",
           "about VREF (0.4 Vpp differential) at tt, from two sources. The first is a transient of the filter on",
           "transistors, with four OTAs extracted from their layout and the bias block on its schematic",
           "(benches/thd_tran.sp, with the 1 kOhm source, IX = IY = 10 uA and 1 pF load of the ac bench); it takes",
           "the THD of v(vout) with bauxite.spectrum.thd over its last four whole periods, harmonics 2 to 10. The",
           "second is the model's solution in the time domain, over whole periods after settling (the model bench",
           "of signoff/biquad.toml). The specification's stretch row asks -50 dBc or better, from the model. The",
           "transient is too long for CI, so only `make thd` runs it.", ""]
    harmonics = sorted({int(HARMONIC.match(name)[1]) for result in (tran, model) if result.ok
                        for name in result.figures if HARMONIC.match(name)})
    rows_thd = [["THD (dBc)", cell(tran, "thd_dbc"), cell(model, "thd_dbc")]]
    rows_thd += [[f"HD{k} (dBc)", cell(tran, f"hd{k}_dbc"), cell(model, f"hd{k}_dbc")] for k in harmonics]
    rows_thd.append(["Fundamental at VOUT (mV)", cell(tran, "fund_mv"), cell(model, "fund_mv")])
    out += list_table("THD at tt, IY/IX = 1, 10 kHz, 0.2 V amplitude",
                 ["Figure", "Transistors (extracted OTAs)", "Model"], rows_thd)
    points = round(1 / (F0 * step))
    out += [f"ngspice takes the deck's step, {step * 1e9:g} ns, as its largest and keeps to it on this slow sine:",
            f"{points:,} points a period of the fundamental and {points // 10:,} of the tenth harmonic, under the",
            f"options of signoff/biquad.toml (reltol = {tolerance:g}, Gear, KLU). We check the numerical floor four",
            "ways. The same deck at half the step must give the same THD, which shows that the step sets no",
            f"floor. The step leaves Newton's tolerance as it was, so the same deck at reltol = {tolerance / TIGHTEN:g}",
            "must give the same THD too. The THD of v(vin), which the source drives through 1 kOhm into the",
            "filter's input, shows the floor of the record's sampling and of the spectrum, and must lie well",
            "under that of v(vout). The THD over each half of the window must agree if the output has settled.",
            ""]
    out += list_table("Numerical checks of the transient", ["Check", "Figure", "Held to", "Result"],
                 [[name, value, held, "holds" if holds else "fails"] for name, value, held, holds in rows])
    out += ["The model's THD comes from DC curves of one OTA in the loop with linear capacitances, so it can",
            "follow only the part of the transistors' THD that does not depend on frequency. Two more runs of",
            "the transistors part the two: the filter's DC transfer (benches/thd_static.sp), through which",
            "the same sine gives the THD of a filter without capacitance, and the thd deck at a quarter of",
            f"the frequency, {F0 / QUARTER / 1e3:g} kHz, with its step and length scaled alike.", ""]
    parts = [["DC transfer, transistors", cell(static, "static_thd_dbc"), cell(static, "static_hd2_dbc"),
              cell(static, "static_hd3_dbc")],
             [f"Model, {F0 / 1e3:g} kHz", cell(model, "thd_dbc"), cell(model, "hd2_dbc"), cell(model, "hd3_dbc")],
             [f"Transistors, {F0 / QUARTER / 1e3:g} kHz", cell(quarter, "thd_dbc"), cell(quarter, "hd2_dbc"),
              cell(quarter, "hd3_dbc")],
             [f"Transistors, {F0 / 1e3:g} kHz", cell(tran, "thd_dbc"), cell(tran, "hd2_dbc"), cell(tran, "hd3_dbc")]]
    out += list_table("THD at tt, IY/IX = 1, 0.2 V amplitude, by source and frequency",
                 ["Source", "THD (dBc)", "HD2 (dBc)", "HD3 (dBc)"], parts)
    run_rows = []
    for result in runs:
        run_rows.append([PLANS[result.name].words, f"``{result.command}``", result.commit or "-", minutes(result.seconds),
                         result.state])
    out += list_table("Runs", ["Run", "Command", "Commit", "Run time", "Result"], run_rows)
    if problems:
        out += ["This record is incomplete:", ""] + [f"- {problem}." for problem in problems] + [""]
    return "\n".join(out).rstrip("\n") + "\n", problems


def write_inputs():
    RUNS.mkdir(parents=True, exist_ok=True)
    CONFIG.write_text("# Generated by tools/thd.py from signoff/biquad.toml for `make thd`; CI does not run it.\n"
                      + configs.derived(extra=BENCHES))
    HALF_DECK.write_text(half_step_deck(DECK.read_text()))
    QUARTER_DECK.write_text(quarter_deck(DECK.read_text()))
    TOL_DECK.write_text(tight_tol_deck(DECK.read_text(), signoff_reltol() / TIGHTEN))


def plan_names(text):
    """The plans that --only names, in the order of PLANS."""
    names = [name.strip() for name in text.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLANS]
    if unknown or not names:
        raise argparse.ArgumentTypeError(f"plans are {', '.join(PLANS)}; not {', '.join(unknown) or 'none'}")
    return [name for name in PLANS if name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="runs at once, each on one core")
    parser.add_argument("--only", type=plan_names, default=list(PLANS), metavar="PLAN,...",
                        help=f"run only these plans ({', '.join(PLANS)}); the record reads the others' kept runs")
    parser.add_argument("--report", action="store_true", help="only rewrite the record from the kept runs")
    args = parser.parse_args(argv)
    if not args.report:
        write_inputs()
        tree = commit()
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
