"""Loop bench: phase margin of each local feedback loop of the OTA, by Tian's double injection at the feedback device's gate."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import loops, measure, netlist, ngspice, spicedata  # noqa: E402
from bauxite.loops import DRIVE, GATE, broken_cell, probe_lines, report  # noqa: E402

LOOPS = loops.CORE_LOOPS
VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # INP - VREF
RATIOS = (1.0, 0.1)  # IY/IX
IX = 10e-6
SWEEP = "dec 40 100 1e11"


def points():
    """(label, INP - VREF, IY/IX) of each operating point."""
    return [(loops.point_label(vd, ratio), vd, ratio) for ratio in RATIOS for vd in INPUTS]


def injection_runs(label, stem):
    return loops.injection_runs(label, stem, SWEEP)


def deck(header, cells, cell, loop, gate, drain):
    name = f"ota_loop_{loop}"
    nodes = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "vref", "out": "out", "ixi": "ixi1", "iyi": "iyi1"}
    ports = [nodes.get(port.lower()) for port in cell.ports]
    if None in ports:
        raise netlist.NetlistError(f"{cell.name} has ports {' '.join(cell.ports)}, not those of the OTA")
    lines = [
        f"* loop bench: {loop}, the gate on {gate} of the device to {drain} behind a probe",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        broken_cell(cell, name, gate, drain),
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"VSIG sig 0 {VREF}",
        "RSIG sig inp 1k",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {IX:g}",
        "* copies that no OTA takes are tied to VDD",
        "XBIAS vdd 0 ix iy ixi1 vdd vdd vdd iyi1 vdd vdd vdd bias",
        f"XDUT {' '.join(ports)} {GATE} {DRIVE} {name}",
        "VHOLD out vref 0",
        *probe_lines(DRIVE, GATE),
        f".save v({DRIVE}) v({GATE}) i(vprobe)",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        # KLU reported a singular matrix and lost the operating point at some points of these
        # decks (tt, and tt at -40 C and 3.6 V), where the default sparse solver converges.
        # The deck holds one OTA, so KLU's speed is not needed here.
        "option sparse",
    ]
    for label, vd, ratio in points():
        lines += [f"alter vsig dc = {VREF + vd:.6g}", f"alter iy dc = {ratio * IX:.6g}"]
        lines += injection_runs(label, f"loop_{loop}_{label}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def where(vd, ratio):
    return f"INP - VREF = {vd:+.1f} V, IY/IX = {ratio:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    circuit = netlist.read(cells)
    cell = netlist.flat_cell(circuit, "ota")
    circuit.subcircuit("bias")
    margins, failures = [], []
    for loop, gate, drain in LOOPS:
        found, missed = loops.run_loop(folder, loop, deck(header, cells, cell, loop, gate, drain), points(), where)
        margins += found
        failures += missed
    report(margins, failures, len(LOOPS) * len(points()))


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
