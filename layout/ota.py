#!/usr/bin/env python3
"""Draw the cell `ota` of ip/ota.sp with its core of ip/ota_core.sp, flat: build/gds/ota.gds and doc/ota_layout.png."""

import math
import os
import sys
import tempfile
from collections import defaultdict
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "gds"
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

# Device sizes, as in ip/ota.sp and ip/ota_core.sp
# MOS: name: (type, w, l, ng, drain, gate, source), w in um over all fingers
CASCODE_GATE = "VCN"  # MN3C/MN4C gate wire

MOS = {
    "MPX1": ("pmos", 4, 4, 1, "IXI", "IXI", "PS1"),
    "MPX2": ("pmos", 4, 4, 1, "IXI", "IXI", "PS2"),
    "MPX3": ("pmos", 4, 4, 1, "IXI", "IXI", "PS3"),
    "MPX4": ("pmos", 4, 4, 1, "IXI", "IXI", "PS4"),
    "MB1A": ("pmos", 4, 4, 1, "S1", "IXI", "PB1A"),
    "MB1B": ("pmos", 4, 4, 1, "S1", "IXI", "PB1B"),
    "MB1C": ("pmos", 4, 4, 1, "S1", "IXI", "PB1C"),
    "MB1D": ("pmos", 4, 4, 1, "S1", "IXI", "PB1D"),
    "MB1E": ("pmos", 4, 4, 1, "S1", "IXI", "PB1E"),
    "MB2A": ("pmos", 4, 4, 1, "S2", "IXI", "PB2A"),
    "MB2B": ("pmos", 4, 4, 1, "S2", "IXI", "PB2B"),
    "MB2C": ("pmos", 4, 4, 1, "S2", "IXI", "PB2C"),
    "MB2D": ("pmos", 4, 4, 1, "S2", "IXI", "PB2D"),
    "MB2E": ("pmos", 4, 4, 1, "S2", "IXI", "PB2E"),
    "MU1": ("pmos", 4, 4, 1, "NI", "IXI", "PU1"),
    "MU2": ("pmos", 4, 4, 1, "VCF", "IXI", "PU2"),
    "MU3": ("pmos", 4, 4, 1, "VCN", "IXI", "PU3"),
    "MU4": ("pmos", 4, 4, 1, "VCN", "IXI", "PU4"),
    "MU5": ("pmos", 4, 4, 1, "VSS", "IXI", "PU5"),
    "MNI": ("nmos", 4, 8, 1, "NI", "NI", "NS0"),
    "M1": ("pmos", 20, 2, 4, "D1", "INP", "S1"),
    "M2": ("pmos", 20, 2, 4, "D2", "INN", "S2"),
    "MI1": ("nmos", 4, 8, 1, "D1", "NI", "NS1"),
    "MI2": ("nmos", 4, 8, 1, "D2", "NI", "NS2"),
    "MF1": ("nmos", 16, 2, 2, "F1", "D1", "K1"),
    "MF2": ("nmos", 16, 2, 2, "F2", "D2", "K2"),
    "MF1C": ("nmos", 4, 0.5, 1, "S1", "VCF", "F1"),
    "MF2C": ("nmos", 4, 0.5, 1, "S2", "VCF", "F2"),
    "MC1": ("nmos", 16, 2, 2, "H1", "D1", "E1"),
    "MC2": ("nmos", 16, 2, 2, "H2", "D2", "E2"),
    "MC1C": ("nmos", 4, 0.5, 1, "A", "VCF", "H1"),
    "MC2C": ("nmos", 4, 0.5, 1, "B", "VCF", "H2"),
    "MNCF": ("nmos", 1, 4, 1, "VCF", "VCF", "KF"),
    "MNCN": ("nmos", 16, 1, 2, "VCN", "VCN", "VRT"),
    "MSA": ("nmos", 8, 1, 1, "SL", "A", "TS"),
    "MSB": ("nmos", 8, 1, 1, "SL", "B", "TS"),
    "MSR": ("nmos", 16, 1, 2, "GV", "VR", "TS"),
    "MNS": ("nmos", 4, 8, 1, "TS", "NI", "NSS"),
    "MPL1": ("pmos", 4, 2, 1, "SL", "SL", "VDD"),
    "MPL2": ("pmos", 4, 2, 1, "GV", "SL", "VDD"),
    "MPV": ("pmos", 20, 1, 2, "VB", "GV", "VDD"),
    "MPY": ("pmos", 16, 4, 2, "IYI", "IYI", "VDD"),
    "MPY2": ("pmos", 16, 4, 2, "NY", "IYI", "VDD"),
    "MNY": ("nmos", 80, 8, 8, "NY", "NY", "VSS"),
    "MNT": ("nmos", 80, 8, 8, "T", "NY", "VSS"),
    "MN3C": ("nmos", 16, 1, 2, "G3", CASCODE_GATE, "C3"),
    "MN4C": ("nmos", 16, 1, 2, "G4", CASCODE_GATE, "C4"),
    "MPR": ("pmos", 64.2, 2.14, 4, "NPB", "NPB", "VDD"),
    "MPCP": ("pmos", 5, 1, 1, "VCP", "VCP", "NPB"),
    "MNPY": ("nmos", 10, 8, 1, "VCP", "NY", "VSS"),
    "MP3": ("pmos", 256.8, 2.14, 12, "G3", "G3", "VDD"),
    "MP3O": ("pmos", 256.8, 2.14, 12, "M3O", "G3", "VDD"),
    "MP3OC": ("pmos", 20, 1, 2, "OUT", "VCP", "M3O"),
    "MP4": ("pmos", 256.8, 2.14, 12, "G4", "G4", "VDD"),
    "MP4O": ("pmos", 256.8, 2.14, 12, "M4O", "G4", "VDD"),
    "MP4OC": ("pmos", 20, 1, 2, "G5", "VCP", "M4O"),
    "MN5": ("nmos", 307.0, 3.07, 20, "G5", "G5", "VSS"),
    "MN6": ("nmos", 307.0, 3.07, 20, "M6", "G5", "VSS"),
    "MN6C": ("nmos", 32, 1, 4, "OUT", "VCN2", "M6"),
    "MNC2": ("nmos", 12.8, 1, 1, "VCN2", "VCN2", "NNB"),
    "MNR": ("nmos", 122.8, 3.07, 8, "NNB", "NNB", "VSS"),
    "MPNY": ("pmos", 3.2, 4, 1, "VCN2", "IYI", "VDD"),
}

# rppd: name: (w, l, a, b), l in um; the long ones are drawn as equal series units
RPPD = {
    "RPX1": (0.5, 77, "VDD", "PS1"),
    "RPX2": (0.5, 77, "VDD", "PS2"),
    "RPX3": (0.5, 77, "VDD", "PS3"),
    "RPX4": (0.5, 77, "VDD", "PS4"),
    "RB1A": (0.5, 77, "VDD", "PB1A"),
    "RB1B": (0.5, 77, "VDD", "PB1B"),
    "RB1C": (0.5, 77, "VDD", "PB1C"),
    "RB1D": (0.5, 77, "VDD", "PB1D"),
    "RB1E": (0.5, 77, "VDD", "PB1E"),
    "RB2A": (0.5, 77, "VDD", "PB2A"),
    "RB2B": (0.5, 77, "VDD", "PB2B"),
    "RB2C": (0.5, 77, "VDD", "PB2C"),
    "RB2D": (0.5, 77, "VDD", "PB2D"),
    "RB2E": (0.5, 77, "VDD", "PB2E"),
    "RU1": (0.5, 77, "VDD", "PU1"),
    "RU2": (0.5, 77, "VDD", "PU2"),
    "RU3": (0.5, 77, "VDD", "PU3"),
    "RU4": (0.5, 77, "VDD", "PU4"),
    "RU5": (0.5, 77, "VDD", "PU5"),
    "RNI": (0.5, 77, "NS0", "VSS"),
    "RS": (1, 154, "S1", "S2"),
    "RCS1": (0.5, 38.5, "S1", "CSA"),
    "RCS2": (0.5, 38.5, "CSB", "S2"),
    "RI1": (0.5, 77, "NS1", "VSS"),
    "RI2": (0.5, 77, "NS2", "VSS"),
    "RF1": (1, 95, "K1", "VSS"),
    "RF2": (1, 95, "K2", "VSS"),
    "RC1": (1, 95, "E1", "VSS"),
    "RC2": (1, 95, "E2", "VSS"),
    "RCF": (0.5, 350, "KF", "VSS"),
    "RRT": (0.5, 19.25, "VRT", "VR"),
    "RRB": (0.5, 525.5, "VR", "VSS"),
    "RNS": (0.5, 77, "NSS", "VSS"),
}
SERIES = {"RS": 2, "RF1": 2, "RF2": 2, "RC1": 2, "RC2": 2, "RCF": 5, "RRB": 7}

# cap_cmim: name: (w, l, top plate, bottom plate)
CMIM = {
    "CS": (25.4, 25.4, "CSA", "CSB"),
    "CC": (30.4, 30.4, "GV", "VB"),
}

# Gain cell: 32 rows of 16, rows in this order four times over
GAIN_ROWS = ["Q1", "Q2", "Q3", "Q4", "Q4", "Q3", "Q2", "Q1"] * 4
NPN = {  # collector, base, emitter
    "Q1": ("VB", "VB", "A"),
    "Q2": ("VB", "VB", "B"),
    "Q3": ("C3", "A", "T"),
    "Q4": ("C4", "B", "T"),
}
NPN_PER_ROW = 16
PORTS = ["VDD", "VSS", "INP", "INN", "OUT", "IXI", "IYI"]

# Layers
LAYER = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "metal1": (8, 0), "metal2": (10, 0),
    "psd": (14, 0), "via1": (19, 0), "via2": (29, 0), "metal3": (30, 0), "nwell": (31, 0),
    "tgo": (44, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0),
}
PIN = {"metal1": (8, 2), "metal2": (10, 2), "metal3": (30, 2), "metal4": (50, 2)}
SPACE = {"metal1": 0.18, "metal2": 0.21, "metal3": 0.21, "metal4": 0.21, "metal5": 0.21, "topmetal1": 1.64}
GRID = 0.005

# Routing
VIA = 0.19
WIRE = 0.3          # tracks, trunks
STUB = 0.2          # stubs between S/D fingers and gates
PAD = 0.4           # stacked-via landing, above the metal minimum area
TRACK_GAP = 0.5
RAIL_TRACK = 0.8    # VDD and VSS tracks


def snap(value):
    return round(round(value / GRID) * GRID, 4)


# Drawing with net tags
class Drawing:
    def __init__(self, cell):
        self.cell = cell
        self.shapes = defaultdict(list)

    def rect(self, layer, x0, y0, x1, y1, net=None):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        number, kind = LAYER[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=kind))
        if layer in SPACE:
            self.shapes[layer].append((x0, y0, x1, y1, net))

    def box(self, layer, x, y, width, height, net=None):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)

    def tag(self, layer, x0, y0, x1, y1, net):
        """Record a shape drawn inside a device cell, for the net check."""
        self.shapes[layer].append((snap(x0), snap(y0), snap(x1), snap(y1), net))

    def via(self, x, y, lower, upper, net, end_pad=0.3):
        """Cuts from metal `lower` to metal `upper` (1 to 5) at x, y, with landing pads."""
        for level in range(lower, upper + 1):
            size = end_pad if level in (lower, upper) else PAD
            self.box(f"metal{level}", x, y, size, size, net)
            if level < upper:
                self.box(f"via{level}", x, y, VIA, VIA)

    def check(self):
        """Shapes of our own wiring closer than the metal space: shorts, spacing faults, and on the
        track and trunk layers, where no tab bridges two shapes of a net, notches."""
        faults = []
        for layer, shapes in self.shapes.items():
            space = SPACE[layer]
            items = sorted((s for s in shapes if s[4] is not None), key=lambda s: s[0])
            active = []
            for shape in items:
                x0, y0, x1, y1, net = shape
                active = [a for a in active if a[2] + space > x0]
                for a in active:
                    gap_x = max(x0 - a[2], a[0] - x1)
                    gap_y = max(y0 - a[3], a[1] - y1)
                    gap = math.hypot(gap_x, gap_y) if gap_x > 0 and gap_y > 0 else max(gap_x, gap_y)
                    notch = layer in ("metal3", "metal4") and gap > 1e-6
                    if gap < space - 1e-6 and (a[4] != net or notch):
                        faults.append((layer, a, shape))
                active.append(shape)
        return faults


# Kit PCells, made one at a time in KLayout and read into gdstk
class Kit:
    def __init__(self, library):
        import klayout.db as db
        sys.modules.setdefault("pya", db)
        python = PDK / "libs.tech" / "klayout" / "python"
        sys.path += [str(python), str(python / "pycell4klayout-api" / "source" / "python")]
        # The kit's PCell library writes preprocessed modules under fixed names in the temp
        # folder and deletes them, so two builds at once race; each build takes its own.
        BUILD.mkdir(parents=True, exist_ok=True)
        tempfile.tempdir = tempfile.mkdtemp(prefix="pcells-", dir=BUILD)
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
        self.db = db
        self.library = library
        self.cells = {}
        self.info = {}
        (BUILD / "pcells").mkdir(parents=True, exist_ok=True)

    def pcell(self, kind, **params):
        key = kind + "_" + "_".join(f"{k}{v}" for k, v in sorted(params.items()))
        key = key.replace(".", "p")
        if key in self.cells:
            return self.cells[key], self.info[key]
        db = self.db
        layout = db.Layout()
        variant = layout.create_cell(kind, "SG13_dev", {k: f"{v}u" if k in ("w", "l") else str(v)
                                                         for k, v in params.items()})
        if variant is None:
            raise SystemExit(f"layout: PCell {kind} {params} was not made")
        top = layout.create_cell(key)
        top.insert(db.CellInstArray(variant.cell_index(), db.Trans()))
        top.flatten(True)
        info = defaultdict(list)
        for index in layout.layer_indexes():
            layer = layout.get_info(index)
            region = db.Region(top.begin_shapes_rec(index))
            for polygon in region.merged().each() if layer.datatype != 0 else region.each():
                box = polygon.bbox()
                info[(layer.layer, layer.datatype)].append(
                    (box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu))
        path = BUILD / "pcells" / f"{key}.gds"
        options = db.SaveLayoutOptions()
        options.add_cell(top.cell_index())
        layout.write(str(path), options)
        cell = [c for c in gdstk.read_gds(str(path)).cells if c.name == key][0]
        self.library.add(cell)
        self.cells[key], self.info[key] = cell, info
        return cell, info

    def npn(self):
        if "npn13G2" not in self.cells:
            source = gdstk.read_gds(str(PDK / "libs.ref" / "sg13g2_pr" / "gds" / "sg13g2_pr.gds"))
            cell = [c for c in source.cells if c.name == "npn13G2"][0]
            for child in [cell] + cell.dependencies(True):
                self.library.add(child)
            self.cells["npn13G2"] = cell
        return self.cells["npn13G2"]


class Pin:
    """A device terminal: a Metal1 point that takes a stub up (Metal2) or down (Metal4)."""

    def __init__(self, net, x, y, direction, start=1):
        self.net, self.x, self.y, self.direction, self.start = net, x, y, direction, start


# Device units: one PCell instance, drawn at the unit's Activ origin
class MosUnit:
    def __init__(self, kit, name, kind, w, l, ng, drain, gate, source, down=()):
        self.name, self.kind = name, kind
        self.cell, info = kit.pcell("nmosHV" if kind == "nmos" else "pmosHV", w=w, l=l, ng=ng)
        self.height = w / ng
        self.fingers = sorted(b for b in info[(8, 0)] if abs(b[3] - b[1] - self.height) < 1e-6)
        self.polys = sorted(info[(5, 0)])
        active = [b for b in info[(1, 0)] if abs(b[3] - self.height) < 1e-6][0]
        self.width = active[2]
        self.nets = [source if index % 2 == 0 else drain for index in range(len(self.fingers))]
        self.gate = gate
        self.down = set(down)  # nets whose fingers take their stub down

    def draw(self, drawing, x, y):
        drawing.cell.add(gdstk.Reference(self.cell, (x, y)))
        top = y + self.height
        pins = []
        for finger, net in zip(self.fingers, self.nets):
            center = x + (finger[0] + finger[2]) / 2
            drawing.tag("metal1", x + finger[0], y, x + finger[2], top, net)
            if net in self.down:
                pins.append(Pin(net, center, y + 0.2, "down"))
            else:
                drawing.box("metal1", center, top - 0.2, 0.3, 0.3, net)
                pins.append(Pin(net, center, top - 0.2, "up"))
        # gate strip over the top of the fingers
        left, right = x + self.polys[0][0], x + self.polys[-1][2]
        for poly in self.polys:
            drawing.rect("gatpoly", x + poly[0], top, x + poly[2], top + 0.66)
        drawing.rect("gatpoly", left, top + 0.3, right, top + 0.66)
        centers = [x + (poly[0] + poly[2]) / 2 for poly in self.polys]
        for center in centers:
            drawing.box("cont", center, top + 0.48, 0.16, 0.16)
        drawing.rect("metal1", centers[0] - 0.2, top + 0.35, centers[-1] + 0.2, top + 0.61, self.gate)
        pins.append(Pin(self.gate, centers[0], top + 0.48, "down" if self.gate in self.down else "up"))
        margin = 0.62 if self.kind == "pmos" else 0.27
        drawing.rect("tgo", x - margin, y - margin, x + self.width + margin, top + 0.66 + margin)
        return pins

    @property
    def top(self):
        return self.height + 0.66


class ResUnit:
    def __init__(self, kit, name, w, l, top_net, bottom_net):
        self.name = name
        self.cell, info = kit.pcell("rppd", w=w, l=l, b=0)
        pads = sorted(info[(8, 0)], key=lambda b: b[1])
        self.pads = pads
        self.width = w
        self.height = l
        self.top_net, self.bottom_net = top_net, bottom_net

    def draw(self, drawing, x, y):
        # the body starts at y; the bottom contact lies below it
        drawing.cell.add(gdstk.Reference(self.cell, (x, y)))
        low, high = self.pads
        center = x + self.width / 2
        drawing.tag("metal1", x + low[0], y + low[1], x + low[2], y + low[3], self.bottom_net)
        drawing.tag("metal1", x + high[0], y + high[1], x + high[2], y + high[3], self.top_net)
        return [Pin(self.bottom_net, center, y + (low[1] + low[3]) / 2, "down"),
                Pin(self.top_net, center, y + (high[1] + high[3]) / 2, "up")]

    @property
    def top(self):
        return self.height + 0.5


class CapUnit:
    """cmim with its bottom plate (Metal5) and top plate (TopMetal1) brought down to Metal4 at its foot."""

    def __init__(self, kit, name, w, l, top_net, bottom_net):
        self.name = name
        self.cell, _ = kit.pcell("cmim", w=w, l=l)
        self.width, self.height = w, l
        self.top_net, self.bottom_net = top_net, bottom_net

    def draw(self, drawing, x, y):
        # the plate sits 5 um up, leaving the foot for the two connections
        base = y + 5.0
        drawing.cell.add(gdstk.Reference(self.cell, (x, base)))
        drawing.tag("metal5", x - 0.6, base - 0.6, x + self.width + 0.6, base + self.height + 0.6, self.bottom_net)
        # bottom plate: a Metal5 tab down into the foot, Via4 to Metal4
        bottom_x = x + 2.0
        drawing.rect("metal5", bottom_x - 1.0, y + 0.4, bottom_x + 1.0, base, self.bottom_net)
        for dx in (-0.5, 0.5):
            drawing.box("via4", bottom_x + dx, y + 1.0, VIA, VIA)
        drawing.rect("metal4", bottom_x - 0.8, y + 0.6, bottom_x + 0.8, y + 1.4, self.bottom_net)
        # top plate: a TopMetal1 tab into the foot, TopVia1 to a Metal5 island, Via4 to Metal4
        top_x = x + self.width - 3.0
        drawing.rect("topmetal1", top_x - 1.6, y, top_x + 1.6, base + 1.2, self.top_net)
        drawing.rect("metal5", top_x - 1.2, y + 0.2, top_x + 1.2, y + 2.2, self.top_net)
        drawing.box("topvia1", top_x, y + 1.2, 0.42, 0.42)
        for dx in (-0.6, 0.6):
            drawing.box("via4", top_x + dx, y + 1.2, VIA, VIA)
        drawing.rect("metal4", top_x - 1.0, y + 0.8, top_x + 1.0, y + 1.6, self.top_net)
        return [Pin(self.bottom_net, bottom_x, y + 1.0, "down", start=4),
                Pin(self.top_net, top_x, y + 1.2, "down", start=4)]

    @property
    def top(self):
        return self.height + 5.6


# Gain cell
# The kit's npn13G2 cell spans x -3.35..3.35 and y -3.33..3.78 about its origin. Its collector
# strip (Metal1) lies at y 1.01..1.25, its base strip at -1.26..-1.02, its emitter (Metal2)
# at -0.785..0.77, and the sides of its uncontacted p+ ring are centred at y 3.33 and -2.88.
RING_TOP = 3.33
RING_BOTTOM = -2.88
NPN_PITCH_X = 6.7
NPN_PITCH_Y = 7.11
TIE_ROW = 1.6
GAP_TRUNKS = ["C3", "A", "VB", "T", "B", "C4"]
GAP_PITCH = 1.1


class GainCell:
    """npn13G2 rows of one device each, a contacted ptap row every fourth row, trunks in a middle column."""

    def __init__(self, kit, rows=GAIN_ROWS, per_row=NPN_PER_ROW):
        self.cell = kit.npn()
        self.rows, self.per_row = rows, per_row
        self.columns = per_row + 1
        self.gap = per_row // 2
        self.width = self.columns * NPN_PITCH_X + 3.0
        groups = math.ceil(len(rows) / 4)
        self.height = len(rows) * NPN_PITCH_Y + (groups + 1) * TIE_ROW

    def centers(self, x0, y0):
        """Row centres and tie-row bottoms, from the bottom."""
        rows, ties = [], []
        cursor = y0
        for index in range(len(self.rows)):
            if index % 4 == 0:
                ties.append(cursor)
                cursor += TIE_ROW
            rows.append(cursor + 3.33)
            cursor += NPN_PITCH_Y
        ties.append(cursor)
        return rows, ties

    def trunk_x(self, x0):
        middle = x0 + 3.0 + (self.gap + 0.5) * NPN_PITCH_X
        return {net: middle + (index - 2.5) * GAP_PITCH for index, net in enumerate(GAP_TRUNKS)}

    def draw(self, drawing, kit, x0, y0):
        """Returns the trunk x of each net and the span of its rows."""
        left = x0 + 3.0
        xs = [left + 3.35 + NPN_PITCH_X * k for k in range(self.columns) if k != self.gap]
        right = left + self.columns * NPN_PITCH_X
        rows, ties = self.centers(x0, y0)
        trunks = self.trunk_x(x0)
        reach = {}

        # devices and their row straps
        for device, yc in zip(self.rows, rows):
            collector, base, emitter = NPN[device]
            for xc in xs:
                drawing.cell.add(gdstk.Reference(self.cell, (xc, yc)))
                drawing.tag("metal2", xc - 0.925, yc - 0.785, xc + 0.925, yc + 0.77, emitter)
                drawing.tag("metal1", xc - 0.35, yc - 0.785, xc + 0.35, yc + 0.77, emitter)
            drawing.rect("metal1", xs[0] - 0.925, yc + 1.01, xs[-1] + 0.925, yc + 1.25, collector)
            drawing.rect("metal2", xs[0] - 0.925, yc - 0.15, xs[-1] + 0.925, yc + 0.15, emitter)
            drawing.via(trunks[emitter], yc, 2, 4, emitter)
            drawing.rect("metal1", trunks[collector] - 0.15, yc + 1.01, trunks[collector] + 0.15, yc + 1.75, collector)
            drawing.via(trunks[collector], yc + 1.5, 1, 4, collector)
            drawing.rect("metal1", xs[0] - 0.975, yc - 1.26, xs[-1] + 0.975, yc - 1.02, base)
            drawing.rect("metal1", trunks[base] - 0.15, yc - 1.75, trunks[base] + 0.15, yc - 1.02, base)
            drawing.via(trunks[base], yc - 1.5, 1, 4, base)
            for net, y in ((emitter, yc), (collector, yc + 1.5), (base, yc - 1.5)):
                low, high = reach.get(net, (y, y))
                reach[net] = (min(low, y), max(high, y))

        # substrate: ring contacts, tie rows and the VSS straps over both
        for yc in rows:
            for xc in xs:
                for dx in [0.6 * k for k in range(-4, 5)]:
                    drawing.box("cont", xc + dx, yc + RING_TOP, 0.16, 0.16)
                    drawing.box("cont", xc + dx, yc + RING_BOTTOM, 0.16, 0.16)
        tap, _ = kit.pcell("ptap1", w=snap(right - left), l=0.78)
        for bottom in ties:
            drawing.cell.add(gdstk.Reference(tap, (left, bottom + 0.41)))
        lines = sorted([(yc + RING_TOP, "ring") for yc in rows] + [(yc + RING_BOTTOM, "ring") for yc in rows]
                       + [(bottom + 0.8, "tie") for bottom in ties])
        straps = []
        index = 0
        while index < len(lines):
            start = lines[index][0]
            stop = start
            while index + 1 < len(lines) and lines[index + 1][0] - stop < 2.0:
                index += 1
                stop = lines[index][0]
            straps.append((start - 0.4, stop + 0.4))
            index += 1
        for low, high in straps:
            drawing.rect("metal1", x0 + 0.5, low, right, high, "VSS")
        # VSS bar at the left edge, up to Metal3
        drawing.rect("metal1", x0 + 0.5, straps[0][0], x0 + 2.5, straps[-1][1], "VSS")
        drawing.rect("metal2", x0 + 0.5, straps[0][0], x0 + 2.5, straps[-1][1], "VSS")
        drawing.rect("metal3", x0 + 0.5, straps[0][0], x0 + 2.5, straps[-1][1], "VSS")
        for low, high in straps:
            for dx in (1.0, 2.0):
                drawing.box("via1", x0 + dx, (low + high) / 2, VIA, VIA)
                drawing.box("via2", x0 + dx, (low + high) / 2, VIA, VIA)
        return trunks, reach


# Floorplan: device rows from the bottom, each a list of groups.
# A group shares one tap (and for PMOS one n-well on the tap's net); "D" is a dummy on that net.
# A MOS name in SPLIT is drawn as that many units, one per mention, in the order given.
SPLIT = {  # name: (units, fingers per unit)
    "M1": (2, 2), "M2": (2, 2),
    "MP3": (8, 2), "MP3O": (8, 2), "MP4": (8, 2), "MP4O": (8, 2),
    "MP3OC": (2, 1), "MP4OC": (2, 1),
    "MN5": (2, 10), "MN6": (2, 10), "MN6C": (4, 1),
    "MN3C": (2, 1), "MN4C": (2, 1), "MNY": (4, 1), "MNT": (4, 1),
}
IB_UNITS = ["MB1A", "MB2A", "MPX1", "MU1", "MB2B", "MB1B", "MPX2", "MU2", "MB1C", "MU3",
            "MB2C", "MU4", "MPX3", "MB2D", "MB1D", "MU5", "MPX4", "MB2E", "MB1E"]
FLOORPLAN = [
    ("pmos", [
        {"tap": "VDD", "units": ["D"] + ["MP3", "MP3O", "MP4", "MP4O", "MP4O", "MP4", "MP3O", "MP3"] * 2 + ["D"]},
    ]),
    ("pmos", [
        {"tap": "VDD", "units": ["D"] + ["MP4O", "MP4", "MP3O", "MP3", "MP3", "MP3O", "MP4", "MP4O"] * 2 + ["D"]},
    ]),
    ("pmos", [
        {"tap": "VDD", "down": "source",
         "units": ["D", "MP3OC", "MP4OC", "MP4OC", "MP3OC", "D"]},
        {"tap": "VDD", "units": ["D", "MPY", "MPY2", "D"]},
        {"tap": "VDD", "units": ["MPNY"]},
    ]),
    ("pmos", [
        {"tap": "VDD", "units": ["D"] + IB_UNITS + ["D"]},
        {"tap": "VDD", "units": ["MPCP", "MPR"]},
    ]),
    ("res", [
        {"units": ["D"] + ["R" + name[1:] for name in IB_UNITS] + ["RCS1~", "RS", "RCS2",
                   "RI1", "RNI", "RNS", "RI2", "RF1", "RC1", "RC2", "RF2", "RCF", "RRT", "RRB~", "D"]},
    ]),
    ("nmos", [
        {"tap": "VSS", "down": "source", "units": ["D", "MI1", "MNI", "MNS", "D", "MI2", "D"]},
        {"tap": "VSS", "down": "source", "units": ["D", "MF1", "MC1", "MC2", "MF2", "D"]},
        {"tap": "VSS", "down": "source", "units": ["MNCF", "MNCN", "MNC2"]},
        {"units": ["CS"]},
    ]),
    ("pmos", [
        {"tap": "S1", "down": "all", "units": ["D", "M1", "D"]},
        {"tap": "S2", "down": "all", "units": ["D", "M2", "D"]},
        {"tap": "S2", "down": "all", "units": ["D", "M2", "D"]},
        {"tap": "S1", "down": "all", "units": ["D", "M1", "D"]},
        {"tap": "VDD", "units": ["D", "MPL1", "MPL2", "D"]},
        {"tap": "VDD", "units": ["MPV"]},
        {"units": ["CC"]},
    ]),
    ("nmos", [
        {"tap": "VSS", "units": ["D", "MN5", "MN6", "MN6", "MN5", "D"]},
    ]),
    ("nmos", [
        {"tap": "VSS", "units": ["D", "MNY", "MNT", "MNT", "MNY", "MNY", "MNT", "MNT", "MNY", "D"]},
        {"tap": "VSS", "units": ["MNPY"]},
    ]),
    ("nmos", [
        {"tap": "VSS", "units": ["D", "MF1C", "MC1C", "MC2C", "MF2C", "D"]},
        {"tap": "VSS", "units": ["D", "MSA", "MSR", "MSB", "D"]},
        {"tap": "VSS", "units": ["D", "MN3C", "MN4C", "MN4C", "MN3C", "D"]},
        {"tap": "VSS", "units": ["D", "MN6C", "MN6C", "MN6C", "MN6C", "D"]},
        {"tap": "VSS", "units": ["MNR"]},
    ]),
]

# rppd units: an rppd of n series units keeps its resistance, since each unit adds two heads
HEAD = 0.2725  # um of body with the resistance of two contact heads, at w = 0.5 and 1 um
UNIT_GAP = {"nmos": 1.0, "pmos": 1.4}
GROUP_GAP = 4.0  # PWell of 3.2 um between n-wells of different nets (NBL.c)
TAP_SPACE = 1.2
ROW_MARGIN = 0.8
X_ROWS = 8.0
RAIL = 5.0


def series_units(name):
    w, length, a, b = RPPD[name]
    count = SERIES.get(name, 1)
    unit = snap((length - (count - 1) * HEAD) / count) if count > 1 else length
    nets = [a] + [f"{name}_{index}" for index in range(1, count)] + [b]
    return [(f"{name}.{index}", w, unit, nets[index], nets[index + 1]) for index in range(count)]


class Row:
    def __init__(self, kind, groups):
        self.kind, self.groups = kind, groups


def mos_units(kit, group, kind, used):
    """The group's MOS units, dummies sized as their neighbours."""
    specs = []
    for name in group["units"]:
        if name == "D":
            specs.append(None)
            continue
        kind_, w, l, ng, drain, gate, source = MOS[name]
        if kind_ != kind:
            raise SystemExit(f"layout: {name} is {kind_} in a {kind} row")
        count, fingers = SPLIT.get(name, (1, ng))
        used[name] = used.get(name, 0) + 1
        if used[name] > count:
            raise SystemExit(f"layout: {name} is placed more than {count} times")
        specs.append((f"{name}.{used[name] - 1}" if count > 1 else name,
                      snap(w / count), l, fingers, drain, gate, source))
    units = []
    for index, spec in enumerate(specs):
        if spec is None:
            neighbour = next(s for s in (specs[index + 1:] if index == 0 else specs[index - 1::-1]) if s)
            rail = group["tap"]
            _, w, l, ng, *_ = neighbour
            down = (rail,) if group.get("down") == "all" else ()
            units.append(MosUnit(kit, "dummy", kind, snap(w / ng), l, 1, rail, rail, rail, down=down))
        else:
            name, w, l, ng, drain, gate, source = spec
            down = {"source": (source,), "all": (source, drain, gate)}.get(group.get("down"), ())
            units.append(MosUnit(kit, name, kind, w, l, ng, drain, gate, source, down=down))
    return units


def res_units(kit, group):
    units = []
    for name in group["units"]:
        if name == "D":
            units.append(ResUnit(kit, "dummy", 0.5, 77, "VSS", "VSS"))
            continue
        flip = name.endswith("~")
        name = name.rstrip("~")
        for index, (unit, w, l, a, b) in enumerate(series_units(name)):
            up = flip != (index % 2 == 1)
            units.append(ResUnit(kit, unit, w, l, b if up else a, a if up else b))
    return units


def place_group(drawing, kit, kind, group, x, y, used):
    """Draws one group from x; returns its pins, its top and its right end."""
    pins = []
    start = x
    top = y
    if kind in ("nmos", "pmos") and "tap" in group:
        units = mos_units(kit, group, kind, used)
        base = y + 1.0 + TAP_SPACE
        x += 1.5
        for unit in units:
            pins += unit.draw(drawing, x, base)
            x += unit.width + UNIT_GAP[kind]
            top = max(top, base + unit.top + ROW_MARGIN)
        x += 0.5 - UNIT_GAP[kind]
        height = max(unit.height for unit in units)
        net = group["tap"]
        if kind == "nmos":
            tap, _ = kit.pcell("ptap1", w=snap(x - start), l=0.78)
            drawing.cell.add(gdstk.Reference(tap, (start, y + 0.11)))
        else:
            tap, _ = kit.pcell("ntap1", w=snap(x - start), l=1.0)
            drawing.cell.add(gdstk.Reference(tap, (start, y)))
            drawing.rect("nwell", start - 0.3, y - 0.3, x + 0.3, base + height + 1.3)
        drawing.rect("tgo", start + 1.0, base - 0.62, x - 0.5, base + height + 1.3)
        drawing.tag("metal1", start + 0.2, y + 0.2, x - 0.2, y + 0.7, net)
        drawing.box("metal1", start + 0.6, y + 0.5, 0.3, 0.3, net)
        pins.append(Pin(net, start + 0.6, y + 0.5, "down" if group.get("down") == "all" else "up"))
    elif kind == "res":
        for unit in res_units(kit, group):
            pins += unit.draw(drawing, x, y + 1.0)
            x += unit.width + 1.6
            top = max(top, y + 1.0 + unit.top + ROW_MARGIN)
    else:
        for name in group["units"]:
            w, l, top_net, bottom_net = CMIM[name]
            unit = CapUnit(kit, name, w, l, top_net, bottom_net)
            pins += unit.draw(drawing, x + 0.6, y)
            x += w + 1.2
            top = max(top, y + unit.top + ROW_MARGIN)
    return pins, top, x


def place_row(drawing, kit, row, y, used, keepout=None):
    """Draws one row from y; returns its pins, its top and its right end.

    A group that brings a wire down on Metal4 stays clear of the keep-out range, where the
    gain-cell trunks come down through the row."""
    pins = []
    x = X_ROWS
    top = y
    for group in row.groups:
        if keepout:
            trial, _, end = place_group(Drawing(gdstk.Cell("trial")), kit, row.kind, group, x, y, dict(used))
            if any(pin.direction == "down" for pin in trial) and x < keepout[1] and end > keepout[0]:
                x = keepout[1]
        group_pins, group_top, x = place_group(drawing, kit, row.kind, group, x, y, used)
        pins += group_pins
        top = max(top, group_top)
        x += GROUP_GAP
    return pins, top, x


class Channel:
    def __init__(self, below, above):
        self.below = [p for p in below if p.direction == "up"]
        self.above = [p for p in above if p.direction == "down"]
        self.nets = sorted({p.net for p in self.below + self.above},
                           key=lambda net: (net not in ("VSS", "VDD"), net))

    def width(self, net):
        return RAIL_TRACK if net in ("VSS", "VDD") else WIRE

    def place(self, y):
        """Track y of each net from y; returns the channel's top."""
        self.track = {}
        cursor = y + 0.6
        for net in self.nets:
            half = self.width(net) / 2
            self.track[net] = cursor + half
            cursor += 2 * half + TRACK_GAP
        return cursor + 0.1

    def draw(self, drawing, trunks, vss_x):
        for pin in self.below:
            y = self.track[pin.net]
            drawing.box("metal1", pin.x, pin.y, 0.3, 0.3, pin.net)
            drawing.box("via1", pin.x, pin.y, VIA, VIA)
            drawing.rect("metal2", pin.x - STUB / 2, pin.y - 0.15, pin.x + STUB / 2, y + 0.15, pin.net)
            drawing.box("via2", pin.x, y, VIA, VIA)
        for pin in self.above:
            y = self.track[pin.net]
            drawing.via(pin.x, pin.y, pin.start, 4, pin.net)
            drawing.rect("metal4", pin.x - WIRE / 2, y - 0.15, pin.x + WIRE / 2, pin.y + 0.15, pin.net)
            drawing.box("via3", pin.x, y, VIA, VIA)
        for net in self.nets:
            xs = [p.x for p in self.below + self.above if p.net == net]
            if net == "VSS":
                xs.append(vss_x)
            if net in trunks:
                xs.append(trunks[net])
                drawing.box("via3", trunks[net], self.track[net], VIA, VIA)
            half = self.width(net) / 2
            low = min(xs) - 0.15
            drawing.rect("metal3", low, self.track[net] - half, max(max(xs) + 0.15, low + 0.5),
                         self.track[net] + half, net)


def trunk_column(net, target, low, high, obstacles, left, right):
    """The free Metal4 column nearest the target x over low..high."""
    # trunks keep 1 um from each other, since long parallel runs couple more than they cost in area
    def clear(y0, y1):
        return 1.0 + WIRE / 2 if y1 - y0 > 20.0 else SPACE["metal4"] + WIRE / 2 + 0.05
    blocked = sorted((x0 - clear(y0, y1), x1 + clear(y0, y1)) for x0, y0, x1, y1, other in obstacles
                     if y0 < high + 1.0 and low - 1.0 < y1)
    free, cursor = [], left
    for x0, x1 in blocked:
        if x0 > cursor:
            free.append((cursor, x0))
        cursor = max(cursor, x1)
    free.append((cursor, right))
    best = min((min(max(target, a), b) for a, b in free if b > a), key=lambda x: abs(x - target))
    return snap(best)


def build():
    library = gdstk.Library("ota")
    top = gdstk.Cell("ota")
    library.add(top)
    kit = Kit(library)
    drawing = Drawing(top)
    gain = GainCell(kit)
    rows = [Row(kind, groups) for kind, groups in FLOORPLAN]
    gap_x = gain.trunk_x(0.0)
    keepout = (min(gap_x.values()) - 1.5, max(gap_x.values()) + 1.5)

    # rows drawn once aside, for their pins and heights; the gain-cell trunks come down to the
    # lowest channel that holds one of their nets, and rows above it keep clear of them
    def trial(lowest):
        shapes = []
        for index, row in enumerate(rows):
            pins, height, _ = place_row(Drawing(gdstk.Cell("trial")), kit, row, 0.0, {},
                                        keepout if index >= lowest else None)
            shapes.append((pins, height))
        return shapes
    shapes = trial(len(rows))
    lowest = min(index for index in range(len(rows) + 1)
                 if set(GAP_TRUNKS) & set(Channel(shapes[index - 1][0] if index else [],
                                                   shapes[index][0] if index < len(rows) else []).nets))
    shapes = trial(lowest)
    bases, starts = [], []
    y = 1.0
    for index, (pins, height) in enumerate(shapes):
        starts.append(y)
        y = Channel(shapes[index - 1][0] if index else [], pins).place(y)
        bases.append(y)
        y += height
    starts.append(y)
    y = Channel(shapes[-1][0], []).place(y)

    # rows in place, then their channels
    used, row_pins, right = {}, [], 0.0
    for index, (row, base) in enumerate(zip(rows, bases)):
        pins, _, x = place_row(drawing, kit, row, base, used, keepout if index >= lowest else None)
        row_pins.append(pins)
        right = max(right, x)
    missing = [name for name in MOS if used.get(name, 0) != SPLIT.get(name, (1, 0))[0]]
    if missing:
        raise SystemExit(f"layout: not placed: {missing}")
    channels = [Channel(row_pins[index - 1] if index else [], row_pins[index] if index < len(rows) else [])
                for index in range(len(rows) + 1)]
    for channel, start in zip(channels, starts):
        channel.place(start)

    # gain cell above the rows
    array_y = y + 1.0
    gap_trunks, reach = gain.draw(drawing, kit, 0.0, array_y)
    right = max(right, gain.width + 2.0)
    height = array_y + gain.height + 1.0

    # trunks: nets in more than one channel, the gain-cell nets and the ports
    count = defaultdict(int)
    for channel in channels:
        for net in channel.nets:
            count[net] += 1
    trunked = [net for net in count if net not in ("VSS", "VDD")
               and (count[net] > 1 or net in GAP_TRUNKS or net in PORTS)]
    span = {net: [channel.track[net] for channel in channels if net in channel.track] for net in count}
    for net in reach:
        span[net] = span.get(net, []) + list(reach[net])
    trunks = dict(gap_trunks)
    trunks["VDD"] = right + 2.0
    span["VDD"].append(height + RAIL / 2)
    width = right + 5.0
    obstacles = list(drawing.shapes["metal4"])
    for channel in channels:
        for pin in channel.above:
            obstacles.append((pin.x - WIRE / 2, channel.track[pin.net] - 0.15, pin.x + WIRE / 2, pin.y + 0.15,
                              pin.net))
    for net in trunks:
        obstacles.append((trunks[net] - 1.0, min(span[net]), trunks[net] + 1.0, max(span[net]), net))
    # widest spans first, each at the free column nearest the middle of its pins
    for net in sorted((n for n in trunked if n not in trunks), key=lambda n: (-len(span[n]), n)):
        xs = sorted(p.x for channel in channels for p in channel.below + channel.above if p.net == net)
        target = xs[len(xs) // 2]
        trunks[net] = trunk_column(net, target, min(span[net]), max(span[net]), obstacles, X_ROWS, right)
        obstacles.append((trunks[net] - WIRE / 2, min(span[net]) - 0.15, trunks[net] + WIRE / 2,
                          max(span[net]) + 0.5, net))
    for channel in channels:
        channel.draw(drawing, trunks, RAIL / 2)
    for net, x in trunks.items():
        low, high = min(span[net]) - 0.15, max(max(span[net]) + 0.15, min(span[net]) + 0.5)
        half = 1.0 if net == "VDD" else WIRE / 2
        drawing.rect("metal4", x - half, low, x + half, high, net)

    # rails: VSS on the left edge (Metal3), VDD on the top edge (Metal4)
    drawing.rect("metal3", 0.0, 0.0, RAIL, height + RAIL, "VSS")
    drawing.rect("metal4", 0.0, height, width, height + RAIL, "VDD")
    labels = {"VSS": ("metal3", RAIL / 2, height / 2), "VDD": ("metal4", width / 2, height + RAIL / 2)}
    for net in PORTS:
        if net not in labels:
            labels[net] = ("metal4", trunks[net], min(span[net]))
    for net, (layer, x, y) in labels.items():
        number, kind = PIN[layer]
        top.add(gdstk.rectangle((snap(x - 0.1), snap(y - 0.1)), (snap(x + 0.1), snap(y + 0.1)),
                                layer=number, datatype=kind))
        top.add(gdstk.Label(net, (snap(x), snap(y)), layer=number, texttype=kind))
    return library, drawing


def picture(gds, png):
    """A small PNG of the cell, drawing layers only."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(PDK / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"))
    shown = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell", "PolyRes"}
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        props.visible = props.name.split(".")[0] in shown \
            and props.source_datatype == 0
        view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 500, 1000)


def main():
    library, drawing = build()
    faults = drawing.check()
    for layer, first, second in faults[:20]:
        print(f"layout: {layer} {first[4]} at {first[:4]} against {second[4]} at {second[:4]}", file=sys.stderr)
    BUILD.mkdir(parents=True, exist_ok=True)
    path = BUILD / "ota.gds"
    library.write_gds(str(path))
    if faults:
        raise SystemExit(f"layout: {len(faults)} spacing faults between nets")
    picture(path, ROOT / "doc" / "ota_layout.png")
    print(f"layout: wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
