"""Operating-point bench: saturation margin of every MOS and npn13G2 in the filter, the largest npn Vce, and the npn count of each OTA."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import netlist, ngspice, oppoint, spicedata  # noqa: E402

VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # VIN - VREF
RATIOS = (1.0, 0.1)  # IY/IX, in sweep order
IX = 10e-6
IY_STEPS = 18  # 10 uA down to 1 uA in 0.5 uA steps
NPN_PER_OTA = 512
TOP = "xfilter"
OTA = "ota"


def label(vin, ratio):
    return f"vin{vin:+.1f}_r{ratio:g}".replace("+", "p").replace("-", "m").replace(".", "p")


def points():
    """(label, VIN, IY/IX) of each operating point."""
    return [(label(vin, ratio), VREF + vin, ratio) for vin in INPUTS for ratio in RATIOS]


def sweep_currents():
    """IY at each row of one sweep, from IY/IX = 1 down to 0.1."""
    return oppoint.sweep_currents(RATIOS[0] * IX, RATIOS[-1] * IX, IY_STEPS)


def results_file(vin):
    return f"op_vin{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p") + ".txt"


def bench_elements():
    """The bench's instance of the filter, as the flattening sees it."""
    return [netlist.Element(TOP, ["vdd", "0", "vin", "vref", "vout", "ix", "iy"], "biquad", [], "op bench")]


def deck(header, cells, top, mos, npn, vin):
    """One DC sweep at VIN = VREF + vin, walking IY down from 10 uA.

    The whole filter at IY = 1 uA needs gmin stepping from scratch, so we reach it from the
    10 uA solution half a microampere at a time. With steps of 1 uA a point at slow_cold, VIN =
    1.2 V, failed Newton, gmin and source stepping alike once the output mirrors were enlarged.
    From a cold start ngspice can also settle the filter on a second DC solution (seen at
    slow_cold and VIN = 0.9 V, with VOUT near 0.73 V), so nodesets put VOUT at VIN and N1 at
    VREF, where the filter's DC gain of one holds them.
    That state is no latch: started there by `make latch`, the filter leaves it at once and
    settles at VOUT = VIN within 10 us.
    """
    currents = sweep_currents()
    step = currents[1] - currents[0]
    level = VREF + vin
    lines = [
        f"* op bench: the filter at VIN = {level:.2f} V",
        f".include {ngspice.quoted(header)}",
        f".include {ngspice.quoted(cells)}",
        f".include {ngspice.quoted(top)}",
        "VDD vdd 0 {vdd}",
        f"VREF vref 0 {VREF}",
        f"VSIG sig 0 {level:.6g}",
        "RSIG sig vin 1k",
        f"IX vdd ix {IX:g}",
        f"IY vdd iy {currents[0]:g}",
        "CLOAD vout 0 1p",
        f"{TOP.upper()} vdd 0 vin vref vout ix iy biquad",
        f".nodeset v(vout)={level:.6g} v({TOP}.n1)={VREF}",
        *oppoint.save_lines(mos, npn),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc iy {currents[0]:.6g} {currents[-1]:.6g} {step:.6g}",
        f"wrdata {results_file(vin)} all",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def by_point(tables):
    """{point label: {vector name: value}} from the sweep of each VIN, after checking every row's IY.

    tables: {VIN - VREF: Table}.
    """
    found = {}
    for vin in INPUTS:
        rows = oppoint.sweep_rows(tables[vin], sweep_currents(), 1e-3 * IX)
        for ratio, row in ((RATIOS[0], rows[0]), (RATIOS[-1], rows[-1])):
            found[label(vin, ratio)] = row
    return found


def margins(found, mos, npn):
    """Least saturation margin and largest npn Vce over all points, with where each was found.

    found: {point label: {vector name: value}}. Node voltages may be named with or without v().
    """
    for name, _, _ in points():
        if name not in found:
            raise ngspice.SimulationError(f"no results at {name}")
    return oppoint.saturation([(f"VIN = {vin:.2f} V, IY/IX = {ratio:g}", found[name]) for name, vin, ratio in points()], mos, npn)


def npn_counts(circuit):
    """{OTA instance of the filter: NpnCount}, with any m on the instance itself among the merged."""
    return oppoint.npn_counts(circuit, "biquad", OTA)


def count_faults(counts):
    """Messages for every OTA that has other than NPN_PER_OTA separate npn13G2."""
    return oppoint.count_faults(counts, NPN_PER_OTA)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default=str(ROOT / "ip" / "biquad.sp"), help="file holding .subckt biquad")
    args = parser.parse_args(argv)
    folder, header, cells = ngspice.environment()
    circuit = netlist.read(cells, args.top)
    for name in (OTA, "bias", "biquad"):
        circuit.subcircuit(name)

    counts = npn_counts(circuit)
    print(f"npn_per_ota = {min(count.separate for count in counts.values())}")
    faults = count_faults(counts)
    if faults:
        raise netlist.NetlistError("; ".join(faults[:4]))

    mos, npn = oppoint.devices(circuit, bench_elements())
    for vin in INPUTS:
        path = folder / results_file(vin).replace(".txt", ".sp")
        path.write_text(deck(header, cells, args.top, mos, npn, vin))
        ngspice.run(path, path.with_suffix(".log"))
    found = by_point({vin: spicedata.read_table(folder / results_file(vin)) for vin in INPUTS})
    least, largest = margins(found, mos, npn)
    oppoint.print_saturation(least, largest, f"{len(mos)} MOS and {len(npn)} npn13G2 at {len(found)} points")

if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError) as error:
        sys.exit(f"op: {error}")
