"""Post of the ac bench: corner, Q and DC gain of the filter at each IY/IX.

The deck writes ac_r0.1.txt, ac_r0.2.txt, ac_r0.5.txt and ac_r1.txt with
`wrdata FILE v(vout) v(vin)` after each AC run. The fully differential filter's deck writes its
differential output and input as the vectors vout and vin, and its post runs with --differential.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import measure, post, spicedata  # noqa: E402

RATIOS = (0.1, 0.2, 0.5, 1.0)
Q_TARGET = 0.7071


def tag(ratio):
    return f"{ratio:g}".replace(".", "p")


SINGLE_ENDED = ("v(vout)", "v(vin)")
DIFFERENTIAL = ("vout", "vin")


def figures(folder, vectors=SINGLE_ENDED):
    """[(name, value)] of the bench's figures, from the files in folder."""
    output, source = vectors
    fits = {}
    for ratio in RATIOS:
        table = spicedata.read_table(Path(folder) / f"ac_r{ratio:g}.txt")
        vin = table.complex(source)
        if (vin == 0).any():
            raise measure.MeasureError(f"{table.path}: {source} is zero at some frequency")
        try:
            fits[ratio] = measure.lowpass_fit(table.scale, table.complex(output) / vin)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{table.path}: {error}") from None
    top = fits[1.0]
    tracking = {ratio: abs(fit.fc / (ratio * top.fc) - 1) for ratio, fit in fits.items()}
    q_error = {ratio: abs(fit.q / Q_TARGET - 1) for ratio, fit in fits.items()}
    found = [
        ("fc_top_khz", top.fc / 1e3),
        ("fc_tracking_err_pct", 100 * measure.worst(tracking)[1]),
        ("q_err_pct", 100 * measure.worst(q_error)[1]),
        ("dc_gain_db", top.dc_gain_db),
    ]
    for ratio, fit in fits.items():
        found += [(f"fc_r{tag(ratio)}_khz", fit.fc / 1e3), (f"q_r{tag(ratio)}", fit.q)]
    return found


if __name__ == "__main__":
    chosen = DIFFERENTIAL if sys.argv[1:] == ["--differential"] else SINGLE_ENDED
    if sys.argv[1:] not in ([], ["--differential"]):
        sys.exit(f"ac_post: unknown arguments {' '.join(sys.argv[1:])}")
    post.run("ac_post", lambda folder: figures(folder, chosen))
