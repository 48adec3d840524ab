"""The runner that a bench's post-processing script shares."""

import os
import sys

from bauxite import measure, spicedata


def run(name, figures):
    """Print 'name = value' for each figure that figures(folder) returns, from the run folder signoff gives.

    Exits non-zero with the reason when the folder is not given or a measurement fails.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        for figure, value in figures(folder):
            print(f"{figure} = {value:.6g}")
    except (measure.MeasureError, spicedata.SpiceDataError) as error:
        sys.exit(f"{name}: {error}")
