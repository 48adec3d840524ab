"""The runner that a bench's post-processing script shares."""

import os
import sys
from pathlib import Path

from bauxite import measure, ngspice, spicedata

FAILED_OP = "operating point could not be simulated"  # what ngspice logs when Newton, gmin and source stepping all fail


def check_log(folder, name="run.log"):
    """Raise MeasureError when the deck's log in folder shows ngspice's transient fallback or a failed operating point.

    signoff voids a run on an ngspice error, but a fallback that converges logs no error.
    """
    path = Path(folder) / name
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    if ngspice.FALLBACK in text:
        raise measure.MeasureError(f"{path}: an operating point converged only by ngspice's transient fallback")
    if FAILED_OP in text:
        raise measure.MeasureError(f"{path}: an operating point failed")


def run(name, figures, log=None):
    """Print 'name = value' for each figure that figures(folder) returns, from the run folder signoff gives.

    With log, the deck's log of that name in the folder is checked first (check_log). Exits
    non-zero with the reason when the folder is not given, the log shows a bad operating point
    or a measurement fails.
    """
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise measure.MeasureError("SIGNOFF_DIR is not set")
        if log:
            check_log(folder, log)
        for figure, value in figures(folder):
            print(f"{figure} = {value:.6g}")
    except (measure.MeasureError, spicedata.SpiceDataError) as error:
        sys.exit(f"{name}: {error}")
