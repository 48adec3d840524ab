"""Model bench: the Python model fitted to one OTA and the filter's capacitors at a corner, against the filter on transistors."""

import argparse
import dataclasses
import json
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import measure, netlist, ngspice, spicedata  # noqa: E402
from model import biquad, fit  # noqa: E402

VREF = 1.2
IX = 10e-6
RATIOS = (0.1, 0.2, 0.5, 1.0)  # IY/IX
TOP_RATIO = 1.0
BETA_RATIOS = (0.1, 1.0)  # where Gm Rs IX/IY is printed beside the gain cell's law
SPAN = 0.3  # |vd| of the curves, V
# Each DC point of the extracted OTA takes 40 to 60 Newton iterations at slow_cold, so the
# sweeps are as coarse as the fits allow.
DC_STEP = 0.015  # V, 41 points for the curves
OUT_SWING = 0.3  # OUT from VREF - 0.3 to VREF + 0.3 V for go
OUT_STEP = 0.05  # V
DEGREE = 7  # of each Gm(vd) polynomial
LOAD = 1e-12  # on VOUT, as in every filter bench
AC_RUN = "lin 10 20k 200k"  # the filter's capacitors
FC_TOP = 200e3  # Hz, the specification's corner at IY/IX = 1; each ratio's corner is about IY/IX times it
AC_BAND = (1 / 3, 3)  # Gm's excess and the pins' capacitance, against each ratio's corner
AC_PER_DECADE = 20
NOISE_RUN = "dec 20 10 1meg"
SKEW_INPUTS = (-0.2, -0.1, 0.0, 0.1, 0.2)  # DC vd of the delay's skew, V: the swing of X1 and X4 in the THD test
SKEW_RUN = "lin 1 10k 10k"  # Gm's delay, well below its poles
SENSE = 1e6  # V per A of output current, for .noise
RPPD = "w=1u l=154u b=0"  # as Rs
RPPD_TOLERANCE = 0.10
FILTER_FILE = "model_filter_r1.txt"  # at TOP_RATIO
OTA = "ota"
TOP = "biquad"

# (INP, INN, OUT) of each OTA in the loop that the model describes
LOOP = {("vin", "vref", "n1"), ("vref", "n1", "n1"), ("n1", "vref", "vout"), ("vref", "vout", "n1")}
NODES = {"n1": "n1", "vout": "vout"}  # nodes of the loop whose capacitors the model takes
GROUND = {"vss", "0", "gnd"}

IDLE_COPIES = [  # idle bias copies into diodes like the OTA's IXI and IYI loads, as benches/lin.sp
    f"XL{kind}{n} {kind.lower()}i{n} {kind.lower()}i{n} vdd vdd sg13_hv_pmos w=16u l=4u ng=2 as=5.44p ad=5.44p ps=32.7u pd=32.7u"
    for kind in ("IX", "IY") for n in (2, 3, 4)]


class BenchError(Exception):
    """A circuit that the model can't describe, or a check that failed."""


def ratio_current(ratio):
    return f"{ratio * IX:.6g}"


def ac_run(ratio):
    """The OTA's AC sweep at IY/IX = ratio, about its corner."""
    low, high = (ratio * FC_TOP * k for k in AC_BAND)
    return f"dec {AC_PER_DECADE} {low:.6g} {high:.6g}"


def filter_file(ratio):
    return f"model_filter_{fit.tag(ratio)}.txt"


def ota_circuit(header, cells, hold_noise=False):
    """One OTA with the bias block; INP on VSIG, INN on VNEG, OUT held at VREF by VHOLD."""
    lines = [
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"{fit.INP.upper()} inp 0 dc {VREF} ac 0",
        f"{fit.INN.upper()} inn 0 dc {VREF} ac 0",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {IX:g}",
        f"{fit.HOLD.upper()} out vref dc 0 ac 0",
        "XB vdd 0 ix iy ixi1 ixi2 ixi3 ixi4 iyi1 iyi2 iyi3 iyi4 bias",
        f"XDUT vdd 0 inp inn out ixi1 iyi1 {OTA}",
        *IDLE_COPIES,
    ]
    if hold_noise:
        lines.append(f"HSENSE sense 0 {fit.HOLD} {SENSE:g}")
    return lines


CONTROL = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames",
           # KLU lost one-OTA operating points at some crossings, and breaks .noise.
           "option sparse"]


def ota_deck(header, cells):
    """DC curves, output sweep and AC at each IY/IX."""
    low, high = VREF - SPAN, VREF + SPAN
    hold, inp, inn = fit.HOLD, fit.INP, fit.INN
    lines = ["* model bench: one OTA, curves, go, complex Gm and pin capacitance at each IY/IX",
             *ota_circuit(header, cells), ".control", *CONTROL, f"save i({hold}) i({inp}) i({inn})"]
    for ratio in RATIOS:
        name, at = fit.files(ratio), fit.tag(ratio)
        lines += [
            f"alter iy dc = {ratio_current(ratio)}",
            f"dc {inp} {low:.6g} {high:.6g} {DC_STEP:g}", ngspice.mark(f"dc_inp_{at}"), f"wrdata {name['dc_inp']} i({hold})",
            f"dc {inn} {low:.6g} {high:.6g} {DC_STEP:g}", ngspice.mark(f"dc_inn_{at}"), f"wrdata {name['dc_inn']} i({hold})",
            f"dc {hold} {-OUT_SWING:g} {OUT_SWING:g} {OUT_STEP:g}", ngspice.mark(f"dc_out_{at}"),
            f"wrdata {name['dc_out']} i({hold})",
            f"alter {inp} acmag = 1", f"ac {ac_run(ratio)}", ngspice.mark(f"ac_inp_{at}"),
            f"wrdata {name['ac_inp']} i({hold}) i({inp})", f"alter {inp} acmag = 0",
            f"alter {inn} acmag = 1", f"ac {ac_run(ratio)}", ngspice.mark(f"ac_inn_{at}"),
            f"wrdata {name['ac_inn']} i({hold}) i({inn})", f"alter {inn} acmag = 0",
            f"alter {hold} acmag = 1", f"ac {ac_run(ratio)}", ngspice.mark(f"ac_out_{at}"),
            f"wrdata {name['ac_out']} i({hold})", f"alter {hold} acmag = 0",
        ]
    return "\n".join([*lines, ".endc", ".end", ""])


def ota_marks():
    return [f"{run}_{fit.tag(ratio)}" for ratio in RATIOS for run in ("dc_inp", "dc_inn", "dc_out", "ac_inp", "ac_inn", "ac_out")]


LAW_RATIO = min(RATIOS)  # where the skew's slope is taken again for its law in IY/IX
LAW_INPUT = 0.1  # V, the slope's +-vd


def skew_deck(header, cells):
    """Gm's delay at DC inputs across the span on each drive at IY/IX = TOP_RATIO, and at +-LAW_INPUT at LAW_RATIO."""
    lines = ["* model bench: one OTA, Gm's delay at DC inputs across the span",
             *ota_circuit(header, cells), ".control", *CONTROL, f"save i({fit.HOLD})"]
    for ratio, inputs in skew_runs():
        lines.append(f"alter iy dc = {ratio_current(ratio)}")
        lines += drive_sweeps(inputs, SKEW_RUN, lambda drive, vd: fit.skew_name(drive, vd, ratio))
    return "\n".join([*lines, ".endc", ".end", ""])


def drive_sweeps(inputs, run, name):
    """Control lines: an AC run at each DC input vd on each drive, INP then INN, into the table name(drive, vd)."""
    lines = []
    for drive, source, sign in (("inp", fit.INP, 1), ("inn", fit.INN, -1)):
        lines.append(f"alter {source} acmag = 1")
        for vd in inputs:
            table = name(drive, vd)
            lines += [f"alter {source} dc = {VREF + sign * vd:.6g}", f"ac {run}", ngspice.mark(Path(table).stem),
                      f"wrdata {table} i({fit.HOLD})"]
        lines += [f"alter {source} dc = {VREF:g}", f"alter {source} acmag = 0"]
    return lines


def skew_runs():
    return ((TOP_RATIO, SKEW_INPUTS), (LAW_RATIO, (-LAW_INPUT, LAW_INPUT)))


def skew_marks():
    return [Path(fit.skew_name(drive, vd, ratio)).stem for ratio, inputs in skew_runs() for drive in ("inp", "inn")
            for vd in inputs]


def with_skew(otas, skews, exponents):
    """Each OTA with its drives' skews, fitted at TOP_RATIO and scaled as (IY/IX)^-p.

    The skew comes from a mirror pole whose current follows IY, which would give p = 1 in weak
    inversion; the mirror leaves weak inversion as IY rises, so p, fitted per drive from the
    slopes at LAW_RATIO and TOP_RATIO, comes out below 1.
    """
    return {ratio: dataclasses.replace(ota, **{f"skew_{drive}": tuple(c * (ratio / TOP_RATIO) ** -exponents[drive]
                                                                      for c in skews[drive]) for drive in ("inp", "inn")})
            for ratio, ota in otas.items()}


def noise_deck(header, cells):
    """Input-referred noise of the OTA at each IY/IX, and one rppd against 4kT/R."""
    lines = ["* model bench: OTA noise at each IY/IX and one rppd's thermal noise",
             *ota_circuit(header, cells, hold_noise=True),
             "* one rppd as Rs, fed 1 uA, for its thermal noise",
             "IRT 0 rt dc 1u ac 1",
             f"XRT rt 0 0 rppd {RPPD}",
             # A save list stops .noise ("no data saved"), since its spectra are not on it.
             ".control", *CONTROL,
             "dc irt 1u 1u 1u", ngspice.mark("rppd_dc"), "wrdata model_rppd_dc.txt v(rt)",
             "noise v(rt) irt dec 1 10k 100k", "setplot previous", ngspice.mark("rppd_noise"),
             "wrdata model_rppd_noise.txt onoise_spectrum",
             f"alter {fit.INP} acmag = 1"]
    for ratio in RATIOS:
        lines += [f"alter iy dc = {ratio_current(ratio)}",
                  f"noise v(sense) {fit.INP} {NOISE_RUN}", "setplot previous", ngspice.mark(f"noise_{fit.tag(ratio)}"),
                  f"wrdata {fit.files(ratio)['noise']} inoise_spectrum"]
    return "\n".join([*lines, ".endc", ".end", ""])


def noise_marks():
    return ["rppd_dc", "rppd_noise", *(f"noise_{fit.tag(ratio)}" for ratio in RATIOS)]


def gain_cell(circuit):
    """Q3 and Q4 of the OTA in the bench: base on A or B, emitter on T."""
    bench = [netlist.Element("XDUT", ["vdd", "0", "inp", "inn", "out", "ixi1", "iyi1"], OTA, [], "model bench")]
    _, npn = netlist.mos_and_npn(circuit, bench)
    found = [one for one in npn if one.nets[1] in ("xdut.a", "xdut.b") and one.nets[2] == "xdut.t"]
    if not found:
        raise BenchError(f"the {OTA} holds no npn13G2 with its base on A or B and its emitter on T")
    return found


def beta_deck(header, cells, npn):
    """The gain cell's operating point at each IY/IX, inputs at VREF."""
    vectors = [f"@{one.spice_name}[{what}]" for one in npn for what in ("ic", "ib")]
    lines = ["* model bench: gain-cell collector and base currents at each IY/IX",
             *ota_circuit(header, cells), ".control", *CONTROL, "save " + " ".join(vectors)]
    for ratio in RATIOS:
        lines += [f"alter iy dc = {ratio_current(ratio)}", f"dc {fit.INP} {VREF} {VREF} 0.1",
                  ngspice.mark(f"beta_{fit.tag(ratio)}"), f"wrdata model_beta_{fit.tag(ratio)}.txt all"]
    return "\n".join([*lines, ".endc", ".end", ""])


def betas(folder, npn):
    """{IY/IX: mean IC/IB of Q3 and Q4}."""
    found = {}
    for ratio in RATIOS:
        path = folder / f"model_beta_{fit.tag(ratio)}.txt"
        table = spicedata.read_table(path)
        if table.rows != 1:
            raise BenchError(f"{path}: {table.rows} rows where the operating point has one")
        ic = [table.real(f"@{one.spice_name}[ic]")[0] for one in npn]
        ib = [table.real(f"@{one.spice_name}[ib]")[0] for one in npn]
        try:
            found[ratio] = fit.beta(ic, ib)
        except fit.FitError as error:
            raise fit.FitError(f"{path}: {error}") from None
    return found


# The filter as ip/biquad.sp draws it

def loop_capacitors(circuit):
    """The capacitors on N1 and VOUT of the filter, each to ground: {node: [Element]}.

    Fails when the OTAs are not wired as the model's loop, or when N1 or VOUT carries an
    element that the model does not describe.
    """
    top, ota = circuit.subcircuit(TOP), circuit.subcircuit(OTA)
    ports = [port.lower() for port in ota.ports]
    wiring, found = set(), {node: [] for node in NODES}
    for element in top.elements:
        nets = [net.lower() for net in element.nodes]
        if element.letter == "x" and element.model.lower() == OTA:
            by_port = dict(zip(ports, nets))
            wiring.add((by_port["inp"], by_port["inn"], by_port["out"]))
            continue
        touched = set(nets) & set(NODES)
        if not touched:
            continue
        capacitor = element.letter == "c" or element.kind == "instance" and element.model.lower() in ("cap_cmim", "cap_rfcmim")
        if not capacitor:
            raise BenchError(f"{element.source}: {element.name} on {' and '.join(sorted(touched))} is no capacitor or OTA, "
                             "which the model does not describe")
        plates = nets[:2]
        node = next(iter(touched))
        if len(touched) > 1 or not set(plates) - {node} <= GROUND:
            raise BenchError(f"{element.source}: {element.name} joins {' and '.join(plates)}; the model takes only "
                             "capacitors from N1 or VOUT to ground")
        found[node].append(element)
    if wiring != LOOP:
        raise BenchError(f"the {OTA} instances of {TOP} are wired (INP, INN, OUT) as {sorted(wiring)}, not as the model's loop")
    for node, elements in found.items():
        if not elements:
            raise BenchError(f"{TOP} has no capacitor on {node.upper()}")
    return found


def cap_deck(header, found):
    """Each node's capacitors at the corner, driven by 1 V AC at VREF."""
    lines = ["* model bench: the filter's capacitors on N1 and VOUT at the corner", f".include {ngspice.quoted(header)}"]
    for node, elements in found.items():
        lines.append(f"V{node.upper()} {NODES[node]} 0 dc {VREF} ac 1")
        for element in elements:
            nodes = [NODES[node] if net.lower() == node else "0" for net in element.nodes[:2]]
            lines.append(netlist.Element(f"{element.name}_{node}", nodes + element.nodes[2:], element.model,
                                         element.params, element.source).text())
    lines += [".control", *CONTROL, "save " + " ".join(f"i(v{node})" for node in found), f"ac {AC_RUN}",
              ngspice.mark("caps"), "wrdata model_caps.txt " + " ".join(f"i(v{node})" for node in found), ".endc", ".end", ""]
    return "\n".join(lines)


def filter_deck(header, cells, top):
    """The filter on transistors at each IY/IX, as benches/ac.sp."""
    lines = [
        "* model bench: the filter's response at each IY/IX",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        f".include {ngspice.quoted(top)}",
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"VSIG sig 0 dc {VREF} ac 1",
        "RSIG sig vin 1k",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {ratio_current(TOP_RATIO)}",
        f"CLOAD vout 0 {LOAD:g}",
        f"XF vdd 0 vin vref vout ix iy {TOP}",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "save v(vin) v(vout)",
    ]
    for ratio in sorted(RATIOS, reverse=True):
        lines += [f"alter iy dc = {ratio_current(ratio)}",
                  f"ac dec {biquad.AC_GRID[2]} {biquad.AC_GRID[0]:g} {biquad.AC_GRID[1]:g}",
                  ngspice.mark(f"filter_{fit.tag(ratio)}"), f"wrdata {filter_file(ratio)} v(vout) v(vin)"]
    return "\n".join([*lines, ".endc", ".end", ""])


def filter_marks():
    return [f"filter_{fit.tag(ratio)}" for ratio in RATIOS]


def transistor_corner(folder, ratio=TOP_RATIO):
    table = spicedata.read_table(folder / filter_file(ratio))
    vin = table.complex("v(vin)")
    if np.any(vin == 0):
        raise measure.MeasureError(f"{table.path}: v(vin) is zero at some frequency")
    try:
        return measure.lowpass_fit(table.scale, table.complex("v(vout)") / vin)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None


def write_table(path, scale_name, scale, columns):
    """A table in the form that ngspice's wrdata writes under wr_singlescale and wr_vecnames."""
    names = [scale_name, *columns]
    rows = np.stack([np.asarray(scale, dtype=float), *(np.asarray(v, dtype=float) for v in columns.values())], axis=1)
    lines = [" " + " ".join(f"{name:<17s}" for name in names)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def run(folder, name, text, marks):
    path = folder / f"{name}.sp"
    path.write_text(text)
    started = time.monotonic()
    log = ngspice.run(path, path.with_suffix(".log"))
    ngspice.sections(log, marks)
    return time.monotonic() - started


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(ROOT / "ip" / "biquad.sp"), help="file holding .subckt biquad")
    args = parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temp = os.environ.get("SIGNOFF_TEMP")
    if temp is None:
        raise BenchError("SIGNOFF_TEMP is not set; the sign-off tool sets it for a command bench")
    circuit = netlist.read(cells, args.top)
    circuit.subcircuit("bias")
    capacitors = loop_capacitors(circuit)
    npn = gain_cell(circuit)

    took = {}
    took["ota"] = run(folder, "model_ota", ota_deck(header, cells), ota_marks())
    took["noise"] = run(folder, "model_noise", noise_deck(header, cells), noise_marks())
    took["beta"] = run(folder, "model_beta", beta_deck(header, cells, npn), [f"beta_{fit.tag(r)}" for r in RATIOS])
    took["skew"] = run(folder, "model_skew", skew_deck(header, cells), skew_marks())
    took["caps"] = run(folder, "model_caps", cap_deck(header, capacitors), ["caps"])
    took["filter"] = run(folder, "model_filter", filter_deck(header, cells, args.top), filter_marks())

    # rppd must make its thermal noise, or the OTA's noise reads low
    resistance = float(spicedata.read_table(folder / "model_rppd_dc.txt").real("v(rt)")[0]) / 1e-6
    table = spicedata.read_table(folder / "model_rppd_noise.txt")
    ratios = [fit.thermal_ratio(float(d), resistance, float(temp)) for d in table.real("onoise_spectrum")]
    print(f"rppd_noise_ratio = {min(ratios, key=lambda x: abs(x - 1)):.4f}")
    print(f"# rppd {RPPD}: {resistance / 1e3:.4g} kOhm, noise power against 4kT/R at "
          + ", ".join(f"{f / 1e3:g} kHz {r:.4f}" for f, r in zip(table.scale, ratios)))
    if any(abs(r - 1) > RPPD_TOLERANCE for r in ratios):
        raise BenchError(f"rppd noise departs from 4kT/R by more than {100 * RPPD_TOLERANCE:g} %, so .noise misses its noise")

    started = time.monotonic()
    beta = betas(folder, npn)
    otas = {ratio: fit.ota(folder, ratio, VREF, SPAN, beta[ratio], DEGREE) for ratio in RATIOS}
    skews = {drive: fit.drive_skew(folder, drive, SKEW_INPUTS, TOP_RATIO) for drive in ("inp", "inn")}
    exponents = {drive: fit.power_law(*(fit.drive_slope(folder, drive, LAW_INPUT, ratio) for ratio in (LAW_RATIO, TOP_RATIO)),
                                      LAW_RATIO, TOP_RATIO) for drive in ("inp", "inn")}
    otas = with_skew(otas, skews, exponents)
    node = {name: fit.source_capacitance(folder / "model_caps.txt", f"v{name}") for name in capacitors}
    params = biquad.Filter(c_n1=node["n1"], c_vout=node["vout"] + LOAD, otas=otas, corner=corner)

    found = {ratio: biquad.figures(params, ratio) for ratio in RATIOS}
    top = found[TOP_RATIO]
    measured = {ratio: transistor_corner(folder, ratio) for ratio in RATIOS}
    transistors = measured[TOP_RATIO]
    q_error, q_worst = fit.q_error_pct({ratio: one.q for ratio, one in found.items()},
                                       {ratio: one.q for ratio, one in measured.items()})
    distortion = biquad.thd(params, TOP_RATIO)
    took["model"] = time.monotonic() - started

    ota = params.ota(TOP_RATIO)
    figures = {
        "fc_model_err_pct": 100 * abs(top.fc / transistors.fc - 1),
        "fc_model_khz": top.fc / 1e3,
        "q_model": top.q,
        "q_model_err_pct": q_error,
        "dc_gain_model_db": top.dc_gain_db,
        "noise_uv_rms": top.noise_rms * 1e6,
        "thd_dbc": distortion.thd_dbc,
        "fc_transistor_khz": transistors.fc / 1e3,
        "q_transistor": transistors.q,
    }
    for ratio in RATIOS:
        if ratio != TOP_RATIO:
            at = fit.tag(ratio)
            figures |= {f"fc_model_{at}_khz": found[ratio].fc / 1e3, f"q_model_{at}": found[ratio].q,
                        f"noise_model_{at}_uv_rms": found[ratio].noise_rms * 1e6,
                        f"q_transistor_{at}": measured[ratio].q}
    figures |= {f"hd{k}_dbc": distortion.hd_dbc(k) for k in range(2, 6)}
    figures |= {
        "fund_mv": distortion.amplitudes[0] * 1e3,
        "beta_n": ota.beta,
        "beta_err_pct": 100 * params.ratio_error(TOP_RATIO),
        "delay_ns": 0.5 * (ota.tau_inp + ota.tau_inn) * 1e9,
        "gm_model_us": ota.gm * 1e6,
        "c1_model_pf": params.c1(ota) * 1e12,
        "c2_model_pf": params.c2(ota) * 1e12,
        "skew_inp_ns_per_v": fit.odd_slope(ota.skew_inp, biquad.THD_AMPLITUDE) * 1e9,
        "skew_inn_ns_per_v": fit.odd_slope(ota.skew_inn, biquad.THD_AMPLITUDE) * 1e9,
        "skew_inp_law": exponents["inp"],
        "skew_inn_law": exponents["inn"],
    }
    for ratio in BETA_RATIOS:
        at = fit.tag(ratio)
        figures |= {f"gm_rs_ix_iy_{at}": otas[ratio].gm * resistance / ratio,
                    f"gm_rs_ix_iy_law_{at}": biquad.gain_factor(ratio, otas[ratio].beta) / ratio}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    print(f"# corner {corner}; model against the filter on transistors at IY/IX = {TOP_RATIO:g}, "
          f"fc and Q by measure.lowpass_fit on |H| from {biquad.AC_GRID[0]:g} Hz to {biquad.AC_GRID[1] / 1e6:g} MHz, "
          f"{biquad.AC_GRID[2]} points a decade")
    print(f"# transistors: fc {transistors.fc / 1e3:.5g} kHz, Q {transistors.q:.4f}; model: fc {top.fc / 1e3:.5g} kHz, "
          f"Q {top.q:.4f}, f0 {top.f0 / 1e3:.5g} kHz")
    print(f"# noise_uv_rms: output noise from {biquad.NOISE_BAND[0]:g} Hz to {biquad.NOISE_BAND[1] / 1e6:g} MHz at "
          f"IY/IX = {TOP_RATIO:g}, each OTA's input-referred density through its own transfer")
    print(f"# thd_dbc: {biquad.THD_AMPLITUDE:g} V sine about VREF at {biquad.THD_FREQUENCY / 1e3:g} kHz, "
          f"IY/IX = {TOP_RATIO:g}, over {distortion.periods} periods after settling, 10 harmonics; "
          f"fund_mv the output's fundamental amplitude")
    print("# beta_n: mean IC/IB of Q3 and Q4 with the inputs at VREF; beta_err_pct this gain cell's "
          "(1 + IY/IX)/(beta + 1 + IY/IX), which the fitted Gm already holds and which carries Gm between fitted ratios")
    print(f"# q_model_err_pct: worst 100 |Q model / Q transistors - 1| over IY/IX "
          f"{', '.join(f'{r:g}' for r in RATIOS)}, at {q_worst:g}; the filter's ac at each, as benches/ac.sp")
    print("# fc and Q, model against transistors: " + "; ".join(
        f"{r:g}: {found[r].fc / 1e3:.5g} against {measured[r].fc / 1e3:.5g} kHz, {found[r].q:.4f} against {measured[r].q:.4f}"
        for r in RATIOS))
    print(f"# gm_rs_ix_iy: Gm Rs IX/IY measured, Gm the mean slope of the fitted curves at vd = 0 and Rs the rppd "
          f"{RPPD} at the corner ({resistance / 1e3:.5g} kOhm); it also holds the mirrors' ratio errors and Rs's bias, "
          "which the law leaves out. gm_rs_ix_iy_law: this gain cell's beta/(beta + 1 + IY/IX), beta of Q3 and Q4")
    print(f"# skew_inp_ns_per_v, skew_inn_ns_per_v: change of Gm's delay with vd on each drive at IY/IX = {TOP_RATIO:g}, "
          f"as the slope that gives the same second harmonic for a {biquad.THD_AMPLITUDE:g} V sine; fitted as a "
          f"polynomial of degree {fit.SKEW_DEGREE} to Gm's phase at {SKEW_RUN.split()[-1]}Hz and DC inputs "
          f"{SKEW_INPUTS[0]:g} to {SKEW_INPUTS[-1]:g} V; skew_inp_law, skew_inn_law: p of the skew's (IY/IX)^-p "
          f"law, from its slope over +-{LAW_INPUT:g} V at IY/IX = {LAW_RATIO:g} and {TOP_RATIO:g}")
    for ratio, one in sorted(otas.items()):
        print(f"# IY/IX = {ratio:g}: Gm {1e6 * one.gm:.5g} uS (INP {1e6 * biquad.slope(one.inp, 0):.5g}, "
              f"INN {1e6 * biquad.slope(one.inn, 0):.5g}), beta {one.beta:.4g}, beta error {100 * params.ratio_error(ratio):.3g} %, "
              f"go {1e9 * one.go:.4g} nS, lag INP {1e9 * one.tau_inp:.4g} ns, "
              f"INN {1e9 * one.tau_inn:.4g} ns, zero INP {1e9 * one.zero_inp:.4g} ns, INN {1e9 * one.zero_inn:.4g} ns, "
              f"square INP {1e18 * one.square_inp:.4g} ns^2, INN {1e18 * one.square_inn:.4g} ns^2, "
              f"Cin INP {1e15 * one.cin_inp:.4g} fF, INN {1e15 * one.cin_inn:.4g} fF, Cout {1e15 * one.cout:.4g} fF")
    print(f"# N1 {1e12 * node['n1']:.5g} pF and VOUT {1e12 * node['vout']:.5g} pF of capacitors from {Path(args.top).name} "
          f"at the corner, with {1e12 * LOAD:g} pF of load on VOUT")
    print("# run times: " + ", ".join(f"{name} {seconds:.0f} s" for name, seconds in took.items()))

    f = biquad.decade_grid(*biquad.AC_GRID)
    write_table(folder / "model_h.txt", "frequency", f,
                {f"h_{fit.tag(ratio)}": np.abs(biquad.response(params, ratio, f)) for ratio in RATIOS})
    record = {"corner": corner, "parameters": biquad.to_dict(params), "figures": figures}
    (folder / "model_params.json").write_text(json.dumps(record, indent=1) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError, measure.MeasureError,
            fit.FitError, biquad.ModelError) as error:
        sys.exit(f"model: {error}")
