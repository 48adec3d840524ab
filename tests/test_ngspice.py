import pytest

from bauxite import ngspice


def test_values_known_answer():
    lines = ["Circuit: test", "sat_margin_mv = -12.5", "  Gain_DB   =   3.0e+01  ", "x = 1 2", "# note = text"]
    assert ngspice.values(lines) == {"sat_margin_mv": -12.5, "gain_db": 30.0}


@pytest.mark.parametrize("line, message", [
    ("gain = abc", "not a number"),
    ("gain = nan", "not finite"),
    ("gain = inf", "not finite"),
])
def test_values_garbled_fail(line, message):
    with pytest.raises(ngspice.SimulationError, match=message):
        ngspice.values([line])


def test_values_name_twice_fails():
    with pytest.raises(ngspice.SimulationError, match="printed twice"):
        ngspice.values(["gain = 1", "GAIN = 2"])


def test_sections_split_on_marks():
    text = "\n".join([f"{ngspice.MARK} first ac1", "a = 1", f"{ngspice.MARK} second ac2", "b = 2"])
    found = ngspice.sections(text, ["first", "second"])
    assert found == {"first": ["a = 1"], "second": ["b = 2"]}


def test_sections_detect_failed_analysis_and_missing_marks():
    stale = "\n".join([f"{ngspice.MARK} first ac1", f"{ngspice.MARK} second ac1"])
    with pytest.raises(ngspice.SimulationError, match="found no new plot"):
        ngspice.sections(stale, ["first", "second"])
    with pytest.raises(ngspice.SimulationError, match="no mark for second"):
        ngspice.sections(f"{ngspice.MARK} first ac1", ["first", "second"])
    with pytest.raises(ngspice.SimulationError, match="appears twice"):
        ngspice.sections(f"{ngspice.MARK} first ac1\n{ngspice.MARK} first ac2", ["first"])
    with pytest.raises(ngspice.SimulationError, match="garbled"):
        ngspice.sections(f"{ngspice.MARK} first", ["first"])


def test_environment_must_be_set(monkeypatch, tmp_path):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(ngspice.SimulationError, match="not set"):
        ngspice.environment()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    with pytest.raises(ngspice.SimulationError, match="no such file"):
        ngspice.environment()
