import importlib.util
import math

import numpy as np
import pytest

from bauxite import loops, measure, netlist, spicedata
from conftest import ROOT, write_wrdata


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fd_loop = load("fd_loop", ROOT / "benches" / "fd" / "loop.py")
FILES = [ROOT / "ip" / name for name in ("ota_fd.sp", "ota_core.sp", "cmfb.sp", "bias_fd.sp", "biquad_fd.sp")]


@pytest.fixture(scope="module")
def circuit():
    return netlist.read(*FILES)


def test_cm_breaks_of_the_filter(circuit):
    top = circuit.subcircuit("biquad_fd")
    text, moved = loops.broken_net(top, "b", "CMC1", "cmfb", "ota_fd")
    assert moved == ["X1", "X2", "X4"]
    lines = text.split("\n")
    assert lines[0] == ".subckt b VDD VSS VINP VINN VREF VOUTP VOUTN IX IY loop_gate CMC1"
    assert "X1 VDD VSS VINP VINN N1P N1N loop_gate IXI1 IYI1 ota_fd" in lines
    assert "X3 VDD VSS N1P N1N VOUTP VOUTN CMC2 IXI3 IYI3 ota_fd" in lines
    assert "XCM1 VDD VSS N1P N1N VREF CMC1 IXI5 IYI5 cmfb" in lines
    assert "CW8 CMC1 VSS 100f" in lines
    _, moved = loops.broken_net(top, "b", "CMC2", "cmfb", "ota_fd")
    assert moved == ["X3"]


def test_cm_break_refuses_bad_nets(tmp_path, circuit):
    top = circuit.subcircuit("biquad_fd")
    with pytest.raises(netlist.NetlistError, match="is a port"):
        loops.broken_net(top, "b", "VREF", "cmfb", "ota_fd")
    with pytest.raises(netlist.NetlistError, match="no net"):
        loops.broken_net(top, "b", "CMC3", "cmfb", "ota_fd")
    with pytest.raises(netlist.NetlistError, match="0 instances of cmfb on IXI1"):
        loops.broken_net(top, "b", "IXI1", "cmfb", "ota_fd")
    path = tmp_path / "two.sp"
    path.write_text(".subckt t A\nX1 A C cmfb\nX2 A C cmfb\nX3 A C ota_fd\nX4 A D cmfb\n.ends t\n")
    cell = netlist.read(path).subcircuit("t")
    with pytest.raises(netlist.NetlistError, match="2 instances of cmfb on C"):
        loops.broken_net(cell, "b", "C", "cmfb", "ota_fd")
    with pytest.raises(netlist.NetlistError, match="no instance of ota_fd on D"):
        loops.broken_net(cell, "b", "D", "cmfb", "ota_fd")


def test_ota_deck_holds_outputs_and_cmfb(circuit):
    cell = netlist.flat_cell(circuit, "ota_fd")
    assert [one.name for one in loops.feedback_devices(cell, "xcore_d1", "s1")] == ["xcore_xmf1"]
    text = fd_loop.ota_deck("h.spice", "c.spice", cell, "servo", "xcore_gv", "vb")
    assert "XDUT vdd 0 inp inn outp outn cmc ixi1 iyi1 loop_gate loop_drive ota_fd_loop_servo" in text
    assert "XCM vdd 0 outp outn vref cmc ixi5 iyi5 cmfb" in text
    assert "VHOLDP outp vref 0" in text and "VHOLDN outn vref 0" in text
    assert "VPROBE loop_gate loop_drive dc 0 ac 1" in text
    assert text.count("ac dec 40 100 1e11") == 2 * len(fd_loop.points())
    # +0.3 V differential is split about VREF
    assert "alter vsigp dc = 1.35\nalter vsign dc = 1.05" in text
    assert "alter iy dc = 1e-06" in text and "option sparse" in text


def test_filter_deck_nodesets_and_probe(circuit):
    text, moved = fd_loop.filter_deck("h.spice", "c.spice", circuit.subcircuit("biquad_fd"), "cm_vout", "CMC2")
    assert moved == ["X3"]
    assert "XF vdd 0 inp inn vref voutp voutn ix iy loop_gate loop_drive biquad_fd_loop_cm_vout" in text
    assert ".nodeset v(xf.n1p)=1.2 v(xf.n1n)=1.2 v(xf.voutp)=1.2 v(xf.voutn)=1.2" in text
    assert "CLOADP voutp 0 1p" in text and "option sparse" not in text
    assert text.count("ac dec") == 2 * len(fd_loop.points())


def write_point(folder, stem, f, t):
    """Files of an ideal break: the gate draws nothing, so T = -v_drive / v_gate."""
    ones = np.ones(len(f), complex)
    write_wrdata(folder / f"{stem}_voltage.txt", "frequency", f, {f"v({loops.DRIVE})": -t, f"v({loops.GATE})": ones})
    write_wrdata(folder / f"{stem}_current.txt", "frequency", f, {"i(vprobe)": ones * (1 - 1e-9)})


def two_pole(f, dc, pole, second):
    return dc / (1 + 1j * f / pole) / (1 + 1j * f / second)


def test_margins_known_answer_and_least(tmp_path, capsys):
    f = np.logspace(2, 10, 321)
    # 60 dB with poles at 1 kHz and 1 MHz: |T| = 1 near 786 kHz, margin 51.8 deg
    write_point(tmp_path, "a", f, two_pole(f, 1e3, 1e3, 1e6))
    # second pole at 3 MHz: more margin
    write_point(tmp_path, "b", f, two_pole(f, 1e3, 1e3, 3e6))
    expected = 180 - math.degrees(math.atan(786e3 / 1e3) + math.atan(786e3 / 1e6))
    for order in (["a", "b"], ["b", "a"]):
        margins, failures = loops.measure_points(tmp_path, "cm_n1", [(stem, f"at {stem}") for stem in order])
        assert failures == []
        per_loop, least = loops.least_margins(margins)
        assert least[0] == pytest.approx(expected, abs=0.5)
        assert least[2].startswith("at a")
    loops.report(margins, [], 2, every=True)
    out = capsys.readouterr().out
    assert "phase_margin_cm_n1_deg = 51." in out and "phase_margin_deg = 51." in out
    assert "# cm_n1: " in out


def test_point_without_margin_fails_after_the_rest(tmp_path, capsys):
    f = np.logspace(2, 10, 321)
    write_point(tmp_path, "a", f, two_pole(f, 1e3, 1e3, 1e6))
    write_point(tmp_path, "b", f, np.full(len(f), 0.5, complex))  # |T| never reaches 1
    found, missed = loops.measure_points(tmp_path, "cm_vout", [("b", "at b")])
    good, _ = loops.measure_points(tmp_path, "servo", [("a", "at a")])
    with pytest.raises(measure.MeasureError, match="1 of 2 points gave no phase margin"):
        loops.report(good + found, missed, 2)
    out = capsys.readouterr().out
    assert "phase_margin_servo_deg" in out and "phase_margin_cm_vout_deg" not in out
    assert "phase_margin_deg" not in out.replace("phase_margin_servo_deg", "")


def test_garbled_point_fails(tmp_path):
    f = np.logspace(2, 10, 321)
    write_point(tmp_path, "a", f, two_pole(f, 1e3, 1e3, 1e6))
    (tmp_path / "a_current.txt").write_text("frequency i(vprobe)\n1 2 x\n")
    with pytest.raises(spicedata.SpiceDataError):
        loops.measure_points(tmp_path, "cm_n1", [("a", "at a")])
