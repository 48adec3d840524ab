"""Figures computed from simulated waveforms. Pure functions on arrays; each raises MeasureError on bad input."""

import dataclasses
import math

import numpy as np

HALF_POWER_DB = 10 * math.log10(0.5)


class MeasureError(ValueError):
    """Input that gives no trustworthy figure."""


def vectors(*arrays, length=None):
    """Equal-length 1-D finite arrays of at least `length` points (two if not given)."""
    out = []
    for array in arrays:
        array = np.asarray(array)
        if array.ndim != 1:
            raise MeasureError(f"expected a 1-D vector, got shape {array.shape}")
        if not np.all(np.isfinite(array)):
            raise MeasureError("a vector holds NaN or infinity")
        out.append(array)
    lengths = {len(array) for array in out}
    if len(lengths) != 1:
        raise MeasureError(f"vectors of unequal length: {sorted(lengths)}")
    count, least = lengths.pop(), length or 2
    if count < least:
        raise MeasureError(f"too few points: {count}, where {least} are needed")
    return out


def _increasing(x, what):
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{what} does not increase monotonically")


# Second-order low-pass

@dataclasses.dataclass(frozen=True)
class LowpassFit:
    dc_gain: float  # |H| at the lowest frequency
    fc: float  # -3 dB against dc_gain, Hz
    f0: float  # fitted natural frequency, Hz
    q: float  # fitted quality factor
    k: float  # fitted low-frequency gain

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.dc_gain)


def lowpass_magnitude(f, k, f0, q):
    """|H| of K / (1 + s/(w0 Q) + s^2/w0^2)."""
    x = np.asarray(f) / f0
    return k / np.sqrt((1 - x**2) ** 2 + (x / q) ** 2)


def corner_3db(f, magnitude):
    """First frequency where the gain has fallen 3 dB below its value at f[0], interpolated on log f."""
    f, magnitude = vectors(f, magnitude)
    _increasing(f, "frequency")
    if np.any(f <= 0) or np.any(magnitude <= 0):
        raise MeasureError("frequency and magnitude must be positive")
    gain_db = 20 * np.log10(magnitude / magnitude[0])
    below = np.nonzero(gain_db <= HALF_POWER_DB)[0]
    if not len(below):
        raise MeasureError(f"the gain never falls 3 dB (least {gain_db.min():.2f} dB at {f[np.argmin(gain_db)]:.4g} Hz)")
    at = below[0]
    x0, x1 = np.log10(f[at - 1]), np.log10(f[at])
    y0, y1 = gain_db[at - 1], gain_db[at]
    return float(10 ** (x0 + (HALF_POWER_DB - y0) * (x1 - x0) / (y1 - y0)))


def _fit_db(f, gain_db, k, f0, q, iterations=200):
    """Levenberg-Marquardt on 20 log10 |H| in the parameters ln K, ln f0, ln Q."""
    p = np.log([k, f0, q])
    scale = 10 / math.log(10)

    def model(p):
        x = f / math.exp(p[1])
        qq = math.exp(p[2])
        d = (1 - x**2) ** 2 + (x / qq) ** 2
        return 2 * scale * p[0] - scale * np.log(d), x, qq, d

    predicted, x, qq, d = model(p)
    cost = float(np.sum((gain_db - predicted) ** 2))
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((len(f), 3))
        jacobian[:, 0] = 2 * scale
        jacobian[:, 1] = -scale * (4 * x**2 * (1 - x**2) - 2 * x**2 / qq**2) / d
        jacobian[:, 2] = scale * 2 * x**2 / qq**2 / d
        residual = gain_db - predicted
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ residual
        while True:
            step = np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
            trial = p + step
            trial_predicted, trial_x, trial_q, trial_d = model(trial)
            trial_cost = float(np.sum((gain_db - trial_predicted) ** 2))
            if trial_cost <= cost:
                break
            damping *= 10
            if damping > 1e12:
                return p, cost
        p, predicted, x, qq, d = trial, trial_predicted, trial_x, trial_q, trial_d
        improvement, cost = cost - trial_cost, trial_cost
        damping = max(damping / 10, 1e-12)
        if np.max(np.abs(step)) < 1e-12 or improvement <= 1e-15 * max(cost, 1e-30):
            break
    return p, cost


def lowpass_fit(f, h, band=2.0, least_points=8):
    """DC gain, -3 dB corner, and f0 and Q fitted to |H| in dB up to band * fc.

    Phase is not used, so delay in the forward path does not read as Q.
    """
    f, h = vectors(f, h)
    magnitude = np.abs(h)
    fc = corner_3db(f, magnitude)
    if f[0] > fc / 4:
        raise MeasureError(f"the sweep starts at {f[0]:.4g} Hz, too near the corner at {fc:.4g} Hz for a low-frequency gain")
    inside = f <= band * fc
    if f[-1] < band * fc:
        raise MeasureError(f"the sweep ends at {f[-1]:.4g} Hz, short of {band:g} fc = {band * fc:.4g} Hz")
    if np.count_nonzero(inside) < least_points:
        raise MeasureError(f"only {np.count_nonzero(inside)} points up to {band:g} fc")
    fb, mb = f[inside], magnitude[inside]
    # Start from the linear fit of 1/|H|^2 = a + b u^2 + c u^4, u = f/fc, in relative error.
    start = (magnitude[0], fc, math.sqrt(0.5))
    u = fb / fc
    weight = mb**2
    basis = np.stack([np.ones_like(u), u**2, u**4], axis=1) * weight[:, None]
    (a, b, c), *_ = np.linalg.lstsq(basis, np.ones_like(u), rcond=None)
    if a > 0 and c > 0:
        f0_ratio = (a / c) ** 0.25
        inverse_q2 = b / a * f0_ratio**2 + 2
        if inverse_q2 > 0:
            start = (a**-0.5, f0_ratio * fc, inverse_q2**-0.5)
    p, cost = _fit_db(fb, 20 * np.log10(mb), *start)
    k, f0, q = (float(math.exp(value)) for value in p)
    if not all(map(math.isfinite, (k, f0, q))):
        raise MeasureError("the fit diverged")
    rms_db = math.sqrt(cost / len(fb))
    if rms_db > 0.5:
        raise MeasureError(f"|H| is no second-order low-pass: the fit misses by {rms_db:.2f} dB rms")
    return LowpassFit(dc_gain=float(magnitude[0]), fc=fc, f0=f0, q=q, k=k)


# Straight line

@dataclasses.dataclass(frozen=True)
class LineFit:
    slope: float
    intercept: float
    error_pct: float  # largest |residual| in percent of |slope| * full_scale


def line_fit(x, y, full_scale):
    """Least-squares line through y(x) and its largest residual against the line's swing at full_scale."""
    x, y = vectors(x, y, length=3)
    if full_scale <= 0:
        raise MeasureError("full scale must be positive")
    if x.min() > -full_scale * (1 - 1e-6) or x.max() < full_scale * (1 - 1e-6):
        raise MeasureError(f"the sweep {x.min():.4g} to {x.max():.4g} does not span +-{full_scale:g}")
    basis = np.stack([x, np.ones_like(x)], axis=1)
    (slope, intercept), *_ = np.linalg.lstsq(basis, y, rcond=None)
    swing = abs(slope) * full_scale
    if swing <= 0 or not math.isfinite(swing):
        raise MeasureError("the line is flat, so its error has no scale")
    residual = y - (slope * x + intercept)
    return LineFit(float(slope), float(intercept), float(100 * np.max(np.abs(residual)) / swing))


# Time domain

def _time_mean(t, v):
    """Time-weighted mean; a single sample is its own mean."""
    if len(t) == 1:
        return float(v[0])
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def overshoot_pct(t, v, t0, direction=0, tail=0.1):
    """Overshoot of a step at t0, in percent of the step.

    The initial level is the mean before t0, the final level the mean of the last tail of the
    record. direction is +1 or -1 when the step's sign is known, 0 to take it from the levels.
    """
    t, v = vectors(t, v)
    _increasing(t, "time")
    if direction not in (-1, 0, 1):
        raise MeasureError("direction is -1, 0 or +1")
    before = t < t0
    if not np.any(before):
        raise MeasureError(f"no samples before the step at {t0:.4g} s")
    if t0 >= t[-1]:
        raise MeasureError(f"the step at {t0:.4g} s is not inside the record")
    start_of_tail = t[-1] - tail * (t[-1] - t[0])
    if start_of_tail <= t0:
        raise MeasureError("the last part of the record starts before the step")
    initial = _time_mean(t[before], v[before])
    final = _time_mean(t[t >= start_of_tail], v[t >= start_of_tail])
    step = final - initial
    if step == 0:
        raise MeasureError("the output does not move")
    sign = 1 if step > 0 else -1
    if direction and sign != direction:
        raise MeasureError(f"the output moves {'up' if sign > 0 else 'down'} by {abs(step):.4g}, against the step")
    excursion = np.max(sign * (v[t >= t0] - final))
    return float(100 * max(excursion, 0.0) / abs(step))


def settling_time(t, v, final, start, tolerance=5e-3, least_hold=0.1):
    """Time from start after which |v - final| stays within tolerance to the end of the record.

    Fails when the output leaves the band too near the end of the record to tell, that is when
    it has not held inside for the last least_hold of the time after start.
    """
    t, v = vectors(t, v)
    _increasing(t, "time")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"the start {start:.4g} s is not inside the record {t[0]:.4g} to {t[-1]:.4g} s")
    error = v - final
    outside = np.nonzero(np.abs(error) > tolerance)[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if last == len(t) - 1:
        raise MeasureError(f"the output is {error[-1] * 1e3:.3g} mV from its final value at the end of the record")
    e0, e1 = error[last], error[last + 1]
    edge = tolerance if e0 > 0 else -tolerance
    crossing = t[last] + (t[last + 1] - t[last]) * (e0 - edge) / (e0 - e1)
    if crossing > t[-1] - least_hold * (t[-1] - start):
        raise MeasureError(f"the output settles at {crossing:.4g} s, too near the end of the record at {t[-1]:.4g} s")
    return float(max(crossing - start, 0.0))


# Loop gain

def tian_loop_gain(v_drive, v_gate, i_probe):
    """Loop gain T by Tian's double injection.

    The loop is broken between the driving node and the gate by a voltage source whose +
    terminal is the gate, and a current source injects into the gate.
    v_drive, v_gate: the two node voltages with the voltage source at AC 1 and the current source at 0.
    i_probe: the voltage source's current (ngspice sign, into its + terminal) with the current
    source at AC 1 and the voltage source at 0.
    T is the return ratio: positive at low frequency for negative feedback.
    """
    v_drive, v_gate, i_probe = (np.asarray(a, dtype=complex) for a in (v_drive, v_gate, i_probe))
    vectors(v_drive, v_gate, i_probe)
    if np.any(v_gate == 0) or np.any(i_probe == 1):
        raise MeasureError("a probe quantity is degenerate")
    voltage_ratio = -v_drive / v_gate
    current_ratio = i_probe / (1 - i_probe)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


@dataclasses.dataclass(frozen=True)
class Crossing:
    frequency: float  # where |T| = 1, Hz
    margin: float  # degrees


def phase_margin(f, t):
    """Phase margin of a loop gain T(f): 180 + phase of T where |T| crosses 1, wrapped into (-180, 180].

    Where |T| crosses 1 more than once, the least margin of all crossings counts. Raises when
    |T| never crosses 1, is still above 1 at the last frequency, or has its phase past -180
    degrees anywhere between crossings where |T| is above 1, since no margin then describes
    the loop.
    """
    f, t = vectors(f, np.asarray(t, dtype=complex))
    _increasing(f, "frequency")
    magnitude_db = 20 * np.log10(np.maximum(np.abs(t), 1e-300))
    sign = magnitude_db > 0
    changes = np.nonzero(sign[:-1] != sign[1:])[0]
    if not len(changes):
        side = "above" if sign[0] else "below"
        raise MeasureError(f"|T| stays {side} 1 from {f[0]:.4g} to {f[-1]:.4g} Hz")
    if sign[-1]:
        raise MeasureError(f"|T| is still above 1 at {f[-1]:.4g} Hz, the last frequency")
    crossings = []
    for at in changes:
        x0, x1 = np.log10(f[at]), np.log10(f[at + 1])
        share = magnitude_db[at] / (magnitude_db[at] - magnitude_db[at + 1])
        phase = np.angle(t[at]) + share * _wrap(np.angle(t[at + 1]) - np.angle(t[at]))
        margin = math.degrees(_wrap(math.pi + phase))
        crossings.append(Crossing(float(10 ** (x0 + share * (x1 - x0))), margin))
    between = sign.copy()
    between[: changes[0] + 1] = False
    for at in np.nonzero(between)[0]:
        if math.degrees(_wrap(math.pi + np.angle(t[at]))) <= 0:
            raise MeasureError(f"|T| is above 1 with its phase past -180 deg at {f[at]:.4g} Hz, between crossings")
    return min(crossings, key=lambda one: one.margin)


def _wrap(angle):
    """Into (-pi, pi]."""
    wrapped = -((-angle + math.pi) % (2 * math.pi) - math.pi)
    return wrapped


# Worst of several

def worst(values, highest=True):
    """(key, value) of the largest value, or the least with highest=False."""
    if not values:
        raise MeasureError("nothing to choose from")
    for key, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{key} is not finite")
    pick = max if highest else min
    key = pick(values, key=values.get)
    return key, values[key]
