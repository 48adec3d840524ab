import math

import numpy as np
import pytest

from bauxite import spectrum
from bauxite.measure import MeasureError

F0 = 10e3
A = 0.2


def sine(periods=8, points=4000, settle=0.0):
    t = np.linspace(0, (settle + periods) / F0, points)
    return t, A * np.sin(2 * math.pi * F0 * t)


def test_cubic_by_hand():
    # x + a x^3 with x = A sin: the fundamental is A + 3aA^3/4 and the third harmonic aA^3/4
    t, x = sine()
    a = -0.5
    found = spectrum.thd(t, x + a * x**3, F0, periods=5)
    expected = abs(a * A**3 / 4) / (A + 3 * a * A**3 / 4)
    assert found.thd_dbc == pytest.approx(20 * math.log10(expected), abs=0.01)
    assert found.thd_dbc == pytest.approx(-45.894, abs=0.01)
    assert found.amplitudes[0] == pytest.approx(0.197, rel=1e-4)
    assert found.amplitudes[1] == pytest.approx(0.0, abs=1e-9)


def test_cubic_sign_moves_the_fundamental():
    # +a compresses less than -a expands: HD3 = 0.001/0.203 against 0.001/0.197
    t, x = sine()
    plus = spectrum.thd(t, x + 0.5 * x**3, F0, periods=5)
    minus = spectrum.thd(t, x - 0.5 * x**3, F0, periods=5)
    assert plus.thd == pytest.approx(0.001 / 0.203, rel=1e-3)
    assert minus.thd == pytest.approx(0.001 / 0.197, rel=1e-3)


def test_square_term_and_uneven_steps():
    # x + b x^2: second harmonic b A^2 / 2 against A, on a grid of uneven steps
    rng = np.random.default_rng(7)
    t = np.sort(rng.uniform(0, 6 / F0, 60000))
    x = A * np.sin(2 * math.pi * F0 * t)
    found = spectrum.thd(t, 1.2 + x + 0.1 * x**2, F0, periods=4)
    assert found.thd == pytest.approx(0.1 * A / 2, rel=2e-3)


def test_window_is_the_end():
    # a settling transient before the last periods is left out
    t, x = sine(periods=10)
    early = np.where(t < 3 / F0, x + 0.05 * x**2 / A, x)
    assert spectrum.thd(t, early, F0, periods=5).thd_dbc < -100
    assert spectrum.thd(t, early, F0, periods=5).start == pytest.approx(5 / F0)


def test_bad_input_fails():
    t, x = sine(periods=3)
    with pytest.raises(MeasureError, match="shorter"):
        spectrum.thd(t, x, F0, periods=4)
    with pytest.raises(MeasureError, match="NaN"):
        spectrum.thd(t, np.where(t > 1e-4, np.nan, x), F0, periods=2)
    with pytest.raises(MeasureError, match="increase"):
        spectrum.thd(t[::-1], x, F0, periods=2)
    with pytest.raises(MeasureError, match="positive"):
        spectrum.thd(t, x, -F0, periods=2)
    with pytest.raises(MeasureError, match="whole number"):
        spectrum.thd(t, x, F0, periods=1.5)
    with pytest.raises(MeasureError, match="one length"):
        spectrum.thd(t, x[:-1], F0, periods=2)
    with pytest.raises(MeasureError, match="no fundamental"):
        spectrum.thd(t, np.zeros_like(t), F0, periods=2)


def test_harmonic_dbc_known_answer_and_floor():
    t = np.linspace(0, 2 / F0, 4001)
    x = np.sin(2 * np.pi * F0 * t) + 0.01 * np.sin(4 * np.pi * F0 * t) + 0.001 * np.sin(6 * np.pi * F0 * t)
    out = spectrum.thd(t, x, F0, periods=2)
    assert out.hd_dbc(2) == pytest.approx(-40.0, abs=0.01)
    assert out.hd_dbc(3) == pytest.approx(-60.0, abs=0.01)
    assert out.hd_dbc(2) > out.hd_dbc(3)
    assert spectrum.Distortion(-300.0, (0.5, 0.0), 1, 0.0).hd_dbc(2) == pytest.approx(-300.0)
    with pytest.raises(MeasureError, match="harmonic 1"):
        out.hd_dbc(1)
    with pytest.raises(MeasureError, match="harmonic 11"):
        out.hd_dbc(11)



def test_phasors_known_amplitude_and_phase():
    # 0.2 cos(w t + 0.3) + 0.01 cos(2 w t - 1.1), read over the last two whole periods
    t = np.linspace(0, 5 / F0, 20001)
    w = 2 * math.pi * F0
    v = 0.2 * np.cos(w * t + 0.3) + 0.01 * np.cos(2 * w * t - 1.1)
    found, start = spectrum.phasors(t, v, F0, 2, count=3)
    assert start == pytest.approx(3 / F0)
    # the window starts at a whole period, so each phase is as written
    assert found[0] == pytest.approx(0.2 * np.exp(0.3j), abs=1e-6)
    assert found[1] == pytest.approx(0.01 * np.exp(-1.1j), abs=1e-6)
    assert abs(found[2]) < 1e-8


@pytest.mark.parametrize("t, v, periods", [
    (np.linspace(0, 1e-4, 10), np.zeros(9), 1),
    (np.linspace(0, 1e-4, 10), np.full(10, np.nan), 1),
    (np.linspace(0, 1e-4, 100), np.sin(2 * math.pi * F0 * np.linspace(0, 1e-4, 100)), 2),
    (np.linspace(0, 1e-4, 100), np.zeros(100), 1),
])
def test_phasors_of_garbled_or_short_input_fail(t, v, periods):
    with pytest.raises(MeasureError):
        spectrum.phasors(t, v, F0, periods)
