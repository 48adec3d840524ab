"""FD operating-point bench: saturation margin of every MOS and npn13G2 in biquad_fd, the largest npn Vce, the npn count of each OTA, and the output common mode of N1 and VOUT against VREF."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import netlist, ngspice, oppoint, spicedata  # noqa: E402

VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # differential input, split +-half about VREF
RATIOS = (0.1, 1.0)  # IY/IX, in sweep order
IX = 10e-6
IY_STEPS = 18  # 1 uA up to 10 uA in 0.5 uA steps
NPN_PER_OTA = 512
TOP = "xfilter"
OTA = "ota_fd"
# (pair, positive net, negative net) of each node pair whose common mode a cmfb holds at VREF
PAIRS = (
    ("n1", f"{TOP}.n1p", f"{TOP}.n1n"),
    ("vout", "voutp", "voutn"),
)


def label(vd, ratio):
    return f"vd{vd:+.1f}_r{ratio:g}".replace("+", "p").replace("-", "m").replace(".", "p")


def where(vd, ratio):
    return f"VIN_d = {vd:+.1f} V, IY/IX = {ratio:g}"


def points():
    """(label, differential input, IY/IX) of each operating point."""
    return [(label(vd, ratio), vd, ratio) for vd in INPUTS for ratio in RATIOS]


def sweep_currents():
    """IY at each row of one sweep, from IY/IX = 0.1 up to 1."""
    return oppoint.sweep_currents(RATIOS[0] * IX, RATIOS[-1] * IX, IY_STEPS)


def results_file(vd):
    return f"op_vd{vd:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p") + ".txt"


def bench_elements():
    """The bench's instance of the filter, as the flattening sees it."""
    return [netlist.Element(TOP, ["vdd", "0", "vinp", "vinn", "vref", "voutp", "voutn", "ix", "iy"], "biquad_fd", [], "fd op bench")]


def deck(header, cells, top, mos, npn, vd):
    """One DC sweep at a differential input vd, walking IY up from 1 uA.

    Newton found no operating point at 10 uA, VIN_d = 0 and slow_cold from the nodesets alone,
    where it finds one at 1 uA and the sweep carries it up.

    Nodesets put both node pairs at VREF, as the ac bench does, where the common-mode loops hold them.
    """
    currents = sweep_currents()
    step = currents[1] - currents[0]
    lines = [
        f"* fd op bench: the filter at VIN_d = {vd:+.2f} V",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        f".include {ngspice.quoted(top)}",
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"VSIGP sigp 0 {VREF + vd / 2:.6g}",
        f"VSIGN sign 0 {VREF - vd / 2:.6g}",
        "RSIGP sigp vinp 1k",
        "RSIGN sign vinn 1k",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {currents[0]:g}",
        "CLOADP voutp 0 1p",
        "CLOADN voutn 0 1p",
        f"{TOP.upper()} vdd 0 vinp vinn vref voutp voutn ix iy biquad_fd",
        ".nodeset " + " ".join(f"v({net})={VREF}" for _, *nets in PAIRS for net in nets),
        *oppoint.save_lines(mos, npn, [net for _, *nets in PAIRS for net in nets]),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc iy {currents[0]:.6g} {currents[-1]:.6g} {step:.6g}",
        f"wrdata {results_file(vd)} all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def by_point(tables):
    """{point label: {vector name: value}} from the sweep of each input, after checking every row's IY.

    tables: {differential input: Table}.
    """
    found = {}
    for vd in INPUTS:
        if vd not in tables:
            raise ngspice.SimulationError(f"no sweep at VIN_d = {vd:+.1f} V")
        rows = oppoint.sweep_rows(tables[vd], sweep_currents(), 1e-3 * IX)
        for ratio, row in ((RATIOS[0], rows[0]), (RATIOS[-1], rows[-1])):
            found[label(vd, ratio)] = row
    return found


def at_points(found):
    """[(where, values)] of every point, in order; a missing point fails."""
    missing = [name for name, _, _ in points() if name not in found]
    if missing:
        raise ngspice.SimulationError(f"no results at {', '.join(missing)}")
    return [(where(vd, ratio), found[name]) for name, vd, ratio in points()]


def cm_errors(found, pairs=PAIRS, vref=VREF):
    """For each node pair, (error, where) of the largest |(v(p) + v(n)) / 2 - vref| over every point, error signed, in V."""
    worst = {}
    for at, values in at_points(found):
        for pair, positive, negative in pairs:
            error = (oppoint.take(values, positive, at) + oppoint.take(values, negative, at)) / 2 - vref
            if pair not in worst or abs(error) > abs(worst[pair][0]):
                worst[pair] = (error, at)
    if not worst:
        raise ngspice.SimulationError("no node pair to judge")
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(ROOT / "ip" / "biquad_fd.sp"), help="file holding .subckt biquad_fd")
    args = parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    circuit = netlist.read(cells, args.top)
    for name in (OTA, "cmfb", "bias_fd", "biquad_fd"):
        circuit.subcircuit(name)

    counts = oppoint.npn_counts(circuit, "biquad_fd", OTA)
    print(f"npn_per_ota = {min(count.separate for count in counts.values())}")
    faults = oppoint.count_faults(counts, NPN_PER_OTA)
    if faults:
        raise netlist.NetlistError("; ".join(faults[:4]))

    mos, npn = oppoint.devices(circuit, bench_elements())
    for vd in INPUTS:
        path = folder / results_file(vd).replace(".txt", ".sp")
        path.write_text(deck(header, cells, args.top, mos, npn, vd))
        ngspice.run(path, path.with_suffix(".log"))
    found = by_point({vd: spicedata.read_table(folder / results_file(vd)) for vd in INPUTS})
    least, largest = oppoint.saturation(at_points(found), mos, npn)
    oppoint.print_saturation(least, largest, f"{len(mos)} MOS and {len(npn)} npn13G2 at {len(found)} points")
    worst = cm_errors(found)
    for pair, (error, at) in worst.items():
        print(f"cm_err_{pair}_mv = {abs(error) * 1e3:.4f}")
        print(f"# common mode of {pair} {error * 1e3:+.3f} mV from VREF at {at}")
    print(f"cm_err_mv = {max(abs(error) for error, _ in worst.values()) * 1e3:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError) as error:
        sys.exit(f"op: {error}")
