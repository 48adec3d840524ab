import contextlib
import io
import math
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

ACTIV, CONT, PSD, NWELL = (1, 0), (6, 0), (14, 0), (31, 0)
METAL1, METAL1_TEXT, VIA1, METAL2, METAL2_TEXT = (8, 0), (8, 25), (19, 0), (10, 0), (10, 25)
METAL3, TOPMETAL2 = (30, 0), (134, 0)
NPN_GDS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"


class Drawing:
    def __init__(self, top="ota"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(top)

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layout.layer(*layer)).insert(db.DText(text, x, y))

    def tie(self, x, y, net="VSS"):
        """A p+ tap with one 0.16 um contact at (x, y) to (x + 0.16, y + 0.16), strapped in Metal1."""
        self.box(ACTIV, x - 0.1, y - 0.1, x + 0.26, y + 0.26)
        self.box(PSD, x - 0.3, y - 0.3, x + 0.46, y + 0.46)
        self.box(CONT, x, y, x + 0.16, y + 0.16)
        self.box(METAL1, x - 0.05, y - 0.05, x + 0.21, y + 0.21)
        if net:
            self.label(METAL1_TEXT, net, x + 0.08, y + 0.08)

    def npn(self, x, y):
        """The kit's npn13G2 cell, with its collector strip from x - 0.925 to x + 0.925 um and y + 0.98 to y + 1.28 um."""
        if not hasattr(self, "npn_cell"):
            kit = db.Layout()
            kit.read(str(NPN_GDS))
            self.npn_cell = self.layout.create_cell("npn13G2")
            self.npn_cell.copy_tree(kit.cell("npn13G2"))
        self.cell.insert(db.DCellInstArray(self.npn_cell.cell_index(), db.DTrans(x, y)))

    def nplus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def write(self, folder, name="ota.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def run(path, top=None):
    """Exit code and the figures of one check."""
    argv = [str(path)] + (["--top", top] if top else [])
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        code = rules.main(argv)
    values = {}
    for line in out.getvalue().splitlines():
        if line.startswith("#"):
            continue
        name, value = (part.strip() for part in line.split("="))
        values[name] = value if value == "none" else float(value)
    return code, values


def clean(folder):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0.03, 10.16, 0.13)
    drawing.box(METAL1, 0, 5, 20, 5.5)
    drawing.box(METAL1, 0, 5.8, 20, 6.3)
    return drawing


# Clean layout

def test_clean_layout_passes(tmp_path):
    code, values = run(clean(tmp_path).write(tmp_path))
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(10.0, abs=0.002)
    assert values["m1_e_space_um"] == pytest.approx(0.3, abs=1e-6)
    assert values["m2_e_space_um"] == "none"
    assert values["violations"] == 0


def test_command_line(tmp_path):
    path = clean(tmp_path).write(tmp_path)
    result = subprocess.run([sys.executable, str(ROOT / "layout" / "rules.py"), str(path), "--top", "ota"],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "lu_b_worst_um = 10.000" in result.stdout


# LU.b

def test_lu_b_at_25_um_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0.03, 25.16, 0.13)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)
    assert values["violations"] == 1


def test_lu_b_takes_the_far_corner(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(3.16, 4.16, 15.16, 9.16)
    code, values = run(drawing.write(tmp_path))
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(math.hypot(15.0, 9.0), abs=0.002)


def test_lu_b_between_two_ties(tmp_path):
    # Worst point lies on the bisector, inside the N+ and on none of its corners
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(50, 0)
    drawing.nplus(1, 0.03, 49, 0.13)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(24.92, abs=0.002)


def test_no_contacted_tie_fails(tmp_path):
    drawing = Drawing()
    drawing.box(METAL1, 0, 0, 1, 1)
    drawing.label(METAL1_TEXT, "VSS", 0.5, 0.5)
    drawing.nplus(5, 0.03, 10.16, 0.13)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == math.inf


def test_n_plus_in_a_well_is_left_out(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0.03, 10.16, 0.13)
    drawing.nplus(40, 0.03, 45, 0.13)
    drawing.box(NWELL, 39, -1, 46, 1)
    code, values = run(drawing.write(tmp_path))
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(10.0, abs=0.002)


@pytest.mark.parametrize("order", [("left", "right"), ("right", "left")])
def test_lu_b_reports_the_worse_of_two(tmp_path, order):
    # 22 um to the left, 27 um to the right
    areas = {"left": (-22, 0.03, -21, 0.13), "right": (5, 0.03, 27.16, 0.13)}
    drawing = Drawing()
    drawing.tie(0, 0)
    for side in order:
        drawing.nplus(*areas[side])
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(27.0, abs=0.002)


def test_uncontacted_ring_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.nplus(5, 0.03, 25.16, 0.13)
    # p+ ring 1.5 um around the N+, without contacts
    drawing.box(ACTIV, 3.5, -1.5, 26.5, -1.0)
    drawing.box(ACTIV, 3.5, 1.0, 26.5, 1.5)
    drawing.box(PSD, 3.3, -1.7, 26.7, -0.8)
    drawing.box(PSD, 3.3, 0.8, 26.7, 1.7)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_tie_on_another_net_is_no_tie(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    drawing.tie(22, 0, net="VDD")
    drawing.tie(24, 0, net=None)
    drawing.nplus(5, 0.03, 25.16, 0.13)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(25.0, abs=0.002)


def test_tie_traced_through_metal2(tmp_path):
    drawing = Drawing()
    for x in (0, 30):
        drawing.tie(x, 0, net=None)
        drawing.box(VIA1, x, 0, x + 0.19, 0.19)
    drawing.box(METAL2, -0.1, -0.1, 30.3, 0.3)
    drawing.label(METAL2_TEXT, "VSS", 15, 0.1)
    drawing.nplus(5, 0.03, 25.16, 0.13)
    code, values = run(drawing.write(tmp_path))
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(14.92, abs=0.002)


def test_npn13g2_ring_is_no_tie_until_contacted(tmp_path):
    drawing = Drawing()
    drawing.npn(0, 0)
    # Collector strip from -0.925 to 0.925 um, y from 0.98 to 1.28 um
    drawing.tie(25.925, 1.05)
    code, values = run(drawing.write(tmp_path, "bare.gds"))
    assert code == 1
    assert values["lu_b_worst_um"] == pytest.approx(math.hypot(26.85, 0.07), abs=0.002)

    drawing.box(CONT, -0.08, 3.25, 0.08, 3.41)
    drawing.box(METAL1, -0.2, 3.2, 0.2, 3.46)
    drawing.label(METAL1_TEXT, "VSS", 0, 3.33)
    code, values = run(drawing.write(tmp_path, "contacted.gds"))
    assert code == 0
    assert values["lu_b_worst_um"] == pytest.approx(math.hypot(0.845, 2.27), abs=0.002)


@pytest.mark.parametrize("untied", [False, True])
def test_npn_array_with_a_block_untied(tmp_path, untied):
    # 10 by 10 cells, each ring contacted along its top, but none over a 7 by 7 block when untied
    pitch_x, pitch_y = 6.7, 7.11
    drawing = Drawing()
    for row in range(10):
        y = row * pitch_y
        drawing.box(METAL1, -3.5, y + 3.13, 10 * pitch_x, y + 3.53)
        for column in range(10):
            x = column * pitch_x
            drawing.npn(x, y)
            if untied and 2 <= row < 9 and 2 <= column < 9:
                continue
            for step in range(17):
                left = x - 3.0 + 0.36 * step
                drawing.box(CONT, left, y + 3.25, left + 0.16, y + 3.41)
    drawing.box(METAL1, -3.9, 0, -3.5, 10 * pitch_y)
    drawing.label(METAL1_TEXT, "VSS", -3.7, 1)
    code, values = run(drawing.write(tmp_path))
    if untied:
        assert code == 1
        assert values["lu_b_worst_um"] > 20
    else:
        # Collector edge midway between two contacts 2.27 um above it
        assert code == 0
        assert values["lu_b_worst_um"] == pytest.approx(math.hypot(0.1, 2.27), abs=0.002)


# Wide-metal spacing

def lines(drawing, layer, width, space, run, x=0, y=10):
    drawing.box(layer, x, y, x + run, y + width)
    drawing.box(layer, x, y + width + space, x + run, y + 2 * width + space)


def test_metal1_wide_space_fails(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL1, 0.5, 0.18, 5)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["m1_e_space_um"] == pytest.approx(0.18, abs=1e-6)
    assert values["violations"] == 1


def test_metal1_short_run_passes(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL1, 0.5, 0.18, 0.9)
    code, values = run(drawing.write(tmp_path))
    assert code == 0


def test_metal2_wide_space_fails(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL2, 0.5, 0.2, 3)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["m2_e_space_um"] == pytest.approx(0.2, abs=1e-6)


def test_metal2_narrow_lines_are_not_wide(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL2, 0.38, 0.2, 3)
    code, values = run(drawing.write(tmp_path))
    assert code == 0
    assert values["m2_e_space_um"] == "none"


def test_metal3_very_wide_space_fails(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL3, 12, 0.4, 20)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["m3_f_space_um"] == pytest.approx(0.4, abs=1e-6)
    assert values["m3_e_space_um"] == pytest.approx(0.4, abs=1e-6)
    assert values["violations"] == 1


def test_metal3_very_wide_short_run_passes(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, METAL3, 12, 0.4, 9)
    code, values = run(drawing.write(tmp_path))
    assert code == 0


def test_topmetal2_wide_space_fails(tmp_path):
    drawing = clean(tmp_path)
    lines(drawing, TOPMETAL2, 6, 4, 60)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["tm2_br_space_um"] == pytest.approx(4.0, abs=1e-6)


@pytest.mark.parametrize("order", [(0.18, 0.2), (0.2, 0.18)])
def test_spacing_reports_the_worse_of_two(tmp_path, order):
    drawing = clean(tmp_path)
    for index, space in enumerate(order):
        lines(drawing, METAL1, 0.5, space, 5, x=10 * index)
    code, values = run(drawing.write(tmp_path))
    assert code == 1
    assert values["m1_e_space_um"] == pytest.approx(0.18, abs=1e-6)
    assert values["violations"] == 1


# Bad input

def test_missing_gds_fails(tmp_path):
    assert run(tmp_path / "absent.gds")[0] == 2


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "ota.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbage" * 8)
    assert run(path)[0] == 2


def test_empty_gds_fails(tmp_path):
    path = tmp_path / "ota.gds"
    path.write_bytes(b"")
    assert run(path)[0] == 2
    assert run(Drawing().write(tmp_path))[0] == 2


def test_missing_top_cell_fails(tmp_path):
    assert run(clean(tmp_path).write(tmp_path), top="biquad")[0] == 2


def test_missing_vss_label_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0, net="GND")
    drawing.nplus(5, 0.03, 10.16, 0.13)
    assert run(drawing.write(tmp_path))[0] == 2


def test_missing_n_plus_fails(tmp_path):
    drawing = Drawing()
    drawing.tie(0, 0)
    assert run(drawing.write(tmp_path))[0] == 2
