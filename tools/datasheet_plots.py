"""The datasheet's plots: small PNGs, each titled with its run and its source (model, schematic or extracted).

Each function takes arrays already read from a run and writes one PNG of 640 by 400 pixels.
"""

import io
import math
from pathlib import Path

import matplotlib
import matplotlib.ticker
import PIL.Image

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

SIZE = (6.4, 4.0)  # inches at 100 dpi
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
RATIO_COLOURS = ("tab:purple", "tab:orange", "tab:green", "tab:blue")
COLOURS = 64  # palette of each PNG
MAX_BYTES = 60_000  # each PNG


class PlotError(ValueError):
    """Data that can't be plotted."""


def _colour(corner, at):
    return CORNER_COLOURS.get(corner, f"C{at % 10}")


def _figure(title):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    axes.set_title(title, fontsize=8)
    axes.grid(True, which="both", alpha=0.3)
    axes.tick_params(labelsize=8)
    return figure, axes


def _save(figure, axes, path):
    axes.legend(fontsize=7)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    plt.close(figure)
    # A palette of 64 colours keeps a plot at about a third of its size in full colour. Pillow
    # writes no date or version, so a rerun on the same data writes the same bytes.
    image = PIL.Image.open(buffer).convert("RGB").quantize(colors=COLOURS, method=PIL.Image.Quantize.MEDIANCUT)
    image.save(path, format="PNG", optimize=True)
    if path.stat().st_size > MAX_BYTES:
        raise PlotError(f"{path}: {path.stat().st_size} bytes, more than {MAX_BYTES}")
    return path


def _finite(*arrays):
    for array in arrays:
        if not np.all(np.isfinite(np.asarray(array, dtype=float))):
            raise PlotError("a value to plot is not finite")


def _need(data, what):
    if not data:
        raise PlotError(f"nothing to plot: no {what}")


def response(path, title, transistors, model):
    """|H(f)| in dB; transistors and model: {IY/IX: (f in Hz, |H|)}."""
    _need(transistors, "transistor curve")
    figure, axes = _figure(title)
    for at, ratio in enumerate(sorted(set(transistors) | set(model))):
        colour = RATIO_COLOURS[at % len(RATIO_COLOURS)]
        if ratio in transistors:
            f, h = transistors[ratio]
            _finite(f, h)
            axes.semilogx(f, 20 * np.log10(h), color=colour, label=f"IY/IX = {ratio:g}, transistors")
        if ratio in model:
            f, h = model[ratio]
            _finite(f, h)
            axes.semilogx(f, 20 * np.log10(h), color=colour, linestyle="--", label=f"IY/IX = {ratio:g}, model")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("|H| (dB)", fontsize=8)
    axes.set_ylim(-40, 5)
    return _save(figure, axes, path)


def corner_frequency(path, title, transistors, model):
    """fc against IY/IX, log-log; transistors and model: {corner: {IY/IX: fc in kHz}}."""
    _need(transistors, "corner")
    figure, axes = _figure(title)
    for at, corner in enumerate(transistors):
        colour = _colour(corner, at)
        ratios = sorted(transistors[corner])
        values = [transistors[corner][ratio] for ratio in ratios]
        _finite(values)
        axes.loglog(ratios, values, marker="o", color=colour, label=f"{corner}, transistors")
        if corner in model:
            ratios = sorted(model[corner])
            values = [model[corner][ratio] for ratio in ratios]
            _finite(values)
            axes.loglog(ratios, values, marker="x", linestyle="--", color=colour, label=f"{corner}, model")
    ratios = sorted({ratio for found in transistors.values() for ratio in found})
    values = [value for found in list(transistors.values()) + list(model.values()) for value in found.values()]
    axes.set_xticks(ratios)
    axes.set_yticks([tick for tick in (10, 20, 50, 100, 200, 500) if min(values) / 1.5 <= tick <= max(values) * 1.5])
    for axis in (axes.xaxis, axes.yaxis):
        axis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
        axis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("IY/IX", fontsize=8)
    axes.set_ylabel("fc at -3 dB (kHz)", fontsize=8)
    return _save(figure, axes, path)


def linearity(path, title, residuals):
    """Residual of the best-fit line in percent; residuals: {corner: {IY/IX: (vd in V, percent)}}."""
    _need(residuals, "corner")
    figure, axes = _figure(title)
    styles = ("-", "--", ":", "-.")
    for at, corner in enumerate(residuals):
        for number, ratio in enumerate(sorted(residuals[corner])):
            vd, percent = residuals[corner][ratio]
            _finite(vd, percent)
            axes.plot(np.asarray(vd) * 1e3, percent, color=_colour(corner, at), linestyle=styles[number % len(styles)],
                      label=f"{corner}, IY/IX = {ratio:g}")
    axes.set_xlabel("differential input vd (mV)", fontsize=8)
    axes.set_ylabel("residual (% of the line at 0.3 V)", fontsize=8)
    return _save(figure, axes, path)


def temperature(path, title, figures):
    """Gm Rs IX/IY against temperature; figures: {corner: {IY/IX: {temperature in C: value}}}."""
    _need(figures, "corner")
    figure, axes = _figure(title)
    markers = ("o", "s", "^", "v")
    for at, corner in enumerate(figures):
        for number, ratio in enumerate(sorted(figures[corner])):
            points = sorted(figures[corner][ratio].items())
            _finite([value for _, value in points])
            axes.plot([t for t, _ in points], [value for _, value in points], color=_colour(corner, at),
                      marker=markers[number % len(markers)], linestyle="-" if number == 0 else "--",
                      label=f"{corner}, IY/IX = {ratio:g}")
    axes.set_xlabel("temperature (C)", fontsize=8)
    axes.set_ylabel("Gm Rs IX/IY", fontsize=8)
    return _save(figure, axes, path)


def supply_rejection(path, title, curves, limit=None, at_hz=None):
    """-20 log10 |vout/vdd| in dB against frequency; curves: {corner: (f in Hz, dB)}."""
    _need(curves, "corner")
    figure, axes = _figure(title)
    for at, (corner, (f, db)) in enumerate(curves.items()):
        _finite(f, db)
        axes.semilogx(f, db, color=_colour(corner, at), label=corner)
    if limit is not None:
        axes.axhline(limit, color="black", linestyle=":", label=f"limit {limit:g} dB")
    if at_hz is not None:
        axes.axvline(at_hz, color="grey", linestyle="--", linewidth=0.8, label=f"{at_hz / 1e6:g} MHz")
    axes.set_xlabel("frequency (Hz)", fontsize=8)
    axes.set_ylabel("-20 log10 |vout/vdd| (dB)", fontsize=8)
    return _save(figure, axes, path)


def offset(path, title, values, limits=(None, None)):
    """Histogram of offset samples in mV, with the mean and mean +- 3 sigma marked."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2:
        raise PlotError("a histogram needs two samples or more")
    _finite(values)
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    figure, axes = _figure(title)
    axes.hist(values, bins=max(5, int(math.sqrt(len(values))) + 1), color="tab:blue", alpha=0.7,
              label=f"{len(values)} samples")
    axes.axvline(mean, color="black", label=f"mean {mean:.2f} mV")
    axes.axvline(mean - 3 * sigma, color="tab:red", linestyle="--", label=f"mean +- 3 sigma, sigma {sigma:.2f} mV")
    axes.axvline(mean + 3 * sigma, color="tab:red", linestyle="--")
    for at, limit in enumerate(value for value in limits if value is not None):
        axes.axvline(limit, color="grey", linestyle=":", label="limits" if at == 0 else None)
    axes.set_xlabel("input offset (mV)", fontsize=8)
    axes.set_ylabel("samples", fontsize=8)
    return _save(figure, axes, path)


def step(path, title, curves):
    """Output change in mV against time after the step; curves: {corner: (t from the step in s, mV)}."""
    _need(curves, "corner")
    figure, axes = _figure(title)
    for at, (corner, (t, mv)) in enumerate(curves.items()):
        _finite(t, mv)
        axes.plot(np.asarray(t) * 1e6, mv, color=_colour(corner, at), label=corner)
    axes.set_xlabel("time after the input step (us)", fontsize=8)
    axes.set_ylabel("VOUT change (mV)", fontsize=8)
    return _save(figure, axes, path)
