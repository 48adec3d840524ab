"""Post of the thd static bench: distortion of a sine through the filter's DC transfer.

The deck sweeps the source at DC and writes `wrdata thd_static.txt v(vout) v(vin) thd_vref
thd_amplitude`. A sine of thd_amplitude about thd_vref, taken through vout(vin), gives the THD
that a filter without capacitance would have: the static part of the transient's THD.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spectrum, spicedata  # noqa: E402
from thd_post import HARMONICS  # noqa: E402

POINTS = 4096  # of the sine's one period


def static_thd(vin, vout, vref, amplitude):
    """(Distortion, slope at vref) of a sine of the amplitude about vref through vout(vin)."""
    vin, vout = measure.vectors(np.asarray(vin, dtype=float), np.asarray(vout, dtype=float), length=3)
    if np.any(np.diff(vin) <= 0):
        raise measure.MeasureError("v(vin) does not increase monotonically over the sweep")
    if not amplitude > 0:
        raise measure.MeasureError(f"the amplitude must be positive, not {amplitude}")
    if vref - amplitude < vin[0] or vref + amplitude > vin[-1]:
        raise measure.MeasureError(f"the sweep from {vin[0]:g} to {vin[-1]:g} V does not hold {vref:g} +- {amplitude:g} V")
    t = np.arange(POINTS + 1) / POINTS
    wave = np.interp(vref + amplitude * np.sin(2 * np.pi * t), vin, vout)
    slope = float(np.interp(vref, vin[1:-1], (vout[2:] - vout[:-2]) / (vin[2:] - vin[:-2])))
    return spectrum.thd(t, wave, 1.0, 1), slope


def figures(folder):
    table = spicedata.read_table(Path(folder) / "thd_static.txt")
    vref = spicedata.read_constant(table, "thd_vref")
    amplitude = spicedata.read_constant(table, "thd_amplitude")
    try:
        out, slope = static_thd(table.real("v(vin)"), table.real("v(vout)"), vref, amplitude)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    found = [("static_thd_dbc", out.thd_dbc)]
    found += [(f"static_hd{k}_dbc", out.hd_dbc(k)) for k in HARMONICS]
    found += [("static_gain", slope)]
    return found


if __name__ == "__main__":
    post.run("thd_static_post", figures)
