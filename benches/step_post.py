"""Post of the step bench: overshoot of the filter output.

After its transient the deck sets the step time with `let step_t0 = ...` and writes
`wrdata step.txt v(vout) step_t0`, so step_t0 fills a column of its own. The fully
differential filter's deck writes its differential output as the vector vout, and its post runs
with --differential.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

SINGLE_ENDED = "v(vout)"
DIFFERENTIAL = "vout"


def figures(folder, output=SINGLE_ENDED):
    table = spicedata.read_table(Path(folder) / "step.txt")
    t0 = spicedata.read_constant(table, "step_t0")
    try:
        return [("overshoot_pct", measure.overshoot_pct(table.scale, table.real(output), t0))]
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{table.path}: {error}") from None


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--differential"]):
        sys.exit(f"step_post: unknown arguments {' '.join(sys.argv[1:])}")
    chosen = DIFFERENTIAL if sys.argv[1:] == ["--differential"] else SINGLE_ENDED
    post.run("step_post", lambda folder: figures(folder, chosen), log="run.log")
