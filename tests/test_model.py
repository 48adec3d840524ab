import dataclasses
import json
import math

import numpy as np
import pytest

from model import biquad

GM = 25e-6


def filter_of(c1, c2, **ota):
    return biquad.Filter(c_n1=c1, c_vout=c2, otas={1.0: biquad.linear_ota(GM, **ota)})


def test_natural_frequency_and_q_of_linear_otas():
    # C1 = 10 pF, C2 = 40 pF: f0 = Gm / (2 pi 20 pF) = 198.94 kHz, Q = sqrt(C1/C2) = 0.5
    fit = biquad.corner(filter_of(10e-12, 40e-12), 1.0)
    assert fit.f0 == pytest.approx(GM / (2 * math.pi * 20e-12), rel=1e-3)
    assert fit.f0 == pytest.approx(198.94e3, rel=1e-3)
    assert fit.q == pytest.approx(0.5, rel=1e-3)


def test_q_follows_c1_over_c2_not_its_inverse():
    fit = biquad.corner(filter_of(40e-12, 10e-12), 1.0)
    assert fit.q == pytest.approx(2.0, rel=1e-3)
    assert fit.f0 == pytest.approx(198.94e3, rel=1e-3)


def test_butterworth_corner_is_f0():
    # C2 = 2 C1 gives Q = 0.7071, where the -3 dB corner equals f0
    params = filter_of(14.1e-12, 28.2e-12, noise=1e-7)
    found = biquad.figures(params, 1.0)
    assert found.q == pytest.approx(1 / math.sqrt(2), rel=1e-3)
    assert found.fc == pytest.approx(found.f0, rel=2e-3)
    assert found.fc == pytest.approx(GM / (2 * math.pi * math.sqrt(2) * 14.1e-12), rel=2e-3)
    assert found.dc_gain_db == pytest.approx(0, abs=1e-9)


def test_pin_capacitance_and_go_land_on_their_nodes():
    # C1 takes 2 Cin + 3 Cout and C2 takes Cin + Cout; go loads N1 three times and VOUT once
    ota = biquad.linear_ota(GM, go=GM / 300, cin=20e-15, cout=60e-15)
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={1.0: ota})
    assert params.c1(ota) == pytest.approx(14e-12 + 40e-15 + 180e-15)
    assert params.c2(ota) == pytest.approx(28e-12 + 80e-15)
    # DC gain of Gm^2 / (Gm^2 + go (3 go + Gm) + ...): |H(0)| = Gm^2 / ((Gm + 3 go) go + Gm^2)
    go = GM / 300
    assert biquad.dc_gain(params, 1.0) == pytest.approx(GM**2 / ((GM + 3 * go) * go + GM**2), rel=1e-9)


W0 = GM / (2 * math.pi * math.sqrt(14.1e-12 * 28.2e-12))  # Hz, f0 of filter_of(14.1e-12, 28.2e-12)


@pytest.mark.parametrize("tau", [4e-9, -4e-9])
def test_q_and_f0_of_a_known_lag(tau):
    # The same lag tau in all four OTAs moves the Butterworth poles s0 = w0 (-1 + j)/sqrt(2) by
    # j w0^2 tau to first order, so Q and f0 each rise by w0 tau / sqrt(2): 0.355 % at 4 ns.
    shift = 2 * math.pi * W0 * tau / math.sqrt(2)
    assert abs(shift) == pytest.approx(3.546e-3, rel=1e-3)
    fit = biquad.corner(filter_of(14.1e-12, 28.2e-12, tau=tau), 1.0)
    assert fit.q == pytest.approx(math.sqrt(0.5) * (1 + shift), rel=2e-4)
    assert fit.f0 == pytest.approx(W0 * (1 + shift), rel=2e-4)


def test_q_and_f0_of_a_known_rise_in_gm():
    # X2 and X4 (driven on INN) with (1 + s a)/(1 + s a + s^2 p), |Gm| up by w^2 p. At s0 the
    # terms G e2 in N1 and G e4 in the loop move the poles by -j w0^3 p / sqrt(2), so Q and f0
    # each fall by w0^2 p / 2: 0.2 % for w0^2 p = 0.004.
    w0 = 2 * math.pi * W0
    square = 0.004 / w0**2
    params = filter_of(14.1e-12, 28.2e-12)
    bent = dataclasses.replace(params.otas[1.0], zero_inn=1e-9, square_inn=square)
    params = dataclasses.replace(params, otas={1.0: bent})
    assert abs(biquad.excess(1j * w0, 0.0, 1e-9, square)) == pytest.approx(1.004, rel=1e-4)
    fit = biquad.corner(params, 1.0)
    assert fit.q == pytest.approx(math.sqrt(0.5) * (1 - 0.002), rel=1.5e-4)
    assert fit.f0 == pytest.approx(W0 * (1 - 0.002), rel=1.5e-4)


def test_excess_of_zero_and_square_terms():
    s = 2j * math.pi * 1e6
    assert biquad.excess(s, 10e-9, 50e-9, 2e-15) == pytest.approx((1 + s * 50e-9) / (1 + s * 60e-9 + s * s * 2e-15))
    # to first order the delay e^{-s tau}, whatever the zero and square terms
    small = 2j * math.pi * 1e3
    assert np.angle(biquad.excess(small, 10e-9, 50e-9, 2e-15)) == pytest.approx(-2 * math.pi * 1e3 * 10e-9, rel=1e-4)


@pytest.mark.parametrize("tau, zero, square", [(10e-9, -20e-9, 1e-15), (10e-9, 50e-9, -1e-15)])
def test_excess_with_a_right_half_plane_pole_fails(tau, zero, square):
    with pytest.raises(biquad.ModelError, match="right half-plane"):
        biquad.linear_ota(GM, tau=tau, zero=zero, square=square)


def test_lag_raises_q_and_lead_lowers_it():
    plain = biquad.corner(filter_of(14.1e-12, 28.2e-12), 1.0).q
    lag = biquad.corner(filter_of(14.1e-12, 28.2e-12, tau=20e-9), 1.0).q
    lead = biquad.corner(filter_of(14.1e-12, 28.2e-12, tau=-20e-9), 1.0).q
    assert lag > plain * 1.01
    assert lead < plain * 0.99


def test_excess_is_a_lag_or_a_lead():
    s = 2j * math.pi * 1e6
    assert np.angle(biquad.excess(s, 10e-9)) == pytest.approx(-math.atan(2 * math.pi * 1e-2))
    assert np.angle(biquad.excess(s, -10e-9)) == pytest.approx(math.atan(2 * math.pi * 1e-2))


def test_white_noise_integral_by_hand():
    # X1, X2 and X4 reach VOUT as the signal does, X3 through (1 + s C1/Gm) times that, so the
    # output power is e^2 (pi/2) Q f0 (3 + 1 + Q^2) for white input-referred noise e.
    density = 100e-9
    c1, c2 = 14.1e-12, 28.2e-12
    params = biquad.Filter(c_n1=c1, c_vout=c2, otas={1.0: biquad.linear_ota(GM, noise=density)})
    q, f0 = math.sqrt(c1 / c2), GM / (2 * math.pi * math.sqrt(c1 * c2))
    expected = density * math.sqrt(math.pi / 2 * q * f0 * (4 + q**2))
    assert biquad.noise_rms(params, 1.0, band=(1.0, 1e9)) == pytest.approx(expected, rel=1e-3)
    assert expected == pytest.approx(100e-9 * math.sqrt(math.pi / 2 * 0.7071 * 199.6e3 * 4.5), rel=1e-3)
    # the density at low frequency is the four OTAs' sum, 2 e with the DC gain of 1
    assert biquad.output_noise(params, 1.0, [10.0])[0] == pytest.approx(2 * density, rel=1e-6)


def test_noise_outside_the_table_fails():
    ota = biquad.linear_ota(GM)
    ota = dataclasses.replace(ota, noise_f=(100.0, 1e5), noise_v=(1e-7, 1e-7))
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={1.0: ota})
    with pytest.raises(biquad.ModelError, match="noise table covers"):
        biquad.noise_rms(params, 1.0)


def test_thd_of_a_cubic_input_ota_at_low_frequency():
    # At f << f0, N1 gives F(vin) = Gm (v1 + vout) and VOUT F(v1) = 0, so vout = vin + a vin^3:
    # HD3 = |a| A^3 / 4 against A + 3 a A^3 / 4, -45.89 dBc for a = -0.5 and A = 0.2 V.
    params = filter_of(14.1e-12, 28.2e-12, cubic=-0.5)
    found = biquad.thd(params, 1.0, amplitude=0.2, frequency=2e3)
    assert found.thd_dbc == pytest.approx(-45.894, abs=0.05)
    assert found.amplitudes[0] == pytest.approx(0.197, rel=2e-3)
    assert found.amplitudes[1] < 1e-6 * found.amplitudes[0]


def test_thd_of_straight_otas_is_nil_and_a_lead_solves():
    found = biquad.thd(filter_of(14.1e-12, 28.2e-12, tau=-5e-9), 1.0, amplitude=0.2, frequency=10e3)
    assert found.thd_dbc < -150
    assert found.amplitudes[0] == pytest.approx(0.2, rel=1e-3)


def test_transient_fails_outside_the_fitted_span():
    params = filter_of(14.1e-12, 28.2e-12, span=0.1)
    with pytest.raises(biquad.ModelError, match="outside the fitted"):
        biquad.thd(params, 1.0, amplitude=0.2, frequency=10e3)


def scaled_ota(ratio, beta, rs=40e3):
    gm = biquad.gain_factor(ratio, beta) / rs
    return biquad.linear_ota(gm, go=gm / 300, tau=20e-9 / ratio, beta=beta, zero=50e-9 / ratio, square=2e-15 / ratio**2)


def test_beta_law_of_this_gain_cell():
    # Gm Rs IX/IY = beta / (beta + 1 + IY/IX), about 1 - (1 + IY/IX)/beta
    assert biquad.gain_factor(0.1, 100.0) == pytest.approx(0.1 * 100 / 101.1, rel=1e-12)
    assert biquad.gain_factor(1.0, 100.0) == pytest.approx(100 / 102, rel=1e-12)
    assert biquad.gain_factor(0.1, 100.0) == pytest.approx(0.1 * (1 - 1.1 / 100), rel=2e-4)
    assert biquad.gain_factor(1.0, 100.0) == pytest.approx(1 * (1 - 2 / 100), rel=5e-4)
    # the seed paper's equation (8) reads 0.1 (1 - 0.2/100) at 0.1, 0.9 % above
    assert biquad.gain_factor(0.1, 100.0) != pytest.approx(0.1 * (1 - 2 * 0.1 / 100), rel=2e-3)
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={0.1: scaled_ota(0.1, 100.0), 1.0: scaled_ota(1.0, 100.0)})
    assert params.ratio_error(0.1) == pytest.approx(1.1 / 101.1, rel=1e-9)
    assert params.ratio_error(1.0) == pytest.approx(2 / 102, rel=1e-9)


def test_interpolation_carries_gm_by_the_beta_law():
    # fitted at 0.1 and 1 with beta 50 and 100: at 0.5, beta 72.2 and Gm = 0.5 beta / (beta + 1.5) / Rs
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={0.1: scaled_ota(0.1, 50.0), 1.0: scaled_ota(1.0, 100.0)})
    beta = 50 + (100 - 50) * (0.5 - 0.1) / 0.9
    ota = params.ota(0.5)
    assert ota.beta == pytest.approx(beta)
    assert ota.gm == pytest.approx(0.5 * beta / (beta + 1.5) / 40e3, rel=1e-12)
    assert ota.gm == pytest.approx(0.5 * (1 - 1.5 / beta) / 40e3, rel=1e-3)
    # go follows IY alone
    low, high = params.otas[0.1].go / 0.1, params.otas[1.0].go
    assert ota.go == pytest.approx(0.5 * (5 / 9 * low + 4 / 9 * high), rel=1e-12)
    # the excess's time constants follow IX/IY
    assert ota.tau_inp == pytest.approx(40e-9)
    assert ota.zero_inn == pytest.approx(100e-9)
    assert ota.square_inp == pytest.approx(8e-15)
    assert params.ratio_error(0.5) == pytest.approx(1.5 / (beta + 1.5))
    assert params.ratio_error(1.0) == pytest.approx(2 / 102)


def test_corner_tracks_the_ratio():
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={0.1: scaled_ota(0.1, 1e9), 1.0: scaled_ota(1.0, 1e9)})
    top = biquad.corner(params, 1.0).fc
    assert biquad.corner(params, 0.5).fc == pytest.approx(top / 2, rel=5e-3)
    assert biquad.corner(params, 0.2).fc == pytest.approx(top / 5, rel=5e-3)


def test_ratio_outside_the_fitted_range_fails():
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={0.1: scaled_ota(0.1, 100.0), 1.0: scaled_ota(1.0, 100.0)})
    for ratio in (0.05, 1.5):
        with pytest.raises(biquad.ModelError, match="outside the fitted"):
            params.ota(ratio)


def test_parameters_round_trip(tmp_path):
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, corner="tt",
                           otas={0.1: scaled_ota(0.1, 100.0), 1.0: biquad.linear_ota(GM, noise=1e-7, beta=500.0)})
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps({"corner": "tt", "parameters": biquad.to_dict(params), "figures": {}}))
    again = biquad.load(path)
    assert again == params


def good_dict():
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={1.0: biquad.linear_ota(GM, noise=1e-7, beta=500.0)})
    return biquad.to_dict(params)


@pytest.mark.parametrize("spoil", [
    lambda d: d["otas"][0].pop("beta_n"),
    lambda d: d["otas"][0].pop("go_s"),
    lambda d: d["otas"][0].pop("square_inn_s2"),
    lambda d: d["otas"][0].__setitem__("zero_inp_s", "slow"),
    lambda d: d["otas"][0].__setitem__("square_inp_s2", -1e-15),
    lambda d: d.pop("n1_outside_otas_f"),
    lambda d: d["otas"][0].__setitem__("go_s", "fast"),
    lambda d: d["otas"][0].__setitem__("lag_inp_s", float("nan")),
    lambda d: d["otas"][0].__setitem__("cout_f", -1e-15),
    lambda d: d["otas"][0].__setitem__("beta_n", 1.0),
    lambda d: d["otas"][0].__setitem__("iout_inp_a_per_v_pow_k", [0.0]),
    lambda d: d["otas"][0].__setitem__("noise_input_v_per_rthz", [1e-7]),
    lambda d: d.__setitem__("vout_outside_otas_f", 0.0),
    lambda d: d.__setitem__("otas", []),
])
def test_garbled_parameters_fail(spoil):
    data = good_dict()
    spoil(data)
    with pytest.raises(biquad.ModelError):
        biquad.from_dict(data)


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(biquad.ModelError, match="No such file"):
        biquad.load(tmp_path / "absent.json")
    path = tmp_path / "garbled.json"
    path.write_text('{"otas": [')
    with pytest.raises(biquad.ModelError):
        biquad.load(path)


def test_command_line(tmp_path, capsys):
    path = tmp_path / "model_params.json"
    path.write_text(json.dumps(good_dict()))
    biquad.main([str(path), "--ratio", "1"])
    out = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if not line.startswith("#"))
    assert float(out["fc_khz"]) == pytest.approx(GM / (2 * math.pi * math.sqrt(2) * 14e-12) / 1e3, rel=2e-3)
    assert float(out["beta_err_pct"]) == pytest.approx(100 * 2 / 502, rel=1e-3)
    with pytest.raises(SystemExit, match="outside the fitted"):
        biquad.main([str(path), "--ratio", "0.5"])


def test_static_thd_of_a_square_law_loop():
    # X1 alone bends: F1 = Gm (vd + b vd^2), the rest straight, go = 0. At DC vout = vin + b vin^2,
    # so a sine of amplitude A gives HD2 = b A / 2 against the fundamental A.
    b, amplitude = 0.1, 0.2
    straight = biquad.linear_ota(GM)
    bent = dataclasses.replace(straight, inp=(0.0, GM, GM * b))
    params = biquad.Filter(c_n1=14.1e-12, c_vout=28.2e-12, otas={1.0: bent})
    found = biquad.static_thd(params, 1.0, amplitude)
    # X3 holds v1 + b v1^2 = 0 with go = 0, so v1 stays at zero and the bend is X1's alone.
    assert [biquad.dc_point(params, 1.0, x)[0] for x in (-amplitude, amplitude)] == pytest.approx([0, 0], abs=1e-12)
    assert found.hd_dbc(2) == pytest.approx(20 * math.log10(b * amplitude / 2), abs=0.05)
    assert found.hd_dbc(3) < -200


def x4_pair(b):
    """INP curve g (x + b x^2) and INN curve g (x - b x^2), so X4's F_inn(-vout) = -g (vout + b vout^2) mirrors X1's."""
    straight = biquad.linear_ota(GM)
    return dataclasses.replace(straight, inp=(0.0, GM, GM * b), inn=(0.0, GM, -GM * b))


def test_static_thd_cancels_between_x1_and_x4():
    # X3 holds v1 at zero, so N1 holds F_inp(vin) + F_inn(-vout) = 0: g (vin + b vin^2) =
    # g (vout + b vout^2) and vout = vin. Writing X4's term as -F_inn(vout) gives HD2 of b A.
    params = biquad.Filter(c_n1=14.1e-12, c_vout=28.2e-12, otas={1.0: x4_pair(0.1)})
    found = biquad.static_thd(params, 1.0, 0.2)
    assert biquad.dc_point(params, 1.0, 0.2)[1] == pytest.approx(0.2, abs=1e-12)
    assert found.hd_dbc(2) < -200
    assert found.thd_dbc < -200


def test_static_thd_of_x1_and_x4_bent_the_same_way():
    # INN g (x + b x^2): g (vin + b vin^2) = g (vout - b vout^2), vout = vin + 2 b vin^2 + 4 b^2 vin^3,
    # so HD2 = b A against the fundamental: -33.98 dBc for b = 0.1 and A = 0.2 V. Writing X4's
    # term as -F_inn(vout) cancels it.
    b, amplitude = 0.1, 0.2
    pair = x4_pair(b)
    pair = dataclasses.replace(pair, inn=pair.inp)
    params = biquad.Filter(c_n1=14.1e-12, c_vout=28.2e-12, otas={1.0: pair})
    found = biquad.static_thd(params, 1.0, amplitude)
    assert found.hd_dbc(2) == pytest.approx(20 * math.log10(b * amplitude), abs=0.05)
    assert found.hd_dbc(2) == pytest.approx(-33.98, abs=0.05)
    assert found.hd_dbc(3) < found.hd_dbc(2) - 20


def test_transient_thd_of_x1_and_x4_bent_the_same_way():
    # as the static case, at 2 kHz, a hundredth of f0
    b, amplitude = 0.1, 0.2
    pair = x4_pair(b)
    pair = dataclasses.replace(pair, inn=pair.inp)
    params = biquad.Filter(c_n1=14.1e-12, c_vout=28.2e-12, otas={1.0: pair})
    found = biquad.thd(params, 1.0, amplitude=amplitude, frequency=2e3)
    assert found.hd_dbc(2) == pytest.approx(-33.98, abs=0.2)


def test_static_thd_of_straight_otas_is_at_the_floor():
    found = biquad.static_thd(filter_of(14.1e-12, 28.2e-12), 1.0, 0.2)
    assert found.thd_dbc < -200


def test_static_thd_needs_a_positive_amplitude():
    with pytest.raises(biquad.ModelError):
        biquad.static_thd(filter_of(14.1e-12, 28.2e-12), 1.0, 0.0)


# The delay's skew: -F'(vd) s(vd) dvd/dt, with s(vd) = s1 vd on each drive

def skewed(inp=(), inn=()):
    ota = dataclasses.replace(biquad.linear_ota(GM), skew_inp=inp, skew_inn=inn)
    return biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={1.0: ota})


def second_sine(params, frequency, amplitude=0.2):
    """The sin(2 w t) part of vout, over two periods after two of settling, for vin = amplitude sin(w t)."""
    period = 1 / frequency
    w = 2 * math.pi * frequency
    t, v = biquad.transient(params, 1.0, lambda t: amplitude * math.sin(w * t), 4 * period, period / 2048,
                            lambda t: amplitude * w * math.cos(w * t))
    window = t >= 2 * period - 1e-12
    t, v = t[window][:-1], v[window][:-1]
    return 2 * np.mean(v * np.sin(2 * w * t))


def test_skew_gives_a_known_second_harmonic():
    # X1 and X4 each put -(Gm s1 / 2) d(vd^2)/dt into N1, and vd4^2 = vout^2 ~ vin^2 well below fc,
    # so HD2 = A w (s1_inp + s1_inn) / 2: 0.2 V at 2 kHz with 30 ns/V on each gives -82.45 dBc.
    s1, f = 30e-9, 2e3
    expected = 20 * math.log10(0.2 * 2 * math.pi * f * 2 * s1 / 2)
    assert biquad.thd(skewed((s1,), (s1,)), 1.0, 0.2, f).hd_dbc(2) == pytest.approx(expected, abs=0.5)
    assert biquad.thd(skewed((s1,), ()), 1.0, 0.2, f).hd_dbc(2) == pytest.approx(expected - 6.02, abs=0.5)
    assert biquad.thd(skewed((), (s1,)), 1.0, 0.2, f).hd_dbc(2) == pytest.approx(expected - 6.02, abs=0.5)
    # opposite skews on the two drives cancel between X1 and X4
    assert biquad.thd(skewed((s1,), (-s1,)), 1.0, 0.2, f).hd_dbc(2) < expected - 30
    # an even skew makes no second harmonic
    assert biquad.thd(skewed((0.0, 1e-7), (0.0, 1e-7)), 1.0, 0.2, f).hd_dbc(2) < expected - 30


def test_skew_second_harmonic_sign():
    # vout gains -(A^2 w / 2)(s1_inp + s1_inn) sin(2 w t) for a skew that delays as vd rises
    s1, f = 30e-9, 2e3
    expected = -(0.2**2) * 2 * math.pi * f / 2 * 2 * s1
    assert second_sine(skewed((s1,), (s1,)), f) == pytest.approx(expected, rel=0.05)
    assert second_sine(skewed((-s1,), (-s1,)), f) == pytest.approx(-expected, rel=0.05)


def test_skew_between_fitted_ratios_goes_as_the_lag():
    low = dataclasses.replace(biquad.linear_ota(GM / 10), skew_inp=(40e-9,), skew_inn=(20e-9, 1e-7))
    high = dataclasses.replace(biquad.linear_ota(GM), skew_inp=(10e-9,), skew_inn=(4e-9,))
    params = biquad.Filter(c_n1=14e-12, c_vout=28e-12, otas={0.1: low, 1.0: high})
    half = params.ota(0.55)
    # times IY/IX, linear: (0.1 * 40 + 1 * 10) / 2 / 0.55 ns/V
    assert half.skew_inp == pytest.approx(((0.1 * 40e-9 + 10e-9) / 2 / 0.55,))
    assert half.skew_inn == pytest.approx(((0.1 * 20e-9 + 4e-9) / 2 / 0.55, 0.1 * 1e-7 / 2 / 0.55))
    assert params.ota(1.0).skew(drive="inn", vd=0.1) == pytest.approx(0.4e-9)


def test_skew_round_trips_and_must_be_in_the_file():
    params = skewed((25e-9, 1e-8, 3e-7), (38e-9,))
    data = biquad.to_dict(params)
    assert biquad.from_dict(data) == params
    data["otas"][0].pop("delay_skew_inn_s_per_v_pow_k")
    with pytest.raises(biquad.ModelError, match="delay_skew_inn"):
        biquad.from_dict(data)
    data = biquad.to_dict(params)
    data["otas"][0]["delay_skew_inp_s_per_v_pow_k"] = [float("nan")]
    with pytest.raises(biquad.ModelError, match="not finite"):
        biquad.from_dict(data)
    data["otas"][0]["delay_skew_inp_s_per_v_pow_k"] = "slow"
    with pytest.raises(biquad.ModelError):
        biquad.from_dict(data)
