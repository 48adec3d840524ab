"""Running ngspice from a command bench and reading what it prints."""

import math
import os
import re
import subprocess
from pathlib import Path

MARK = "bauxite-mark"
FALLBACK = "Transient op started"  # what ngspice logs when it falls back to a transient operating point

# Lines after which a run's results are worthless.
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|Message: .*(failed to|cannot open|mismatched)|^Too (few|many) parameters for subcircuit|"
    r"Warning from checkvalid|no such vector|[Cc]an't find|not found", re.M)
_VALUE = re.compile(r"^\s*(\S+)\s+=\s+(\S+)\s*$")


class SimulationError(Exception):
    """A run that failed or printed an error."""


def environment():
    """The folder and deck inputs that the sign-off tool gives a command bench."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; the sign-off tool sets them for a command bench")
    folder, header, netlist = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise SimulationError(f"{path}: no such file")
    folder.mkdir(parents=True, exist_ok=True)
    return folder, header, netlist


def run(deck, log):
    """Run a deck in batch mode in its own folder. Returns what it printed; raises on any error.

    Standard output goes to log and standard error beside it (.err), since the two interleave
    at random when they share a file.
    """
    deck, log = Path(deck), Path(log)
    errors = log.with_suffix(".err")
    with open(log, "w") as out, open(errors, "w") as err:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=out, stderr=err)
    text = log.read_text(errors="replace")
    both = (text, errors.read_text(errors="replace"))
    if any(FALLBACK in part for part in both):
        raise SimulationError(f"ngspice on {deck.name}: an operating point converged only by ngspice's transient fallback, "
                              f"so a node may be unsettled; see {log}")
    bad = [line.strip() for part in both for line in part.split("\n") if _ERROR.search(line)]
    if done.returncode or bad:
        reason = bad[0][:200] if bad else f"exit status {done.returncode}"
        raise SimulationError(f"ngspice on {deck.name}: {reason}; see {log} and {errors.name}")
    return text


def mark(label):
    """A control line that stamps the log with a label and the current plot's name."""
    return f'echo "{MARK} {label} $curplot"'


def sections(text, labels):
    """{label: [lines]} of the log between marks. Every label must appear once, each on its own new plot."""
    found, current, plots = {}, None, []
    for line in text.split("\n"):
        if line.startswith(MARK + " "):
            words = line.split()
            if len(words) != 3:
                raise SimulationError(f"a garbled mark: {line}")
            label, plot = words[1], words[2]
            if label in found:
                raise SimulationError(f"the mark {label} appears twice")
            if plot in plots:
                raise SimulationError(f"{label} found no new plot ({plot}); its analysis failed")
            plots.append(plot)
            found[label], current = [], label
        elif current is not None:
            found[current].append(line)
    missing = [label for label in labels if label not in found]
    if missing:
        raise SimulationError(f"the log has no mark for {', '.join(missing[:3])}")
    return found


def values(lines):
    """{name in lower case: value} of the lines 'name = value'. A name twice or a value that is no finite number fails."""
    found = {}
    for line in lines:
        match = _VALUE.match(line)
        if not match:
            continue
        name, word = match[1].lower(), match[2]
        try:
            value = float(word)
        except ValueError:
            raise SimulationError(f"not a number: {line.strip()[:120]}") from None
        if not math.isfinite(value):
            raise SimulationError(f"not finite: {line.strip()[:120]}")
        if name in found:
            raise SimulationError(f"{name} printed twice")
        found[name] = value
    return found


def quoted(path):
    return '"' + str(Path(path).resolve()) + '"'
