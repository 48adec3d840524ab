"""Operating-point bench: saturation margin of every MOS and npn13G2 in the filter, the largest npn Vce, and the npn count of each OTA."""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import netlist, ngspice, spicedata  # noqa: E402

VREF = 1.2
INPUTS = (-0.3, 0.0, 0.3)  # VIN - VREF
RATIOS = (1.0, 0.1)  # IY/IX, in sweep order
IX = 10e-6
IY_STEPS = 18  # 10 uA down to 1 uA in 0.5 uA steps
NPN_VCE_LEAST = 0.4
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
    top, bottom = RATIOS[0] * IX, RATIOS[-1] * IX
    return [top + (bottom - top) * step / IY_STEPS for step in range(IY_STEPS + 1)]


def results_file(vin):
    return f"op_vin{vin:+.1f}".replace("+", "p").replace("-", "m").replace(".", "p") + ".txt"


def bench_elements():
    """The bench's instance of the filter, as the flattening sees it."""
    return [netlist.Element(TOP, ["vdd", "0", "vin", "vref", "vout", "ix", "iy"], "biquad", [], "op bench")]


def saved_nodes(npn):
    """Collector and emitter nets of every npn, less ground."""
    nodes = {net for one in npn for net in (one.nets[0], one.nets[2])}
    return sorted(nodes - {"0"})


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
        *(f".save v({node})" for node in saved_nodes(npn)),
        *(f".save @{one.spice_name}[vds] @{one.spice_name}[vdss]" for one in mos),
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
    currents = sweep_currents()
    found = {}
    for vin in INPUTS:
        table = tables[vin]
        if table.rows != len(currents):
            raise ngspice.SimulationError(f"{table.path}: {table.rows} rows where the sweep has {len(currents)} points")
        for row, current in enumerate(currents):
            if abs(table.scale[row] - current) > 1e-3 * IX:
                raise ngspice.SimulationError(f"{table.path}: row {row + 1} is at IY = {table.scale[row]:.6g} A, not {current:.6g} A")
        for ratio, row in ((RATIOS[0], 0), (RATIOS[-1], len(currents) - 1)):
            found[label(vin, ratio)] = {name: float(table.real(name)[row]) for name in table.names}
    return found


def margins(found, mos, npn):
    """Least saturation margin and largest npn Vce over all points, with where each was found.

    found: {point label: {vector name: value}}. Node voltages may be named with or without v().
    """
    least, largest = None, None
    for name, vin, ratio in points():
        if name not in found:
            raise ngspice.SimulationError(f"no results at {name}")
        values = found[name]

        def take(vector):
            if vector == "0":
                return 0.0
            for key in (vector, f"v({vector})"):
                if key in values:
                    return values[key]
            raise ngspice.SimulationError(f"at {name}, ngspice wrote no value for {vector}")

        where = f"VIN = {vin:.2f} V, IY/IX = {ratio:g}"
        for one in mos:
            vds, vdss = take(f"@{one.spice_name}[vds]"), take(f"@{one.spice_name}[vdss]")
            margin = abs(vds) - abs(vdss)
            if least is None or margin < least[0]:
                least = (margin, f"{one.name} ({one.element.model}), |vds| {abs(vds):.4f} V, |vdss| {abs(vdss):.4f} V, at {where}")
        for one in npn:
            vce = take(one.nets[0]) - take(one.nets[2])
            if least is None or vce - NPN_VCE_LEAST < least[0]:
                least = (vce - NPN_VCE_LEAST, f"{one.name} ({one.element.model}), vce {vce:.4f} V, at {where}")
            if largest is None or vce > largest[0]:
                largest = (vce, f"{one.name} at {where}")
    if least is None or largest is None:
        raise ngspice.SimulationError("no MOS or no npn to judge")
    return least, largest


def npn_counts(circuit):
    """{OTA instance of the filter: NpnCount}, with any m on the instance itself among the merged."""
    top = circuit.subcircuit("biquad")
    counts = {}
    for element in top.elements:
        if element.letter == "x" and element.model.lower() == OTA:
            count = netlist.count_npn(circuit, OTA)
            copies = element.param("m")
            if copies is not None and netlist.number(copies) != 1:
                count = netlist.NpnCount(count.separate, [*count.merged, f"{element.name} has m={copies}"], count.heated)
            counts[element.name] = count
    if not counts:
        raise netlist.NetlistError(f"the filter instantiates no {OTA}")
    return counts


def count_faults(counts):
    """Messages for every OTA that has other than NPN_PER_OTA separate npn13G2."""
    faults = []
    for name, count in counts.items():
        if count.separate != NPN_PER_OTA:
            faults.append(f"{name} has {count.separate} separate npn13G2, not {NPN_PER_OTA}")
        faults += [f"{name}: {message}, so its copies share one mismatch draw" for message in count.merged]
        if count.heated:
            faults.append(f"{name} has {count.heated} npn13G2 without selft=0, whose thermal nodes stall the operating point")
    return faults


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

    mos, npn = netlist.mos_and_npn(circuit, bench_elements())
    # Dummies at the ends of matched rows stay in an extracted netlist, where they would read 0 - vdss.
    mos, dummies = netlist.shorted(mos)
    print(f"mos_dummies = {len(dummies)}")
    if dummies:
        print(f"# skipped {len(dummies)} MOS with drain and source on one net, such as {dummies[0].name}")
    if not mos or not npn:
        raise netlist.NetlistError(f"the filter holds {len(mos)} MOS and {len(npn)} npn13G2; both must be there")
    for vin in INPUTS:
        path = folder / results_file(vin).replace(".txt", ".sp")
        path.write_text(deck(header, cells, args.top, mos, npn, vin))
        ngspice.run(path, path.with_suffix(".log"))
    found = by_point({vin: spicedata.read_table(folder / results_file(vin)) for vin in INPUTS})
    least, largest = margins(found, mos, npn)
    print(f"# {len(mos)} MOS and {len(npn)} npn13G2 at {len(found)} points")
    print(f"sat_margin_mv = {least[0] * 1e3:.4f}")
    print(f"# sat_margin_mv set by {least[1]}")
    print(f"npn_vce_max_v = {largest[0]:.5f}")
    print(f"# npn_vce_max_v set by {largest[1]}")


if __name__ == "__main__":
    try:
        main()
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError) as error:
        sys.exit(f"op: {error}")
