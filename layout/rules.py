#!/usr/bin/env python3
"""Our own check of two SG13G2 rules on a drawn GDS: latch-up tie distance (LU.b) and wide-metal spacing."""
import argparse
import heapq
import math
import sys
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layers, as the kit's KLayout DRC deck numbers them
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

METALS = [
    ("Metal1", 8),
    ("Metal2", 10),
    ("Metal3", 30),
    ("Metal4", 50),
    ("Metal5", 67),
    ("TopMetal1", 126),
    ("TopMetal2", 134),
]
VIAS = [19, 29, 49, 66, 125, 133]  # Via1 to Via4, TopVia1, TopVia2, each above the metal of the same index
DRAWING, PIN, FILLER, SLIT, TEXT_PURPOSE, METAL_RESISTOR = 0, 2, 22, 24, 25, 29

SUBSTRATE_NET = "VSS"
LU_B_MAX_UM = 20.0
LU_B_TOLERANCE_UM = 0.001
LU_B_MAX_PIECES = 1000000


class RuleError(Exception):
    pass


class SpacingRule:
    def __init__(self, name, metal, wide_um, run_um, space_um):
        self.name = name
        self.metal = metal
        self.wide_um = wide_um
        self.run_um = run_um
        self.space_um = space_um
        self.window_um = max(1.0, 2 * space_um)


# Wide-metal spacing: M1.e, M1.f, Mn.e, Mn.f and TM2.bR. Width and run must exceed their
# thresholds, and the space must be at least the last figure.
SPACING_RULES = (
    [SpacingRule("m1_e", "Metal1", 0.3, 1.0, 0.22)]
    + [SpacingRule(f"m{n}_e", f"Metal{n}", 0.39, 1.0, 0.24) for n in range(2, 6)]
    + [SpacingRule(f"m{n}_f", f"Metal{n}", 10.0, 10.0, 0.6) for n in range(1, 6)]
    + [SpacingRule("tm2_br", "TopMetal2", 5.0, 50.0, 5.0)]
)


class Design:
    def __init__(self, path, top):
        path = Path(path)
        if not path.is_file():
            raise RuleError(f"no GDS at {path}")
        self.layout = db.Layout()
        try:
            self.layout.read(str(path))
        except RuntimeError as error:
            raise RuleError(f"cannot read {path}: {error}") from None
        if self.layout.cells() == 0:
            raise RuleError(f"{path} holds no cell")
        if not self.layout.has_cell(top):
            raise RuleError(f"{path} has no cell {top}")
        self.top = self.layout.cell(top)
        if self.top.bbox().empty():
            raise RuleError(f"cell {top} in {path} is empty")
        self.dbu = self.layout.dbu

    def region(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def texts(self, layer, datatype):
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Texts()
        return db.Texts(self.top.begin_shapes_rec(index))

    def dbu_of(self, um):
        return int(round(um / self.dbu))

    def um(self, value):
        return value * self.dbu

    def metal(self, number):
        drawn = self.region(number, DRAWING) + self.region(number, FILLER)
        return drawn.merged() - self.region(number, SLIT) - self.region(number, METAL_RESISTOR)

    def metal_labels(self, number):
        return self.texts(number, DRAWING) + self.texts(number, PIN) + self.texts(number, TEXT_PURPOSE)


# LU.b

def derive_layers(design):
    """N+ outside a well and p+ substrate taps, as the kit's deck derives them."""
    activ = design.region(*ACTIV)
    psd = design.region(*PSD)
    substrate = db.Region(design.top.bbox()) - design.region(*NWELL) - design.region(*PWELL_BLOCK)

    # The npn13G2 collector strip is drawn Activ outside pSD and nSD:block, so it counts as
    # N+ here, as it does in the kit's deck. The device's inner active area is drawn on
    # Activ:mask, which neither reads.
    nplus = (activ - psd - design.region(*NSD_BLOCK)) & substrate
    ptap = (activ & psd) & substrate
    return nplus, ptap


def substrate_contacts(design, ptap):
    """Cont on p+ substrate taps whose Metal1 lies on the substrate net."""
    l2n = db.LayoutToNetlist(design.top.name, design.dbu)
    cont = design.region(*CONT)
    l2n.register(cont, "cont")
    l2n.connect(cont)
    conductors, labels = [], False
    for name, number in METALS:
        metal = design.metal(number)
        text = design.metal_labels(number).with_text(SUBSTRATE_NET, False)
        labels = labels or not text.is_empty()
        l2n.register(metal, name)
        l2n.register(text, name + "_label")
        l2n.connect(metal)
        l2n.connect(metal, text)
        conductors.append(metal)
    if not labels:
        raise RuleError(f"no {SUBSTRATE_NET} label on any metal of {design.top.name}")

    l2n.connect(cont, conductors[0])
    for lower, upper, number in zip(conductors, conductors[1:], VIAS):
        via = design.region(number, DRAWING)
        l2n.register(via, f"via{number}")
        l2n.connect(via)
        l2n.connect(lower, via)
        l2n.connect(via, upper)
    l2n.extract_netlist()

    circuit = l2n.netlist().circuit_by_name(design.top.name)
    contacts = db.Region()
    for net in circuit.each_net():
        if SUBSTRATE_NET in net.name.split(","):
            contacts += l2n.shapes_of_net(net, cont, True)

    # The kit's LU.b takes any p+ in PWell as a tie, contacted or not, and so counts the
    # npn13G2 cell's own p+ ring, which has no contacts. We count only the area of each
    # contact that lands on p+, so an uncontacted ring, or any stretch of p+ away from its
    # contacts, is no tie.
    return contacts.merged() & ptap


def segment_distances(points, starts, ends):
    """Distance from each point (rows) to each segment (columns)."""
    span = ends - starts
    length2 = np.maximum(np.einsum("ij,ij->i", span, span), 1e-12)
    offset_x = points[:, 0, None] - starts[None, :, 0]
    offset_y = points[:, 1, None] - starts[None, :, 1]
    along = np.clip((offset_x * span[:, 0] + offset_y * span[:, 1]) / length2, 0.0, 1.0)
    return np.hypot(offset_x - along * span[:, 0], offset_y - along * span[:, 1])


def split(vertices):
    """Cuts a convex piece across its longer side into two halves."""
    axis = int(np.ptp(vertices[:, 1]) > np.ptp(vertices[:, 0]))
    cut = 0.5 * (vertices[:, axis].min() + vertices[:, axis].max())
    points = vertices.tolist()
    halves = []
    for sign in (1.0, -1.0):
        kept = []
        for here, there in zip(points, points[1:] + points[:1]):
            inside_here = sign * (cut - here[axis]) >= 0
            if inside_here:
                kept.append(here)
            if inside_here != (sign * (cut - there[axis]) >= 0):
                fraction = (cut - here[axis]) / (there[axis] - here[axis])
                kept.append([here[0] + fraction * (there[0] - here[0]), here[1] + fraction * (there[1] - here[1])])
        halves.append(np.array(kept))
    return halves


class Piece:
    """A convex part of N+ with the tie edges that can be nearest to it, and bounds on its worst distance."""

    def __init__(self, vertices, starts, ends):
        centre = vertices.mean(axis=0)
        radius = np.hypot(*(vertices - centre).T).max()
        distances = segment_distances(np.vstack([vertices, centre]), starts, ends)
        nearest = distances[:-1].min(axis=1)
        self.vertices = vertices
        # Distance to one tie edge is convex, so its largest value on the piece is at a
        # vertex. The worst distance therefore lies between these two bounds.
        self.lower = nearest.max()
        self.upper = distances[:-1].max(axis=0).min()
        self.where = vertices[nearest.argmax()]
        near = distances[-1] - radius <= self.upper
        self.starts, self.ends = starts[near], ends[near]


class EdgeGrid:
    """Tie edges binned on a square grid, to find those near a piece quickly."""

    def __init__(self, starts, ends, cell):
        self.starts, self.ends, self.cell = starts, ends, cell
        low = np.floor(np.minimum(starts, ends) / cell).astype(int)
        high = np.floor(np.maximum(starts, ends) / cell).astype(int)
        self.bins = {}
        for index, (x0, y0, x1, y1) in enumerate(np.hstack([low, high])):
            for x in range(x0, x1 + 1):
                for y in range(y0, y1 + 1):
                    self.bins.setdefault((x, y), []).append(index)
        self.extent = (low.min(axis=0), high.max(axis=0))

    def near(self, vertices, reach):
        """Indices of the edges in every bin within reach of the vertices' box."""
        low = np.maximum(np.floor((vertices.min(axis=0) - reach) / self.cell).astype(int), self.extent[0])
        high = np.minimum(np.floor((vertices.max(axis=0) + reach) / self.cell).astype(int), self.extent[1])
        found = [self.bins.get((x, y), ()) for x in range(low[0], high[0] + 1) for y in range(low[1], high[1] + 1)]
        return np.unique(np.fromiter((index for group in found for index in group), dtype=int))

    def candidates(self, vertices):
        """Every edge that can be the nearest one to some point of a convex piece."""
        centre = vertices.mean(axis=0)
        radius = np.hypot(*(vertices - centre).T).max()
        reach = self.cell
        indices = self.near(vertices, reach)
        while not len(indices):
            reach *= 2
            indices = self.near(vertices, reach)
        # Any edge bounds the distance from every point of the piece, so the nearest edge
        # of each point lies within that bound of the piece.
        bound = (segment_distances(centre[None, :], self.starts[indices], self.ends[indices])[0] + radius).min()
        indices = self.near(vertices, bound)
        return self.starts[indices], self.ends[indices]


def lu_b_worst(nplus, ties, tolerance):
    """Largest distance, in dbu, from any point of N+ to the nearest tie, and where it is."""
    # The kit's LU.b flags only an N+ shape of which no part lies within 20 um of a tie. We
    # take the farthest point of every shape instead.
    if ties.is_empty():
        return math.inf, nplus.bbox().center()

    # N+ excludes pSD and every tie lies in pSD, so no N+ point is inside a tie and its
    # distance is the one to the nearest tie edge.
    edges = list(ties.edges().each())
    starts = np.array([[edge.p1.x, edge.p1.y] for edge in edges], dtype=float)
    ends = np.array([[edge.p2.x, edge.p2.y] for edge in edges], dtype=float)
    grid = EdgeGrid(starts, ends, 5000.0)

    heap, lower, where, pieces = [], -1.0, None, 0
    for polygon in nplus.decompose_convex_to_region().each():
        vertices = np.array([[point.x, point.y] for point in polygon.each_point_hull()], dtype=float)
        piece = Piece(vertices, *grid.candidates(vertices))
        heapq.heappush(heap, (-piece.upper, id(piece), piece))
    while heap:
        piece = heapq.heappop(heap)[2]
        if piece.lower > lower:
            lower, where = piece.lower, piece.where
        if piece.upper <= lower + tolerance:
            return piece.upper, db.Point(*map(round, where))
        pieces += 1
        if pieces > LU_B_MAX_PIECES:
            raise RuleError(f"tie distance not bound to {tolerance} dbu after {LU_B_MAX_PIECES} pieces")
        for half in split(piece.vertices):
            child = Piece(half, piece.starts, piece.ends)
            heapq.heappush(heap, (-child.upper, id(child), child))
    raise RuleError("tie distance search ended without a bound")


# Wide-metal spacing

def least_wide_space(design, rule):
    """Least space beside a line of the rule's width over its run, within the rule's window."""
    number = dict(METALS)[rule.metal]
    metal = design.region(number, DRAWING)
    if rule.metal == "TopMetal2":
        # TM2.bR leaves inductors out
        lines = metal - design.region(*IND)
    else:
        lines = metal
    half = design.dbu_of(rule.wide_um / 2)
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return None, None

    # Shielding is off because the edges of a line and of its own wide part coincide and
    # would hide every space. A space is then also measured through a shape lying between
    # two lines, and such a space is never less than the one to that shape.
    pairs = metal.separation_check(
        wide, design.dbu_of(rule.window_um), False, db.Region.Euclidian, None,
        design.dbu_of(rule.run_um) + 1, None, False)
    least, where = None, None
    for pair in pairs.each():
        distance = pair.distance()
        if least is None or distance < least:
            least, where = distance, pair.bbox().center()
    return least, where


# Report

def check(path, top):
    design = Design(path, top)
    lines, violations = [], 0

    nplus, ptap = derive_layers(design)
    if nplus.is_empty():
        raise RuleError(f"no N+ outside a well in {top}")
    ties = substrate_contacts(design, ptap)
    worst, where = lu_b_worst(nplus, ties, design.dbu_of(LU_B_TOLERANCE_UM))
    worst_um = design.um(worst)
    lines.append(f"lu_b_worst_um = {worst_um:.3f}")
    if ties.is_empty():
        lines.append(f"# lu_b: no contacted tie on {SUBSTRATE_NET}")
    elif where is not None:
        lines.append(f"# lu_b: worst N+ at x = {design.um(where.x):.3f}, y = {design.um(where.y):.3f} um")
    if worst_um > LU_B_MAX_UM:
        violations += 1
        lines.append(f"# lu_b: violation, N+ lies {worst_um:.3f} um from a contacted tie, at most {LU_B_MAX_UM} um")

    for rule in SPACING_RULES:
        least, where = least_wide_space(design, rule)
        if least is None:
            lines.append(f"{rule.name}_space_um = none")
            lines.append(f"# {rule.name}: no space under {rule.window_um} um beside {rule.metal} wider than "
                         f"{rule.wide_um} um over a run above {rule.run_um} um")
            continue
        least_um = design.um(least)
        lines.append(f"{rule.name}_space_um = {least_um:.3f}")
        lines.append(f"# {rule.name}: at x = {design.um(where.x):.3f}, y = {design.um(where.y):.3f} um")
        if least < design.dbu_of(rule.space_um):
            violations += 1
            lines.append(f"# {rule.name}: violation, {least_um:.3f} um beside {rule.metal} wider than "
                         f"{rule.wide_um} um, at least {rule.space_um} um")

    lines.append(f"violations = {violations}")
    return lines, violations


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on a GDS")
    parser.add_argument("gds")
    parser.add_argument("--top", default="ota")
    args = parser.parse_args(argv)
    try:
        lines, violations = check(args.gds, args.top)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    print("\n".join(lines))
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
