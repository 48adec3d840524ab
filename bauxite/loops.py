"""Loop benches: a loop broken by a Tian probe in a subcircuit's copy, its two AC runs, and the margins that they give."""

from bauxite import measure, netlist, ngspice, spicedata

GATE = "loop_gate"  # the moved side of the break, inside the copy and at the bench
DRIVE = "loop_drive"  # the net that drives it

# (loop, gate net, drain net) of each feedback device of the shared core, in an OTA flattened
# MF1, MF2 and MPV are in XCORE (ip/ota_core.sp), which ota and ota_fd both hold. The flat
# schematic names its nets as the extraction does, xcore_d1 for xcore.d1. MF1 and MF2 reach S1
# and S2 through their cascodes.
CORE_LOOPS = (
    ("fvf1", "xcore_d1", "s1"),
    ("fvf2", "xcore_d2", "s2"),
    ("servo", "xcore_gv", "vb"),
)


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


def _check_nets(cell, net):
    if net.lower() in (port.lower() for port in cell.ports):
        raise netlist.NetlistError(f"{net} is a port of {cell.name}, which the bench drives, so no loop closes through it")
    nets = {one.lower() for element in cell.elements for one in element.nodes} | {port.lower() for port in cell.ports}
    for name in (GATE, DRIVE):
        if name in nets:
            raise netlist.NetlistError(f"{cell.name} already has a net {name}")
    if net.lower() not in nets:
        raise netlist.NetlistError(f"{cell.name} has no net {net}")


def is_capacitor(element):
    return element.letter == "c" or element.letter == "x" and element.model.lower() in ("cap_cmim", "cap_rfcmim")


def broken_cell(cell, name, gate, drain):
    """A copy of the cell with the feedback device's gate moved to the new port GATE and the old gate net brought out as DRIVE."""
    _check_nets(cell, gate)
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


def broken_net(cell, name, net, driver, driven):
    """A copy of the cell whose instances of subcircuit driven take net at the new port GATE, with net brought out as DRIVE.

    Exactly one instance of subcircuit driver must stay on net, and at least one of driven move;
    any other element on net stays with the driver. Returns the text and the names of those moved.
    """
    _check_nets(cell, net)
    on_net = [one for one in cell.elements if net.lower() in (node.lower() for node in one.nodes)]
    drivers = [one for one in on_net if one.letter == "x" and one.model.lower() == driver.lower()]
    if len(drivers) != 1:
        raise netlist.NetlistError(f"{cell.name}: {len(drivers)} instances of {driver} on {net}, where the break needs one")
    moved = {}
    for one in on_net:
        if one.letter == "x" and one.model.lower() == driven.lower():
            nodes = [GATE if node.lower() == net.lower() else node for node in one.nodes]
            moved[id(one)] = netlist.Element(one.name, nodes, one.model, one.params, one.source)
    if not moved:
        raise netlist.NetlistError(f"{cell.name}: no instance of {driven} on {net}")
    names = [one.name for one in on_net if id(one) in moved]
    return cell.text(name=name, ports=[*cell.ports, GATE, net], replace=moved), names


def probe_lines(drive, gate):
    """The probe: a voltage source in series, + at the gate, and a current source into the gate."""
    return [f"VPROBE {gate} {drive} dc 0 ac 1", f"IPROBE 0 {gate} dc 0 ac 0"]


def injection_runs(label, stem, sweep):
    """Control lines for the two AC runs at one point, each written to its own file."""
    return [
        "alter vprobe acmag = 1",
        "alter iprobe acmag = 0",
        f"ac {sweep}",
        ngspice.mark(f"{label}_voltage"),
        f"wrdata {stem}_voltage.txt v({DRIVE}) v({GATE})",
        "alter vprobe acmag = 0",
        "alter iprobe acmag = 1",
        f"ac {sweep}",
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


def point_label(vd, ratio):
    """Label of a loop point at input vd and IY/IX ratio, as the decks name their runs."""
    return f"vd{vd:+.1f}_r{ratio:g}".replace("+", "p").replace("-", "m").replace(".", "p")


def run_loop(folder, loop, text, points, where):
    """Write and run one loop deck in folder and measure its loop at every point.

    points: [(label, vd, ratio)]; where(vd, ratio) words a point for the report. Returns
    measure_points' ([(loop, where, margin)], [message]).
    """
    path = folder / f"loop_{loop}.sp"
    path.write_text(text)
    log = ngspice.run(path, folder / f"loop_{loop}.log")
    ngspice.sections(log, [f"{label}_{run}" for label, _, _ in points for run in ("voltage", "current")])
    return measure_points(folder, loop, [(f"loop_{loop}_{label}", where(vd, ratio)) for label, vd, ratio in points])


def measure_points(folder, loop, stems):
    """Margins and failures of one loop's points.

    stems: [(stem, where)]. Returns ([(loop, where, margin)], [message]); a point whose |T|
    gives no margin is a message, not an error, so that the other points still print.
    """
    margins, failures = [], []
    for stem, where in stems:
        f, t = loop_gain(folder, stem)
        try:
            crossing = measure.phase_margin(f, t)
        except measure.MeasureError as error:
            failures.append(f"{loop} at {where}: {error}")
            continue
        margins.append((loop, f"{where}, |T| = 1 at {crossing.frequency / 1e6:.4g} MHz", crossing.margin))
    return margins, failures


def report(margins, failures, total, every=False):
    """Print each loop's least margin and the least of all, as the loop benches do; raise when any point gave none.

    Loops with a point that gave no margin print none, and the bench fails after the rest.
    total: the number of points of all loops, for the message. every: print each point's
    margin as a comment too.
    """
    if every:
        for loop, where, margin in margins:
            print(f"# {loop}: {margin:.3f} deg at {where}")
    failed = {message.split()[0] for message in failures}
    per_loop, least = least_margins(margins) if margins else ({}, None)
    for loop, (margin, _, at) in per_loop.items():
        if loop not in failed:
            print(f"phase_margin_{loop}_deg = {margin:.3f}")
            print(f"# phase_margin_{loop}_deg set at {at}")
    for message in failures:
        print(f"# no margin: {message}")
    if failures:
        raise measure.MeasureError(f"{len(failures)} of {total} points gave no phase margin; the first: {failures[0]}")
    print(f"phase_margin_deg = {least[0]:.3f}")
    print(f"# phase_margin_deg set by {least[1]} at {least[2]}")
