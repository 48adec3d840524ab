#!/usr/bin/env python3
"""The schematic run for the datasheet's schematic column: the filter on the schematic OTA with its wire-load estimates.

Writes build/schematic/ota.sp and ota_core.sp (ip/ota.sp and ip/ota_core.sp with the estimates
that ip/ota.sp carried before it was drawn, each on the subcircuit that holds its net), copies
ip/bias.sp beside them, derives build/schematic/biquad-schematic.toml from
signoff/biquad.toml without the OTA's layout block and the faults, and runs that configuration
whole with `signoff run`, which writes build/signoff/biquad-schematic/. The run gates nothing:
a FAIL verdict passes here when the run left its figures, and a run that errs fails.
"""

import argparse
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bauxite import configs  # noqa: E402

FOLDER = ROOT / "build" / "schematic"
CONFIG = FOLDER / "biquad-schematic.toml"
RUN = ROOT / "build" / "signoff" / "biquad-schematic"  # signoff's folder for a configuration of that name

# The title of the estimates in ip/ota.sp before the OTA was drawn; the commit that took them
# out is found by it.
ESTIMATES_TITLE = "* wire load estimates"
OTA_PATH = "ip/ota.sp"
CELLS = {"ota.sp": "ota", "ota_core.sp": "ota_core"}  # file in ip/: the subcircuit it holds


class SchematicRunError(Exception):
    """A netlist or configuration that the schematic run can't be made from."""


def nets(text, cell):
    """Upper-case net names of one subcircuit: its ports and every node of its instances and elements."""
    found, inside = set(), False
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            found.update(word.upper() for word in words[2:] if "=" not in word)
            inside = True
        elif head == ".ends":
            inside = False
        elif inside and head[0] in "xmq":
            found.update(word.upper() for word in [word for word in words[1:] if "=" not in word][:-1])
        elif inside and head[0] in "rcvil":
            found.update(word.upper() for word in words[1:3])
    return found


def estimates(text, cell="ota"):
    """The capacitor lines under the estimates' title in one subcircuit of a netlist, as text."""
    found, inside, taking = [], False, False
    for line in text.split("\n"):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell:
            inside = True
        elif head == ".ends":
            inside = taking = False
        elif inside and line.strip().lower() == ESTIMATES_TITLE:
            taking = True
        elif taking and head.startswith("c"):
            if len(words) != 4:
                raise SchematicRunError(f"not a two-node capacitor: {line.strip()}")
            found.append(" ".join(words))
        elif taking and words:
            taking = False
    if not found:
        raise SchematicRunError(f"no line under '{ESTIMATES_TITLE}' in subcircuit {cell}")
    return "\n".join(found) + "\n"


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise SchematicRunError(f"git {' '.join(args)}: {done.stderr.strip()[:200]}")
    return done.stdout


def holds_title(text):
    return any(line.strip().lower() == ESTIMATES_TITLE for line in text.split("\n"))


def drawn_commit():
    """The newest commit whose parent's ip/ota.sp holds the estimates' title and whose own does not."""
    for name in CELLS:
        if (ROOT / "ip" / name).is_file() and holds_title((ROOT / "ip" / name).read_text()):
            raise SchematicRunError(f"ip/{name} holds '{ESTIMATES_TITLE}' already")
    for commit in git("log", "--format=%h", "-S", ESTIMATES_TITLE, "--", OTA_PATH).split():
        if holds_title(git("show", f"{commit}^:{OTA_PATH}")) and not holds_title(git("show", f"{commit}:{OTA_PATH}")):
            return commit
    raise SchematicRunError(f"no commit in this clone's history took '{ESTIMATES_TITLE}' out of {OTA_PATH}")


def historic_estimates():
    """(commit, the OTA's wire-load estimates as ip/ota.sp held them in that commit's parent), from git."""
    commit = drawn_commit()
    return commit, estimates(git("show", f"{commit}^:{OTA_PATH}"))


def with_wire_loads(text, loads, commit, cell="ota"):
    """The netlist with the estimates added just before `.ends CELL`; a net the cell lacks fails."""
    present = nets(text, cell)
    if not present:
        raise SchematicRunError(f"no subcircuit {cell}")
    for line in loads.strip().split("\n"):
        name, *ends, _ = line.split()
        missing = [net for net in ends if net.upper() not in present]
        if missing:
            raise SchematicRunError(f"{name}: net {', '.join(missing)} is not in {cell}")
    end = re.compile(rf"^\.ends\s+{re.escape(cell)}\s*$", re.M | re.I)
    found = list(end.finditer(text))
    if len(found) != 1:
        raise SchematicRunError(f"{len(found)} lines '.ends {cell}' where one was expected")
    at = found[0].start()
    block = f"* wire-load estimates of the schematic OTA, from ip/ota.sp before commit {commit}\n" + loads
    return text[:at] + block + text[at:]


def split_loads(texts, loads):
    """{file: estimates} with each estimate on the first subcircuit of CELLS that has both its nets.

    The OTA's nets inside ota_core (D1, GV, C3 and the like) are nets of the core's one instance,
    so an estimate there loads the same node as it did in the OTA before the split.
    """
    present = {name: nets(texts[name], cell) for name, cell in CELLS.items()}
    found = {name: [] for name in CELLS}
    for line in loads.strip().split("\n"):
        name, *ends, _ = line.split()
        home = [file for file in CELLS if all(net.upper() in present[file] for net in ends)]
        if not home:
            raise SchematicRunError(f"{name}: net {' '.join(ends)} is in none of {', '.join(CELLS.values())}")
        found[home[0]].append(line)
    return {file: "\n".join(lines) + "\n" for file, lines in found.items() if lines}


def schematic_ota():
    """{file name: text} of build/schematic/: this tree's ip/ota.sp and ip/ota_core.sp with the historic estimates."""
    texts = {name: (ROOT / "ip" / name).read_text() for name in CELLS}
    commit, loads = historic_estimates()
    out = {}
    for name, text in texts.items():
        placed = split_loads(texts, loads).get(name)
        out[name] = (f"* Generated by tools/schematic_run.py (make schematic-run) from ip/{name}: the schematic OTA with the "
                     f"wire-load estimates\n* that ip/ota.sp held before commit {commit}. Do not edit by hand.\n"
                     + (with_wire_loads(text, placed, commit, CELLS[name]) if placed else text))
    return out


def write(folder=FOLDER):
    """The netlists and the configuration of the schematic run; returns the configuration's path."""
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in schematic_ota().items():
        (folder / name).write_text(text)
    shutil.copyfile(ROOT / "ip" / "bias.sp", folder / "bias.sp")
    schematic = str((folder / "{cell}.sp").relative_to(ROOT))
    config = folder / CONFIG.name
    config.write_text("# Generated by tools/schematic_run.py from signoff/biquad.toml: the schematic OTA with its wire-load "
                      "estimates,\n# for the datasheet's schematic column. Not a sign-off configuration of its own.\n"
                      + configs.derived(schematic=schematic, drop=("fault", "cell"), extra=configs.ota_cell(folder),
                                      at_rows=True))
    return config


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--write-only", action="store_true", help="write the netlists and the configuration, and run nothing")
    parser.add_argument("-j", dest="jobs", type=int, default=None, help="cores for signoff run")
    args = parser.parse_args(argv)
    try:
        config = write()
    except (SchematicRunError, configs.ConfigError, OSError) as error:
        sys.exit(f"schematic_run: {error}")
    print(f"wrote {config.relative_to(ROOT)} and {', '.join(str((FOLDER / name).relative_to(ROOT)) for name in (*CELLS, 'bias.sp'))}")
    if args.write_only:
        return 0
    line = ["signoff", "run", str(config.relative_to(ROOT))] + (["-j", str(args.jobs)] if args.jobs else [])
    print("$", " ".join(line), flush=True)
    status = subprocess.run(line, cwd=ROOT).returncode
    try:
        return outcome(status, RUN)
    except SchematicRunError as error:
        sys.exit(f"schematic_run: {error}")


def outcome(status, folder):
    """0 when the run left its figures, whatever its verdict; a run that errs or leaves no figures fails.

    The pending list names the rows of signoff/biquad.toml, and signoff applies them to that
    configuration alone, so a row pending there counts as failed here and the verdict may read
    FAIL. That verdict gates nothing; the datasheet prints it beside the run.
    """
    report = folder / "report.json"
    if status not in (0, 1) or not report.is_file():
        raise SchematicRunError(f"signoff run ended with status {status} and {'a' if report.is_file() else 'no'} report")
    data = json.loads(report.read_text())
    if not (folder / "spec" / "values.csv").is_file():
        raise SchematicRunError(f"{folder.relative_to(ROOT)}/spec/values.csv: no such file")
    if status == 1:
        failed = [name for name, result in data.get("checks", {}).items() if result.get("status") in ("fail", "error")]
        print(f"schematic_run: the run ended SIGNOFF {data.get('verdict')}, failing {', '.join(failed) or 'no named check'}; "
              "it gates nothing, and doc/datasheet.md prints its verdict")
    return 0


if __name__ == "__main__":
    sys.exit(main())
