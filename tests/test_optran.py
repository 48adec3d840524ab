import shutil
import tomllib

import pytest

from bauxite import ngspice
from conftest import CASES, ROOT


def init_lines():
    config = tomllib.loads((ROOT / "signoff" / "biquad.toml").read_text())
    return config["spice"]["init"]


def run_case(tmp_path, monkeypatch, name, init):
    """Run a case deck as signoff runs a bench: in its own folder, with the configuration's init lines in .spiceinit."""
    settings = tmp_path / "spice"
    settings.mkdir()
    (settings / ".spiceinit").write_text("set num_threads=1\n" + "".join(line + "\n" for line in init))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(settings))
    deck = tmp_path / name
    shutil.copy(CASES / name, deck)
    text = ngspice.run(deck, tmp_path / "run.log")
    return ngspice.values(text.split("\n"))


def test_config_turns_the_fallback_off():
    commands = [line.split() for line in init_lines() if line.split()[0] == "optran"]
    assert len(commands) == 1
    words = commands[0]
    # Newton, gmin and source stepping stay on; a zero step turns the transient off
    assert words[1:4] == ["1", "1", "1"]
    assert float(words[4]) == 0


def test_failed_operating_point_fails_the_bench(tmp_path, monkeypatch):
    with pytest.raises(ngspice.SimulationError, match="operating point could not be simulated"):
        run_case(tmp_path, monkeypatch, "op_no_solution.sp", init_lines())


def test_fallback_in_the_log_fails_the_bench(tmp_path, monkeypatch):
    # ngspice's default: the fallback runs and the deck prints a figure
    with pytest.raises(ngspice.SimulationError, match="transient fallback"):
        run_case(tmp_path, monkeypatch, "op_no_solution.sp", [])


def test_converging_bench_is_unchanged(tmp_path, monkeypatch):
    found = run_case(tmp_path, monkeypatch, "op_divider.sp", init_lines())
    assert found["half_v"] == pytest.approx(3.3 * 0.75, rel=1e-9)
