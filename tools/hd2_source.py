#!/usr/bin/env python3
"""Source of the filter's dynamic second harmonic, from runs of one OTA (make hd2-source).

One OTA with the bias block and OUT held at VREF, as the model bench has it, at IY/IX = 1:

- gm: Gm's delay (-phase / w at 10 kHz) at DC inputs across +-0.3 V, driven on INP and on INN.
  Its odd part in vd, the skew, makes a current even in vd and in quadrature with the static
  second harmonic; with the same sign on both drives it adds between X1 and X4 of the filter.
- tran: a sine of 0.2 V amplitude on INP or on INN (vd = +0.2 sin wt either way) at 2.5 or
  10 kHz; the output current's second harmonic, the static one of the DC curve taken in the
  same deck, and their difference (the dynamic part) with its phase against the static one.

Each plan runs as a command bench under `signoff sim` on a configuration derived from
signoff/biquad.toml: the extracted OTA, the schematic OTA (ip/ota.sp with ip/ota_core.sp), or
copies of those two files with one part changed to test a suspect (the NMOS mirror of the i4
branch made fast, the VB servo slowed, A and B loaded) or a cure (a capacitor on G3 that
equalises the two output paths' delays, the NMOS mirror at half its area). The gm, power, op
and offset benches of signoff/biquad.toml run on the cures for what else they move. The runs
and their figures go into build/hd2_source/result.json with command, corner, commit and run
time. A plan that gives no figure, or lacks one, fails the tool.

    python3 tools/hd2_source.py                      every plan at tt
    python3 tools/hd2_source.py --only ext_gm,sch_gm some plans
    python3 tools/hd2_source.py --corner slow_cold --only ext_gm,ext_tran_inp_10k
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
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from bauxite import configs, measure, ngspice, spectrum, spicedata  # noqa: E402
import model_bench  # noqa: E402

RUNS = ROOT / "build" / "hd2_source"
RESULT = RUNS / "result.json"
VREF = 1.2
AMPLITUDE = 0.2  # V of vd
SKEW_INPUTS = (-0.3, -0.2, -0.1, -0.05, 0.0, 0.05, 0.1, 0.2, 0.3)  # DC vd, V
SKEW_FREQUENCY = 10e3  # Hz
DC_STEP = 1e-3  # V, the static curve of the transient deck
PERIODS = 3  # of the transient; the last two are read
READ_PERIODS = 2
POINTS = 1024  # per period, on the DFT's grid
HARMONICS = 5


class SourceError(Exception):
    """A run or a table that gives no trustworthy figure."""


# Measurement

def phasors(t, v, f0, periods, harmonics=HARMONICS, points_per_period=POINTS):
    """Complex amplitudes of harmonics 1..harmonics over the last whole periods, each turned by
    the fundamental's phase k times, so that a time shift leaves them as they are.

    Harmonic k of a + b cos(k w t + p) reads b e^{jp}, against a fundamental in cos(w t).
    """
    try:
        found, _ = spectrum.phasors(t, v, f0, periods, harmonics, points_per_period)
    except measure.MeasureError as error:
        raise SourceError(str(error)) from None
    # the window starts at `start`; take phases from t = 0 of the fundamental's cosine
    turn = np.exp(-1j * np.angle(found[0]))
    return tuple(complex(found[k - 1] * turn**k) for k in range(1, harmonics + 1))


@dataclasses.dataclass(frozen=True)
class Second:
    """The second harmonic against the fundamental, as complex ratios."""

    total: complex  # of the transient
    static: complex  # of the DC curve through the same sine
    fundamental: float  # A, of the transient

    @property
    def dynamic(self):
        return self.total - self.static

    @staticmethod
    def dbc(ratio):
        return 20 * math.log10(max(abs(ratio), 1e-15))

    @property
    def dynamic_deg(self):
        """Phase of the dynamic part against the static part, -180 to 180 deg."""
        if self.static == 0 or self.dynamic == 0:
            raise SourceError("no static or no dynamic second harmonic to compare phases")
        return math.degrees(np.angle(self.dynamic / self.static))


def static_curve(vd, iout, amplitude, points=POINTS):
    """Harmonics 1 and 2 (complex, as phasors) of iout(amplitude cos wt), iout(vd) linearly interpolated."""
    vd, iout = measure.vectors(vd, iout, length=3)
    order = np.argsort(vd)
    vd, iout = vd[order], iout[order]
    if np.any(np.diff(vd) <= 0):
        raise SourceError("the DC curve repeats an input")
    if vd[0] > -amplitude * (1 - 1e-9) or vd[-1] < amplitude * (1 - 1e-9):
        raise SourceError(f"the DC curve {vd[0]:.4g} to {vd[-1]:.4g} V does not cover +-{amplitude:g} V")
    angle = 2 * math.pi * np.arange(points) / points
    samples = np.interp(amplitude * np.cos(angle), vd, iout)
    bins = np.fft.rfft(samples) * 2 / points
    return complex(bins[1]), complex(bins[2])


def second(t, iout, f0, periods, vd, curve, amplitude=AMPLITUDE):
    """The transient's second harmonic and the DC curve's, for a drive vd = amplitude sin(w t)."""
    total = phasors(t, iout, f0, periods)
    h1, h2 = static_curve(vd, curve, amplitude)
    # The DC curve is taken through amplitude cos; the sine is the same wave a quarter period later,
    # which turns harmonic 2 by twice as much as harmonic 1. Both ratios are against their fundamental.
    if h1 == 0:
        raise SourceError("the DC curve has no slope")
    static = (h2 / (h1 / abs(h1)) ** 2) / abs(h1)
    return Second(total[1] / total[0], static, abs(total[0]))


def skew_figures(vd, gm, f):
    """Delay at vd = 0, its odd slope and the one-OTA dynamic HD2 that the skew predicts at AMPLITUDE and 10 kHz.

    gm: complex Gm at each vd, one frequency f. The prediction takes -g s(vd) dvd/dt through a
    sine of AMPLITUDE, with the delay interpolated between the inputs.
    """
    vd, gm = np.asarray(vd, dtype=float), np.asarray(gm, dtype=complex)
    if len(vd) != len(gm) or len(vd) < 3 or not np.all(np.isfinite(vd)) or not np.all(np.isfinite(gm)):
        raise SourceError("the delays need one finite Gm at each of three or more inputs")
    if np.any(np.diff(vd) <= 0) or not np.any(vd == 0):
        raise SourceError("the inputs must increase and hold vd = 0")
    if not (f > 0) or np.any(gm == 0):
        raise SourceError("the frequency must be positive and Gm nonzero")
    delay = -np.angle(gm) / (2 * math.pi * f)
    zero = int(np.flatnonzero(vd == 0)[0])
    pairs = [(x, np.interp(x, vd, delay) - np.interp(-x, vd, delay)) for x in vd if 0 < x <= AMPLITUDE + 1e-12]
    if not pairs:
        raise SourceError(f"no input within +-{AMPLITUDE:g} V other than 0")
    near = min(pairs)
    angle = 2 * math.pi * np.arange(POINTS) / POINTS
    x = AMPLITUDE * np.sin(angle)
    if x.min() < vd[0] or x.max() > vd[-1]:
        raise SourceError(f"the inputs do not cover +-{AMPLITUDE:g} V")
    # -g s(vd) dvd/dt against g A w: the harmonic of s(vd) cos over w = 1
    term = -(np.interp(x, vd, delay) - delay[zero]) * AMPLITUDE * np.cos(angle)
    bins = np.fft.rfft(term) * 2 / POINTS
    per_radian = abs(bins[2]) / AMPLITUDE  # times w gives HD2
    w = 2 * math.pi * 10e3
    return {"delay_ns": delay[zero] * 1e9, "skew_ns_per_v": near[1] / (2 * near[0]) * 1e9,
            "hd2_pred_dbc": 20 * math.log10(max(per_radian * w, 1e-15)), "gm_us": abs(gm[zero]) * 1e6}


# Decks, run as a command bench under signoff sim

def circuit(header, cells):
    """One OTA with the bias block and idle bias copies; INP on VSIG, INN on VNEG, OUT held at VREF by VHOLD."""
    return model_bench.ota_circuit(header, cells)


CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option sparse", "save i(vhold)"]


def gm_deck(header, cells):
    """Gm from 1 kHz to 1 MHz at each DC input, on each drive."""
    lines = ["* hd2 source: Gm at DC inputs across +-0.3 V, on INP and on INN", *circuit(header, cells),
             ".control", *CONTROL]
    lines += model_bench.drive_sweeps(SKEW_INPUTS, "dec 10 1k 1meg", gm_name)
    return "\n".join([*lines, ".endc", ".end", ""])


def gm_name(drive, vd):
    return f"gm_{drive}_{'m' if vd < 0 else 'p'}{abs(vd) * 1e3:.0f}mv.txt"


def tran_deck(header, cells, drive, frequency, step, periods=PERIODS):
    """The DC curve of one drive, then a sine of vd = AMPLITUDE sin(w t) on it.

    The DC sweep comes first: started from the transient's end it fell onto the OTA's
    second DC solution, where no current flows.
    """
    source, sign = ("vsig", 1) if drive == "inp" else ("vneg", -1)
    lines = [f"* hd2 source: one OTA, OUT held, {AMPLITUDE:g} V sine on {drive.upper()} at {frequency:g} Hz",
             *circuit(header, cells), ".control", *CONTROL,
             f"dc {source} {VREF - 0.3:.6g} {VREF + 0.3:.6g} {DC_STEP:g}", ngspice.mark("dc"), "wrdata dc.txt i(vhold)",
             f"alter @{source}[sin] = [ {VREF:g} {sign * AMPLITUDE:g} {frequency:g} ]",
             f"tran {step:g} {periods / frequency:g}", ngspice.mark("tran"), "wrdata tran.txt i(vhold)",
             ".endc", ".end", ""]
    return "\n".join(lines)


def read(path, column="i(vhold)", kind="real"):
    try:
        table = spicedata.read_table(path)
        return table.scale, (table.real(column) if kind == "real" else table.complex(column))
    except spicedata.SpiceDataError as error:
        raise SourceError(str(error)) from None


def gm_figures(folder):
    """{figure: value} of the gm deck's tables."""
    found = {}
    for drive, sign in (("inp", 1), ("inn", -1)):
        gm = []
        for vd in SKEW_INPUTS:
            f, current = read(folder / gm_name(drive, vd), kind="complex")
            at = int(np.argmin(np.abs(f - SKEW_FREQUENCY)))
            if abs(f[at] / SKEW_FREQUENCY - 1) > 1e-6:
                raise SourceError(f"{gm_name(drive, vd)} has no point at {SKEW_FREQUENCY:g} Hz")
            gm.append(sign * current[at])
        found |= {f"{drive}_{name}": value for name, value in skew_figures(SKEW_INPUTS, gm, SKEW_FREQUENCY).items()}
    return found


def tran_figures(folder, drive, frequency):
    """{figure: value} of the tran deck's tables."""
    v, curve = read(folder / "dc.txt")
    vd = v - VREF if drive == "inp" else VREF - v
    order = np.argsort(vd)
    vd, curve = vd[order], curve[order]
    inside = np.abs(vd) <= AMPLITUDE * 1.25
    if np.any(np.diff(curve[inside]) <= 0):
        raise SourceError("the DC curve does not rise with vd; the OTA may sit on its second DC solution")
    t, iout = read(folder / "tran.txt")
    found = second(t, iout, frequency, READ_PERIODS, vd, curve)
    return {"fund_ua": found.fundamental * 1e6, "hd2_dbc": found.dbc(found.total), "hd2_static_dbc": found.dbc(found.static),
            "hd2_dynamic_dbc": found.dbc(found.dynamic), "hd2_dynamic_deg": found.dynamic_deg,
            # against the output's fundamental: the static parts of INP and INN lie 180 deg apart
            "hd2_static_fund_deg": math.degrees(np.angle(found.static)),
            "hd2_dynamic_fund_deg": math.degrees(np.angle(found.dynamic))}


def bench(argv):
    parser = argparse.ArgumentParser(description="one run of make hd2-source, under signoff sim")
    parser.add_argument("kind", choices=("gm", "tran"))
    parser.add_argument("--drive", choices=("inp", "inn"))
    parser.add_argument("--frequency", type=float)
    parser.add_argument("--step", type=float)
    args = parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    if args.kind == "gm":
        deck, marks = gm_deck(header, cells), [Path(gm_name(d, vd)).stem for d in ("inp", "inn") for vd in SKEW_INPUTS]
    else:
        if None in (args.drive, args.frequency, args.step):
            raise SourceError("a tran run needs --drive, --frequency and --step")
        deck, marks = tran_deck(header, cells, args.drive, args.frequency, args.step), ["dc", "tran"]
    path = folder / f"hd2_{args.kind}.sp"
    path.write_text(deck)
    ngspice.sections(ngspice.run(path, path.with_suffix(".log")), marks)
    found = gm_figures(folder) if args.kind == "gm" else tran_figures(folder, args.drive, args.frequency)
    for name, value in found.items():
        if not math.isfinite(value):
            raise SourceError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


# Plans, run by signoff sim on configurations derived from signoff/biquad.toml

@dataclasses.dataclass(frozen=True)
class Variant:
    words: str
    edits: tuple = ()  # (pattern, replacement) on lines of ip/ota.sp or ip/ota_core.sp, each must match
    added: tuple = ()  # lines before .ends ota


# A variant other than "extracted" runs on copies of ip/ota.sp and ip/ota_core.sp in its own folder, with ip/bias.sp.
MN56 = r"^(XMN[56] \S+ \S+ \S+ \S+ sg13_hv_nmos) w=307u l=3.07u ng=20 as=104.38p ad=104.38p ps=614.7u pd=614.7u"
G3_CAP = "XCX3 G3 VDD cap_cmim w=36.4u l=36.4u"
VARIANTS = {
    "extracted": Variant("the extracted OTA"),
    "schematic": Variant("the schematic OTA, ip/ota.sp with ip/ota_core.sp"),
    "fast_nmos_mirror": Variant("ip/ota.sp with the i4 branch's NMOS mirror MN5, MN6 made fast (W/L 100u/1u)",
                                ((MN56, r"\1 w=100u l=1u ng=4 as=34p ad=34p ps=200.7u pd=200.7u"),)),
    "slow_servo": Variant("ip/ota_core.sp with the VB servo's Miller capacitor XCC doubled",
                          ((r"^XCC GV VB cap_cmim w=30.4u l=30.4u", "XCC GV VB cap_cmim w=43u l=43u"),)),
    "cap_ab": Variant("ip/ota.sp with 0.3 pF of cap_cmim more on A and on B",
                      added=("XCXA A VSS cap_cmim w=14u l=14u", "XCXB B VSS cap_cmim w=14u l=14u")),
    # The skew goes as the difference of the two output paths' delays, so a capacitor on G3 that
    # slows the i3 path by as much as the NMOS mirror slows i4 cancels it; XCS then takes back
    # the mean delay that it adds.
    "g3_cap": Variant("ip/ota.sp with 2 pF of cap_cmim from G3 to VDD", added=(G3_CAP,)),
    "g3_cap_xcs": Variant("ip/ota.sp with 2 pF of cap_cmim from G3 to VDD and XCS from 0.97 to 1.39 pF",
                          ((r"^XCS CSA CSB cap_cmim w=25.4u l=25.4u", "XCS CSA CSB cap_cmim w=30.4u l=30.4u"),),
                          added=(G3_CAP,)),
    # Half the NMOS mirror's delay taken out and as much put into the i3 path leaves the mean
    # delay, and so XCS, as they are.
    "half_nmos_g3_1p": Variant("ip/ota.sp with MN5 and MN6 at half their gate area and 1 pF of cap_cmim from G3 to VDD",
                               ((MN56, r"\1 w=307u l=1.535u ng=20 as=104.38p ad=104.38p ps=614.7u pd=614.7u"),),
                               added=("XCX3 G3 VDD cap_cmim w=25.7u l=25.7u",)),
    "half_nmos_mirror": Variant("ip/ota.sp with MN5 and MN6 at half their gate area (L 3.07 to 1.535 um)",
                                ((MN56, r"\1 w=307u l=1.535u ng=20 as=104.38p ad=104.38p ps=614.7u pd=614.7u"),)),
}

BENCHES = {  # bench: (command arguments, required figures)
    "hd2_gm": ("gm", tuple(f"{d}_{n}" for d in ("inp", "inn") for n in ("delay_ns", "skew_ns_per_v", "hd2_pred_dbc", "gm_us"))),
}
TRAN_FIGURES = ("fund_ua", "hd2_dbc", "hd2_static_dbc", "hd2_dynamic_dbc", "hd2_dynamic_deg")
for _drive in ("inp", "inn"):
    for _label, _f, _step in (("10k", 10e3, 10e-9), ("2k5", 2.5e3, 40e-9), ("10k_half_step", 10e3, 5e-9)):
        BENCHES[f"hd2_tran_{_drive}_{_label}"] = (f"tran --drive {_drive} --frequency {_f:g} --step {_step:g}", TRAN_FIGURES)
PROJECT_BENCHES = {  # of signoff/biquad.toml, for what a cure moves
    "gm": ("gm_r1_f20k_deg", "gm_r1_f200k_deg", "gm_r1_f20k_us"),
    "ac": ("fc_tracking_err_pct", "q_err_pct"),
    "power": ("power_mw",),
    "op": ("sat_margin_mv",),
    "offset": ("vos_mv_mean", "vos_mv_sigma"),  # of OFFSET_SAMPLES mismatch samples
}
OFFSET_SAMPLES = 30  # as the specification's offset row

# plan: (variant, bench); the default set runs at tt
PLANS = {f"{variant}_{b}": (variant, b) for variant, benches in (
    ("extracted", ("hd2_gm", "hd2_tran_inp_10k", "hd2_tran_inn_10k", "hd2_tran_inp_2k5", "hd2_tran_inn_2k5",
                   "hd2_tran_inn_10k_half_step")),
    ("schematic", ("hd2_gm", "hd2_tran_inp_10k", "hd2_tran_inn_10k", "gm", "ac", "power", "op", "offset")),
    ("fast_nmos_mirror", ("hd2_gm", "hd2_tran_inp_10k", "hd2_tran_inn_10k")),
    ("slow_servo", ("hd2_gm",)),
    ("cap_ab", ("hd2_gm",)),
    ("half_nmos_mirror", ("hd2_gm", "hd2_tran_inn_10k", "gm", "power", "op", "offset")),
    ("g3_cap", ("hd2_gm", "gm")),
    ("g3_cap_xcs", ("hd2_gm", "hd2_tran_inp_10k", "hd2_tran_inn_10k", "gm", "ac", "power", "op")),
    ("half_nmos_g3_1p", ("hd2_gm", "hd2_tran_inp_10k", "hd2_tran_inn_10k", "gm", "ac", "power", "op", "offset")),
) for b in benches}


def variant_netlists(variant, texts):
    """{file: text} of ip/ota.sp and ip/ota_core.sp with a variant's edits; an edit that matches no line of either fails.

    Added lines go before '.ends ota', on nets of the cell ota.
    """
    texts = dict(texts)
    for pattern, replacement in variant.edits:
        total = 0
        for name, text in texts.items():
            texts[name], count = re.subn(pattern, replacement, text, flags=re.M)
            total += count
        if total == 0:
            raise SourceError(f"no line of {' or '.join(f'ip/{name}' for name in texts)} matches {pattern}")
    if variant.added:
        end = re.compile(r"^\.ends[ \t]+ota[ \t]*$", re.M | re.I)
        holders = [name for name, text in texts.items() if end.search(text)]
        if len(holders) != 1 or len(end.findall(texts[holders[0]])) != 1:
            raise SourceError("the OTA's files have no single '.ends ota'")
        texts[holders[0]] = end.sub(lambda _: "\n".join(variant.added) + "\n.ends ota", texts[holders[0]])
    return texts


def bench_toml():
    out = ["# Benches of make hd2-source (tools/hd2_source.py)"]
    for name, (arguments, _) in BENCHES.items():
        out += ["[[bench]]", f'name = "{name}"', f'command = "python3 tools/hd2_source.py --bench {arguments}"',
                'cell = ["ota", "bias"]', "minutes = 60", ""]
    return "\n".join(out)


def write_config(name):
    """The configuration of one variant, generated under RUNS; returns its path relative to the root."""
    variant = VARIANTS[name]
    RUNS.mkdir(parents=True, exist_ok=True)
    head = f"# Generated by tools/hd2_source.py from signoff/biquad.toml: {variant.words}. Not a sign-off configuration.\n"
    if name == "extracted":
        text = configs.derived(extra=bench_toml())
    else:
        folder = RUNS / "netlists" / name
        folder.mkdir(parents=True, exist_ok=True)
        sources = {file: (ROOT / "ip" / file).read_text() for file in configs.OTA_FILES}
        for file, netlist in variant_netlists(variant, sources).items():
            (folder / file).write_text(f"* Generated by tools/hd2_source.py from ip/{file}: {variant.words}\n" + netlist)
        shutil.copyfile(ROOT / "ip" / "bias.sp", folder / "bias.sp")
        text = configs.derived(schematic=str((folder / "{cell}.sp").relative_to(ROOT)), drop=("fault", "cell"),
                               extra=bench_toml() + "\n" + configs.ota_cell(folder))
    path = RUNS / f"{name}.toml"
    path.write_text(head + text)
    return str(path.relative_to(ROOT))


def required(bench_name):
    return BENCHES[bench_name][1] if bench_name in BENCHES else PROJECT_BENCHES[bench_name]


def run_plan(plan, corner, tree):
    """Run one plan and return its record; a run without every figure is recorded with its reason."""
    variant, bench_name = PLANS[plan]
    config = write_config(variant)
    out = RUNS / corner / plan
    shutil.rmtree(out, ignore_errors=True)
    line = ["signoff", "sim", config, bench_name, "--corner", corner, "--out", str(out.relative_to(ROOT)), "-j", "1"]
    print("$", " ".join(line), flush=True)
    start = time.monotonic()
    try:
        done = subprocess.run(line, cwd=ROOT, capture_output=True, text=True)
        status, said = done.returncode, (done.stdout + "\n" + done.stderr).strip()
    except OSError as error:
        status, said = 127, f"{line[0]} can't be run: {error}"
    seconds = time.monotonic() - start
    record = {"plan": plan, "variant": variant, "words": VARIANTS[variant].words, "bench": bench_name, "corner": corner,
              "command": " ".join(line), "commit": tree, "seconds": round(seconds, 1), "status": status,
              "figures": {}, "reason": ""}
    try:
        if bench_name == "offset":
            values = configs.column(configs.sample_figures(out, bench_name, corner, OFFSET_SAMPLES), "vos_mv")
            mean, sigma = configs.statistics(values)
            record["figures"] = {"vos_mv_mean": mean, "vos_mv_sigma": sigma}
        else:
            record["figures"] = configs.run_figures(out / "spec" / bench_name / corner)
    except configs.ConfigError as error:
        record["reason"] = str(error)
    missing = [name for name in required(bench_name) if name not in record["figures"]]
    if missing and not record["reason"]:
        record["reason"] = f"no {', '.join(missing)}; signoff said: {said.splitlines()[-1] if said else 'nothing'}"
    print(f"{corner}/{plan}: {seconds:.0f} s, " + (record["reason"] or "every figure"), flush=True)
    return record


def check(record):
    """The reason a record fails, or ''."""
    if record.get("reason"):
        return record["reason"]
    missing = [name for name in required(record["bench"]) if name not in record.get("figures", {})]
    return f"no {', '.join(missing)}" if missing else ""


def load_result(path=RESULT):
    if not path.is_file():
        return {"runs": {}}
    try:
        data = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise SourceError(f"{path}: {error}") from None
    if not isinstance(data.get("runs"), dict):
        raise SourceError(f"{path}: no runs")
    return data


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["--bench"]:
        return bench(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--only", help="plans, comma-separated: " + ", ".join(PLANS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    names = list(PLANS) if not args.only else [name.strip() for name in args.only.split(",") if name.strip()]
    unknown = [name for name in names if name not in PLANS]
    if unknown or not names:
        raise SourceError(f"unknown plans: {', '.join(unknown) or 'none'}")
    from records import commit

    tree = commit()
    load_result()  # a garbled record fails before the runs
    lock = threading.Lock()

    def one(name):
        record = run_plan(name, args.corner, tree)
        # read again each time, since another invocation may have added runs meanwhile
        with lock:
            result = load_result()
            result["runs"][f"{record['corner']}/{record['plan']}"] = record
            RESULT.write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
        return record

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        records = list(pool.map(one, names))
    failed = [f"{r['corner']}/{r['plan']}: {check(r)}" for r in records if check(r)]
    for line in failed:
        print("hd2-source:", line, file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SourceError, measure.MeasureError, ngspice.SimulationError, configs.ConfigError) as error:
        sys.exit(f"hd2-source: {error}")
