import math
import re

import numpy as np
import pytest

from bauxite import measure
from bauxite.netlist import number
from conftest import ROOT
from model import biquad


def lowpass(f, k, f0, q):
    s = 1j * np.asarray(f) / f0
    return k / (1 + s / q + s**2)


# Second-order low-pass

def test_butterworth_corner_is_f0():
    f = np.logspace(3, 6.5, 300)
    fit = measure.lowpass_fit(f, lowpass(f, 1.0, 200e3, 1 / math.sqrt(2)))
    assert fit.fc == pytest.approx(200e3, rel=2e-3)
    assert fit.f0 == pytest.approx(200e3, rel=1e-4)
    assert fit.q == pytest.approx(0.70711, rel=1e-4)
    assert fit.dc_gain_db == pytest.approx(0.0, abs=1e-3)


def test_peaked_lowpass_with_gain():
    f = np.logspace(3, 6.5, 300)
    fit = measure.lowpass_fit(f, lowpass(f, 2.0, 200e3, 1.0))
    # Q = 1 puts the -3 dB point at 1.272 f0
    assert fit.fc == pytest.approx(200e3 * math.sqrt(0.5 + math.sqrt(1.25)), rel=2e-3)
    assert fit.q == pytest.approx(1.0, rel=1e-4)
    assert fit.k == pytest.approx(2.0, rel=1e-4)
    assert fit.dc_gain_db == pytest.approx(20 * math.log10(2), abs=1e-3)


def test_lowpass_fit_rejects_bad_sweeps():
    f = np.logspace(3, 6.5, 300)
    h = lowpass(f, 1.0, 200e3, 0.7071)
    with pytest.raises(measure.MeasureError, match="short of"):
        measure.lowpass_fit(f[f < 300e3], h[f < 300e3])
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.lowpass_fit(f, np.ones_like(f))
    broken = h.copy()
    broken[10] = np.nan
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.lowpass_fit(f, broken)
    with pytest.raises(measure.MeasureError, match="unequal length"):
        measure.lowpass_fit(f, h[:-1])
    with pytest.raises(measure.MeasureError, match="no second-order"):
        ripple = np.where(f > 250e3, 10 ** (4 * (-1) ** np.arange(len(f)) / 20), 1.0)
        measure.lowpass_fit(f, h * ripple)


# The ac benches' own grid

AC_DECKS = [ROOT / "benches" / "ac.sp", ROOT / "benches" / "fd" / "ac.sp"]


def deck_grid(path):
    """(start, stop, points a decade) of the one `ac dec` sweep in a deck."""
    found = re.findall(r"^\s*ac\s+dec\s+(\d+)\s+(\S+)\s+(\S+)", path.read_text(), re.M)
    assert len(found) == 1, f"{path}: {len(found)} ac dec sweeps"
    per_decade, start, stop = found[0]
    return number(start), number(stop), int(per_decade)


def worst_corner_error(grid):
    """Largest |corner_3db / exact - 1| over second-order responses with corners across the tuning range."""
    f = biquad.decade_grid(*grid)
    worst = 0.0
    for f0 in np.geomspace(15e3, 300e3, 101):
        for q in (0.66, 0.7071, 0.75):
            a = 1 - 1 / (2 * q * q)
            exact = f0 * math.sqrt(a + math.sqrt(a * a + 1))
            worst = max(worst, abs(measure.corner_3db(f, np.abs(lowpass(f, 1.0, f0, q))) / exact - 1))
    return worst


@pytest.mark.parametrize("deck", AC_DECKS, ids=lambda path: str(path.relative_to(ROOT)))
def test_corner_on_the_ac_bench_grid(deck):
    assert worst_corner_error(deck_grid(deck)) < 5e-4


def test_model_reads_the_ac_bench_grid():
    assert biquad.AC_GRID == deck_grid(AC_DECKS[0])


def test_coarse_grid_misses_the_corner():
    # 20 points a decade from 1 kHz, the grid that read the tracking error low
    assert worst_corner_error((1e3, 2e6, 20)) > 2e-3


# Straight line

def test_line_fit_cubic_error():
    x = np.linspace(-1, 1, 4001)
    for sign in (1, -1):
        fit = measure.line_fit(x, sign * (x + 0.05 * x**3) + 0.2, 1.0)
        # slope 1 + 0.6 c, largest residual 0.4 c at the ends
        assert fit.slope == pytest.approx(sign * 1.03, rel=1e-3)
        assert fit.intercept == pytest.approx(0.2, abs=1e-9)
        assert fit.error_pct == pytest.approx(100 * 0.02 / 1.03, rel=2e-3)


def test_line_fit_needs_full_span():
    x = np.linspace(-0.2, 0.3, 51)
    with pytest.raises(measure.MeasureError, match="does not span"):
        measure.line_fit(x, x, 0.3)
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.line_fit(np.linspace(-0.3, 0.3, 7), np.zeros(7), 0.3)
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.line_fit([-0.3, 0.3], [0, 1], 0.3)


# Time domain

def step_response(t, zeta, f0):
    w = 2 * math.pi * f0
    if zeta >= 1:
        raise ValueError
    wd = w * math.sqrt(1 - zeta**2)
    return 1 - np.exp(-zeta * w * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta**2) * np.sin(wd * t))


def test_overshoot_of_second_order_step():
    t = np.linspace(0, 40e-6, 40001)
    t0 = 2e-6
    y = np.where(t < t0, 0.0, step_response(np.maximum(t - t0, 0), 0.5, 1e6))
    expected = 100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75))
    assert measure.overshoot_pct(t, 0.2 + 0.01 * y, t0) == pytest.approx(expected, rel=1e-3)
    assert measure.overshoot_pct(t, 0.2 - 0.01 * y, t0, direction=-1) == pytest.approx(expected, rel=1e-3)
    with pytest.raises(measure.MeasureError, match="against the step"):
        measure.overshoot_pct(t, 0.2 - 0.01 * y, t0, direction=1)


def test_overshoot_of_monotonic_step_is_zero():
    t = np.linspace(0, 40e-6, 4001)
    y = np.where(t < 1e-6, 0.0, 1 - np.exp(-(t - 1e-6) / 1e-6))
    assert measure.overshoot_pct(t, y, 1e-6) == pytest.approx(0.0, abs=1e-9)


def test_overshoot_rejects_bad_records():
    t = np.linspace(0, 10e-6, 101)
    with pytest.raises(measure.MeasureError, match="does not move"):
        measure.overshoot_pct(t, np.ones_like(t), 1e-6)
    with pytest.raises(measure.MeasureError, match="no samples before"):
        measure.overshoot_pct(t, t, 0.0)
    with pytest.raises(measure.MeasureError, match="increase"):
        measure.overshoot_pct(t[::-1], t, 1e-6)


def test_settling_of_exponential():
    t = np.linspace(0, 20e-6, 200001)
    start, tau = 1e-6, 1e-6
    for amplitude in (0.1, -0.1):
        v = 1.2 + amplitude * np.exp(-np.maximum(t - start, 0) / tau)
        # |v - final| = 0.1 exp(-x / tau) reaches 5 mV at x = tau ln 20
        assert measure.settling_time(t, v, 1.2, start) == pytest.approx(tau * math.log(20), rel=1e-3)


def test_settling_fails_when_not_settled():
    t = np.linspace(0, 20e-6, 2001)
    v = 1.2 + 0.1 * np.exp(-t / 10e-6)
    with pytest.raises(measure.MeasureError, match="end of the record"):
        measure.settling_time(t, v, 1.2, 1e-6)
    with pytest.raises(measure.MeasureError, match="not inside"):
        measure.settling_time(t, v, 1.2, 30e-6)


# Loop gain

def two_node_loop(f):
    """Injection results of a loop broken at a gate: gate admittance yg, drive node yd, and a source K v_gate out of the drive node."""
    s = 2j * math.pi * f
    yg, yd = s * 1e-12, 1e-5 + s * 2e-12
    k = 1e-3 / (1 + s / (2 * math.pi * 1e6))
    runs = []
    for v_injected, i_injected in ((1, 0), (0, 1)):
        v_gate, v_drive, i_probe = (np.empty(len(f), complex) for _ in range(3))
        for n in range(len(f)):
            # unknowns v_gate, v_drive, i_probe (into the probe's + terminal at the gate)
            a = np.array([[yg[n], 0, 1], [k[n], yd[n], -1], [1, -1, 0]], dtype=complex)
            v_gate[n], v_drive[n], i_probe[n] = np.linalg.solve(a, [i_injected, 0, v_injected])
        runs.append((v_gate, v_drive, i_probe))
    return k / (yg + yd), runs


def test_tian_loop_gain_of_known_loop():
    f = np.logspace(2, 10, 81)
    expected, ((v_gate, v_drive, _), (_, _, i_probe)) = two_node_loop(f)
    t = measure.tian_loop_gain(v_drive, v_gate, i_probe)
    np.testing.assert_allclose(t, expected, rtol=1e-9)
    assert t[0].real == pytest.approx(100, rel=1e-3)


def test_tian_loop_gain_rejects_degenerate_probe():
    with pytest.raises(measure.MeasureError, match="degenerate"):
        measure.tian_loop_gain([1, 1], [0, 1], [0.5, 0.5])
    with pytest.raises(measure.MeasureError, match="unequal length"):
        measure.tian_loop_gain([1, 1], [1], [0.5, 0.5])


def test_phase_margin_of_integrator_and_pole():
    f = np.logspace(3, 9, 601)
    fu = 1e6
    t = fu / (1j * f) / (1 + 1j * f / fu)
    crossing = measure.phase_margin(f, t)
    # |T| = 1 at x = f / fu with x^2 (1 + x^2) = 1
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert crossing.frequency == pytest.approx(x * fu, rel=2e-3)
    assert crossing.margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.1)


def test_phase_margin_negative_for_three_poles():
    f = np.logspace(2, 10, 801)
    t = 1000 / (1 + 1j * f / 1e4) / (1 + 1j * f / 1e6) ** 2
    crossing = measure.phase_margin(f, t)
    x = crossing.frequency
    expected = 180 - math.degrees(math.atan(x / 1e4) + 2 * math.atan(x / 1e6))
    assert crossing.margin < 0
    assert crossing.margin == pytest.approx(expected, abs=0.2)


def test_phase_margin_fails_without_one_crossing():
    f = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError, match="stays above"):
        measure.phase_margin(f, 10 * np.ones_like(f))
    with pytest.raises(measure.MeasureError, match="stays below"):
        measure.phase_margin(f, 0.1 * np.ones_like(f))
    rising = np.where(f < 1e4, 0.5, 2.0) * np.exp(-1j)
    with pytest.raises(measure.MeasureError, match="still above 1"):
        measure.phase_margin(f, rising)
    with pytest.raises(measure.MeasureError, match="unequal length"):
        measure.phase_margin(f, np.ones(len(f) - 1))


def bumpy_gain(f, phases):
    """|T| of 2, 0.5, 2 and 0.5 over four bands, with one phase (rad) per band."""
    bands = np.digitize(f, [1e4, 1e5, 1e6])
    return np.array([2.0, 0.5, 2.0, 0.5])[bands] * np.exp(1j * np.asarray(phases)[bands])


def test_phase_margin_least_of_several_crossings_in_both_orders():
    f = np.logspace(3, 7, 401)
    # falls at 1e4 and 1e6; margins 180 - 28.6 and 180 - 143.2 deg, in either order
    late = measure.phase_margin(f, bumpy_gain(f, [-0.5, -0.5, -2.5, -2.5]))
    assert late.margin == pytest.approx(180 - math.degrees(2.5), abs=0.1)
    assert late.frequency == pytest.approx(1e6, rel=0.03)
    early = measure.phase_margin(f, bumpy_gain(f, [-2.5, -2.5, -0.5, -0.5]))
    assert early.margin == pytest.approx(180 - math.degrees(2.5), abs=0.1)
    assert early.frequency == pytest.approx(1e4, rel=0.03)


def test_phase_margin_fails_with_phase_past_180_between_crossings():
    f = np.logspace(3, 7, 401)
    with pytest.raises(measure.MeasureError, match="past -180"):
        measure.phase_margin(f, bumpy_gain(f, [-0.5, -0.5, -3.3, -0.5]))


# Worst of several

def test_worst_in_both_orders():
    assert measure.worst({"a": 1.0, "b": 3.0}) == ("b", 3.0)
    assert measure.worst({"a": 3.0, "b": 1.0}) == ("a", 3.0)
    assert measure.worst({"a": 1.0, "b": -3.0}, highest=False) == ("b", -3.0)
    assert measure.worst({"a": -3.0, "b": 1.0}, highest=False) == ("a", -3.0)


def test_worst_rejects_empty_and_nan():
    with pytest.raises(measure.MeasureError):
        measure.worst({})
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.worst({"a": 1.0, "b": math.nan})
