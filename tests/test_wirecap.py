import pytest

import wirecap
from conftest import CASES


def test_totals_include_coupling():
    found = wirecap.totals((CASES / "extracted_small.spice").read_text())
    assert found["A"] == pytest.approx(17e-15)
    assert found["T"] == pytest.approx(102e-15)
    assert found["B"] == pytest.approx(130e-15)
    assert found["VB"] == pytest.approx(80e-15)


@pytest.mark.parametrize("text, farads", [("1.5e-14", 1.5e-14), ("12f", 12e-15), ("12fF", 12e-15),
                                          ("0.1p", 1e-13), ("3", 3.0), ("2meg", 2e6)])
def test_values(text, farads):
    assert wirecap.value(text) == pytest.approx(farads)


@pytest.mark.parametrize("budget, over", [({"A": 20.0, "B": 100.0}, ["B"]), ({"A": 10.0, "B": 200.0}, ["A"])])
def test_over_budget_in_either_order(budget, over):
    rows = wirecap.report(CASES / "extracted_small.spice", budget)
    assert [net for net, femtofarads, limit in rows if femtofarads > limit] == over


def test_missing_net_fails(tmp_path):
    path = tmp_path / "part.spice"
    path.write_text("Cw0 a VSS 1f\n")
    with pytest.raises(wirecap.WirecapError, match="no capacitance on B, T, VB"):
        wirecap.report(path)


@pytest.mark.parametrize("line", ["Cw0 a VSS", "Cw0 a VSS 1.2x", "Cw0 a VSS f"])
def test_garbled_capacitor_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text(line + "\n")
    with pytest.raises(wirecap.WirecapError):
        wirecap.report(path)


def test_missing_file_fails(tmp_path):
    assert wirecap.main(["wirecap.py", str(tmp_path / "none.spice")]) == 1
