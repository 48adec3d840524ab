"""Post of the tran bench: settling of the output after the supply ramp.

After its transient the deck sets the ramp's end with `let ramp_end = ...` and writes
`wrdata tran.txt v(vout) ramp_end`; after a separate operating point it writes
`wrdata tran_final.txt v(vout)`.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

TOLERANCE = 5e-3


def figures(folder):
    table = spicedata.read_table(Path(folder) / "tran.txt")
    ramp_end = spicedata.read_constant(table, "ramp_end")
    final = spicedata.read_single(Path(folder) / "tran_final.txt", "v(vout)")
    try:
        settle = measure.settling_time(table.scale, table.real("v(vout)"), final, ramp_end, TOLERANCE)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    return [("settle_us", settle * 1e6)]


if __name__ == "__main__":
    post.run("tran_post", figures)
