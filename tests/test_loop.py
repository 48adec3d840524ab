import math

import numpy as np
import pytest

import loop
from bauxite import loops, measure, netlist, spicedata
from conftest import ROOT, write_wrdata


@pytest.fixture(scope="module")
def ota():
    return netlist.flat_cell(netlist.read(ROOT / "ip" / "ota.sp", ROOT / "ip" / "ota_core.sp"), "ota")


def names(elements):
    return sorted(one.name for one in elements)


def test_feedback_devices_of_the_ota(ota):
    assert names(loops.feedback_devices(ota, "xcore_d1", "S1")) == ["xcore_xmf1"]
    assert names(loops.feedback_devices(ota, "xcore_d2", "S2")) == ["xcore_xmf2"]
    assert names(loops.feedback_devices(ota, "xcore_gv", "VB")) == ["xcore_xmpv"]
    assert [row[1:] for row in loop.LOOPS] == [("xcore_d1", "s1"), ("xcore_d2", "s2"), ("xcore_gv", "vb")]
    with pytest.raises(netlist.NetlistError, match="no MOS"):
        loops.feedback_devices(ota, "xcore_d1", "VB")


def test_feedback_devices_unlike_pieces_fail(tmp_path):
    path = tmp_path / "two.sp"
    path.write_text(".subckt c A B\nXM1 D G S 0 sg13_hv_nmos w=1u l=1u\nXM2 D G T 0 sg13_hv_nmos w=1u l=1u\n.ends c\n")
    cell = netlist.read(path).subcircuit("c")
    with pytest.raises(netlist.NetlistError, match="several unlike"):
        loops.feedback_devices(cell, "G", "D")


def test_broken_cell_moves_gate_and_miller_capacitor(ota):
    text = loops.broken_cell(ota, "ota_loop_servo", "xcore_gv", "vb")
    lines = text.split("\n")
    assert lines[0] == ".subckt ota_loop_servo VDD VSS INP INN OUT IXI IYI loop_gate xcore_gv"
    assert any(line.startswith("xcore_xmpv vb loop_gate vdd vdd sg13_hv_pmos") for line in lines)
    assert any(line.startswith("xcore_xcc loop_gate vb cap_cmim") for line in lines)
    # the servo's own devices stay on GV
    assert any(line.startswith("xcore_xmpl2 xcore_gv xcore_sl vdd vdd") for line in lines)
    assert lines[-2] == ".ends ota_loop_servo"


def test_broken_cell_follower_keeps_copies_on_the_gate_net(ota):
    lines = loops.broken_cell(ota, "ota_loop_fvf1", "xcore_d1", "s1").split("\n")
    assert any(line.startswith("xcore_xmf1 xcore_f1 loop_gate xcore_k1 vss") for line in lines)
    assert any(line.startswith("xcore_xmc1 xcore_h1 xcore_d1 xcore_e1 vss") for line in lines)


def test_broken_cell_refuses_ports_and_unknown_nets(ota):
    with pytest.raises(netlist.NetlistError, match="is a port"):
        loops.broken_cell(ota, "x", "INP", "S1")
    with pytest.raises(netlist.NetlistError, match="no net"):
        loops.broken_cell(ota, "x", "NOWHERE", "S1")


def test_deck_holds_probe_and_all_points(ota):
    text = loop.deck("h.spice", "c.spice", ota, "servo", "xcore_gv", "vb")
    assert "VPROBE loop_gate loop_drive dc 0 ac 1" in text
    assert "IPROBE 0 loop_gate dc 0 ac 0" in text
    assert "XDUT vdd 0 inp vref out ixi1 iyi1 loop_gate loop_drive ota_loop_servo" in text
    assert "RSIG sig inp 1k" in text
    assert text.count("ac dec") == 2 * len(loop.points())
    assert "alter iy dc = 1e-06" in text and "alter vsig dc = 0.9" in text


def write_point(folder, stem, f, v_drive, v_gate, i_probe):
    write_wrdata(folder / f"{stem}_voltage.txt", "frequency", f, {f"v({loops.DRIVE})": v_drive, f"v({loops.GATE})": v_gate})
    write_wrdata(folder / f"{stem}_current.txt", "frequency", f, {"i(vprobe)": i_probe})


def test_loop_gain_from_files(tmp_path):
    # an ideal break: the gate draws nothing, so T = -v_drive / v_gate
    f = np.logspace(2, 9, 71)
    t = 1e3 / (1 + 1j * f / 1e4) / (1 + 1j * f / 1e8)
    write_point(tmp_path, "p", f, -t, np.ones(len(f), complex), np.ones(len(f), complex) * (1 - 1e-7))
    frequency, gain = loops.loop_gain(tmp_path, "p")
    np.testing.assert_allclose(frequency, f)
    np.testing.assert_allclose(gain, t, rtol=2e-4)
    crossing = measure.phase_margin(frequency, gain)
    assert crossing.margin == pytest.approx(180 - math.degrees(math.atan(crossing.frequency / 1e4) + math.atan(crossing.frequency / 1e8)), abs=0.2)


def test_loop_gain_unlike_runs_fail(tmp_path):
    f = np.logspace(2, 9, 71)
    ones = np.ones(len(f), complex)
    write_wrdata(tmp_path / "p_voltage.txt", "frequency", f, {f"v({loops.DRIVE})": ones, f"v({loops.GATE})": ones})
    write_wrdata(tmp_path / "p_current.txt", "frequency", f[:-1], {"i(vprobe)": ones[:-1]})
    with pytest.raises(spicedata.SpiceDataError, match="unlike frequencies"):
        loops.loop_gain(tmp_path, "p")
    (tmp_path / "p_current.txt").unlink()
    with pytest.raises(spicedata.SpiceDataError, match="no such file"):
        loops.loop_gain(tmp_path, "p")


def test_least_margins_in_both_orders():
    margins = [("fvf1", "a", 60.0), ("fvf1", "b", 50.0), ("servo", "a", 70.0)]
    for order in (margins, margins[::-1]):
        per_loop, least = loops.least_margins(order)
        assert per_loop["fvf1"][0] == 50.0 and per_loop["servo"][0] == 70.0
        assert least == (50.0, "fvf1", "b")
    with pytest.raises(measure.MeasureError):
        loops.least_margins([])
