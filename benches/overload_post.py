"""Post of the overload bench: recovery of the filter output after the input returns to its rest.

After its transient the deck sets the return's end with `let return_t0 = ...` and the reference
with `let vref_level = ...`, and writes `wrdata overload.txt v(vout) return_t0 vref_level`.
The fully differential filter's deck writes its differential output as the vector vout and the
output's level before the overload as rest_level, and its post runs with --differential.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

TOLERANCE = 5e-3

SINGLE_ENDED = ("v(vout)", "vref_level")
DIFFERENTIAL = ("vout", "rest_level")


def figures(folder, vectors=SINGLE_ENDED):
    output, reference = vectors
    table = spicedata.read_table(Path(folder) / "overload.txt")
    t0 = spicedata.read_constant(table, "return_t0")
    rest = spicedata.read_constant(table, reference)
    t, vout = table.scale, table.real(output)
    try:
        recovery = measure.settling_time(t, vout, rest, t0, TOLERANCE)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None
    during = t < t0
    if not during.any():
        raise measure.MeasureError(f"{table.path}: no samples before the input returns at {t0:.4g} s")
    return [
        ("recovery_us", recovery * 1e6),
        ("overload_vout_min_v", float(vout[during].min())),
        ("overload_vout_max_v", float(vout[during].max())),
    ]


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--differential"]):
        sys.exit(f"overload_post: unknown arguments {' '.join(sys.argv[1:])}")
    chosen = DIFFERENTIAL if sys.argv[1:] == ["--differential"] else SINGLE_ENDED
    post.run("overload_post", lambda folder: figures(folder, chosen), log="run.log")
