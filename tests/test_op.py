import numpy as np
import pytest

import op
from bauxite import netlist, ngspice, spicedata
from conftest import CASES, ROOT, write_wrdata


def placed(name, model, nets):
    return netlist.Placed(tuple(name.split(".")), netlist.Element(name.split(".")[-1], nets, model, [], "test"), nets)


MP = placed("xfilter.x1.xmp", "sg13_hv_pmos", ["xfilter.x1.d", "g", "vdd", "vdd"])
MN = placed("xfilter.x1.xmn", "sg13_hv_nmos", ["xfilter.x1.d", "g", "0", "0"])
Q = placed("xfilter.x1.xq", "npn13G2", ["xfilter.x1.c", "xfilter.x1.b", "xfilter.x1.e", "0"])


def values(mp_vds, mn_vds, collector, emitter):
    return {"@n.xfilter.x1.xmp.nsg13_hv_pmos[vds]": mp_vds, "@n.xfilter.x1.xmp.nsg13_hv_pmos[vdss]": -0.2,
            "@n.xfilter.x1.xmn.nsg13_hv_nmos[vds]": mn_vds, "@n.xfilter.x1.xmn.nsg13_hv_nmos[vdss]": 0.15,
            "v(xfilter.x1.c)": collector, "xfilter.x1.e": emitter}


def all_points(default, **special):
    return {name: special.get(name, default) for name, _, _ in op.points()}


def test_points_and_sweep():
    assert len(op.points()) == 6
    assert op.sweep_currents()[0] == pytest.approx(10e-6)
    assert op.sweep_currents()[-1] == pytest.approx(1e-6)
    assert len(op.sweep_currents()) == 19


def test_margins_known_answer_and_where():
    found = all_points(values(-1.0, 1.0, 1.2, 0.5), vinm0p3_r0p1=values(-0.25, 1.0, 1.6, 0.3))
    least, largest = op.margins(found, [MP, MN], [Q])
    # PMOS: |-0.25| - |-0.2| = 50 mV; npn: 0.7 - 0.4 = 300 mV elsewhere
    assert least[0] == pytest.approx(0.05)
    assert "xfilter.x1.xmp" in least[1] and "VIN = 0.90 V, IY/IX = 0.1" in least[1]
    assert largest[0] == pytest.approx(1.3)
    assert "VIN = 0.90 V, IY/IX = 0.1" in largest[1]


@pytest.mark.parametrize("order", [1, -1])
def test_margins_worst_device_in_either_order(order):
    found = all_points(values(-1.0, 0.1, 1.2, 0.9))
    least, _ = op.margins(found, [MP, MN][::order], [Q])
    # the npn at 0.3 - 0.4 V lies below the NMOS at 0.1 - 0.15 V
    assert least[0] == pytest.approx(-0.1)
    found = all_points(values(-1.0, 0.1, 1.4, 0.9))
    least, _ = op.margins(found, [MP, MN][::order], [Q])
    # with the npn at 0.5 - 0.4 V, the NMOS sets it
    assert least[0] == pytest.approx(-0.05)
    assert "xmn" in least[1]


def test_margins_missing_value_fails():
    found = all_points(values(-1.0, 1.0, 1.2, 0.5))
    del found["vinp0p3_r1"]["xfilter.x1.e"]
    with pytest.raises(ngspice.SimulationError, match="no value for xfilter.x1.e"):
        op.margins(found, [MP, MN], [Q])
    with pytest.raises(ngspice.SimulationError, match="no results"):
        op.margins({}, [MP], [Q])


def tables(tmp_path, currents=None):
    currents = op.sweep_currents() if currents is None else currents
    found = {}
    for vin in op.INPUTS:
        path = write_wrdata(tmp_path / op.results_file(vin), "i-sweep", currents,
                            {"v(n)": np.linspace(1, 2, len(currents)) + vin})
        found[vin] = spicedata.read_table(path)
    return found


def test_by_point_takes_end_rows(tmp_path):
    found = op.by_point(tables(tmp_path))
    assert found["vinp0p3_r1"]["v(n)"] == pytest.approx(1.3)
    assert found["vinm0p3_r0p1"]["v(n)"] == pytest.approx(1.7)


def test_by_point_rejects_wrong_rows(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="18 rows where the sweep has 19 points"):
        op.by_point(tables(tmp_path, op.sweep_currents()[:-1]))
    with pytest.raises(ngspice.SimulationError, match="row 1"):
        op.by_point(tables(tmp_path, op.sweep_currents()[::-1]))


def test_deck_sweeps_iy_down_from_the_intended_point():
    element = netlist.Element("XMN", ["d", "g", "0", "0"], "sg13_hv_nmos", [], "test")
    mos = [netlist.Placed(("xfilter", "x1", "xmn"), element, ["d", "g", "0", "0"])]
    text = op.deck("h.spice", "c.spice", "t.sp", mos, [Q], -0.3)
    assert text.count("dc iy 1e-05 1e-06 -5e-07") == 1
    assert "VSIG sig 0 0.9" in text and ".nodeset v(vout)=0.9 v(xfilter.n1)=1.2" in text
    assert "wrdata op_vinm0p3.txt all" in text
    assert "RSIG sig vin 1k" in text and "CLOAD vout 0 1p" in text
    assert ".save @n.xfilter.x1.xmn.nsg13_hv_nmos[vds] @n.xfilter.x1.xmn.nsg13_hv_nmos[vdss]" in text
    assert ".save v(xfilter.x1.c)" in text and ".save v(0)" not in text
    assert "set num_threads=1" in text


def test_npn_count_of_the_filter():
    circuit = netlist.read(ROOT / "ip" / "ota.sp", ROOT / "ip" / "ota_core.sp", ROOT / "ip" / "bias.sp", ROOT / "ip" / "biquad.sp")
    counts = op.npn_counts(circuit)
    assert sorted(counts) == ["X1", "X2", "X3", "X4"]
    assert all(count.separate == 512 for count in counts.values())
    assert op.count_faults(counts) == []


def test_npn_count_flags_merges(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt biquad VDD VSS VIN VREF VOUT IX IY\n"
                                     "X1 VDD VSS VIN VREF VOUT IX IY ota\nX2 VDD VSS VIN VREF VOUT IX IY ota m=2\n.ends biquad\n")
    counts = op.npn_counts(netlist.read(CASES / "npn_merged.sp", tmp_path / "top.sp"))
    faults = op.count_faults(counts)
    assert any("X1 has 0 separate npn13G2" in fault for fault in faults)
    assert any("m=128" in fault for fault in faults)
    assert any("X2 has m=2" in fault for fault in faults)


def test_npn_count_flags_missing_selft(tmp_path):
    (tmp_path / "top.sp").write_text(".subckt biquad VDD VSS VIN VREF VOUT IX IY\nX1 VDD VSS VIN VREF VOUT IX IY ota\n.ends biquad\n")
    (tmp_path / "ota.sp").write_text(".subckt ota VDD VSS INP INN OUT IXI IYI\n"
                                     + "".join(f"XQ{index} C B E VSS npn13g2 nx=1\n" for index in range(512)) + ".ends ota\n")
    faults = op.count_faults(op.npn_counts(netlist.read(tmp_path / "ota.sp", tmp_path / "top.sp")))
    assert faults == ["X1 has 512 npn13G2 without selft=0, whose thermal nodes stall the operating point"]
