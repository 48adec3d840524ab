"""Operating-point benches: saturation margins of MOS and npn13G2, npn Vce, and npn counts of the OTAs in a filter."""

from bauxite import netlist, ngspice

NPN_VCE_LEAST = 0.4  # an npn counts as saturated below this Vce


def saved_nodes(npn):
    """Collector and emitter nets of every npn, less ground."""
    nodes = {net for one in npn for net in (one.nets[0], one.nets[2])}
    return sorted(nodes - {"0"})


def save_lines(mos, npn, nodes=()):
    """.save lines for the nets and MOS quantities that saturation() reads, and any more nodes."""
    return [*(f".save v({node})" for node in [*saved_nodes(npn), *nodes]),
            *(f".save @{one.spice_name}[vds] @{one.spice_name}[vdss]" for one in mos)]


def take(values, vector, where):
    """A node voltage or device quantity from one point's values, named with or without v()."""
    if vector == "0":
        return 0.0
    for key in (vector, f"v({vector})"):
        if key in values:
            return values[key]
    raise ngspice.SimulationError(f"at {where}, ngspice wrote no value for {vector}")


def sweep_currents(first, last, steps):
    """IY at each of steps + 1 evenly spaced rows of a DC sweep from first to last."""
    return [first + (last - first) * step / steps for step in range(steps + 1)]


def sweep_rows(table, currents, tolerance):
    """{vector name: value} of each row of a DC sweep, after checking that row k is at currents[k]."""
    if table.rows != len(currents):
        raise ngspice.SimulationError(f"{table.path}: {table.rows} rows where the sweep has {len(currents)} points")
    for row, current in enumerate(currents):
        if abs(table.scale[row] - current) > tolerance:
            raise ngspice.SimulationError(f"{table.path}: row {row + 1} is at IY = {table.scale[row]:.6g} A, not {current:.6g} A")
    return [{name: float(table.real(name)[row]) for name in table.names} for row in range(table.rows)]


def saturation(points, mos, npn):
    """Least saturation margin and largest npn Vce over all points, with where each was found.

    points: [(where, {vector name: value})]. A MOS's margin is |vds| - |vdss|, an npn's Vce less
    NPN_VCE_LEAST. Returns ((margin V, text), (Vce V, text)).
    """
    least, largest = None, None
    for where, values in points:
        for one in mos:
            vds, vdss = take(values, f"@{one.spice_name}[vds]", where), take(values, f"@{one.spice_name}[vdss]", where)
            margin = abs(vds) - abs(vdss)
            if least is None or margin < least[0]:
                least = (margin, f"{one.name} ({one.element.model}), |vds| {abs(vds):.4f} V, |vdss| {abs(vdss):.4f} V, at {where}")
        for one in npn:
            vce = take(values, one.nets[0], where) - take(values, one.nets[2], where)
            if least is None or vce - NPN_VCE_LEAST < least[0]:
                least = (vce - NPN_VCE_LEAST, f"{one.name} ({one.element.model}), vce {vce:.4f} V, at {where}")
            if largest is None or vce > largest[0]:
                largest = (vce, f"{one.name} at {where}")
    if least is None or largest is None:
        raise ngspice.SimulationError("no MOS or no npn to judge")
    return least, largest


def npn_counts(circuit, top, ota):
    """{OTA instance of the filter top: NpnCount}, with any m on the instance itself among the merged."""
    counts = {}
    for element in circuit.subcircuit(top).elements:
        if element.letter == "x" and element.model.lower() == ota.lower():
            count = netlist.count_npn(circuit, ota)
            copies = element.param("m")
            if copies is not None and netlist.number(copies) != 1:
                count = netlist.NpnCount(count.separate, [*count.merged, f"{element.name} has m={copies}"], count.heated)
            counts[element.name] = count
    if not counts:
        raise netlist.NetlistError(f"the filter instantiates no {ota}")
    return counts


def count_faults(counts, per_ota):
    """Messages for every OTA that has other than per_ota separate npn13G2."""
    faults = []
    for name, count in counts.items():
        if count.separate != per_ota:
            faults.append(f"{name} has {count.separate} separate npn13G2, not {per_ota}")
        faults += [f"{name}: {message}, so its copies share one mismatch draw" for message in count.merged]
        if count.heated:
            faults.append(f"{name} has {count.heated} npn13G2 without selft=0, whose thermal nodes stall the operating point")
    return faults


def devices(circuit, top_elements):
    """(MOS, npn) below the bench's top elements, dummies left out; prints the dummies' count as the op benches do."""
    mos, npn = netlist.mos_and_npn(circuit, top_elements)
    # Dummies at the ends of matched rows stay in an extracted netlist, where they would read 0 - vdss.
    mos, dummies = netlist.shorted(mos)
    print(f"mos_dummies = {len(dummies)}")
    if dummies:
        print(f"# skipped {len(dummies)} MOS with drain and source on one net, such as {dummies[0].name}")
    if not mos or not npn:
        raise netlist.NetlistError(f"the filter holds {len(mos)} MOS and {len(npn)} npn13G2; both must be there")
    return mos, npn


def print_saturation(least, largest, count):
    """The figures sat_margin_mv and npn_vce_max_v with where each was set."""
    print(f"# {count}")
    print(f"sat_margin_mv = {least[0] * 1e3:.4f}")
    print(f"# sat_margin_mv set by {least[1]}")
    print(f"npn_vce_max_v = {largest[0]:.5f}")
    print(f"# npn_vce_max_v set by {largest[1]}")
