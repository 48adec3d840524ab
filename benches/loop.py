"""Loop bench: phase margin of each local feedback loop of the OTA, by Tian's double injection at the feedback device's gate."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import measure, netlist, ngspice, spicedata  # noqa: E402

# (loop, gate net, drain net) of each feedback device in the cell ota, flattened
# MF1, MF2 and MPV are in XCORE (ip/ota_core.sp). The flat schematic names its nets as the
# extraction does, xcore_d1 for xcore.d1. MF1 and MF2 reach S1 and S2 through their cascodes.
LOOPS = (
    ("fvf1", "xcore_d1", "s1"),
    ("fvf2", "xcore_d2", "s2"),
    ("servo", "xcore_gv", "vb"),
)
VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # INP - VREF
RATIOS = (1.0, 0.1)  # IY/IX
IX = 10e-6
SWEEP = "dec 40 100 1e11"
GATE = "loop_gate"  # the moved gate's net, inside the copy and at the bench
DRIVE = "loop_drive"


def points():
    """(label, INP - VREF, IY/IX) of each operating point."""
    return [(f"vd{vd:+.1f}_r{ratio:g}".replace("+", "p").replace("-", "m").replace(".", "p"), vd, ratio)
            for ratio in RATIOS for vd in INPUTS]


def channel(one):
    return {one.nodes[0].lower(), one.nodes[2].lower()}


def feedback_devices(cell, gate, drain):
    """The MOS of the cell whose gate is on net gate and whose drain reaches net drain, directly or through one cascode.

    Drain and source are taken alike, since an extraction may swap them. Parallel pieces of one
    device, on the same four nets, count as one.
    """
    gate, drain = gate.lower(), drain.lower()
    mos = [one for one in cell.elements if one.kind == "mos"]
    gated = [one for one in mos if one.nodes[1].lower() == gate]
    found = [one for one in gated if drain in channel(one)]
    if not found:
        cascoded = {net for one in mos if drain in channel(one) for net in channel(one) - {drain}}
        found = [one for one in gated if channel(one) & cascoded]
    if not found:
        raise netlist.NetlistError(f"{cell.name} has no MOS with its gate on {gate} and its drain on {drain}, directly or through a cascode")
    nets = {tuple(sorted(channel(one)) + [one.nodes[3].lower()]) for one in found}
    if len(nets) > 1:
        listed = ", ".join(one.name for one in found)
        raise netlist.NetlistError(f"{cell.name} has several unlike MOS with gate {gate} and drain {drain}: {listed}")
    return found


def broken_cell(cell, name, gate, drain):
    """A copy of the cell with the feedback device's gate moved to the new port GATE and the old gate net brought out as DRIVE."""
    if gate.lower() in (port.lower() for port in cell.ports):
        raise netlist.NetlistError(f"{gate} is a port of {cell.name}, which the bench drives, so no loop closes through it")
    nets = {net.lower() for one in cell.elements for net in one.nodes} | {port.lower() for port in cell.ports}
    for net in (GATE, DRIVE):
        if net in nets:
            raise netlist.NetlistError(f"{cell.name} already has a net {net}")
    if gate.lower() not in nets:
        raise netlist.NetlistError(f"{cell.name} has no net {gate}")
    moved = {}
    for one in feedback_devices(cell, gate, drain):
        moved[id(one)] = netlist.Element(one.name, [one.nodes[0], GATE, *one.nodes[2:]], one.model, one.params, one.source)
    # A Miller capacitor from the gate to the drain moves with the gate. Left on the driving
    # side, it closes a second loop around the break, and the broken circuit has a pole in the
    # right half-plane, where a phase margin means nothing.
    for one in cell.elements:
        if is_capacitor(one) and {net.lower() for net in one.nodes[:2]} == {gate.lower(), drain.lower()}:
            nodes = [GATE if net.lower() == gate.lower() else net for net in one.nodes[:2]] + one.nodes[2:]
            moved[id(one)] = netlist.Element(one.name, nodes, one.model, one.params, one.source)
    return cell.text(name=name, ports=[*cell.ports, GATE, gate], replace=moved)


def is_capacitor(element):
    return element.letter == "c" or element.letter == "x" and element.model.lower() in ("cap_cmim", "cap_rfcmim")


def probe_lines(drive, gate):
    """The probe: a voltage source in series, + at the gate, and a current source into the gate."""
    return [f"VPROBE {gate} {drive} dc 0 ac 1", f"IPROBE 0 {gate} dc 0 ac 0"]


def injection_runs(label, stem):
    """Control lines for the two AC runs at one point, each written to its own file."""
    return [
        "alter vprobe acmag = 1",
        "alter iprobe acmag = 0",
        f"ac {SWEEP}",
        ngspice.mark(f"{label}_voltage"),
        f"wrdata {stem}_voltage.txt v({DRIVE}) v({GATE})",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        f"ac {SWEEP}",
        ngspice.mark(f"{label}_current"),
        f"wrdata {stem}_current.txt i(vprobe)",
    ]


def loop_gain(folder, stem):
    """(f, T) from the two files of one point."""
    voltage = spicedata.read_table(folder / f"{stem}_voltage.txt")
    current = spicedata.read_table(folder / f"{stem}_current.txt")
    f = voltage.scale
    if current.rows != voltage.rows or (current.scale != f).any():
        raise spicedata.SpiceDataError(f"{stem}: the two runs have unlike frequencies")
    return f, measure.tian_loop_gain(voltage.complex(f"v({DRIVE})"), voltage.complex(f"v({GATE})"), current.complex("i(vprobe)"))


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


def least_margins(margins):
    """Per loop and overall, (margin, loop, where) of the least margin.

    margins: [(loop, where, margin)] with every point of every loop.
    """
    if not margins:
        raise measure.MeasureError("no loop was measured")
    per_loop = {}
    for loop, where, margin in margins:
        if loop not in per_loop or margin < per_loop[loop][0]:
            per_loop[loop] = (margin, loop, where)
    return per_loop, min(per_loop.values(), key=lambda one: one[0])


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
        path = folder / f"loop_{loop}.sp"
        path.write_text(deck(header, cells, cell, loop, gate, drain))
        text = ngspice.run(path, folder / f"loop_{loop}.log")
        ngspice.sections(text, [f"{label}_{run}" for label, _, _ in points() for run in ("voltage", "current")])
        for label, vd, ratio in points():
            f, t = loop_gain(folder, f"loop_{loop}_{label}")
            try:
                crossing = measure.phase_margin(f, t)
            except measure.MeasureError as error:
                failures.append(f"{loop} at {where(vd, ratio)}: {error}")
                continue
            margins.append((loop, f"{where(vd, ratio)}, |T| = 1 at {crossing.frequency / 1e6:.4g} MHz", crossing.margin))

    # Loops with a point that gave no margin print none, and the bench fails after the rest.
    failed = {message.split()[0] for message in failures}
    per_loop, least = least_margins(margins) if margins else ({}, None)
    for loop, (margin, _, at) in per_loop.items():
        if loop not in failed:
            print(f"phase_margin_{loop}_deg = {margin:.3f}")
            print(f"# phase_margin_{loop}_deg set at {at}")
    for message in failures:
        print(f"# no margin: {message}")
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {len(LOOPS) * len(points())} points gave no phase margin; the first: {failures[0]}")
    print(f"phase_margin_deg = {least[0]:.3f}")
    print(f"# phase_margin_deg set by {least[1]} at {least[2]}")


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
