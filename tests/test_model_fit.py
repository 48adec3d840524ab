import math

import numpy as np
import pytest

from conftest import CASES, write_wrdata
from model import biquad, fit

VREF = 1.2
SPAN = 0.3
GM = 25e-6
CURVE = (-1e-8, GM, -2e-6, -4e-5)  # A/V^k
TAU = 15e-9
ZERO = 80e-9
SQUARE = 6e-15
F_AC = np.linspace(20e3, 200e3, 10)
F_BAND = np.geomspace(200e3 / 3, 600e3, 20)  # a third to three times the corner at IY/IX = 1


def test_curve_recovers_a_known_polynomial():
    vd = np.linspace(-SPAN, SPAN, 61)
    found = fit.curve(vd, np.polyval(CURVE[::-1], vd), SPAN, degree=5)
    assert found[:4] == pytest.approx(CURVE, rel=1e-6, abs=1e-15)
    assert found[4:] == pytest.approx((0, 0), abs=1e-12)


def test_curve_fails_on_a_short_sweep_or_few_points_or_a_kink():
    vd = np.linspace(-0.2, 0.3, 51)
    with pytest.raises(fit.FitError, match="does not span"):
        fit.curve(vd, GM * vd, SPAN)
    vd = np.linspace(-SPAN, SPAN, 13)
    with pytest.raises(fit.FitError, match="points"):
        fit.curve(vd, GM * vd, SPAN)
    vd = np.linspace(-SPAN, SPAN, 61)
    with pytest.raises(fit.FitError, match="misses by"):
        fit.curve(vd, GM * np.abs(vd) + GM * vd, SPAN)


@pytest.mark.parametrize("terms", [(TAU, ZERO, SQUARE), (200e-9, -40e-9, 4.5e-15), (-62.5e-9, 125e-9, 0.0)])
def test_excess_terms_of_a_known_excess(terms):
    s = 2j * math.pi * F_BAND
    found = fit.excess_terms(F_BAND, GM * biquad.excess(s, *terms), GM)
    assert found == pytest.approx(terms, rel=1e-6, abs=1e-20)
    # Gm of the other sign on INN, taken against its own slope
    assert fit.excess_terms(F_BAND, -GM * biquad.excess(s, *terms), -GM) == pytest.approx(terms, rel=1e-6, abs=1e-20)


def test_excess_terms_of_a_delay_and_a_lead():
    s = 2j * math.pi * F_BAND
    tau, zero, square = fit.excess_terms(F_BAND, GM * np.exp(-s * TAU), GM)
    assert tau == pytest.approx(TAU, rel=1e-6)
    # a lead network (1 + s 2T)/(1 + s T) reads tau = -T
    tau, zero, square = fit.excess_terms(F_BAND, GM * (1 + 2 * s * TAU) / (1 + s * TAU), GM)
    assert (tau, zero, square) == pytest.approx((-TAU, 2 * TAU, 0.0), rel=1e-6, abs=1e-20)


def test_excess_terms_that_fit_no_stable_excess_fail():
    s = 2j * math.pi * F_BAND
    with pytest.raises(fit.FitError, match="right half-plane"):
        fit.excess_terms(F_BAND, GM * np.exp(s * TAU), GM)
    ripple = GM * biquad.excess(s, TAU, ZERO, SQUARE) * (1 + 0.01 * (-1) ** np.arange(len(F_BAND)))
    with pytest.raises(fit.FitError, match="misses Gm by"):
        fit.excess_terms(F_BAND, ripple, GM)


@pytest.mark.parametrize("f, gm, g0", [
    (F_BAND[:3], GM * np.ones(3), GM),
    (F_BAND, np.where(F_BAND > 1e5, np.nan, GM), GM),
    (F_BAND, GM * np.ones(20), 0.0),
    (F_BAND, GM * np.ones(20), float("nan")),
    (-F_BAND, GM * np.ones(20), GM),
    (F_BAND, GM * np.ones(20), GM),
])
def test_excess_terms_of_garbled_input_fail(f, gm, g0):
    with pytest.raises(fit.FitError):
        fit.excess_terms(f, gm, g0)


def test_q_error_known_answer_and_its_order():
    # model over transistors: 0.72/0.70 is 2.857 % high, 0.70/0.72 is 2.778 % low
    assert fit.q_error_pct({1.0: 0.72}, {1.0: 0.70}) == pytest.approx((100 * (0.72 / 0.70 - 1), 1.0), rel=1e-9)
    assert fit.q_error_pct({1.0: 0.72}, {1.0: 0.70})[0] == pytest.approx(2.857, abs=1e-3)
    assert fit.q_error_pct({1.0: 0.70}, {1.0: 0.72})[0] == pytest.approx(2.778, abs=1e-3)


def test_q_error_picks_the_worst_ratio_in_either_order():
    transistors = {0.1: 0.70, 0.5: 0.70, 1.0: 0.70}
    first = fit.q_error_pct({0.1: 0.714, 0.5: 0.701, 1.0: 0.707}, transistors)
    last = fit.q_error_pct({0.1: 0.707, 0.5: 0.701, 1.0: 0.714}, transistors)
    assert first == pytest.approx((2.0, 0.1), rel=1e-9)
    assert last == pytest.approx((2.0, 1.0), rel=1e-9)
    assert fit.q_error_pct({0.1: 0.707, 1.0: 0.686}, {0.1: 0.70, 1.0: 0.70}) == pytest.approx((2.0, 1.0), rel=1e-9)


@pytest.mark.parametrize("model, transistors", [
    ({}, {}),
    ({0.1: 0.7}, {0.1: 0.7, 1.0: 0.7}),
    ({0.1: 0.7, 1.0: 0.7}, {0.1: 0.7}),
    ({1.0: float("nan")}, {1.0: 0.7}),
    ({1.0: 0.7}, {1.0: 0.0}),
    ({1.0: -0.7}, {1.0: 0.7}),
    ({1.0: "0.7"}, {1.0: 0.7}),
    ({1.0: None}, {1.0: 0.7}),
])
def test_q_error_of_missing_or_garbled_q_fails(model, transistors):
    with pytest.raises(fit.FitError):
        fit.q_error_pct(model, transistors)


def test_capacitance_of_a_known_admittance():
    w = 2 * math.pi * F_AC
    assert fit.capacitance(F_AC, 1e-9 + 1j * w * 20e-15) == pytest.approx(20e-15, rel=1e-9)
    assert fit.capacitance(F_AC, -1j * w * 20e-15) == pytest.approx(-20e-15, rel=1e-9)


def test_output_conductance_sign():
    vout = np.linspace(-0.3, 0.3, 31)
    assert fit.output_conductance(vout, 1e-6 - 80e-9 * vout) == pytest.approx(80e-9, rel=1e-9)
    with pytest.raises(fit.FitError, match="rises"):
        fit.output_conductance(vout, 1e-6 + 80e-9 * vout)


def test_beta_is_mean_ic_over_ib():
    assert fit.beta([100e-9, 300e-9], [1e-9, 2e-9]) == pytest.approx(125)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.beta([100e-9, 300e-9], [1e-9, -2e-9])


def test_rppd_thermal_ratio():
    r, temp = 40e3, 27.0
    thermal = math.sqrt(4 * 1.380649e-23 * 300.15 * r)
    assert thermal == pytest.approx(25.74e-9, rel=1e-3)
    assert fit.thermal_ratio(thermal, r, temp) == pytest.approx(1, rel=1e-9)
    assert fit.thermal_ratio(2 * thermal, r, temp) == pytest.approx(4, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.thermal_ratio(0.0, r, temp)


def write_ota(folder, ratio, skip=None):
    """The tables of one OTA whose INP and INN curves differ, with known lags and pin capacitances."""
    name = fit.files(ratio)
    sweep = np.linspace(VREF - SPAN, VREF + SPAN, 61)
    inn_curve = (2e-8, GM, 1e-6, -3e-5)
    w = 2 * math.pi * F_AC
    tables = {
        # vd = v(INP) - VREF, and VREF - v(INN) driven on INN
        "dc_inp": ("v-sweep", sweep, {f"i({fit.HOLD})": np.polyval(CURVE[::-1], sweep - VREF)}),
        "dc_inn": ("v-sweep", sweep, {f"i({fit.HOLD})": np.polyval(inn_curve[::-1], VREF - sweep)}),
        "dc_out": ("v-sweep", np.linspace(-0.3, 0.3, 31), {f"i({fit.HOLD})": 1e-8 - 80e-9 * np.linspace(-0.3, 0.3, 31)}),
        # the node draws -i(source); OUT's current is +Gm v(INP) and -Gm v(INN)
        "ac_inp": ("frequency", F_AC, {f"i({fit.HOLD})": GM * biquad.excess(1j * w, TAU, ZERO, SQUARE),
                                       f"i({fit.INP})": -1j * w * 20e-15}),
        "ac_inn": ("frequency", F_AC, {f"i({fit.HOLD})": -GM * biquad.excess(1j * w, 2 * TAU, ZERO / 2, 0.0),
                                       f"i({fit.INN})": -1j * w * 15e-15}),
        "ac_out": ("frequency", F_AC, {f"i({fit.HOLD})": -(80e-9 + 1j * w * 60e-15)}),
        "noise": ("frequency", np.geomspace(10, 1e6, 101), {"inoise_spectrum": 1e-7 * np.ones(101)}),
    }
    for run, (scale_name, scale, vectors) in tables.items():
        if run != skip:
            write_wrdata(folder / name[run], scale_name, scale, vectors)
    return inn_curve


def test_ota_from_tables(tmp_path):
    inn_curve = write_ota(tmp_path, 0.5)
    ota = fit.ota(tmp_path, 0.5, VREF, SPAN, 400.0, degree=5)
    assert ota.inp[:4] == pytest.approx(CURVE, rel=1e-6, abs=1e-15)
    assert ota.inn[:4] == pytest.approx(inn_curve, rel=1e-6, abs=1e-15)
    assert (ota.tau_inp, ota.zero_inp, ota.square_inp) == pytest.approx((TAU, ZERO, SQUARE), rel=1e-6)
    assert (ota.tau_inn, ota.zero_inn, ota.square_inn) == pytest.approx((2 * TAU, ZERO / 2, 0.0), rel=1e-6, abs=1e-20)
    assert ota.cin_inp == pytest.approx(20e-15, rel=1e-9)
    assert ota.cin_inn == pytest.approx(15e-15, rel=1e-9)
    assert ota.cout == pytest.approx(60e-15, rel=1e-9)
    assert ota.go == pytest.approx(80e-9, rel=1e-9)
    assert ota.beta == 400.0
    assert isinstance(ota, biquad.Ota)


@pytest.mark.parametrize("run", ["dc_inn", "ac_out", "noise"])
def test_ota_with_a_missing_table_fails(tmp_path, run):
    write_ota(tmp_path, 1.0, skip=run)
    with pytest.raises(fit.FitError, match="no such file"):
        fit.ota(tmp_path, 1.0, VREF, SPAN, 400.0)


def test_garbled_line_fails():
    with pytest.raises(fit.FitError, match="not a number"):
        fit.drive_curve(CASES / "model_dc_garbled.txt", "inp", VREF, SPAN)


def test_short_sweep_from_a_table_fails(tmp_path):
    sweep = np.linspace(VREF - 0.2, VREF + 0.2, 41)
    path = write_wrdata(tmp_path / "short.txt", "v-sweep", sweep, {f"i({fit.HOLD})": GM * (sweep - VREF)})
    with pytest.raises(fit.FitError, match="does not span"):
        fit.drive_curve(path, "inp", VREF, SPAN)


def test_source_capacitance(tmp_path):
    w = 2 * math.pi * F_AC
    path = write_wrdata(tmp_path / "caps.txt", "frequency", F_AC, {"i(vn1)": -1j * w * 14e-12, "i(vvout)": 1j * w * 1e-12})
    assert fit.source_capacitance(path, "vn1") == pytest.approx(14e-12, rel=1e-9)
    with pytest.raises(fit.FitError, match="no capacitor"):
        fit.source_capacitance(path, "vvout")


# The delay's skew

SKEW = (30e-9, 40e-9, 150e-9)  # s/V^k, k = 1, 2, 3
SKEW_VD = np.array([-0.2, -0.1, 0.0, 0.1, 0.2])


def delays_of(coefficients, vd, d0=14e-9):
    return d0 + vd * np.polyval(np.array(coefficients)[::-1], vd)


def test_skew_recovers_a_known_cubic():
    assert fit.skew(SKEW_VD, delays_of(SKEW, SKEW_VD)) == pytest.approx(SKEW, rel=1e-6)


def test_skew_fails_without_zero_or_points_or_on_a_bad_fit():
    with pytest.raises(fit.FitError, match="vd = 0"):
        fit.skew(SKEW_VD + 0.05, delays_of(SKEW, SKEW_VD))
    with pytest.raises(fit.FitError, match="too few"):
        fit.skew(SKEW_VD[1:4], delays_of(SKEW, SKEW_VD[1:4]))
    with pytest.raises(fit.FitError, match="misses by"):
        fit.skew(SKEW_VD, np.array([14e-9, 40e-9, 14e-9, 40e-9, 14e-9]))
    with pytest.raises(fit.FitError):
        fit.skew(SKEW_VD, np.array([14e-9, np.nan, 14e-9, 16e-9, 18e-9]))


def test_delay_of_a_known_phase():
    w = 2 * math.pi * 10e3
    assert fit.delay([10e3], [GM * np.exp(-1j * w * TAU)]) == pytest.approx(TAU, rel=1e-9)
    assert fit.delay([10e3], [GM * np.exp(1j * w * TAU)]) == pytest.approx(-TAU, rel=1e-9)
    with pytest.raises(fit.FitError, match="phase"):
        fit.delay([10e3], [-GM])
    with pytest.raises(fit.FitError, match="one"):
        fit.delay([10e3, 20e3], [GM, GM])


def test_odd_slope_of_a_cubic_skew():
    # s1 + s3 A^2 / 2; the even term gives no second harmonic
    assert fit.odd_slope(SKEW, 0.2) == pytest.approx(30e-9 + 150e-9 * 0.04 / 2, rel=1e-9)
    assert fit.odd_slope((0.0, 40e-9), 0.2) == pytest.approx(0.0, abs=1e-18)
    assert fit.odd_slope((), 0.2) == 0.0
    with pytest.raises(fit.FitError):
        fit.odd_slope(SKEW, 0.0)


def test_power_law_of_the_skew():
    assert fit.power_law(4e-8, 1e-8, 0.1, 1.0) == pytest.approx(math.log10(4))
    with pytest.raises(fit.FitError, match="no power law"):
        fit.power_law(-4e-8, 1e-8, 0.1, 1.0)


def skew_tables(folder, ratio, coefficients, inputs, sign_inn=1):
    w = 2 * math.pi * 10e3
    for drive, sign in (("inp", 1), ("inn", -1)):
        for vd in inputs:
            d = float(delays_of(coefficients, np.array(vd)))
            # 1 V AC on INN makes vd = -1 V, so i(vhold) is -Gm there
            write_wrdata(folder / fit.skew_name(drive, vd, ratio), "frequency", [10e3],
                         {f"i({fit.HOLD})": sign * GM * np.exp(-1j * w * d * (sign_inn if drive == "inn" else 1))})


def test_drive_skew_and_slope_from_tables(tmp_path):
    skew_tables(tmp_path, 1.0, SKEW, SKEW_VD)
    for drive in ("inp", "inn"):
        assert fit.drive_skew(tmp_path, drive, SKEW_VD, 1.0) == pytest.approx(SKEW, rel=1e-5)
        assert fit.drive_slope(tmp_path, drive, 0.1, 1.0) == pytest.approx(30e-9 + 150e-9 * 0.01, rel=1e-5)
    (tmp_path / fit.skew_name("inn", 0.2, 1.0)).write_text("garbled\n")
    with pytest.raises(fit.FitError):
        fit.drive_skew(tmp_path, "inn", SKEW_VD, 1.0)
    (tmp_path / fit.skew_name("inp", -0.1, 1.0)).unlink()
    with pytest.raises(fit.FitError):
        fit.drive_slope(tmp_path, "inp", 0.1, 1.0)
