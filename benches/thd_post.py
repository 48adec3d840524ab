"""Post of the thd bench: harmonic distortion of the filter output over the last whole periods.

After its transient the deck sets `let thd_f0 = ...` and `let thd_periods = ...` and writes
`wrdata thd.txt v(vout) v(vin) thd_f0 thd_periods`, so both fill columns of their own.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spectrum, spicedata  # noqa: E402

HARMONICS = (2, 3, 4, 5)


def before(t, v, cut):
    """The record up to time cut, ending on a point interpolated at cut."""
    keep = t < cut
    return np.append(t[keep], cut), np.append(v[keep], np.interp(cut, t, v))


def figures(folder):
    table = spicedata.read_table(Path(folder) / "thd.txt")
    f0 = spicedata.read_constant(table, "thd_f0")
    periods = spicedata.read_constant(table, "thd_periods")
    t, vout, vin = table.scale, table.real("v(vout)"), table.real("v(vin)")
    try:
        if periods < 2 or periods % 2:
            raise measure.MeasureError(f"thd_periods is {periods:g}; the settling check needs an even number")
        out = spectrum.thd(t, vout, f0, periods)
        # settling check: the window's first half against its second
        half = int(periods) // 2
        first = spectrum.thd(*before(t, vout, t[-1] - half / f0), f0, half)
        second = spectrum.thd(t, vout, f0, half)
        source = spectrum.thd(t, vin, f0, periods)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    found = [("thd_dbc", out.thd_dbc)]
    found += [(f"hd{k}_dbc", out.hd_dbc(k)) for k in HARMONICS]
    found += [("fund_mv", 1e3 * out.amplitudes[0]), ("vin_thd_dbc", source.thd_dbc),
              ("thd_first_half_dbc", first.thd_dbc), ("thd_second_half_dbc", second.thd_dbc)]
    return found


if __name__ == "__main__":
    post.run("thd_post", figures)
