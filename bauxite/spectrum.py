"""Harmonic distortion of a periodic waveform, taken over whole periods at its end."""

import dataclasses
import math

import numpy as np

from bauxite.measure import MeasureError

# A pure sine leaves only rounding in the harmonics; this share of the fundamental is the floor.
FLOOR = 1e-15


@dataclasses.dataclass(frozen=True)
class Distortion:
    thd_dbc: float  # total harmonic distortion against the fundamental
    amplitudes: tuple  # peak amplitude of harmonic 1, 2, ... as measured
    periods: int
    start: float  # where the window begins, s

    @property
    def thd(self):
        return 10 ** (self.thd_dbc / 20)

    def hd_dbc(self, k):
        """Harmonic k against the fundamental, dBc, no lower than the floor."""
        if not 2 <= k <= len(self.amplitudes):
            raise MeasureError(f"harmonic {k} is not among the 2 to {len(self.amplitudes)} measured")
        return 20 * math.log10(max(self.amplitudes[k - 1] / self.amplitudes[0], FLOOR))


def phasors(t, v, f0, periods, count=10, points_per_period=1024):
    """Complex amplitudes of harmonics 1 to count of v(t) over its last `periods` whole periods, and where the window begins.

    The window is resampled on a uniform grid by linear interpolation, so an ngspice transient
    with its own time steps can be read. The DFT then has each harmonic on a bin of its own and
    no leakage, since the window holds whole periods.
    """
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1 or len(t) != len(v):
        raise MeasureError(f"time and value must be 1-D vectors of one length, not {t.shape} and {v.shape}")
    if len(t) < 2:
        raise MeasureError("too few points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("a vector holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not increase monotonically")
    if not (math.isfinite(f0) and f0 > 0):
        raise MeasureError(f"the fundamental must be a positive frequency, not {f0}")
    if int(periods) != periods or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    if count < 2 or 2 * count >= points_per_period:
        raise MeasureError(f"{count} harmonics need more than {2 * count} points a period")
    periods = int(periods)
    span = periods / f0
    start = t[-1] - span
    # A window that begins before the record, less a rounding error, has no data to read.
    if start < t[0] - 1e-9 * span:
        raise MeasureError(f"the record lasts {t[-1] - t[0]:.6g} s, shorter than {periods} periods of {f0:g} Hz")
    samples = periods * points_per_period
    grid = start + span * np.arange(samples) / samples
    spectrum = np.fft.rfft(np.interp(grid, t, v)) * 2 / samples
    found = tuple(complex(spectrum[k * periods]) for k in range(1, count + 1))
    if abs(found[0]) == 0:
        raise MeasureError(f"no fundamental at {f0:g} Hz")
    return found, float(start)


def thd(t, v, f0, periods, harmonics=10, points_per_period=1024):
    """THD of v(t) at fundamental f0 over its last `periods` whole periods, from phasors."""
    found, start = phasors(t, v, f0, periods, harmonics, points_per_period)
    amplitudes = tuple(abs(x) for x in found)
    rest = math.sqrt(sum(a * a for a in amplitudes[1:]))
    ratio = max(rest / amplitudes[0], FLOOR)
    return Distortion(20 * math.log10(ratio), amplitudes, int(periods), start)
