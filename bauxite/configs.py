"""Sign-off configurations that the make targets derive from signoff/biquad.toml, and the figures of their runs."""

import math
import re
import tomllib
from pathlib import Path

from bauxite import ngspice

ROOT = Path(__file__).resolve().parent.parent
MAIN = ROOT / "signoff" / "biquad.toml"
_HEADER = re.compile(r"^\s*\[\[?([\w.]+)\]\]?\s*(#.*)?$")


class ConfigError(Exception):
    """A configuration that can't be derived, or a run whose figures can't be read."""


def spec_rows():
    """Every [[spec]] row: the locked limits', then the main configuration's own."""
    limits = tomllib.loads((ROOT / "signoff" / "biquad.limits.toml").read_text())
    own = tomllib.loads(MAIN.read_text())
    return limits.get("spec", []) + own.get("spec", [])


def blocks(text):
    """[(table name or '', lines)] of a TOML text, each table with the comment lines just above it."""
    found, current, pending = [], ("", []), []
    for line in text.split("\n"):
        match = _HEADER.match(line)
        if match:
            found.append(current)
            current = (match[1], pending + [line])
            pending = []
        elif line.startswith("#"):
            pending.append(line)
        else:
            current[1].extend(pending + [line])
            pending = []
    current[1].extend(pending)
    found.append(current)
    return found


_AT = re.compile(r"^\s*at\s*=")


def derived(text=None, schematic=None, extra="", drop=("fault",), at_rows=False):
    """The main configuration without its faults, with another schematic path, and with extra TOML added at its end.

    The include of the locked limits stays, so every row and corner of the main configuration
    holds in the derived one. Own rows with an `at` key run their bench at more points than the
    corners, so they are left out unless at_rows is set.
    """
    text = MAIN.read_text() if text is None else text
    out = []
    for name, lines in blocks(text):
        if name in drop or name == "spec" and not at_rows and any(_AT.match(line) for line in lines):
            continue
        if schematic is not None and name == "library":
            replaced = [re.sub(r'^schematic\s*=.*$', f'schematic = "{schematic}"', line) for line in lines]
            if replaced == lines:
                raise ConfigError("the main configuration's [library] has no schematic key")
            lines = replaced
        out += lines
    result = "\n".join(out).rstrip("\n") + "\n"
    if extra:
        result += "\n" + extra.strip("\n") + "\n"
    tomllib.loads(result)
    return result


# The cell ota and the files of its schematic, as signoff/biquad.toml lists them
OTA_FILES = ("ota.sp", "ota_core.sp")


def ota_cell(folder):
    """A [[cell]] table that gives the cell ota its schematic from copies of OTA_FILES in folder, relative to the root."""
    files = ", ".join(f'"{(Path(folder) / name).relative_to(ROOT)}"' for name in OTA_FILES)
    return f'[[cell]]\nname = "ota"\nschematic = [{files}]\n'


def run_figures(folder):
    """{figure: value} that one bench run printed, from its deck's, post's or command's log."""
    folder = Path(folder)
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise ConfigError(f"{folder}: no log of a run")
    found = {}
    for log in logs:
        for name, value in ngspice.values(log.read_text(errors="replace").split("\n")).items():
            if name in found:
                raise ConfigError(f"{folder}: {name} printed in two logs")
            found[name] = value
    return found


def sample_figures(out, bench, corner, count):
    """[{figure: value}] of samples 1 to count of one bench at one corner, from a signoff sim run in out."""
    runs = Path(out) / "spec" / bench
    extra = runs / f"{corner}_sample_{count + 1}"
    if extra.exists():
        raise ConfigError(f"{extra}: more samples than the {count} asked for")
    found = []
    for sample in range(1, count + 1):
        folder = runs / f"{corner}_sample_{sample}"
        if not folder.is_dir():
            raise ConfigError(f"{folder}: no such run, so sample {sample} of {count} is missing")
        found.append(run_figures(folder))
    return found


def column(samples, figure):
    """One figure from every sample; a sample without it fails."""
    values = []
    for number, figures in enumerate(samples, start=1):
        if figure not in figures:
            raise ConfigError(f"sample {number} printed no {figure}")
        values.append(figures[figure])
    return values


def statistics(values):
    """(mean, sigma) with the n - 1 sigma, of at least two finite values."""
    if len(values) < 2:
        raise ConfigError("a spread needs two values or more")
    if not all(map(math.isfinite, values)):
        raise ConfigError("a value is not finite")
    mean = sum(values) / len(values)
    return mean, math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
