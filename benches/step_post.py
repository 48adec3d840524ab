"""Post of the step bench: overshoot of the filter output.

After its transient the deck sets the step time with `let step_t0 = ...` and writes
`wrdata step.txt v(vout) step_t0`, so step_t0 fills a column of its own.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402


def figures(folder):
    table = spicedata.read_table(Path(folder) / "step.txt")
    t0 = spicedata.read_constant(table, "step_t0")
    try:
        return [("overshoot_pct", measure.overshoot_pct(table.scale, table.real("v(vout)"), t0))]
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None


if __name__ == "__main__":
    post.run("step_post", figures)
