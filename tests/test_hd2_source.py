import json
import math

import numpy as np
import pytest

import hd2_source
import model_bench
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
    with pytest.raises(hd2_source.SourceError, match="matches"):
        hd2_source.variant_netlist(variant, ".subckt ota a b\nXM1 a b c d e\n.ends ota\n")
    added = hd2_source.variant_netlist(hd2_source.Variant("test", added=("C1 a 0 1p",)), ".subckt ota a b\n.ends ota\n")
    assert added.endswith("C1 a 0 1p\n.ends ota\n")


def test_every_variant_edit_applies_to_the_ota():
    source = (hd2_source.ROOT / "ip" / "ota.sp").read_text()
    for variant in hd2_source.VARIANTS.values():
        assert hd2_source.variant_netlist(variant, source) != source or not (variant.edits or variant.added)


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
