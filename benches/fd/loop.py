"""FD loop bench: phase margin of the follower loops and VB servo of ota_fd, and of the common-mode loops of N1 and VOUT in biquad_fd, each by Tian's double injection."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import loops, measure, netlist, ngspice, spicedata  # noqa: E402
from bauxite.loops import DRIVE, GATE, broken_cell, broken_net, probe_lines, report  # noqa: E402

OTA_LOOPS = loops.CORE_LOOPS
# (loop, CMC net of biquad_fd); each is broken between its cmfb and the trim gates of its OTAs
CM_LOOPS = (
    ("cm_n1", "CMC1"),
    ("cm_vout", "CMC2"),
)
VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # differential input, split +-half about VREF
RATIOS = (1.0, 0.1)  # IY/IX
IX = 10e-6
JOBS = 2  # ngspice runs at once
OTA_SWEEP = "dec 40 100 1e11"
FILTER_SWEEP = "dec 20 100 1e9"  # 20 points a decade read the margins as 40 do, within 0.05 deg
NODES = ("n1p", "n1n", "voutp", "voutn")  # held at VREF by nodesets, as in benches/fd/ac.sp


def points():
    """(label, differential input, IY/IX) of each operating point."""
    return [(loops.point_label(vd, ratio), vd, ratio) for ratio in RATIOS for vd in INPUTS]


def where(vd, ratio):
    return f"VIN_d = {vd:+.1f} V, IY/IX = {ratio:g}"


def control(sweep, loop, sparse):
    """The control block that runs both injections at every point."""
    lines = [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    if sparse:
        # KLU lost the operating point of the single-ended OTA's loop decks at some points,
        # where the default sparse solver converges. A deck of one OTA has no need of its speed.
        lines.append("option sparse")
    for label, vd, ratio in points():
        lines += [
            f"alter vsigp dc = {VREF + vd / 2:.6g}",
            f"alter vsign dc = {VREF - vd / 2:.6g}",
            f"alter iy dc = {ratio * IX:.6g}",
        ]
        lines += loops.injection_runs(label, f"loop_{loop}_{label}", sweep)
    return lines + [".endc", ".end", ""]


def source_lines():
    return [
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"VSIGP sigp 0 {VREF}",
        f"VSIGN sign 0 {VREF}",
        "RSIGP sigp inp 1k",
        "RSIGN sign inn 1k",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {IX:g}",
    ]


def ota_deck(header, cells, cell, loop, gate, drain):
    """One ota_fd with its outputs held at VREF and CMC from a cmfb on the held outputs, the loop broken inside it."""
    name = f"ota_fd_loop_{loop}"
    nodes = {"vdd": "vdd", "vss": "0", "inp": "inp", "inn": "inn", "outp": "outp", "outn": "outn",
             "cmc": "cmc", "ixi": "ixi1", "iyi": "iyi1"}
    ports = [nodes.get(port.lower()) for port in cell.ports]
    if None in ports or len(set(ports)) != len(ports):
        raise netlist.NetlistError(f"{cell.name} has ports {' '.join(cell.ports)}, not those of the FD OTA")
    lines = [
        f"* fd loop bench: {loop} of ota_fd, the gate on {gate} of the device to {drain} behind a probe",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        broken_cell(cell, name, gate, drain),
        *source_lines(),
        "* copies that neither the OTA nor the cmfb takes are tied to VDD",
        "XBIAS vdd 0 ix iy ixi1 vdd vdd vdd ixi5 vdd iyi1 vdd vdd vdd iyi5 vdd bias_fd",
        f"XDUT {' '.join(ports)} {GATE} {DRIVE} {name}",
        "XCM vdd 0 outp outn vref cmc ixi5 iyi5 cmfb",
        "VHOLDP outp vref 0",
        "VHOLDN outn vref 0",
        *probe_lines(DRIVE, GATE),
        f".save v({DRIVE}) v({GATE}) i(vprobe)",
    ]
    return "\n".join(lines + control(OTA_SWEEP, loop, sparse=True))


def filter_deck(header, cells, top, loop, net):
    """The whole filter with one common-mode loop broken at its CMC net. Returns the deck and the instances moved."""
    name = f"biquad_fd_loop_{loop}"
    broken, moved = broken_net(top, name, net, "cmfb", "ota_fd")
    ports = {"vdd": "vdd", "vss": "0", "vinp": "inp", "vinn": "inn", "vref": "vref", "voutp": "voutp", "voutn": "voutn",
             "ix": "ix", "iy": "iy"}
    nets = [ports.get(port.lower()) for port in top.ports]
    if None in nets:
        raise netlist.NetlistError(f"{top.name} has ports {' '.join(top.ports)}, not those of the FD filter")
    lines = [
        f"* fd loop bench: common-mode loop {loop}, {net} of {', '.join(moved)} behind a probe",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        broken,
        *source_lines(),
        "CLOADP voutp 0 1p",
        "CLOADN voutn 0 1p",
        f"XF {' '.join(nets)} {GATE} {DRIVE} {name}",
        ".nodeset " + " ".join(f"v(xf.{node})={VREF}" for node in NODES),
        *probe_lines(DRIVE, GATE),
        f".save v({DRIVE}) v({GATE}) i(vprobe)",
    ]
    return "\n".join(lines + control(FILTER_SWEEP, loop, sparse=False)), moved


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(ROOT / "ip" / "biquad_fd.sp"), help="file holding .subckt biquad_fd")
    args = parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    circuit = netlist.read(cells, args.top)
    for name in ("bias_fd", "cmfb"):
        circuit.subcircuit(name)
    cell = netlist.flat_cell(circuit, "ota_fd")
    top = circuit.subcircuit("biquad_fd")
    decks = []
    for loop, net in CM_LOOPS:
        text, moved = filter_deck(header, cells, top, loop, net)
        print(f"# {loop} drives {' '.join(moved)} from {net}")
        decks.append((loop, text))
    decks += [(loop, ota_deck(header, cells, cell, loop, gate, drain)) for loop, gate, drain in OTA_LOOPS]
    # The two filter decks take minutes each and the OTA decks seconds, so the decks run two at
    # a time, each ngspice run on one thread; results are gathered in the order above.
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        results = list(pool.map(lambda job: loops.run_loop(folder, *job, points(), where), decks))
    margins, failures = [], []
    for found, missed in results:
        margins += found
        failures += missed
    report(margins, failures, (len(OTA_LOOPS) + len(CM_LOOPS)) * len(points()), every=True)


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
