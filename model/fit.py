"""The model's parameters fitted to the model bench's ngspice tables of one OTA and of the filter's capacitors."""

import math

import numpy as np

from bauxite import measure, spicedata
from model import biquad

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

HOLD = "vhold"  # holds OUT at VREF; i(vhold) is the current out of OUT
INP = "vsig"  # drives INP
INN = "vneg"  # drives INN
SKEW_DEGREE = 3  # of the delay's change with vd: odd part exact on inputs at +-x
SKEW_TOLERANCE = 0.1  # the delay polynomial's worst miss, of the delays' range


class FitError(ValueError):
    """A table that gives no trustworthy parameter."""


def tag(ratio):
    return "r" + f"{ratio:g}".replace(".", "p")


def files(ratio):
    """{run: file name} of the tables at one IY/IX."""
    at = tag(ratio)
    return {
        "dc_inp": f"model_dc_inp_{at}.txt",  # INP swept, INN at VREF: i(vhold)
        "dc_inn": f"model_dc_inn_{at}.txt",  # INN swept, INP at VREF: i(vhold)
        "dc_out": f"model_dc_out_{at}.txt",  # OUT swept about VREF, inputs at VREF: i(vhold)
        "ac_inp": f"model_ac_inp_{at}.txt",  # AC 1 V on INP: i(vhold), i(vsig)
        "ac_inn": f"model_ac_inn_{at}.txt",  # AC 1 V on INN: i(vhold), i(vneg)
        "ac_out": f"model_ac_out_{at}.txt",  # AC 1 V on OUT: i(vhold)
        "noise": f"model_noise_{at}.txt",  # input-referred density: inoise_spectrum
    }


def _finite(*arrays, least=2):
    """Equal-length 1-D finite arrays of at least `least` points."""
    try:
        return measure.vectors(*arrays, length=least)
    except measure.MeasureError as error:
        raise FitError(str(error)) from None


# Fits on arrays

def curve(vd, iout, span, degree=7, tolerance=5e-4):
    """Coefficients (lowest order first, A/V^k) of a polynomial iout(vd) over |vd| <= span.

    Fails when the sweep does not reach +-span, has fewer than three points per coefficient, or
    leaves a residual above tolerance times the full-scale current |Gm| span anywhere.
    """
    vd, iout = _finite(vd, iout, least=3 * (degree + 1))
    if span <= 0:
        raise FitError("the span must be positive")
    if vd.min() > -span * (1 - 1e-6) or vd.max() < span * (1 - 1e-6):
        raise FitError(f"the sweep {vd.min():.4g} to {vd.max():.4g} V does not span +-{span:g} V")
    inside = np.abs(vd) <= span * (1 + 1e-6)
    x, y = vd[inside] / span, iout[inside]
    if len(np.unique(x)) < 3 * (degree + 1):
        raise FitError(f"{len(np.unique(x))} distinct points within +-{span:g} V for {degree + 1} coefficients")
    basis = np.vander(x, degree + 1, increasing=True)
    scaled, *_ = np.linalg.lstsq(basis, y, rcond=None)
    coefficients = scaled / span ** np.arange(degree + 1)
    full_scale = abs(coefficients[1]) * span
    if not full_scale > 0:
        raise FitError("the curve has no slope at vd = 0")
    worst = float(np.max(np.abs(basis @ scaled - y)) / full_scale)
    if worst > tolerance:
        raise FitError(f"the polynomial of degree {degree} misses by {100 * worst:.3g} % of full scale")
    return tuple(float(c) for c in coefficients)


def line_slope(x, y):
    """Least-squares slope of y(x)."""
    x, y = _finite(x, y, least=3)
    if np.ptp(x) <= 0:
        raise FitError("the sweep does not move")
    basis = np.stack([x, np.ones_like(x)], axis=1)
    (slope, _), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(slope)


def output_conductance(vout, iout):
    """go from the output current against the output voltage: iout falls as OUT rises."""
    go = -line_slope(vout, iout)
    if go < 0:
        raise FitError(f"the output current rises with the output voltage (go = {go:.4g} S)")
    return go


def excess_terms(f, gm, g0, tolerance=2e-3):
    """(tau, zero, square) of biquad.excess fitted to Gm(f)/g0, g0 being Gm at DC.

    Least squares on E (1 + s (tau + zero) + s^2 square) = 1 + s zero, which is linear in the
    three terms. Fails when the fit leaves a pole in the right half-plane or misses Gm(f) by more
    than tolerance of |Gm| at any frequency.
    """
    f, gm = _finite(f, np.asarray(gm, dtype=complex), least=4)
    if np.any(f <= 0) or not (math.isfinite(g0) and g0 != 0):
        raise FitError(f"frequencies must be positive and Gm at DC finite and nonzero, not {g0!r}")
    e = gm / g0
    s = 2j * math.pi * f
    columns = np.stack([e * s, (e - 1) * s, e * s * s], axis=1)
    rows = np.concatenate([columns.real, columns.imag])
    scale = np.max(np.abs(rows), axis=0)
    if np.any(scale == 0):
        raise FitError("Gm does not move with frequency, so its excess has no terms to fit")
    solution, *_ = np.linalg.lstsq(rows / scale, np.concatenate([(1 - e).real, (1 - e).imag]), rcond=None)
    tau, zero, square = (float(x) for x in solution / scale)
    if -1e-9 * (tau + zero) ** 2 < square < 0:
        square = 0.0  # rounding of a first-order excess
    if not (tau + zero > 0 and square >= 0):
        raise FitError(f"the excess fitted to Gm has a pole in the right half-plane "
                       f"(tau + zero = {tau + zero:.4g} s, square = {square:.4g} s^2)")
    worst = float(np.max(np.abs(biquad.excess(s, tau, zero, square) / e - 1)))
    if worst > tolerance:
        raise FitError(f"the excess misses Gm by {100 * worst:.3g} % between {f.min():.4g} and {f.max():.4g} Hz")
    return tau, zero, square


def delay(f, gm):
    """Delay of Gm at one frequency, -phase / w, s; the phase must lie within +-45 deg."""
    f, gm = _finite(np.atleast_1d(f), np.atleast_1d(np.asarray(gm, dtype=complex)), least=1)
    if len(f) != 1:
        raise FitError(f"{len(f)} frequencies where the delay is read at one")
    if f[0] <= 0 or gm[0] == 0:
        raise FitError("the frequency must be positive and Gm nonzero")
    phase = float(np.angle(gm[0]))
    if abs(phase) > math.pi / 4:
        raise FitError(f"Gm's phase is {math.degrees(phase):.3g} deg, no small excess phase")
    return -phase / (2 * math.pi * float(f[0]))


def skew(vd, delays, degree=SKEW_DEGREE, tolerance=SKEW_TOLERANCE):
    """Coefficients c_1..c_degree (s/V^k) of the delay's change with vd, delay(vd) - delay(0).

    A polynomial of this degree, with a free constant, is fitted to the delays at the DC inputs
    vd. Fails without a point at vd = 0, with too few points, or with a residual above tolerance
    times the delays' range anywhere.
    """
    vd, delays = _finite(vd, delays, least=degree + 2)
    if not np.any(np.abs(vd) < 1e-9):
        raise FitError("no delay at vd = 0")
    if len(np.unique(vd)) < degree + 2:
        raise FitError(f"{len(np.unique(vd))} distinct inputs for {degree + 1} coefficients and a check")
    basis = np.vander(vd, degree + 1, increasing=True)
    coefficients, *_ = np.linalg.lstsq(basis, delays, rcond=None)
    worst = float(np.max(np.abs(basis @ coefficients - delays)))
    if worst > tolerance * np.ptp(delays):
        raise FitError(f"the delay's polynomial of degree {degree} misses by {worst * 1e9:.3g} ns, over "
                       f"{100 * tolerance:g} % of the delays' range")
    return tuple(float(c) for c in coefficients[1:])


def capacitance(f, admittance):
    """C of Im(Y) = w C, least squares through the origin, F."""
    f, admittance = _finite(f, np.asarray(admittance, dtype=complex), least=1)
    if np.any(f <= 0):
        raise FitError("frequencies must be positive")
    w = 2 * math.pi * f
    return float(np.sum(admittance.imag * w) / np.sum(w**2))


def beta(ic, ib):
    """Mean IC/IB of a group of bipolars."""
    ic, ib = _finite(ic, ib, least=1)
    if np.any(ic <= 0) or np.any(ib <= 0):
        raise FitError("a collector or base current is not positive")
    return float(np.mean(ic / ib))


def thermal_ratio(density, resistance, temp_c):
    """density^2 / (4 k T R): 1 for a resistor whose noise is its thermal noise."""
    if not (density > 0 and resistance > 0 and temp_c > -KELVIN):
        raise FitError(f"a density of {density:g} V/sqrt(Hz) on {resistance:g} Ohm at {temp_c:g} C")
    return float(density**2 / (4 * BOLTZMANN * (temp_c + KELVIN) * resistance))


def q_error_pct(model, transistors):
    """(worst 100 |Q_model / Q_transistors - 1|, the IY/IX where it falls) over the ratios of both.

    model and transistors: {IY/IX: Q}. Fails when they hold unlike ratios or none, or when a Q is
    no positive finite number.
    """
    if not model or set(model) != set(transistors):
        raise FitError(f"Q of the model at IY/IX {sorted(model)} against the transistors at {sorted(transistors)}")
    worst = None
    for ratio in sorted(model):
        q, q_ref = model[ratio], transistors[ratio]
        if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in (q, q_ref)):
            raise FitError(f"IY/IX = {ratio:g}: Q of {q!r} against {q_ref!r}, no positive numbers")
        error = 100 * abs(q / q_ref - 1)
        if worst is None or error > worst[0]:
            worst = (error, ratio)
    return worst


# Fits on tables

def _read(path):
    try:
        return spicedata.read_table(path)
    except spicedata.SpiceDataError as error:
        raise FitError(str(error)) from None


def _column(table, name, kind):
    try:
        return table.real(name) if kind == "real" else table.complex(name)
    except spicedata.SpiceDataError as error:
        raise FitError(str(error)) from None


def _on(table, call, *args):
    try:
        return call(*args)
    except FitError as error:
        raise FitError(f"{table.path}: {error}") from None


def drive_curve(path, drive, vref, span, degree=7):
    """iout(vd) from a DC sweep of the source on INP (drive 'inp') or on INN ('inn')."""
    table = _read(path)
    iout = _column(table, f"i({HOLD})", "real")
    vd = table.scale - vref if drive == "inp" else vref - table.scale
    order = np.argsort(vd)
    return _on(table, curve, vd[order], iout[order], span, degree)


def ota(folder, ratio, vref, span, beta, degree=7):
    """One OTA's parameters at IY/IX = ratio from the tables in folder, with its gain cell's beta."""
    name = files(ratio)
    inp = drive_curve(folder / name["dc_inp"], "inp", vref, span, degree)
    inn = drive_curve(folder / name["dc_inn"], "inn", vref, span, degree)
    table = _read(folder / name["dc_out"])
    go = _on(table, output_conductance, table.scale, _column(table, f"i({HOLD})", "real"))

    # AC 1 V on one input: Gm = i(vhold) driven on INP, -i(vhold) on INN, since vd = -v(INN).
    # The source's current flows out of the node, so the node draws -i(source).
    # Each excess is taken against its own curve's slope at vd = 0, which the model multiplies.
    table = _read(folder / name["ac_inp"])
    tau_inp, zero_inp, square_inp = _on(table, excess_terms, table.scale, _column(table, f"i({HOLD})", "complex"),
                                        biquad.slope(inp, 0.0))
    cin_inp = _on(table, capacitance, table.scale, -_column(table, f"i({INP})", "complex"))
    table = _read(folder / name["ac_inn"])
    tau_inn, zero_inn, square_inn = _on(table, excess_terms, table.scale, -_column(table, f"i({HOLD})", "complex"),
                                        biquad.slope(inn, 0.0))
    cin_inn = _on(table, capacitance, table.scale, -_column(table, f"i({INN})", "complex"))
    table = _read(folder / name["ac_out"])
    cout = _on(table, capacitance, table.scale, -_column(table, f"i({HOLD})", "complex"))

    table = _read(folder / name["noise"])
    noise_f = table.scale
    noise_v = _column(table, "inoise_spectrum", "real")
    if np.any(noise_f <= 0) or np.any(noise_v <= 0) or np.any(np.diff(noise_f) <= 0):
        raise FitError(f"{table.path}: frequencies must increase and densities be positive")
    for what, value in (("input capacitance on INP", cin_inp), ("input capacitance on INN", cin_inn),
                        ("output capacitance", cout)):
        if value < 0:
            raise FitError(f"{folder}: the OTA's {what} is negative ({value:.4g} F) at IY/IX = {ratio:g}")
    return biquad.Ota(inp=inp, inn=inn, span=span, go=go, tau_inp=tau_inp, tau_inn=tau_inn, cin_inp=cin_inp,
                      cin_inn=cin_inn, cout=cout, beta=beta, noise_f=tuple(float(x) for x in noise_f),
                      noise_v=tuple(float(x) for x in noise_v), zero_inp=zero_inp, zero_inn=zero_inn,
                      square_inp=square_inp, square_inn=square_inn)


def skew_name(drive, vd, ratio):
    """The AC table of one drive ('inp' or 'inn') at one DC input vd, V, at IY/IX = ratio."""
    return f"model_skew_{tag(ratio)}_{drive}_{'m' if vd < 0 else 'p'}{abs(vd) * 1e3:.0f}mv.txt"


def drive_delay(folder, drive, vd, ratio):
    """Gm's delay of one drive at one DC input, from its AC table: i(vhold) at one frequency, 1 V AC on the drive."""
    table = _read(folder / skew_name(drive, vd, ratio))
    gm = _column(table, f"i({HOLD})", "complex") * (1 if drive == "inp" else -1)
    return _on(table, delay, table.scale, gm)


def drive_skew(folder, drive, inputs, ratio):
    """The skew of one drive, from its AC tables at the DC inputs (vd, V)."""
    delays = [drive_delay(folder, drive, vd, ratio) for vd in inputs]
    try:
        return skew(np.asarray(inputs, dtype=float), np.asarray(delays))
    except FitError as error:
        raise FitError(f"{folder}: the {drive.upper()} drive at IY/IX = {ratio:g}: {error}") from None


def drive_slope(folder, drive, vd, ratio):
    """(delay(vd) - delay(-vd)) / (2 vd) of one drive from its AC tables at +-vd, s/V."""
    if not vd > 0:
        raise FitError(f"the inputs must be +-vd with vd positive, not {vd}")
    low, high = (drive_delay(folder, drive, x, ratio) for x in (-vd, vd))
    return (high - low) / (2 * vd)


def power_law(low, high, ratio_low, ratio_high):
    """The exponent p of a skew that goes as (IY/IX)^-p, from its slopes at two ratios; both of one sign."""
    if not (low * high > 0 and 0 < ratio_low < ratio_high):
        raise FitError(f"skew slopes of {low:.4g} and {high:.4g} s/V at IY/IX = {ratio_low:g} and {ratio_high:g} "
                       "give no power law")
    return float(-math.log(high / low) / math.log(ratio_high / ratio_low))


def odd_slope(coefficients, amplitude):
    """The delay slope s1 that makes the same second harmonic as a skew, for a sine of this amplitude.

    Of s(vd) = sum c_k vd^k, the odd terms give the second harmonic of -s(vd) dvd/dt: k = 1 gives
    s1 = c_1, and k = 3 adds c_3 amplitude^2 / 2, k = 5 adds 5 c_5 amplitude^4 / 16... taken here
    numerically.
    """
    if not amplitude > 0:
        raise FitError(f"the amplitude must be positive, not {amplitude}")
    if not coefficients:
        return 0.0
    angle = 2 * math.pi * np.arange(256) / 256
    x = amplitude * np.sin(angle)
    term = x * biquad.polyval(coefficients, x) * np.cos(angle)  # s(vd) dvd/dt over A w
    second = 2 * np.mean(term * np.sin(2 * angle))
    # s1 x x' = (s1 A^2 w / 2) sin 2wt, so s1 = 2 second / A
    return float(2 * second / amplitude)


def source_capacitance(path, source):
    """Capacitance that an AC source of 1 V drives, from its current: the node draws -i(source)."""
    table = _read(path)
    c = _on(table, capacitance, table.scale, -_column(table, f"i({source})", "complex"))
    if c <= 0:
        raise FitError(f"{path}: {source} drives {c:.4g} F, no capacitor")
    return c
