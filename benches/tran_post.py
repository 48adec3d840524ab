"""Post of the tran bench: settling of the output after the supply ramp.

After its transient the deck sets the ramp's end with `let ramp_end = ...` and writes
`wrdata tran.txt v(vout) ramp_end`; after a separate operating point it writes
`wrdata tran_final.txt v(vout)`.

The fully differential filter's deck writes v(voutp), v(voutn), v(xf.n1p) and v(xf.n1n) and no
final value; its post runs with --differential, takes the differential output's mean over the
last 10 us as the final value, and also prints the worst common-mode error of each node pair
over the last 10 us against VREF.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

TOLERANCE = 5e-3
VREF = 1.2
CM_WINDOW = 10e-6
PAIRS = {"vout": ("v(voutp)", "v(voutn)"), "n1": ("v(xf.n1p)", "v(xf.n1n)")}


def figures(folder):
    table = spicedata.read_table(Path(folder) / "tran.txt")
    ramp_end = spicedata.read_constant(table, "ramp_end")
    final = spicedata.read_single(Path(folder) / "tran_final.txt", "v(vout)")
    try:
        settle = measure.settling_time(table.scale, table.real("v(vout)"), final, ramp_end, TOLERANCE)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    return [("settle_us", settle * 1e6)]


def last(time, window=CM_WINDOW):
    """Mask of the last window of time."""
    if len(time) == 0 or time[-1] - time[0] < window:
        raise measure.MeasureError(f"the run is shorter than the {window * 1e6:g} us window")
    return time >= time[-1] - window


def cm_error(time, plus, minus, window=CM_WINDOW, vref=VREF):
    """Largest |(plus + minus)/2 - vref| over the last window of time."""
    inside = last(time, window)
    return float(abs((plus[inside] + minus[inside]) / 2 - vref).max())


def figures_differential(folder):
    table = spicedata.read_table(Path(folder) / "tran.txt")
    ramp_end = spicedata.read_constant(table, "ramp_end")
    vout = table.real("v(voutp)") - table.real("v(voutn)")
    try:
        final = float(vout[last(table.scale)].mean())
        settle = measure.settling_time(table.scale, vout, final, ramp_end, TOLERANCE)
        errors = {
            name: cm_error(table.scale, table.real(plus), table.real(minus))
            for name, (plus, minus) in PAIRS.items()
        }
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    return [
        ("settle_us", settle * 1e6),
        ("cm_err_mv", 1e3 * max(errors.values())),
        ("vout_cm_err_mv", 1e3 * errors["vout"]),
        ("n1_cm_err_mv", 1e3 * errors["n1"]),
    ]


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--differential"]):
        sys.exit(f"tran_post: unknown arguments {' '.join(sys.argv[1:])}")
    chosen = figures_differential if sys.argv[1:] == ["--differential"] else figures
    post.run("tran_post", chosen)
