#!/usr/bin/env python3
"""The datasheet, doc/datasheet.md, and its plots in doc/datasheet/, from two whole sign-off runs and the records.

The extracted column and the plots come from `signoff run signoff/biquad.toml` (default folder
build/signoff/biquad), the schematic column from `make schematic-run` (default folder
build/signoff/biquad-schematic): the schematic OTA with its wire-load estimates. The records
are doc/thd.rst (make thd), doc/mismatch.rst (make mismatch), doc/crossings.rst and
doc/layout.rst. Nothing is simulated here.

A whole datasheet fails on any missing run, bench, corner, file or record. With --partial the
folders may be `signoff sim` runs of some benches and corners: what is missing is left out with
a warning and listed under the runs, and the document says that it is no datasheet of the
design. Such a copy is for development.
"""

import argparse
import csv
import dataclasses
import fnmatch
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))

from bauxite import configs, measure, netlist, ngspice, spicedata  # noqa: E402
import datasheet_plots as plots  # noqa: E402
from records import limit_words  # noqa: E402
import schematic_run  # noqa: E402

DOC = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "datasheet"
MAIN_RUN = ROOT / "build" / "signoff" / "biquad"
SCHEMATIC_RUN = ROOT / "build" / "signoff" / "biquad-schematic"
LIMITS = ROOT / "signoff" / "biquad.limits.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
REVIEW = ROOT / "doc" / "design_review.rst"
LAYOUT_PICTURE = ROOT / "doc" / "ota_layout.png"
MAIN_COMMAND = "signoff run signoff/biquad.toml"
# what a run reads besides the inputs that signoff records
RUN_SOURCES = ("benches", "bauxite", "model", "ip", "signoff", "layout", "tests/faults")
SCHEMATIC_COMMAND = "make schematic-run (signoff run build/schematic/biquad-schematic.toml)"

RATIOS = (0.1, 0.2, 0.5, 1.0)
LIN_RATIOS = (0.1, 1.0)
LIN_FULL_SCALE = 0.3  # V, as benches/lin_post.py
TYPICAL = "tt"
PSRR_HZ = 1e6  # where benches/psrr.sp prints psrr_db
PSRR_AGREE_DB = 0.05  # the sweep against the printed figure
GMTEMP_POINTS = {-40: "m40", 27: "27", 105: "105"}  # temperature in C: suffix of the gmtemp figures
# The model bench prints fc at IY/IX = 1 as fc_model_khz, and may print fc_model_r1_khz too.
MODEL_TOP_FC = "fc_model_khz"
MODEL_FC = {0.1: "fc_model_r0p1_khz", 0.2: "fc_model_r0p2_khz", 0.5: "fc_model_r0p5_khz", 1.0: "fc_model_r1_khz"}
MODEL_Q = {0.1: "q_model_r0p1", 0.2: "q_model_r0p2", 0.5: "q_model_r0p5", 1.0: "q_model"}
MODEL_AGREE = 1e-4  # relative, between fc_model_khz and fc_model_r1_khz as printed
# figure of the model bench, column heading; each must be printed at every corner
MODEL_TABLE = (
    ("fc_model_khz", "fc at IY/IX = 1, model (kHz)"),
    ("fc_model_err_pct", "fc, model against transistors (%)"),
    ("q_model", "Q at IY/IX = 1, model"),
    ("noise_uv_rms", "output noise, model (uV rms)"),
    ("thd_dbc", "THD, model (dBc)"),
)
MODEL_REQUIRED = tuple(name for name, _ in MODEL_TABLE) + tuple(name for ratio, name in MODEL_FC.items() if ratio != 1.0)
# the fitted OTA and capacitors, shown where the model bench prints them
MODEL_FIT_TABLE = (
    ("gm_model_us", "OTA Gm at IY/IX = 1 (uS)"),
    ("beta_n", "gain-cell beta"),
    ("beta_err_pct", "Gm error from finite beta (%)"),
    ("delay_ns", "OTA excess delay (ns)"),
    ("c1_model_pf", "C1 (pF)"),
    ("c2_model_pf", "C2 (pF)"),
)
MODEL_RESPONSE = "model_h.txt"  # |H(f)| of the model, where the model bench writes it
# the model bench's own notes on its noise and THD figures, as comment lines of its log
MODEL_NOTES = ("noise_uv_rms", "thd_dbc")
# record, what writes it, what it holds
THD_RECORD = ("doc/thd.rst", "make thd", "THD of the filter on transistors against the model")
MISMATCH_RECORD = ("doc/mismatch.rst", "make mismatch", "offset and filter spread over mismatch samples")
LINKS = (
    ("doc/crossings.rst", "make crossings", "the crossings of process, temperature, supply and passives"),
    ("doc/layout.rst", "make gds, make rules, make extract", "the drawn OTA, its wire capacitance and its rule figures"),
)


class DatasheetError(Exception):
    """A run, record or file that the datasheet can't be made from."""


def warn(message):
    print(f"datasheet: warning: {message}", file=sys.stderr)


def tag(ratio):
    return f"{ratio:g}".replace(".", "p")


def show(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_absolute() and path.is_relative_to(ROOT) else str(path)


def number(value):
    return f"{value:.5g}"


def cell(text):
    return str(text).replace("|", "\\|").replace("\n", " ")


def words_list(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def markdown_table(header, rows):
    lines = ["| " + " | ".join(cell(word) for word in header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(word) for word in row) + " |" for row in rows]
    return lines


# Specification

def corners():
    """The corners of the locked limits, in their order."""
    found = tomllib.loads(LIMITS.read_text()).get("corner", [])
    if not found:
        raise DatasheetError(f"{show(LIMITS)} has no [[corner]]")
    return found


def margin(row, value):
    """How far a value lies inside the row's limits; negative outside."""
    found = math.inf
    if "min" in row:
        found = min(found, value - row["min"])
    if "max" in row:
        found = min(found, row["max"] - value)
    return found


@dataclasses.dataclass
class Judged:
    value: float
    where: str
    met: bool


def judge(row, values):
    """The worst (value, where) of a row's values, and whether every one meets the row."""
    if not values:
        raise DatasheetError(f"row {row['name']}: no value to judge")
    if "min" not in row and "max" not in row:
        raise DatasheetError(f"row {row['name']}: no min or max")
    where, value = min(values, key=lambda pair: margin(row, pair[1]))
    return Judged(value, where, all(margin(row, value) >= 0 for _, value in values))


def read_values(path, rows):
    """{row name: [(where, value)]} from a run's spec/values.csv; a missing, empty or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)}: no such file; the datasheet needs the run's spec/values.csv")
    known = {row["name"]: row for row in rows}
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        need = ["row", "where", "value", "unit"]
        if header is None or [word.strip() for word in header[:4]] != need:
            raise DatasheetError(f"{show(path)}: the header is {header}, not {','.join(need)},...")
        found = {}
        for number_, words in enumerate(reader, start=2):
            if not words:
                continue
            if len(words) != len(header):
                raise DatasheetError(f"{show(path)}:{number_}: {len(words)} fields where the header has {len(header)}")
            name, where, value, unit = (word.strip() for word in words[:4])
            if name not in known:
                raise DatasheetError(f"{show(path)}:{number_}: no row {name!r} in the specification")
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{show(path)}:{number_}: not a number: {value!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{show(path)}:{number_}: not finite: {value!r}")
            if unit != known[name].get("unit", unit):
                raise DatasheetError(f"{show(path)}:{number_}: unit {unit!r} where row {name} has {known[name]['unit']!r}")
            found.setdefault(name, []).append((where, value))
    if not found:
        raise DatasheetError(f"{show(path)}: no values")
    return found


def pending_rows(path, name):
    """{row pattern: reason} of the pending list's NAME:spec:ROW lines whose NAME covers the run's name."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{show(path)}: no such file")
    found = {}
    for line in path.read_text().split("\n"):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) != 3 or parts[1] != "spec":
            continue
        if fnmatch.fnmatchcase(name, parts[0]) or name.startswith(parts[0] + "-"):
            found[parts[2].split("/")[0]] = reason.strip()
    return found


def pending_reason(pending, row):
    for pattern, reason in pending.items():
        if fnmatch.fnmatchcase(row, pattern):
            return reason
    return None


# Runs

@dataclasses.dataclass
class Run:
    column: str  # extracted or schematic
    folder: Path
    command: str
    commit: str
    verdict: str
    name: str
    whole: bool
    values: dict
    statuses: dict = dataclasses.field(default_factory=dict)  # row: signoff's pass or fail

    @property
    def label(self):
        return f"{self.command.split(' (')[0]}, commit {self.commit}"


def git(*args):
    done = subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)
    if done.returncode:
        raise DatasheetError(f"git {' '.join(args)}: {done.stderr.strip()[:200]}")
    return done.stdout


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def run_commit(folder, report):
    """The commit whose files the run read: HEAD, after checking the run against this tree.

    signoff records the digest of each deck and netlist that a run read, but not its post
    scripts, commands or configuration, so those must be committed and no newer than the run.
    """
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{show(folder)}/report.json: no inputs, so the run's commit can't be checked")
    tracked = set(git("ls-files", "-z").split("\0"))
    checked, differ = [], []
    for name, recorded in inputs.items():
        path = Path(name)
        path = path.relative_to(ROOT) if path.is_absolute() and path.is_relative_to(ROOT) else path
        if path.is_absolute() or not (ROOT / path).is_file():
            continue
        if str(path) in tracked:
            checked.append(str(path))
        if digest(ROOT / path) != recorded:
            differ.append(str(path))
    if differ:
        raise DatasheetError(f"{show(folder)}: the run read other versions of {', '.join(differ[:4])} than this tree holds; "
                             "make the datasheet on the run's own tree")
    if not checked:
        raise DatasheetError(f"{show(folder)}/report.json: no input of the run is a committed file")
    dirty = git("status", "--porcelain", "--untracked-files=no", "--", *checked, *RUN_SOURCES).strip()
    if dirty:
        raise DatasheetError(f"{show(folder)}: uncommitted changes in what the run reads: {dirty.split(chr(10))[0].strip()}")
    changed = int(git("log", "-1", "--format=%ct", "--", *RUN_SOURCES).strip() or 0)
    if (folder / "report.json").stat().st_mtime < changed:
        raise DatasheetError(f"{show(folder)}: a commit changed {', '.join(RUN_SOURCES)} after the run; run it again")
    return git("rev-parse", "--short", "HEAD").strip()


def tree_commit():
    head = git("rev-parse", "--short", "HEAD").strip()
    dirty = git("status", "--porcelain", "--untracked-files=no").strip()
    return head + (" with uncommitted changes" if dirty else "")


def schematic_netlist_current():
    """Fails unless build/schematic/ota.sp and ota_core.sp are what tools/schematic_run.py writes from this tree's ip/."""
    try:
        expected = schematic_run.schematic_ota()
    except schematic_run.SchematicRunError as error:
        raise DatasheetError(str(error)) from None
    for name, text in expected.items():
        path = schematic_run.FOLDER / name
        if not path.is_file():
            raise DatasheetError(f"{show(path)}: no such file; run make schematic-run")
        if path.read_text() != text:
            raise DatasheetError(f"{show(path)} is not ip/{name} of this tree with the wire-load estimates; run make schematic-run")


def open_run(folder, column, command, rows, partial):
    folder = Path(folder)
    if not folder.is_dir():
        raise DatasheetError(f"{show(folder)}: no such run folder")
    values = read_values(folder / "spec" / "values.csv", rows)
    report_path = folder / "report.json"
    if report_path.is_file():
        try:
            report = json.loads(report_path.read_text())
        except json.JSONDecodeError as error:
            raise DatasheetError(f"{show(report_path)}: {error}") from None
        if report.get("not_run"):
            raise DatasheetError(f"{show(folder)}: a partial run (not run: {', '.join(map(str, report['not_run']))[:200]})")
        commit, verdict, name, whole = run_commit(folder, report), str(report.get("verdict")), report.get("name"), True
        if not name:
            raise DatasheetError(f"{show(report_path)}: no name")
        statuses = spec_statuses(report, report_path)
    elif partial:
        commit, verdict, name, whole = f"{tree_commit()} (the tree when the datasheet was made)", "none", configs.MAIN.stem, False
        statuses = {}
        warn(f"{show(folder)} has no report.json, so it is no whole run")
    else:
        raise DatasheetError(f"{show(report_path)}: no such file, so {show(folder)} is no whole sign-off run")
    if column == "schematic" and whole:
        schematic_netlist_current()
    return Run(column, folder, command, commit, verdict, name, whole, values, statuses)


def spec_statuses(report, path):
    """{row: pass or fail} of the spec check in a run's report.json."""
    try:
        items = report["checks"]["spec"]["items"]
        found = {item["name"]: item["status"] for item in items}
    except (KeyError, TypeError):
        raise DatasheetError(f"{show(path)}: no items of the spec check") from None
    if not found or not set(found.values()) <= {"pass", "fail"}:
        raise DatasheetError(f"{show(path)}: spec items of status {sorted(set(found.values()))}")
    return found


class Reader:
    """Bench folders of one run; in a partial set a missing bench or corner is left out and listed."""

    def __init__(self, run, partial):
        self.run, self.partial, self.missing = run, partial, []

    def lack(self, what):
        """Under --partial, note what this copy leaves out; in a whole datasheet it fails."""
        if not self.partial:
            raise DatasheetError(what)
        warn(f"{what}; left out")
        if what not in self.missing:
            self.missing.append(what)

    def folder(self, bench, corner):
        path = self.run.folder / "spec" / bench / corner
        if path.is_dir():
            return path
        self.lack(f"the {bench} bench at {corner}: no run folder {show(path)} in the {self.run.column} run")
        return None

    def figures(self, bench, corner, names):
        """The named figures of one bench at one corner; one of them missing fails."""
        found = self.all_figures(bench, corner, names)
        return None if found is None else {name: found[name] for name in names}

    def all_figures(self, bench, corner, required):
        """Every figure that one bench printed at one corner; one of required missing fails."""
        folder = self.folder(bench, corner)
        if folder is None:
            return None
        try:
            found = configs.run_figures(folder)
        except (configs.ConfigError, ngspice.SimulationError) as error:
            raise DatasheetError(str(error)) from None
        missing = [name for name in required if name not in found]
        if missing:
            raise DatasheetError(f"{show(folder)}: the run printed no {', '.join(missing)}")
        return found


def table(path):
    try:
        return spicedata.read_table(path)
    except spicedata.SpiceDataError as error:
        raise DatasheetError(str(error)) from None


# Plot data

def response_data(folder):
    """{IY/IX: (f, |H|)} of the ac bench's files."""
    found = {}
    for ratio in RATIOS:
        data = table(folder / f"ac_r{ratio:g}.txt")
        vin = data.complex("v(vin)")
        if np.any(vin == 0):
            raise DatasheetError(f"{show(data.path)}: v(vin) is zero at some frequency")
        found[ratio] = (data.scale, np.abs(data.complex("v(vout)") / vin))
    return found


def model_response(folder):
    """{IY/IX: (f, |H|)} of the model bench's model_h.txt."""
    data = table(folder / "model_h.txt")
    if data.scale_name != "frequency":
        raise DatasheetError(f"{show(data.path)}: the scale is {data.scale_name}, not frequency")
    found = {}
    for ratio in RATIOS:
        try:
            h = data.real(f"h_r{tag(ratio)}")
        except spicedata.SpiceDataError as error:
            raise DatasheetError(str(error)) from None
        if np.any(h <= 0):
            raise DatasheetError(f"{show(data.path)}: h_r{tag(ratio)} is not a positive magnitude everywhere")
        found[ratio] = (data.scale, h)
    return found


def model_fc(figures, where):
    """{IY/IX: fc in kHz} of the model bench's figures; fc_model_r1_khz, where printed, must agree with fc_model_khz."""
    found = {ratio: figures[name] for ratio, name in MODEL_FC.items() if ratio != 1.0}
    top = figures[MODEL_TOP_FC]
    also = figures.get(MODEL_FC[1.0])
    if also is not None and abs(also - top) > MODEL_AGREE * abs(top):
        raise DatasheetError(f"the model bench at {where} printed {MODEL_TOP_FC} = {top:g} and {MODEL_FC[1.0]} = {also:g}")
    found[1.0] = top
    return found


def model_notes(folder):
    """{figure: words} of the model bench's comment lines '# FIGURE: words' for the figures of MODEL_NOTES."""
    found = {}
    for name in ("command.log", "run.log", "post.log"):
        path = Path(folder) / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").split("\n"):
            match = re.match(r"^#\s*(\w+):\s*(.+?)\s*$", line)
            if match and match[1] in MODEL_NOTES:
                found.setdefault(match[1], match[2])
    return found


def model_against_transistors(model, transistors):
    """Rows (corner, IY/IX, fc model, fc transistors, fc differs in %, Q model or None, Q transistors) at every corner of both.

    model: {corner: {figure: value}} of the model bench; transistors: {corner: {IY/IX: (fc kHz, Q)}} of the ac bench.
    Q of the model below IY/IX = 1 is None where the model bench does not print it.
    """
    rows = []
    for corner, figures in model.items():
        if corner not in transistors:
            raise DatasheetError(f"the model bench ran at {corner}, the ac bench did not")
        fc_model = model_fc(figures, corner)
        for ratio in RATIOS:
            fc, q = transistors[corner][ratio]
            if fc <= 0:
                raise DatasheetError(f"ac bench at {corner}: fc {fc:g} kHz at IY/IX = {ratio:g}")
            rows.append((corner, ratio, fc_model[ratio], fc, 100 * (fc_model[ratio] / fc - 1),
                         figures.get(MODEL_Q[ratio]), q))
    return rows


def lin_residual(path):
    """(vd, residual in percent of the line's output at full scale) of one lin file."""
    data = table(path)
    vd, current = data.scale, data.real("i(vout)")
    try:
        fit = measure.line_fit(vd, current, LIN_FULL_SCALE)
    except measure.MeasureError as error:
        raise DatasheetError(f"{show(path)}: {error}") from None
    return vd, 100 * (current - (fit.slope * vd + fit.intercept)) / (abs(fit.slope) * LIN_FULL_SCALE)


def psrr_curve(folder, printed):
    """(f, -20 log10 |vout/vdd|) of the psrr bench's sweep, checked against the figure it printed at PSRR_HZ."""
    data = table(folder / "psrr.txt")
    vdd = data.complex("v(vdd)")
    if np.any(vdd == 0):
        raise DatasheetError(f"{show(data.path)}: v(vdd) is zero at some frequency")
    ratio = np.abs(data.complex("v(vout)") / vdd)
    if np.any(ratio <= 0):
        raise DatasheetError(f"{show(data.path)}: vout is zero at some frequency")
    db = -20 * np.log10(ratio)
    f = data.scale
    if not f[0] <= PSRR_HZ <= f[-1]:
        raise DatasheetError(f"{show(data.path)}: the sweep does not reach {PSRR_HZ:g} Hz")
    at = float(np.interp(math.log10(PSRR_HZ), np.log10(f), db))
    if abs(at - printed) > PSRR_AGREE_DB:
        raise DatasheetError(f"{show(data.path)}: the sweep reads {at:.3f} dB at {PSRR_HZ:g} Hz where the bench printed {printed:.3f} dB")
    return f, db


def step_curve(folder):
    """(t after the step, VOUT change in mV) of the step bench's step.txt."""
    data = table(folder / "step.txt")
    try:
        t0 = spicedata.read_constant(data, "step_t0")
    except spicedata.SpiceDataError as error:
        raise DatasheetError(str(error)) from None
    t, v = data.scale, data.real("v(vout)")
    if not t[0] < t0 < t[-1]:
        raise DatasheetError(f"{show(data.path)}: the step at {t0:g} s lies outside the run")
    before = float(np.interp(t0, t, v))
    return t - t0, 1e3 * (v - before)


# HBT bias against the card

def card_vbe_range(deck):
    """(least, greatest) Vbe over which the kit's npn13G2 card is stated valid, from the card beside the HBT corner library that a deck or header names."""
    libraries = re.findall(r"^\.lib\s+(\S*cornerHBT\.lib)\s", Path(deck).read_text(), re.M | re.I)
    if not libraries:
        raise DatasheetError(f"{show(deck)}: no HBT corner library")
    card = Path(libraries[0]).parent / "sg13g2_hbt_mod.lib"
    if not card.is_file():
        raise DatasheetError(f"{card}: no such file")
    stated = None
    for line in card.read_text(errors="replace").split("\n"):
        match = re.search(r"vbe\s*:\s*\(\s*([\d.]+)\s*-\s*([\d.]+)\s*\)\s*V", line, re.I)
        if match:
            stated = (float(match[1]), float(match[2]))
        if re.match(r"\.subckt\s+npn13g2\s", line, re.I):
            if stated is None:
                raise DatasheetError(f"{card}: no stated Vbe range before npn13G2")
            return stated
    raise DatasheetError(f"{card}: no subcircuit npn13G2")


def op_vbe(folder):
    """(least, greatest) Vbe of every npn13G2 in the filter over the op bench's points, from its tables."""
    import op

    cells = folder / "cells.spice"
    if not cells.is_file():
        raise DatasheetError(f"{show(cells)}: no such file")
    try:
        circuit = netlist.read(cells, ROOT / "ip" / "biquad.sp")
        _, npn = netlist.mos_and_npn(circuit, op.bench_elements())
        found = op.by_point({vin: spicedata.read_table(folder / op.results_file(vin)) for vin in op.INPUTS})
    except (netlist.NetlistError, ngspice.SimulationError, spicedata.SpiceDataError) as error:
        raise DatasheetError(f"{show(folder)}: {error}") from None
    if not npn:
        raise DatasheetError(f"{show(folder)}: no npn13G2 in the filter")
    least, greatest = math.inf, -math.inf
    for point, values in found.items():
        def take(net):
            if net == "0":
                return 0.0
            for key in (net, f"v({net})"):
                if key in values:
                    return values[key]
            raise DatasheetError(f"{show(folder)}: at {point} the op bench saved no {net}")
        for one in npn:
            vbe = take(one.nets[1]) - take(one.nets[2])
            least, greatest = min(least, vbe), max(greatest, vbe)
    return least, greatest


def review_finding(name):
    """The failing case of one finding in the design review's table."""
    for _, header, rows in rst_tables(REVIEW.read_text()):
        for row in rows:
            if row and row[0] == name and len(row) > 1:
                return row[1]
    raise DatasheetError(f"{show(REVIEW)}: no finding {name}")


# Records

def rst_tables(text):
    """[(title, header, rows)] of every list-table with one header row in an RST text."""
    found, lines, at = [], text.split("\n"), 0
    while at < len(lines):
        match = re.match(r"^(\s*)\.\. list-table::\s*(.*)$", lines[at])
        if not match:
            at += 1
            continue
        indent, title, rows, header_rows = len(match[1]), match[2].strip(), [], 0
        at += 1
        while at < len(lines) and (not lines[at].strip() or len(lines[at]) - len(lines[at].lstrip()) > indent):
            line = lines[at]
            stripped = line.strip()
            option = re.match(r"^:header-rows:\s*(\d+)", stripped)
            if option:
                header_rows = int(option[1])
            elif stripped.startswith("* - ") or stripped == "* -":
                rows.append([stripped[3:].strip()])
            elif stripped.startswith("- ") or stripped == "-":
                if not rows:
                    raise DatasheetError(f"a list-table cell before its first row: {stripped[:60]}")
                rows[-1].append(stripped[1:].strip())
            elif stripped and not stripped.startswith(":") and rows:
                rows[-1][-1] = (rows[-1][-1] + " " + stripped).strip()
            at += 1
        if header_rows != 1 or len(rows) < 2:
            raise DatasheetError(f"list-table {title!r}: {header_rows} header rows and {len(rows)} rows")
        widths = {len(row) for row in rows}
        if len(widths) != 1:
            raise DatasheetError(f"list-table {title!r}: rows of {sorted(widths)} cells")
        found.append((title, rows[0], rows[1:]))
    return found


def record_section(path, made_by, about, reader, doc_path=DOC):
    """Lines about one record: its tables. A missing record fails, or under --partial is said to be missing."""
    full = ROOT / path
    if not full.is_file():
        reader.lack(f"the record of {about}: no {path} (`{made_by}`)")
        return [f"The record of {about} ({path}, from `{made_by}`) is not in this tree, so this copy gives no figure "
                "from it.", ""]
    text = full.read_text()
    if "generated" not in "\n".join(text.split("\n")[:8]).lower():
        raise DatasheetError(f"{path}: its first lines do not say that it is generated")
    tables = rst_tables(text)
    if not tables:
        raise DatasheetError(f"{path}: no list-table for the datasheet to read")
    commits = sorted(set(re.findall(r"on commit (\w+)", text)))
    where = f", on commit {', '.join(commits)}" if commits else ""
    out = [f"From the record of {about}, [{path}]({os.path.relpath(full, Path(doc_path).parent)}) (`{made_by}`{where}):", ""]
    for title, header, rows in tables:
        if title:
            out += [f"*{title}*", ""]
        out += markdown_table(header, rows) + [""]
    return out


THD_TABLE = "Transistors against the model at 10 kHz, IY/IX = 1, 0.2 V amplitude"
THD_SOURCES_TABLE = "THD by frequency, IY/IX = 1, 0.2 V amplitude"
THD_NOTE = "the design failure note on the model's THD against the transistors"
THD_AGREE_DB = 3.0  # the THD record's aim for the model against the transistors


def record_number(cell):
    """A figure of a record's table, or None where the record has none."""
    try:
        return float(cell)
    except ValueError:
        return None


def table_cell(tables, title, first, column):
    """The cell of a record table whose first cell is first (or whose first cells are the tuple first), under the
    header column; None if there is none."""
    first = (first,) if isinstance(first, str) else tuple(first)
    for name, header, rows in tables:
        if name == title and column in header:
            for row in rows:
                if tuple(row[:len(first)]) == first:
                    return row[header.index(column)]
    return None


def thd_caveat(reader, path=None):
    """The caveat on the thd row, which judges the model: the model's THD at tt against the transistors'."""
    path = path or ROOT / THD_RECORD[0]
    if not path.is_file():
        return None
    tables = rst_tables(path.read_text())
    ours = record_number(table_cell(tables, THD_TABLE, ("tt", "THD"), "Transistors (dBc)") or "")
    model = record_number(table_cell(tables, THD_TABLE, ("tt", "THD"), "Model (dBc)") or "")
    if ours is None or model is None:
        reader.lack(f"THD at tt on transistors and from the model, from the THD record's table {THD_TABLE!r}")
        return "- Row thd judges the model; the THD record gives no pair of figures at tt to read it against the transistors."
    side = "under" if model < ours else "over"
    words = (f"- Row thd judges the model. At tt the THD record reads {ours:.1f} dBc on transistors with four extracted "
             f"OTAs against the model's {model:.1f} dBc, so the model lies {abs(ours - model):.1f} dB {side} the "
             "filter.")
    static = record_number(table_cell(tables, THD_SOURCES_TABLE, ("tt", "DC"), "Transistors THD (dBc)") or "")
    slow = record_number(table_cell(tables, THD_SOURCES_TABLE, ("tt", "2.5 kHz"), "Transistors THD (dBc)") or "")
    if static is not None and slow is not None:
        words += f" The filter's DC transfer gives {static:.1f} dBc and the transient at 2.5 kHz {slow:.1f} dBc"
        if not static < slow < ours:
            words += "."
        elif model < ours - THD_AGREE_DB:
            words += f": the part that the model lacks grows with frequency; see {THD_NOTE}."
        else:
            words += (": the filter's THD grows with frequency, and the model follows it through each OTA's delay skew; "
                      f"see {THD_NOTE}.")
    return words


def readme_parts():
    """(first paragraph, block diagram, port table lines) of the README."""
    text = README.read_text()
    paragraphs = [part.strip() for part in re.split(r"\n\s*\n", text)]
    description = next((part for part in paragraphs if part and not part.startswith(("#", "`", "|"))), None)
    diagram = re.search(r"^```\n(.*?)\n```", text, re.M | re.S)
    ports = re.search(r"^\| Port \| Direction \| Range \|\n(?:\|.*\n?)+", text, re.M)
    if description is None or diagram is None or ports is None:
        raise DatasheetError(f"{show(README)}: no description, block diagram or port table (| Port | Direction | Range |)")
    return " ".join(description.split()), diagram[1], ports[0].rstrip("\n").split("\n")


# The document

@dataclasses.dataclass
class Figure:
    name: str
    caption: str

    def lines(self, doc, plots_folder):
        link = os.path.relpath(Path(plots_folder) / self.name, Path(doc).parent)
        return [f"![{self.caption}]({link})", "", f"*{self.caption}*", ""]


def results(rows, main, schematic, pending):
    """The results table's rows and the pending rows that it names."""
    out, named = [], []
    for row in rows:
        name = row["name"]
        reason = pending_reason(pending, name)
        cells = []
        judged = {}
        for run in (schematic, main):
            if name in run.values:
                judged[run.column] = judge(row, run.values[name])
                one = judged[run.column]
                if name in run.statuses and (run.statuses[name] == "pass") != one.met:
                    raise DatasheetError(f"row {name}: the {run.column} run's report reads {run.statuses[name]}, "
                                         f"its values.csv {'meets' if one.met else 'misses'} the row")
                cells.append(f"{number(one.value)} at {one.where}" + ("" if one.met else ", missed"))
            elif reason is not None or row.get("stretch") or not run.whole:
                cells.append("not measured")
            else:
                raise DatasheetError(f"the {run.column} run has no value of row {name}, which is neither pending nor a stretch row")
        extracted = judged.get("extracted")
        if extracted is None:
            status = "not measured"
        else:
            status = "met" if extracted.met else "missed"
        if row.get("stretch"):
            status += " (stretch, gates nothing)"
        if reason is not None:
            status += "; pending, see Caveats"
            named.append(name)
        elif extracted is not None and not extracted.met and not row.get("stretch"):
            status += "; not on the pending list"
        out.append([row.get("about", name), limit_words(row), row.get("unit", ""), *cells, status])
    return out, named


def schematic_misses(rows, main, schematic):
    """[(row, schematic's worst, extracted worst)] of the rows that miss on the schematic and meet extracted."""
    found = []
    for row in rows:
        if row["name"] in schematic.values and row["name"] in main.values and not row.get("stretch"):
            ours, theirs = judge(row, schematic.values[row["name"]]), judge(row, main.values[row["name"]])
            if not ours.met and theirs.met:
                found.append((row, ours, theirs))
    return found


def document(main, schematic, rows, data, plots_folder, doc_path):
    description, diagram, ports = readme_parts()
    missing = data["missing"]
    title = "bauxite-biquad datasheet" + (", development copy" if data["partial"] else "")
    out = [f"# {title}", "",
           f"<!-- Generated by tools/datasheet.py (make datasheet) from {show(main.folder)} and {show(schematic.folder)}; "
           "do not edit by hand. -->", "", description, "",
           "Every figure, table and plot below is read by tools/datasheet.py (`make datasheet`) from two sign-off runs "
           "and the project's records; none is typed by hand.", "",
           "| Column | Command | Folder | Commit | Verdict | OTA in the filter |", "|---|---|---|---|---|---|"]
    for run, ota in ((main, "four copies of the drawn OTA, extracted with selft=0 on each npn13G2 (make extract)"),
                     (schematic, "four copies of the schematic OTA with its wire-load estimates")):
        out.append(f"| {run.column} | `{run.command}` | {show(run.folder)} | {run.commit} | {run.verdict} | {ota} |")
    out += ["", "In both runs the bias block runs on its schematic with its wire-load estimates. The plots come "
            "from the extracted run and, where they say so, from the model bench of that run. The schematic run "
            "gates nothing; it gives the schematic column, and its verdict is not the design's.", ""]
    if data["partial"] or not (main.whole and schematic.whole) or missing:
        lacks = not (main.whole and schematic.whole) or missing
        out += ["**Development copy, made with --partial: it is no datasheet of the design.**"
                + (" It lacks:" if lacks else " Its runs and records were all there; `make datasheet` without "
                   "--partial makes the datasheet from them."), ""]
        if not main.whole:
            out.append(f"- a whole extracted run: {show(main.folder)} has no report.json")
        if not schematic.whole:
            out.append(f"- a whole schematic run: {show(schematic.folder)} has no report.json")
        out += [f"- {what}" for what in missing] + [""]

    out += ["## The filter and its pins", "", "```", diagram, "```", "", *ports, "",
            f"![The drawn OTA, from layout/ota.py (make gds)]({os.path.relpath(LAYOUT_PICTURE, Path(doc_path).parent)})", "",
            "*The drawn OTA, from layout/ota.py (`make gds`); the OTA layout record gives its size and rule figures.*", ""]

    out += ["## Operating conditions", "",
            "Every row holds at each of these corners unless it names fewer, with 1 pF on VOUT in every bench.", ""]
    conditions = []
    for corner in corners():
        conditions.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                           corner.get("res", "typical"), corner.get("cap", "typical"), corner.get("hbt", "typical")])
    out += markdown_table(["Corner", "MOS", "VDD (V)", "Temperature (C)", "rppd", "cap_cmim", "npn13G2"], conditions) + [""]
    fewer = [row for row in rows if row.get("corners")]
    if fewer:
        out += ["Rows judged at fewer corners:", ""]
        out += [f"- {row['name']} ({', '.join(row['corners'])}): {row.get('reason', 'no reason given')}." for row in fewer] + [""]

    pending = pending_rows(PENDING, main.name)
    table_rows, named = results(rows, main, schematic, pending)
    out += ["## Results", "",
            "Each cell gives the worst value over the row's corners and where it was found; a row with samples gives "
            "its statistic. Status judges the extracted run; a pending row stands in signoff/pending, and Caveats gives its "
            "reason.", ""]
    out += markdown_table(["Row", "Limit", "Unit", "Schematic", "Extracted", "Status"], table_rows) + [""]
    for figure in data["figures"]:
        out += figure.lines(doc_path, plots_folder)

    out += ["## Model against transistors", ""]
    if data["model"]:
        out += [f"From the model bench of the extracted run ({main.label}); the transistor corner is the one that "
                "bench measures on the filter.", ""]
        out += markdown_table(["Corner"] + [words for _, words in MODEL_TABLE],
                              [[corner] + [number(values[name]) for name, _ in MODEL_TABLE]
                               for corner, values in data["model"].items()]) + [""]
        notes = data["model_notes"]
        if notes:
            out += [f"The model bench at {TYPICAL} describes these figures as follows:", ""]
            out += [f"- {name}: {notes[name]}" for name in MODEL_NOTES if name in notes] + [""]
        fitted = [(name, words) for name, words in MODEL_FIT_TABLE
                  if any(name in values for values in data["model"].values())]
        if fitted:
            out += ["The fitted OTA and the filter's capacitors at each corner, as the model bench prints them:", ""]
            out += markdown_table(["Corner"] + [words for _, words in fitted],
                                  [[corner] + [number(values[name]) if name in values else "not printed"
                                               for name, _ in fitted]
                                   for corner, values in data["model"].items()]) + [""]
        out += ["The model over IY/IX against the ac bench of the same run:", ""]
        out += markdown_table(["Corner", "IY/IX", "fc, model (kHz)", "fc, transistors (kHz)", "fc, model against "
                               "transistors (%)", "Q, model", "Q, transistors"],
                              [[corner, f"{ratio:g}", number(fc_model), number(fc), f"{differs:+.2f}",
                                "not printed" if q_model is None else number(q_model), number(q)]
                               for corner, ratio, fc_model, fc, differs, q_model, q in data["model_rows"]]) + [""]
    else:
        out += ["This copy has no model bench run, so it gives no model figure; the plots below show the transistors "
                "alone.", ""]
    for figure in data["model_figures"]:
        out += figure.lines(doc_path, plots_folder)
    out += ["### THD on transistors", ""] + data["thd"]

    out += ["## Mismatch", ""]
    for figure in data["mismatch_figures"]:
        out += figure.lines(doc_path, plots_folder)
    out += data["mismatch"]

    out += ["## Other records", ""] + data["links"] + [""]

    out += ["## Caveats", ""]
    finding = review_finding("R9")
    words = (f"- The npn13G2 of the OTAs run below the Vbe range over which the kit's card is stated valid. "
             f"The design review found: \"{finding.rstrip('.')}\" (R9). ")
    if data["vbe"] is not None:
        ranges, (card_least, card_greatest) = data["vbe"]
        words += ("Over the op bench's points of the extracted run (VIN at VREF and VREF +- 0.3 V, IY/IX = 0.1 and 1), "
                  "Vbe lies from " + words_list([f"{least:.3f} to {greatest:.3f} V at {corner}"
                                                 for corner, (least, greatest) in ranges])
                  + f", against the card's {card_least:g} to {card_greatest:g} V. ")
    else:
        words += "This copy has no op bench run, so it gives no Vbe. "
    out.append(words + "The temperature row (gm_tempco) and the offset row rest on the card below that range; read "
               "them with this caveat.")
    top = rows_by_name(rows)["fc_typical"]
    words = (f"- The absolute corner follows the spread of rppd and cap_cmim, which are not trimmed, so row fc_typical "
             f"is judged at {', '.join(top.get('corners', ['every corner']))} only. IY/IX sets the corner relative "
             "to that spread.")
    if data["fc_top"]:
        words += (" At IY/IX = 1 the extracted run's ac bench reads "
                  + ", ".join(f"{fc:.1f} kHz at {corner}" for corner, fc in data["fc_top"].items()) + ".")
    out.append(words)
    for row, ours, theirs in schematic_misses(rows, main, schematic):
        out.append(f"- Row {row['name']} misses on the schematic OTA with its wire-load estimates ({number(ours.value)} "
                   f"{row.get('unit', '')} at {ours.where}) and meets on the extracted OTA ({number(theirs.value)} "
                   f"{row.get('unit', '')} at {theirs.where}), the view that the filter signs off on.")
    if data.get("thd_caveat"):
        out.append(data["thd_caveat"])
    for name in named:
        out.append(f"- Row {name} is pending: {pending_reason(pending, name)}.")
    return "\n".join(out).rstrip("\n") + "\n"


def rows_by_name(rows):
    found = {row["name"]: row for row in rows}
    for name in ("fc_typical", "psrr", "offset"):
        if name not in found:
            raise DatasheetError(f"the specification has no row {name}")
    return found


def gather(main, partial, plots_folder, doc_path=DOC):
    """Plots, model tables, records and the Vbe range, from the extracted run; data["missing"] lists what is left out."""
    reader = Reader(main, partial)
    names = [corner["name"] for corner in corners()]
    source = f"extracted OTA, {main.label}"
    folder = Path(plots_folder)
    made, model_figures, mismatch_figures = [], [], []

    # ac bench and model bench at every corner
    transistors, model = {}, {}
    for corner in names:
        wanted = [f"{kind}_r{tag(ratio)}{unit}" for ratio in RATIOS for kind, unit in (("fc", "_khz"), ("q", ""))]
        found = reader.figures("ac", corner, wanted)
        if found is not None:
            transistors[corner] = {ratio: (found[f"fc_r{tag(ratio)}_khz"], found[f"q_r{tag(ratio)}"]) for ratio in RATIOS}
        found = reader.all_figures("model", corner, MODEL_REQUIRED)
        if found is not None:
            model[corner] = found
    model_rows = model_against_transistors(model, transistors)
    model_folder = reader.run.folder / "spec" / "model" / TYPICAL if TYPICAL in model else None
    notes = model_notes(model_folder) if model_folder is not None else {}

    # |H(f)| at tt, transistors and model
    ac = reader.folder("ac", TYPICAL) if TYPICAL in transistors else None
    if ac is not None:
        curves = {}
        if model_folder is None:
            why = "; this copy has no model bench run"
        elif (model_folder / MODEL_RESPONSE).is_file():
            curves, why = model_response(model_folder), ""
        else:
            why = f"; the model bench wrote no {MODEL_RESPONSE}, so no model curve"
        plots.response(folder / "response.png", f"|H(f)| at {TYPICAL}, IY/IX = 0.1 to 1\ntransistors: {source}"
                       + ("\ndashed: the model (model bench of the same run)" if curves else ""), response_data(ac), curves)
        model_figures.append(Figure("response.png", f"|H(f)| at {TYPICAL} and IY/IX = 0.1, 0.2, 0.5 and 1: transistors "
                                    f"on the {source}" + (", dashed: the model from the model bench of the same run"
                                                          if curves else why)))

    # fc against IY/IX
    if transistors:
        fc = {corner: {ratio: pair[0] for ratio, pair in found.items()} for corner, found in transistors.items()}
        fc_model = {corner: model_fc(figures, corner) for corner, figures in model.items()}
        plots.corner_frequency(folder / "fc.png", f"fc against IY/IX\ntransistors: {source}"
                               + ("\ndashed: the model (model bench of the same run)" if fc_model else ""), fc, fc_model)
        model_figures.append(Figure("fc.png", f"Corner frequency against IY/IX at each corner: transistors on the {source}"
                                    + (", dashed: the model" if fc_model else "; no model in this copy")))

    # Gm linearity residual
    residuals = {}
    for corner in names:
        lin = reader.folder("lin", corner)
        if lin is not None:
            residuals[corner] = {ratio: lin_residual(lin / f"lin_r{ratio:g}.txt") for ratio in LIN_RATIOS}
    if residuals:
        plots.linearity(folder / "linearity.png", f"Gm linearity: residual of the best-fit line, one OTA\n({source})", residuals)
        made.append(Figure("linearity.png", f"OTA output current less its least-squares line over +-{LIN_FULL_SCALE:g} V, in "
                           f"percent of the line's output at {LIN_FULL_SCALE:g} V (lin bench, {source})"))

    # Gm Rs IX/IY against temperature
    temps = {}
    for corner in names:
        wanted = [f"gm_rs_r{tag(ratio)}_{suffix}" for ratio in LIN_RATIOS for suffix in GMTEMP_POINTS.values()]
        found = reader.figures("gmtemp", corner, wanted)
        if found is not None:
            temps[corner] = {ratio: {t: found[f"gm_rs_r{tag(ratio)}_{suffix}"] for t, suffix in GMTEMP_POINTS.items()}
                             for ratio in LIN_RATIOS}
    if temps:
        plots.temperature(folder / "gmtemp.png", f"Gm Rs IX/IY against temperature, one OTA\n({source})", temps)
        made.append(Figure("gmtemp.png", f"Gm Rs IX/IY of one OTA at -40, 27 and 105 C (gmtemp bench, {source})"))

    # supply rejection
    spec = rows_by_name(configs.spec_rows())
    curves = {}
    for corner in names:
        found = reader.figures("psrr", corner, ["psrr_db"])
        if found is not None:
            curves[corner] = psrr_curve(reader.folder("psrr", corner), found["psrr_db"])
    if curves:
        plots.supply_rejection(folder / "psrr.png", f"Supply rejection, IY/IX = 1\n({source})", curves,
                               limit=spec["psrr"].get("min"), at_hz=PSRR_HZ)
        made.append(Figure("psrr.png", f"Supply rejection -20 log10 |vout/vdd| against frequency (psrr bench, {source}); "
                           "the row judges it at the dashed line"))

    # step response
    steps = {}
    for corner in names:
        found = reader.folder("step", corner)
        if found is not None:
            steps[corner] = step_curve(found)
    if steps:
        plots.step(folder / "step.png", f"10 mV input step, IY/IX = 1\n({source})", steps)
        made.append(Figure("step.png", f"Output after a 10 mV input step at IY/IX = 1 (step bench, {source})"))

    # offset histogram
    count = spec["offset"]["samples"]
    first = main.folder / "spec" / "offset" / f"{TYPICAL}_sample_1"
    if first.is_dir() or not partial:
        try:
            values = configs.column(configs.sample_figures(main.folder, "offset", TYPICAL, count), "vos_mv")
        except configs.ConfigError as error:
            raise DatasheetError(str(error)) from None
        plots.offset(folder / "offset.png", f"OTA input offset at IY/IX = 0.1, {TYPICAL}, {count} samples\n({source})",
                     values, (spec["offset"].get("min"), spec["offset"].get("max")))
        mismatch_figures.append(Figure("offset.png", f"Input offset of one OTA over the {count} mismatch samples of the "
                                       f"offset row at {TYPICAL} (offset bench, {source}), with the mean and mean +- 3 sigma"))
    else:
        reader.lack(f"the offset samples at {TYPICAL}: no run folder {show(first)}")

    # Vbe of the HBTs
    vbe, ranges, card = None, [], None
    for corner in names:
        op_folder = reader.folder("op", corner)
        if op_folder is not None:
            ranges.append((corner, op_vbe(op_folder)))
            card = card_vbe_range(op_folder / "header.spice")
    if ranges:
        vbe = (ranges, card)

    # records
    thd = record_section(*THD_RECORD, reader, doc_path)
    thd_words = thd_caveat(reader)
    mismatch = record_section(*MISMATCH_RECORD, reader, doc_path)
    links = []
    for path, made_by, about in LINKS:
        if (ROOT / path).is_file():
            links.append(f"- [{path}]({os.path.relpath(ROOT / path, Path(doc_path).parent)}) (`{made_by}`): {about}.")
        else:
            reader.lack(f"the record of {about}: no {path} (`{made_by}`)")
            links.append(f"- {path} (`{made_by}`), {about}: not in this tree.")
    return {"figures": made, "model_figures": model_figures, "mismatch_figures": mismatch_figures, "model": model,
            "model_rows": model_rows, "model_notes": notes, "partial": partial,
            "fc_top": {corner: found[1.0][0] for corner, found in transistors.items()}, "vbe": vbe,
            "thd": thd, "thd_caveat": thd_words, "mismatch": mismatch, "links": links, "missing": reader.missing}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("extracted", nargs="?", default=str(MAIN_RUN), help="the whole run of signoff/biquad.toml")
    parser.add_argument("schematic", nargs="?", default=str(SCHEMATIC_RUN), help="the whole run of make schematic-run")
    parser.add_argument("--out", default=str(DOC), help="the datasheet")
    parser.add_argument("--plots", default=str(PLOTS), help="folder for the plots")
    parser.add_argument("--partial", action="store_true", help="accept runs of some benches and corners, for development")
    parser.add_argument("--extracted-command", default=MAIN_COMMAND)
    parser.add_argument("--schematic-command", default=SCHEMATIC_COMMAND)
    args = parser.parse_args(argv)
    try:
        rows = configs.spec_rows()
        main_run = open_run(args.extracted, "extracted", args.extracted_command, rows, args.partial)
        schematic = open_run(args.schematic, "schematic", args.schematic_command, rows, args.partial)
        out = Path(args.out)
        data = gather(main_run, args.partial, args.plots, out)
        text = document(main_run, schematic, rows, data, args.plots, out)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (DatasheetError, plots.PlotError, configs.ConfigError) as error:
        sys.exit(f"datasheet: {error}")
    for figure in data["figures"] + data["model_figures"] + data["mismatch_figures"]:
        path = Path(args.plots) / figure.name
        print(f"wrote {show(path)} ({path.stat().st_size // 1024} kB)")
    print(f"wrote {show(out)}: extracted run {show(main_run.folder)} ({main_run.commit}, {main_run.verdict}), "
          f"schematic run {show(schematic.folder)} ({schematic.commit}, {schematic.verdict})")
    for what in data["missing"]:
        print(f"missing from this copy: {what}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
