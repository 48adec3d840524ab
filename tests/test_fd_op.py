import importlib.util

import numpy as np
import pytest

from bauxite import netlist, ngspice, oppoint, spicedata
from conftest import ROOT, write_wrdata


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


fd_op = load("fd_op", ROOT / "benches" / "fd" / "op.py")
FILES = [ROOT / "ip" / name for name in ("ota_fd.sp", "ota_core.sp", "cmfb.sp", "bias_fd.sp", "biquad_fd.sp")]


def pairs_at(n1p, n1n, voutp, voutn):
    return {"v(xfilter.n1p)": n1p, "v(xfilter.n1n)": n1n, "voutp": voutp, "v(voutn)": voutn}


def all_points(default, **special):
    return {name: special.get(name, default) for name, _, _ in fd_op.points()}


def test_points_and_sweep():
    assert len(fd_op.points()) == 6
    assert fd_op.sweep_currents()[0] == pytest.approx(1e-6)
    assert fd_op.sweep_currents()[-1] == pytest.approx(10e-6)


def test_cm_errors_known_answer_and_sign():
    # N1 at +20 mV, VOUT at -20 mV: a sum for the mean would read 1.24 V, a swapped sign +20 mV
    found = all_points(pairs_at(1.2, 1.2, 1.2, 1.2), vdp0p3_r0p1=pairs_at(1.25, 1.19, 1.0, 1.36))
    worst = fd_op.cm_errors(found)
    assert worst["n1"][0] == pytest.approx(0.02, abs=1e-9)
    assert worst["vout"][0] == pytest.approx(-0.02, abs=1e-9)
    assert worst["n1"][1] == "VIN_d = +0.3 V, IY/IX = 0.1"


@pytest.mark.parametrize("order", [1, -1])
def test_cm_errors_worst_in_either_order(order):
    found = all_points(pairs_at(1.21, 1.21, 1.17, 1.17), vdm0p3_r1=pairs_at(1.16, 1.16, 1.24, 1.24))
    found = dict(list(found.items())[::order])
    worst = fd_op.cm_errors(found)
    assert worst["n1"] == (pytest.approx(-0.04), "VIN_d = -0.3 V, IY/IX = 1")
    assert worst["vout"][0] == pytest.approx(0.04) and worst["vout"][1] == "VIN_d = -0.3 V, IY/IX = 1"


def test_cm_errors_missing_input_fails():
    found = all_points(pairs_at(1.2, 1.2, 1.2, 1.2))
    del found["vdp0p0_r1"]
    with pytest.raises(ngspice.SimulationError, match="no results at vdp0p0_r1"):
        fd_op.cm_errors(found)
    found = all_points(pairs_at(1.2, 1.2, 1.2, 1.2))
    found["vdm0p3_r0p1"] = {"v(xfilter.n1p)": 1.2}
    with pytest.raises(ngspice.SimulationError, match="no value for xfilter.n1n"):
        fd_op.cm_errors(found)


def tables(tmp_path, currents=None, inputs=fd_op.INPUTS):
    currents = fd_op.sweep_currents() if currents is None else currents
    found = {}
    for vd in inputs:
        path = write_wrdata(tmp_path / fd_op.results_file(vd), "i-sweep", currents, {"v(voutp)": np.linspace(1, 2, len(currents)) + vd})
        found[vd] = spicedata.read_table(path)
    return found


def test_by_point_takes_end_rows(tmp_path):
    found = fd_op.by_point(tables(tmp_path))
    # the sweep runs from IY/IX = 0.1 (first row, 1 V + vd) to 1 (last row, 2 V + vd)
    assert found["vdp0p3_r1"]["v(voutp)"] == pytest.approx(2.3)
    assert found["vdm0p3_r0p1"]["v(voutp)"] == pytest.approx(0.7)


def test_by_point_rejects_wrong_or_missing_sweeps(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="18 rows where the sweep has 19 points"):
        fd_op.by_point(tables(tmp_path, fd_op.sweep_currents()[:-1]))
    with pytest.raises(ngspice.SimulationError, match="row 1"):
        fd_op.by_point(tables(tmp_path, fd_op.sweep_currents()[::-1]))
    with pytest.raises(ngspice.SimulationError, match="no sweep at VIN_d = \\+0.3 V"):
        fd_op.by_point(tables(tmp_path, inputs=fd_op.INPUTS[:2]))


def test_saturation_on_fd_points():
    mn = netlist.Placed(("xfilter", "xcm1", "xmea"), netlist.Element("XMEA", ["da", "fm", "iyi", "0"], "sg13_hv_nmos", [], "test"),
                        ["xfilter.xcm1.da", "xfilter.xcm1.fm", "xfilter.iyi5", "0"])
    q = netlist.Placed(("xfilter", "x1", "xq"), netlist.Element("XQ", ["c", "b", "e", "0"], "npn13G2", [], "test"),
                       ["xfilter.x1.c", "xfilter.x1.b", "xfilter.x1.e", "0"])

    def values(vds, collector):
        return {"@n.xfilter.xcm1.xmea.nsg13_hv_nmos[vds]": vds, "@n.xfilter.xcm1.xmea.nsg13_hv_nmos[vdss]": 0.15,
                "v(xfilter.x1.c)": collector, "v(xfilter.x1.e)": 0.5}

    found = all_points(values(1.0, 1.2), vdm0p3_r0p1=values(0.17, 1.9))
    least, largest = oppoint.saturation(fd_op.at_points(found), [mn], [q])
    assert least[0] == pytest.approx(0.02) and "VIN_d = -0.3 V, IY/IX = 0.1" in least[1]
    assert largest[0] == pytest.approx(1.4) and "xfilter.x1.xq" in largest[1]


def test_deck_sweeps_and_sets_the_pairs():
    element = netlist.Element("XMN", ["d", "g", "0", "0"], "sg13_hv_nmos", [], "test")
    mos = [netlist.Placed(("xfilter", "x1", "xmn"), element, ["d", "g", "0", "0"])]
    q = netlist.Placed(("xfilter", "x1", "xq"), netlist.Element("XQ", ["c", "b", "e", "0"], "npn13G2", [], "test"),
                       ["xfilter.x1.c", "xfilter.x1.b", "xfilter.x1.e", "0"])
    text = fd_op.deck("h.spice", "c.spice", "t.sp", mos, [q], 0.3)
    assert "VSIGP sigp 0 1.35" in text and "VSIGN sign 0 1.05" in text
    assert "XFILTER vdd 0 vinp vinn vref voutp voutn ix iy biquad_fd" in text
    assert ".nodeset v(xfilter.n1p)=1.2 v(xfilter.n1n)=1.2 v(voutp)=1.2 v(voutn)=1.2" in text
    assert ".save v(voutn)" in text and ".save v(xfilter.x1.c)" in text
    assert text.count("dc iy 1e-06 1e-05 5e-07") == 1
    assert "wrdata op_vdp0p3.txt all" in text


def test_npn_count_of_the_fd_filter():
    counts = oppoint.npn_counts(netlist.read(*FILES), "biquad_fd", fd_op.OTA)
    assert sorted(counts) == ["X1", "X2", "X3", "X4"]
    assert oppoint.count_faults(counts, fd_op.NPN_PER_OTA) == []
    mos, npn = netlist.mos_and_npn(netlist.read(*FILES), fd_op.bench_elements())
    assert len(npn) == 4 * 512 and any(one.name == "xfilter.xcm2.xmnc" for one in mos)
