"""Behavioural model of the biquad: four OTAs in a two-integrator loop.

Each OTA is a current iout = F(vd) - go (vout - VREF), vd = v(INP) - v(INN), behind its excess
E(s), with its input and output capacitance on the nodes that it touches. In small signal

    E(s) = (1 + s z) / (1 + s (tau + z) + s^2 p)

fitted to the complex Gm of one OTA from a third to three times each IY/IX's corner. To first
order E is the delay e^{-s tau}; z and p carry the rest of |Gm| and its phase near the corner,
where the Rs bypass capacitor XCS raises |Gm| as it advances its phase, and a lag fitted to phase
alone would leave |Gm| flat. With z = p = 0, E is the lag 1/(1 + s tau), or the lead 1 - s tau
where tau is negative. The transient carries that first-order term alone, as one more state,
since z and p move Gm by terms in w^2 that are small well below the corner.
F is a polynomial fitted to a DC sweep of one OTA, driven on INP for X1 and X3 and on INN for X2
and X4, as in the filter, so it carries the gain cell's finite beta and the channel-length
modulation of the mirrors. Voltages are taken from VREF.

The excess holds at vd = 0. The OTA's delay also moves with vd: i4 reaches OUT through one mirror
more than i3, the NMOS mirror, whose pole follows its current, and the skew goes as the two
paths' difference in delay. Each drive carries it as its skew s(vd), a polynomial fitted to
Gm's phase at a few DC inputs. The skew's odd part puts a current
-(s1/2) Gm d(vd^2)/dt out of each OTA, which is even in vd, lies 90 deg from the curves' second
harmonic and does not cancel between X1 and X4, as the curves' even terms do at DC.

    X1  INP=VIN   INN=VREF  OUT=N1     vd1 = vin
    X2  INP=VREF  INN=N1    OUT=N1     vd2 = -v1
    X3  INP=N1    INN=VREF  OUT=VOUT   vd3 = v1
    X4  INP=VREF  INN=VOUT  OUT=N1     vd4 = -vout

    C1 dv1/dt   = i1 + i2 + i4 - 3 go v1
    C2 dvout/dt = i3 - go vout
    tau di_k/dt = F_k(vd_k) - i_k

C1 and C2 are node totals: the capacitance outside the OTAs (cap_cmim, wire, the load on VOUT),
plus the OTA inputs and outputs on each node. With every slope at Gm and go = tau = 0,
sC1 v1 = Gm (vin - v1 - vout) and sC2 vout = Gm v1, so w0 = Gm / sqrt(C1 C2) and Q = sqrt(C1 / C2).

Gm = (IY/IX)/Rs holds for an infinite beta. In this gain cell the copies MC1 and MC2 draw IX - i
and IX + i from A and B (i = vd/Rs), and Q3 and Q4 draw their base currents from the same nodes,
so the diodes Q1 and Q2 carry IX - i + IB3 and IX + i + IB4. The pair's tail T = IY is the sum of
the emitter currents, IE3,4 = (IY/2)(1 +- y), and IB = IE/(beta + 1). The loop VB, A, T, B gives
IC1 IC3 = IC2 IC4, so

    (1 + y)/(1 - y) = (IX + i + k (1 - y)) / (IX - i + k (1 + y)),   k = IY / (2 (beta + 1))

whose terms in y^2 cancel: y = i / (IX + IY/(beta + 1)). The output i3 - i4 = IY y beta/(beta + 1),
and with r = IY/IX

    Gm Rs = r beta / (beta + 1 + r)  ~  r (1 - (1 + r)/beta)

Equation (8) of "A BiCMOS Linear Operational Transconductance Amplifier" (Park, So, Ryu and Chung),
r (1 - 2 r/beta), is the same to first order at r = 1 and a fifth of it at r = 0.1: the 1 in
(1 + r) is the alpha of Q3 and Q4, whose tail is an emitter current, and it does not fall with r.
The fitted curves carry beta already; the model carries Gm between the fitted ratios by this
law, with beta read from Q3 and Q4 at the corner.

Each OTA's input-referred noise density e_n(f), from .noise of one OTA, puts Gm e_n into its
output node. The four OTAs are taken as uncorrelated, although they share the bias block.

    python3 -m model.biquad PARAMS.json --ratio 0.5         fc, Q, DC gain and noise
    python3 -m model.biquad PARAMS.json --ratio 1 --thd     and THD
"""

import argparse
import dataclasses
import json
import math
import sys
from pathlib import Path

import numpy as np

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, spectrum  # noqa: E402

NOISE_BAND = (10.0, 1e6)  # Hz, the output noise integral
THD_AMPLITUDE = 0.2  # V about VREF, 0.4 Vpp
THD_FREQUENCY = 10e3  # Hz


class ModelError(ValueError):
    """Parameters that give no trustworthy figure."""


def polyval(coefficients, x):
    """sum c_k x^k, coefficients lowest order first."""
    total = 0.0
    for c in reversed(coefficients):
        total = total * x + c
    return total


def slope(coefficients, x):
    """d/dx of polyval."""
    total = 0.0
    for k in range(len(coefficients) - 1, 0, -1):
        total = total * x + k * coefficients[k]
    return total


def excess(s, tau, zero=0.0, square=0.0):
    """The OTA's excess (1 + s zero)/(1 + s (tau + zero) + s^2 square); with no zero or square term,
    a lag 1/(1 + s tau), or the lead 1 - s tau where tau < 0."""
    if zero == 0 and square == 0:
        return 1 / (1 + s * tau) if tau >= 0 else 1 - s * tau
    return (1 + s * zero) / (1 + s * (tau + zero) + s * s * square)


def gain_factor(ratio, beta):
    """Gm Rs at IY/IX = ratio for this gain cell with current gain beta: ratio beta / (beta + 1 + ratio)."""
    return ratio * beta / (beta + 1 + ratio)


def decade_grid(start, stop, per_decade):
    """Frequencies as ngspice's `ac dec` spreads them: evenly on log f, from start to stop exactly."""
    steps = round(math.log10(stop / start) * per_decade)
    return np.geomspace(start, stop, steps + 1)


AC_GRID = (100.0, 2e6, 200)  # the ac bench's `ac dec 200 100 2meg`


# Parameters

@dataclasses.dataclass(frozen=True)
class Ota:
    """One OTA at one IY/IX."""

    inp: tuple  # iout(vd) driven on INP, INN at VREF; coefficient k in A/V^k
    inn: tuple  # iout(vd) driven on INN, INP at VREF; vd = v(INP) - v(INN)
    span: float  # the curves hold for |vd| up to this, V
    go: float  # output conductance, S
    tau_inp: float  # lag of Gm driven on INP, s
    tau_inn: float  # lag of Gm driven on INN, s
    cin_inp: float  # INP to ground, F
    cin_inn: float  # INN to ground, F
    cout: float  # OUT to ground, F
    beta: float  # IC/IB of the gain cell's Q3 and Q4
    noise_f: tuple = ()  # Hz
    noise_v: tuple = ()  # input-referred density, V/sqrt(Hz)
    zero_inp: float = 0.0  # zero of the excess driven on INP, s
    zero_inn: float = 0.0  # on INN, s
    square_inp: float = 0.0  # s^2 term of the excess's denominator driven on INP, s^2
    square_inn: float = 0.0  # on INN, s^2
    skew_inp: tuple = ()  # delay of the INP drive at vd less that at vd = 0, s/V^k for k = 1, 2, ...
    skew_inn: tuple = ()  # the same of the INN drive

    def __post_init__(self):
        numbers = [*self.inp, *self.inn, self.span, self.go, self.tau_inp, self.tau_inn, self.cin_inp, self.cin_inn,
                   self.cout, self.beta, *self.noise_f, *self.noise_v, self.zero_inp, self.zero_inn, self.square_inp,
                   self.square_inn, *self.skew_inp, *self.skew_inn]
        if not all(math.isfinite(float(x)) for x in numbers):
            raise ModelError("an OTA parameter is not finite")
        for drive, tau, zero, square in (("INP", self.tau_inp, self.zero_inp, self.square_inp),
                                         ("INN", self.tau_inn, self.zero_inn, self.square_inn)):
            if (zero or square) and not (tau + zero > 0 and square >= 0):
                raise ModelError(f"the excess driven on {drive} has a pole in the right half-plane "
                                 f"(tau + zero = {tau + zero:.4g} s, square = {square:.4g} s^2)")
        if self.beta <= 2:
            raise ModelError(f"a gain-cell beta of {self.beta:g} leaves no gain")
        if len(self.inp) < 2 or len(self.inn) < 2:
            raise ModelError("each curve needs at least a constant and a slope")
        if self.span <= 0:
            raise ModelError(f"the curves' span must be positive, not {self.span}")
        if min(self.cin_inp, self.cin_inn, self.cout, self.go) < 0:
            raise ModelError("a capacitance or the output conductance is negative")
        if len(self.noise_f) != len(self.noise_v):
            raise ModelError("the noise table's frequencies and densities differ in length")
        if self.noise_f and (min(self.noise_f) <= 0 or min(self.noise_v) <= 0 or np.any(np.diff(self.noise_f) <= 0)):
            raise ModelError("the noise table needs increasing positive frequencies and positive densities")

    @property
    def gm(self):
        """Gm at vd = 0, mean of the two drives, S."""
        return 0.5 * (slope(self.inp, 0.0) + slope(self.inn, 0.0))

    def skew(self, drive, vd):
        """Delay of a drive ('inp' or 'inn') at vd less that at vd = 0, s."""
        coefficients = self.skew_inp if drive == "inp" else self.skew_inn
        return vd * polyval(coefficients, vd) if coefficients else 0.0

    def density(self, f):
        """Input-referred noise density at f, interpolated on log-log axes."""
        if not self.noise_f:
            raise ModelError("the OTA has no noise table")
        f = np.asarray(f, dtype=float)
        low, high = self.noise_f[0], self.noise_f[-1]
        if np.any(f < low * (1 - 1e-9)) or np.any(f > high * (1 + 1e-9)):
            raise ModelError(f"the noise table covers {low:g} to {high:g} Hz, not {f.min():g} to {f.max():g} Hz")
        return np.exp(np.interp(np.log(f), np.log(self.noise_f), np.log(self.noise_v)))


def linear_ota(gm, go=0.0, tau=0.0, cin=0.0, cout=0.0, span=0.3, noise=None, cubic=0.0, beta=1e12, zero=0.0, square=0.0):
    """An OTA with straight curves (INP-driven curve gm (vd + cubic vd^3)) and, optionally, a white noise density."""
    noise_f, noise_v = ((1.0, 1e9), (noise, noise)) if noise else ((), ())
    return Ota(inp=(0.0, gm, 0.0, gm * cubic), inn=(0.0, gm), span=span, go=go, tau_inp=tau, tau_inn=tau,
               cin_inp=cin, cin_inn=cin, cout=cout, beta=beta, noise_f=noise_f, noise_v=noise_v,
               zero_inp=zero, zero_inn=zero, square_inp=square, square_inn=square)


@dataclasses.dataclass(frozen=True)
class Filter:
    """The filter's parameters: node capacitance outside the OTAs and one OTA at each fitted IY/IX."""

    c_n1: float  # cap_cmim and wire on N1, F
    c_vout: float  # cap_cmim, wire and load on VOUT, F
    otas: dict  # {IY/IX: Ota}
    corner: str = ""

    def __post_init__(self):
        if not self.otas:
            raise ModelError("no OTA parameters")
        if not (self.c_n1 > 0 and self.c_vout > 0):
            raise ModelError("node capacitance must be positive")

    def ota(self, ratio):
        """The OTA at IY/IX = ratio, interpolated between fitted ratios.

        Between two fitted ratios, beta, the curves over gain_factor(IY/IX, beta), go over IY/IX,
        tau, zero and the delay's skew times IY/IX, square times (IY/IX)^2 and the capacitances go
        linearly with IY/IX, since Gm, go and the excess's frequencies each follow IY. Noise density
        goes as a power.
        """
        ratios = sorted(self.otas)
        for known in ratios:
            if abs(ratio - known) <= 1e-9 * known:
                return self.otas[known]
        if not ratios[0] < ratio < ratios[-1]:
            raise ModelError(f"IY/IX = {ratio:g} lies outside the fitted {ratios[0]:g} to {ratios[-1]:g}")
        high = next(known for known in ratios if known > ratio)
        low = ratios[ratios.index(high) - 1]
        a, b = self.otas[low], self.otas[high]
        share = (ratio - low) / (high - low)

        def mix(x, y):
            return (1 - share) * x + share * y

        beta = mix(a.beta, b.beta)
        at_low, at_high, here = gain_factor(low, a.beta), gain_factor(high, b.beta), gain_factor(ratio, beta)

        def curve(x, y):
            size = max(len(x), len(y))
            x, y = np.pad(np.array(x) / at_low, (0, size - len(x))), np.pad(np.array(y) / at_high, (0, size - len(y)))
            return tuple(float(c) * here for c in mix(x, y))

        noise_f, noise_v = (), ()
        if a.noise_f and b.noise_f:
            if a.noise_f != b.noise_f:
                raise ModelError(f"the noise tables at IY/IX = {low:g} and {high:g} have unlike frequencies")
            power = math.log(ratio / low) / math.log(high / low)
            noise_f = a.noise_f
            noise_v = tuple(float(x) for x in np.array(a.noise_v) ** (1 - power) * np.array(b.noise_v) ** power)
        return Ota(inp=curve(a.inp, b.inp), inn=curve(a.inn, b.inn), span=min(a.span, b.span),
                   go=ratio * mix(a.go / low, b.go / high),
                   tau_inp=mix(a.tau_inp * low, b.tau_inp * high) / ratio,
                   tau_inn=mix(a.tau_inn * low, b.tau_inn * high) / ratio,
                   cin_inp=mix(a.cin_inp, b.cin_inp), cin_inn=mix(a.cin_inn, b.cin_inn), cout=mix(a.cout, b.cout),
                   beta=beta, noise_f=noise_f, noise_v=noise_v,
                   zero_inp=mix(a.zero_inp * low, b.zero_inp * high) / ratio,
                   zero_inn=mix(a.zero_inn * low, b.zero_inn * high) / ratio,
                   square_inp=mix(a.square_inp * low**2, b.square_inp * high**2) / ratio**2,
                   square_inn=mix(a.square_inn * low**2, b.square_inn * high**2) / ratio**2,
                   skew_inp=skew_mix(a.skew_inp, b.skew_inp, low, high, ratio, mix),
                   skew_inn=skew_mix(a.skew_inn, b.skew_inn, low, high, ratio, mix))

    def ratio_error(self, ratio):
        """This gain cell's Gm error from finite beta, 1 - Gm Rs IX/IY = (1 + IY/IX)/(beta + 1 + IY/IX)."""
        return 1 - gain_factor(ratio, self.ota(ratio).beta) / ratio

    def c1(self, ota):
        """N1 total: X3's INP, X2's INN and the outputs of X1, X2 and X4."""
        return self.c_n1 + ota.cin_inp + ota.cin_inn + 3 * ota.cout

    def c2(self, ota):
        """VOUT total: X4's INN and the output of X3."""
        return self.c_vout + ota.cin_inn + ota.cout


def skew_mix(x, y, low, high, ratio, mix):
    """The skew coefficients between two fitted ratios, each times its IY/IX, mixed, over IY/IX."""
    size = max(len(x), len(y))
    x, y = np.pad(np.array(x, dtype=float) * low, (0, size - len(x))), np.pad(np.array(y, dtype=float) * high, (0, size - len(y)))
    return tuple(float(c) / ratio for c in mix(x, y))


# Operating point and small signal

@dataclasses.dataclass(frozen=True)
class Loop:
    """The loop linearised at its DC point."""

    v1: float  # N1 from VREF, V
    vout: float  # VOUT from VREF, V
    g: tuple  # dF_k/dvd_k of X1..X4, S
    tau: tuple  # lag of X1..X4, s
    go: float
    c1: float
    c2: float
    zero: tuple = (0.0, 0.0, 0.0, 0.0)  # excess zero of X1..X4, s
    square: tuple = (0.0, 0.0, 0.0, 0.0)  # excess s^2 term of X1..X4, s^2


def dc_point(params, ratio, vin=0.0, iterations=50):
    """(v1, vout) of the loop at DC, from VREF, by Newton's method."""
    ota = params.ota(ratio)
    p, n, go = ota.inp, ota.inn, ota.go
    v1, vout = 0.0, vin
    for _ in range(iterations):
        f1 = polyval(p, vin) + polyval(n, -v1) + polyval(n, -vout) - 3 * go * v1
        f2 = polyval(p, v1) - go * vout
        j11, j12 = -slope(n, -v1) - 3 * go, -slope(n, -vout)
        j21, j22 = slope(p, v1), -go
        det = j11 * j22 - j12 * j21
        if det == 0 or not math.isfinite(det):
            raise ModelError(f"the loop has no DC solution at IY/IX = {ratio:g}")
        d1 = (f1 * j22 - f2 * j12) / det
        d2 = (j11 * f2 - j21 * f1) / det
        v1, vout = v1 - d1, vout - d2
        if abs(d1) + abs(d2) < 1e-15:
            break
    else:
        raise ModelError(f"the DC point did not converge at IY/IX = {ratio:g}")
    for vd in (vin, v1, vout):
        if abs(vd) > ota.span:
            raise ModelError(f"the DC point puts an OTA at vd = {vd:.4g} V, outside the fitted +-{ota.span:g} V")
    return v1, vout


def linearise(params, ratio):
    ota = params.ota(ratio)
    v1, vout = dc_point(params, ratio)
    g = (slope(ota.inp, 0.0), slope(ota.inn, -v1), slope(ota.inp, v1), slope(ota.inn, -vout))
    tau = (ota.tau_inp, ota.tau_inn, ota.tau_inp, ota.tau_inn)
    zero = (ota.zero_inp, ota.zero_inn, ota.zero_inp, ota.zero_inn)
    square = (ota.square_inp, ota.square_inn, ota.square_inp, ota.square_inn)
    return Loop(v1, vout, g, tau, ota.go, params.c1(ota), params.c2(ota), zero, square)


def _nodes(loop, s):
    """Y of the two nodes (N1, VOUT) at complex frequencies s, and the lagged Gm of each OTA."""
    s = np.asarray(s, dtype=complex)
    g1, g2, g3, g4 = (g * excess(s, *terms) for g, terms in zip(loop.g, zip(loop.tau, loop.zero, loop.square)))
    y11 = s * loop.c1 + 3 * loop.go + g2
    y12 = g4
    y21 = -g3
    y22 = s * loop.c2 + loop.go
    return (y11, y12, y21, y22), (g1, g2, g3, g4)


def transfers(loop, s):
    """vout per unit current into N1 and into VOUT, and the lagged Gm of X1..X4."""
    (y11, y12, y21, y22), g = _nodes(loop, s)
    det = y11 * y22 - y12 * y21
    return -y21 / det, y11 / det, g


def response(params, ratio, f):
    """H(j 2 pi f) = vout / vin."""
    loop = linearise(params, ratio)
    from_n1, _, g = transfers(loop, 2j * math.pi * np.asarray(f, dtype=float))
    return from_n1 * g[0]


def dc_gain(params, ratio):
    return float(abs(response(params, ratio, [0.0])[0]))


def corner(params, ratio, f=None):
    """fc (-3 dB), Q and f0 as the ac bench finds them: measure.lowpass_fit on |H| over its frequencies."""
    f = decade_grid(*AC_GRID) if f is None else np.asarray(f, dtype=float)
    try:
        return measure.lowpass_fit(f, response(params, ratio, f))
    except measure.MeasureError as error:
        raise ModelError(f"IY/IX = {ratio:g}: {error}") from None


# Noise

def output_noise(params, ratio, f):
    """Output noise density at f, V/sqrt(Hz): each OTA's input-referred density through its own transfer.

    X1, X2 and X4 put Gm e_n into N1, X3 into VOUT. The OTAs' noise is taken as uncorrelated.
    """
    ota = params.ota(ratio)
    f = np.asarray(f, dtype=float)
    loop = linearise(params, ratio)
    from_n1, from_vout, g = transfers(loop, 2j * math.pi * f)
    e2 = ota.density(f) ** 2
    power = e2 * (np.abs(g[0] * from_n1) ** 2 + np.abs(g[1] * from_n1) ** 2 + np.abs(g[3] * from_n1) ** 2
                  + np.abs(g[2] * from_vout) ** 2)
    return np.sqrt(power)


def noise_rms(params, ratio, band=NOISE_BAND, per_decade=200):
    """Output noise integrated over band, V rms."""
    low, high = band
    if not 0 < low < high:
        raise ModelError(f"a noise band from {low:g} to {high:g} Hz")
    f = np.geomspace(low, high, max(int(per_decade * math.log10(high / low)), 2) + 1)
    density = output_noise(params, ratio, f)
    return float(math.sqrt(np.trapezoid(density**2, f)))


# Distortion

def transient(params, ratio, vin, t_end, dt, vin_slope=None):
    """(t, vout) of the loop driven by vin(t), from its DC point, by fixed-step fourth-order Runge-Kutta.

    vin: a function of time, from VREF; vin_slope its derivative, needed only where X1 leads or
    has a skew, and taken by a central difference when not given. vout is from VREF. Raises
    when an OTA leaves its fitted range.

    An OTA whose delay depends on vd (its skew, s(vd)) puts out F(vd(t - s)), that is, adds
    -F'(vd) s(vd) dvd/dt; its odd part makes a second harmonic in quadrature with F's.
    """
    ota = params.ota(ratio)
    p, n, go, span = ota.inp, ota.inn, ota.go, ota.span
    c1, c2 = params.c1(ota), params.c2(ota)
    tau = (ota.tau_inp, ota.tau_inn, ota.tau_inp, ota.tau_inn)
    lagged = [k for k in range(4) if tau[k] > 0]
    lead = [-min(t, 0.0) for t in tau]
    drives = ("inp", "inn", "inp", "inn")
    skewed = [bool(ota.skew_inp if d == "inp" else ota.skew_inn) for d in drives]
    if (lead[0] or skewed[0]) and vin_slope is None:
        h = dt * 1e-3

        def vin_slope(t):
            return (vin(t + h) - vin(t - h)) / (2 * h)

    curves = (p, n, p, n)
    worst = [0.0]

    def targets(t, v1, vout):
        drive = (vin(t), -v1, v1, -vout)
        far = max(abs(x) for x in drive)
        if far > worst[0]:
            worst[0] = far
        return drive, [polyval(curve, x) for curve, x in zip(curves, drive)]

    def derivative(t, y):
        drive, target = targets(t, y[0], y[1])
        current = list(target)
        for at, k in enumerate(lagged):
            current[k] = y[2 + at]
        rhs1 = current[0] + current[1] + current[3] - 3 * go * y[0]
        rhs2 = current[2] - go * y[1]

        # A lead adds tau dF/dt and a skew -s dF/dt, which hold the node slopes; vd2 = -v1, vd3 = v1, vd4 = -vout.
        a = [(lead[k] - ota.skew(drives[k], drive[k])) * slope(curves[k], drive[k]) if lead[k] or skewed[k] else 0.0
             for k in range(4)]
        if a[0]:
            rhs1 += a[0] * vin_slope(t)
        m11, m12, m21 = c1 + a[1], a[3], -a[2]
        det = m11 * c2 - m12 * m21
        dv1 = (rhs1 * c2 - m12 * rhs2) / det
        dvout = (m11 * rhs2 - m21 * rhs1) / det
        return [dv1, dvout, *((target[k] - y[2 + at]) / tau[k] for at, k in enumerate(lagged))]

    v1, vout = dc_point(params, ratio, vin(0.0))
    _, start = targets(0.0, v1, vout)
    y = [v1, vout, *(start[k] for k in lagged)]
    steps = int(math.ceil(t_end / dt - 1e-9))
    t_out = np.empty(steps + 1)
    v_out = np.empty(steps + 1)
    t_out[0], v_out[0] = 0.0, y[1]
    size = len(y)
    for step in range(steps):
        t = step * dt
        k1 = derivative(t, y)
        k2 = derivative(t + dt / 2, [y[i] + dt / 2 * k1[i] for i in range(size)])
        k3 = derivative(t + dt / 2, [y[i] + dt / 2 * k2[i] for i in range(size)])
        k4 = derivative(t + dt, [y[i] + dt * k3[i] for i in range(size)])
        y = [y[i] + dt / 6 * (k1[i] + 2 * k2[i] + 2 * k3[i] + k4[i]) for i in range(size)]
        t_out[step + 1], v_out[step + 1] = (step + 1) * dt, y[1]
    if not np.all(np.isfinite(v_out)):
        raise ModelError(f"IY/IX = {ratio:g}: the transient diverged")
    if worst[0] > span * (1 + 1e-6):
        raise ModelError(f"IY/IX = {ratio:g}: an OTA reached vd = {worst[0]:.4g} V, outside the fitted +-{span:g} V")
    return t_out, v_out


def thd(params, ratio, amplitude=THD_AMPLITUDE, frequency=THD_FREQUENCY, settle=2, periods=2, harmonics=10):
    """THD of vout for a sine of this amplitude about VREF at VIN, over whole periods after settling.

    The step is at most a quarter of the shortest lag and of C/Gm at either node, and a whole
    fraction of the period, so the samples fall on the DFT's grid.
    """
    if not (amplitude > 0 and frequency > 0):
        raise ModelError("the sine needs a positive amplitude and frequency")
    ota = params.ota(ratio)
    limits = [t for t in (ota.tau_inp, ota.tau_inn) if t > 0]
    limits += [params.c1(ota) / abs(ota.gm), params.c2(ota) / abs(ota.gm)]
    period = 1 / frequency
    per_period = 1024 * max(1, math.ceil(period / (0.25 * min(limits)) / 1024))
    w = 2 * math.pi * frequency
    t, v = transient(params, ratio, lambda t: amplitude * math.sin(w * t), (settle + periods) * period,
                     period / per_period, lambda t: amplitude * w * math.cos(w * t))
    try:
        return spectrum.thd(t, v, frequency, periods, harmonics=harmonics, points_per_period=per_period)
    except measure.MeasureError as error:
        raise ModelError(f"IY/IX = {ratio:g}: {error}") from None


def static_thd(params, ratio, amplitude=THD_AMPLITUDE, points=1024, harmonics=10):
    """THD of a sine of this amplitude about VREF taken through the loop's DC transfer vout(vin).

    This is the model at zero frequency: the even terms of X1 and X4 cancel here alone, since at
    any other frequency VOUT lags VIN.
    """
    if not amplitude > 0:
        raise ModelError(f"the sine needs a positive amplitude, not {amplitude}")
    t = np.arange(points) / points
    vout = np.array([dc_point(params, ratio, amplitude * math.sin(2 * math.pi * x))[1] for x in t])
    try:
        return spectrum.thd(np.append(t, 1.0), np.append(vout, vout[0]), 1.0, 1, harmonics=harmonics,
                            points_per_period=points)
    except measure.MeasureError as error:
        raise ModelError(f"IY/IX = {ratio:g}: {error}") from None


# Figures

@dataclasses.dataclass(frozen=True)
class Figures:
    fc: float  # Hz
    q: float
    f0: float  # Hz
    dc_gain: float
    noise_rms: float  # V, over NOISE_BAND
    gm: float  # at vd = 0, S
    ratio_error: float  # (1 + IY/IX)/(beta + 1 + IY/IX)

    @property
    def dc_gain_db(self):
        return 20 * math.log10(self.dc_gain)


def figures(params, ratio):
    """fc, Q, DC gain, output noise, Gm and its beta error at IY/IX = ratio."""
    fit = corner(params, ratio)
    return Figures(fc=fit.fc, q=fit.q, f0=fit.f0, dc_gain=dc_gain(params, ratio), noise_rms=noise_rms(params, ratio),
                   gm=params.ota(ratio).gm, ratio_error=params.ratio_error(ratio))


# Files

OTA_KEYS = {  # field: key in the file, with its unit
    "inp": "iout_inp_a_per_v_pow_k", "inn": "iout_inn_a_per_v_pow_k", "span": "vd_span_v", "go": "go_s",
    "tau_inp": "lag_inp_s", "tau_inn": "lag_inn_s", "cin_inp": "cin_inp_f", "cin_inn": "cin_inn_f", "cout": "cout_f",
    "beta": "beta_n", "noise_f": "noise_frequency_hz", "noise_v": "noise_input_v_per_rthz",
    "zero_inp": "zero_inp_s", "zero_inn": "zero_inn_s", "square_inp": "square_inp_s2", "square_inn": "square_inn_s2",
    "skew_inp": "delay_skew_inp_s_per_v_pow_k", "skew_inn": "delay_skew_inn_s_per_v_pow_k",
}


def to_dict(params):
    return {
        "corner": params.corner,
        "n1_outside_otas_f": params.c_n1,
        "vout_outside_otas_f": params.c_vout,
        "otas": [{"iy_ix": ratio, **{key: _plain(getattr(ota, field)) for field, key in OTA_KEYS.items()}}
                 for ratio, ota in sorted(params.otas.items())],
    }


def _plain(value):
    return [float(x) for x in value] if isinstance(value, (tuple, list)) else float(value)


def from_dict(data):
    """Parameters from to_dict's form, or from a file that holds them under 'parameters'."""
    data = data.get("parameters", data)
    try:
        otas = {}
        for entry in data["otas"]:
            fields = {}
            for field, key in OTA_KEYS.items():
                value = entry[key]
                fields[field] = tuple(float(x) for x in value) if isinstance(value, list) else float(value)
            otas[float(entry["iy_ix"])] = Ota(**fields)
        return Filter(float(data["n1_outside_otas_f"]), float(data["vout_outside_otas_f"]), otas, str(data.get("corner", "")))
    except (KeyError, TypeError, ValueError) as error:
        if isinstance(error, ModelError):
            raise
        raise ModelError(f"parameters lack or garble {error}") from None


def load(path):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: {error}") from None
    return from_dict(data)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the biquad model from a parameter file (model_params.json).")
    parser.add_argument("params", help="parameter file, as the model bench writes it")
    parser.add_argument("--ratio", type=float, default=1.0, help="IY/IX, within the fitted range (default 1)")
    parser.add_argument("--thd", action="store_true", help="also THD for a sine at VIN")
    parser.add_argument("--amplitude", type=float, default=THD_AMPLITUDE, help="sine amplitude about VREF, V")
    parser.add_argument("--frequency", type=float, default=THD_FREQUENCY, help="sine frequency, Hz")
    args = parser.parse_args(argv)
    try:
        params = load(args.params)
        found = figures(params, args.ratio)
        print(f"# IY/IX = {args.ratio:g}, corner {params.corner or 'not named'}")
        print(f"fc_khz = {found.fc / 1e3:.6g}")
        print(f"q = {found.q:.6g}")
        print(f"dc_gain_db = {found.dc_gain_db:.6g}")
        print(f"noise_uv_rms = {found.noise_rms * 1e6:.6g}")
        print(f"gm_us = {found.gm * 1e6:.6g}")
        print(f"beta_err_pct = {100 * found.ratio_error:.4g}")
        print(f"# noise integrated from {NOISE_BAND[0]:g} Hz to {NOISE_BAND[1]:g} Hz; Gm at vd = 0 from the fitted curves, "
              f"beta_err_pct the gain cell's (1 + IY/IX)/(beta + 1 + IY/IX) already in them")
        if args.thd:
            distortion = thd(params, args.ratio, args.amplitude, args.frequency)
            print(f"thd_dbc = {distortion.thd_dbc:.6g}")
            print(f"# THD of a {args.amplitude:g} V sine at {args.frequency:g} Hz over {distortion.periods} periods")
    except ModelError as error:
        sys.exit(f"model: {error}")


if __name__ == "__main__":
    main()
