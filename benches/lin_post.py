"""Post of the lin bench: linearity error and Gm of one OTA at IY/IX = 0.1 and 1.

The deck sweeps vd from -0.3 to 0.3 V and writes lin_r0.1.txt and lin_r1.txt with
`wrdata FILE i(vout)`, the current in the source that holds OUT at VREF. The fully
differential OTA's deck writes its differential output current as the vector iout, and its
post runs with --differential.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

RATIOS = (0.1, 1.0)
FULL_SCALE = 0.3
SINGLE_ENDED = "i(vout)"
DIFFERENTIAL = "iout"


def tag(ratio):
    return f"{ratio:g}".replace(".", "p")


def figures(folder, current=SINGLE_ENDED):
    """[(name, value)] of the bench's figures, from the files in folder."""
    fits = {}
    for ratio in RATIOS:
        table = spicedata.read_table(Path(folder) / f"lin_r{ratio:g}.txt")
        try:
            fits[ratio] = measure.line_fit(table.scale, table.real(current), FULL_SCALE)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{table.path}: {error}") from None
    found = [("gm_lin_err_pct", measure.worst({ratio: fit.error_pct for ratio, fit in fits.items()})[1])]
    found += [(f"gm_lin_err_r{tag(ratio)}_pct", fit.error_pct) for ratio, fit in fits.items()]
    found += [(f"gm_r{tag(ratio)}_us", fit.slope * 1e6) for ratio, fit in sorted(fits.items(), reverse=True)]
    return found


if __name__ == "__main__":
    if sys.argv[1:] not in ([], ["--differential"]):
        sys.exit(f"lin_post: unknown arguments {' '.join(sys.argv[1:])}")
    chosen = DIFFERENTIAL if sys.argv[1:] == ["--differential"] else SINGLE_ENDED
    post.run("lin_post", lambda folder: figures(folder, chosen))
