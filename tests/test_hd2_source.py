import json
import math
import tomllib

import numpy as np
import pytest

import hd2_source
import model_bench
from bauxite import configs
from model import biquad

F0 = 10e3
W = 2 * math.pi * F0
GM = 25e-6


def test_phasors_of_known_harmonics_with_a_time_shift():
    t = np.linspace(0, 3 / F0, 3 * 4096 + 1)
    shift = 7e-6
    v = 1.0 + 2.0 * np.cos(W * (t - shift)) + 0.01 * np.cos(2 * W * (t - shift) + 0.3)
    found = hd2_source.phasors(t, v, F0, 2)
    assert found[0] == pytest.approx(2.0, rel=1e-6)
    assert found[1] == pytest.approx(0.01 * np.exp(0.3j), rel=1e-4)
    assert abs(found[2]) < 1e-9


@pytest.mark.parametrize("t, v, periods", [
    (np.linspace(0, 1 / F0, 100), np.ones(100), 2),  # too short
    (np.linspace(0, 3 / F0, 100), np.full(100, np.nan), 2),
    (np.linspace(0, 3 / F0, 100)[::-1], np.ones(100), 2),
    (np.linspace(0, 3 / F0, 100), np.ones(99), 2),
    (np.linspace(0, 3 / F0, 100), np.ones(100), 1.5),
])
def test_phasors_garbled_input_fails(t, v, periods):
    with pytest.raises((hd2_source.SourceError, ValueError)):
        hd2_source.phasors(t, v, F0, periods)


def one_ota(t, a2=2e-4, skew=30e-9, amplitude=0.2):
    """iout = Gm (vd + a2 vd^2 - skew vd dvd/dt), vd = amplitude sin(w t)."""
    vd = amplitude * np.sin(W * t)
    slope = amplitude * W * np.cos(W * t)
    return GM * (vd + a2 * vd**2 - skew * vd * slope)


def test_second_splits_static_and_dynamic():
    # static HD2 a2 A / 2, dynamic skew A w / 2, 90 deg apart
    t = np.linspace(0, 3 / F0, 3 * 8192 + 1)
    vd = np.linspace(-0.3, 0.3, 601)
    found = hd2_source.second(t, one_ota(t), F0, 2, vd, GM * (vd + 2e-4 * vd**2))
    assert found.dbc(found.static) == pytest.approx(20 * math.log10(2e-4 * 0.2 / 2), abs=0.05)
    assert found.dbc(found.dynamic) == pytest.approx(20 * math.log10(30e-9 * 0.2 * W / 2), abs=0.05)
    assert abs(found.dynamic_deg) == pytest.approx(90, abs=1)
    # the sign of the skew turns the dynamic part over
    other = hd2_source.second(t, one_ota(t, skew=-30e-9), F0, 2, vd, GM * (vd + 2e-4 * vd**2))
    assert other.dynamic_deg == pytest.approx(-found.dynamic_deg, abs=1)
    # and so does that of the static term, against which the phase is read
    flipped = hd2_source.second(t, one_ota(t, a2=-2e-4), F0, 2, vd, GM * (vd - 2e-4 * vd**2))
    assert flipped.dynamic_deg == pytest.approx(-found.dynamic_deg, abs=1)


def test_static_curve_must_cover_the_sine():
    vd = np.linspace(-0.1, 0.1, 201)
    with pytest.raises(hd2_source.SourceError, match="cover"):
        hd2_source.static_curve(vd, GM * vd, 0.2)
    with pytest.raises(Exception):
        hd2_source.static_curve(np.linspace(-0.3, 0.3, 5), np.full(5, np.nan), 0.2)


def test_skew_figures_of_a_known_skew():
    vd = np.array(hd2_source.SKEW_INPUTS)
    delay = 14e-9 + 30e-9 * vd + 50e-9 * vd**2
    gm = GM * np.exp(-1j * 2 * math.pi * 10e3 * delay)
    found = hd2_source.skew_figures(vd, gm, 10e3)
    assert found["delay_ns"] == pytest.approx(14, rel=1e-6)
    assert found["skew_ns_per_v"] == pytest.approx(30, rel=1e-6)
    assert found["hd2_pred_dbc"] == pytest.approx(20 * math.log10(30e-9 * 0.2 * W / 2), abs=0.1)
    with pytest.raises(hd2_source.SourceError, match="vd = 0"):
        hd2_source.skew_figures(vd + 0.01, gm, 10e3)
    with pytest.raises(hd2_source.SourceError):
        hd2_source.skew_figures(vd, gm[:-1], 10e3)


def test_variant_edit_that_matches_nothing_fails():
    variant = hd2_source.Variant("test", ((r"^XNOTHERE .*$", "x"),))
    texts = {"ota.sp": ".subckt ota a b\nXC c ota_core\n.ends ota\n", "ota_core.sp": ".subckt ota_core c\nXM1 a b c d e\n.ends ota_core\n"}
    with pytest.raises(hd2_source.SourceError, match="matches"):
        hd2_source.variant_netlists(variant, texts)
    added = hd2_source.variant_netlists(hd2_source.Variant("test", added=("C1 a 0 1p",)), texts)
    assert added["ota.sp"].endswith("C1 a 0 1p\n.ends ota\n") and added["ota_core.sp"] == texts["ota_core.sp"]
    with pytest.raises(hd2_source.SourceError, match="single"):
        hd2_source.variant_netlists(hd2_source.Variant("test", added=("C1 a 0 1p",)), {"ota_core.sp": texts["ota_core.sp"]})


def test_every_variant_edit_applies_to_the_ota():
    sources = {name: (hd2_source.ROOT / "ip" / name).read_text() for name in ("ota.sp", "ota_core.sp")}
    for variant in hd2_source.VARIANTS.values():
        assert hd2_source.variant_netlists(variant, sources) != sources or not (variant.edits or variant.added)
    # the servo's Miller capacitor is in the core
    changed = hd2_source.variant_netlists(hd2_source.VARIANTS["slow_servo"], sources)
    assert changed["ota.sp"] == sources["ota.sp"] and "XCC GV VB cap_cmim w=43u l=43u" in changed["ota_core.sp"]


def test_each_variant_writes_its_own_configuration(tmp_path, monkeypatch):
    (tmp_path / "ip").mkdir()
    for name in ("ota.sp", "ota_core.sp", "bias.sp"):
        (tmp_path / "ip" / name).write_text((hd2_source.ROOT / "ip" / name).read_text())
    monkeypatch.setattr(configs, "ROOT", tmp_path)
    monkeypatch.setattr(hd2_source, "ROOT", tmp_path)
    monkeypatch.setattr(hd2_source, "RUNS", tmp_path / "build" / "hd2_source")
    paths = [hd2_source.write_config(name) for name in ("schematic", "slow_servo")]
    assert paths == ["build/hd2_source/schematic.toml", "build/hd2_source/slow_servo.toml"]
    folder = "build/hd2_source/netlists/slow_servo"
    config = tomllib.loads((tmp_path / paths[1]).read_text())
    assert config["cell"] == [{"name": "ota", "schematic": [f"{folder}/ota.sp", f"{folder}/ota_core.sp"]}]
    assert "XCC GV VB cap_cmim w=43u l=43u" in (tmp_path / folder / "ota_core.sp").read_text()
    assert "w=43u" not in (tmp_path / "build/hd2_source/netlists/schematic/ota_core.sp").read_text()


def test_record_without_its_figures_fails(tmp_path):
    record = {"bench": "hd2_tran_inp_10k", "figures": {"hd2_dbc": -70.0}, "reason": ""}
    assert "hd2_dynamic_dbc" in hd2_source.check(record)
    record["figures"] = {name: 0.0 for name in hd2_source.TRAN_FIGURES}
    assert hd2_source.check(record) == ""
    record["reason"] = "no log of a run"
    assert hd2_source.check(record) == "no log of a run"
    path = tmp_path / "result.json"
    path.write_text('{"runs": [')
    with pytest.raises(hd2_source.SourceError):
        hd2_source.load_result(path)
    path.write_text(json.dumps({"runs": []}))
    with pytest.raises(hd2_source.SourceError, match="no runs"):
        hd2_source.load_result(path)


def test_model_bench_carries_the_skew_by_its_law():
    otas = {ratio: biquad.linear_ota(GM * ratio) for ratio in (0.1, 1.0)}
    found = model_bench.with_skew(otas, {"inp": (30e-9, 1e-7), "inn": (40e-9,)}, {"inp": 0.5, "inn": 1.0})
    assert found[1.0].skew_inp == pytest.approx((30e-9, 1e-7))
    assert found[0.1].skew_inp == pytest.approx((30e-9 * math.sqrt(10), 1e-7 * math.sqrt(10)))
    assert found[0.1].skew_inn == pytest.approx((400e-9,))
