#!/usr/bin/env python3
"""Share of each device group in the OTA offset: the offset bench with mismatch on one group alone.

Every kit device outside the group gets mm_ok=0, which holds it at its nominal values in the
kit's mismatch libraries. Each group runs in its own configuration under build/offset_groups.
"""

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bauxite import configs  # noqa: E402

OUT = ROOT / "build" / "offset_groups"
FILES = {"ota.sp": "ota", "ota_core.sp": "ota", "bias.sp": "bias"}  # file in ip/: the cell it belongs to

# group: (cell, instance names), the cell ota with its core
GROUPS = {
    "gain_cell": ("ota", r"XQ[1-4]_\d+"),
    "output_mirrors": ("ota", r"XM(P3|P3O|P3OC|P4|P4O|P4OC|N5|N6|N6C)"),
    "ib_pair": ("ota", r"X(MB|RB)[12][A-E]"),
    "mf_copies": ("ota", r"X(MF1|MF2|MC1|MC2|MF1C|MF2C|MC1C|MC2C|RF1|RF2|RC1|RC2)"),
    "input_pair": ("ota", r"X(M1|M2|RS|RCS1|RCS2)"),
    "i1_sinks": ("ota", r"X(MI1|MI2|RI1|RI2|MNI|RNI)"),
    "servo": ("ota", r"X(MSA|MSB|MSR|MNS|RNS|MPL1|MPL2|MPV|MNCN|RRT|RRB)"),
    "cascode_bias": ("ota", r"X(MPY|MPY2|MNY|MNT|MN3C|MN4C|MPR|MPCP|MNPY|MNR|MNC2|MPNY|MNCF|RCF|MU\d|RU\d|MPX\d|RPX\d)"),
    "bias_block": ("bias", r"X\w+"),
}
KIT_DEVICE = re.compile(r"^(X\w+)\s.*\b(sg13_hv_nmos|sg13_hv_pmos|npn13G2|rppd|cap_cmim)\b", re.I)


def frozen(text, pattern=None):
    """The netlist with mm_ok=0 on every kit device whose instance name does not match pattern.

    Returns the text and the number of devices left to vary.
    """
    group = re.compile(pattern + r"$", re.I) if pattern else None
    lines, varied = [], 0
    for line in text.split("\n"):
        match = KIT_DEVICE.match(line)
        if match and group and group.match(match[1]):
            varied += 1
        elif match:
            body, mark, comment = line.partition(" $ ")
            line = f"{body} mm_ok=0" + (f"{mark}{comment}" if mark else "")
        lines.append(line)
    return "\n".join(lines), varied


def write_group(name):
    """Cell copies and a configuration for one group; returns the configuration's path and the group's device count."""
    cell, pattern = GROUPS[name]
    folder = OUT / name
    folder.mkdir(parents=True, exist_ok=True)
    varied = 0
    for file, owner in FILES.items():
        text, count = frozen((ROOT / "ip" / file).read_text(), pattern if owner == cell else None)
        (folder / file).write_text(text)
        varied += count
    if not varied:
        raise SystemExit(f"group {name} matches no device of {cell}")
    config = folder / f"offset_{name}.toml"
    config.write_text(configs.derived(schematic=str((folder / "{cell}.sp").relative_to(ROOT)), drop=("fault", "cell"),
                                      extra=configs.ota_cell(folder)))
    return config, varied


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", type=int, default=100)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("groups", nargs="*", default=list(GROUPS))
    args = parser.parse_args(argv)
    rows = []
    for name in args.groups:
        config, varied = write_group(name)
        out = OUT / name / "run"
        command = ["signoff", "sim", str(config.relative_to(ROOT)), "offset", "--corner", "tt",
                   "--samples", str(args.samples), "-j", str(args.jobs), "--out", str(out.relative_to(ROOT))]
        print("$", " ".join(command), flush=True)
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        print(done.stdout[-2000:], done.stderr[-2000:], flush=True)
        values = configs.column(configs.sample_figures(out, "offset", "tt", args.samples), "vos_mv")
        mean, spread = configs.statistics(values)
        count = len(values)
        rows.append((name, varied, count, mean, spread))
        print(f"{name}: {varied} devices, {count} samples, mean {mean:.3f} mV, sigma {spread:.3f} mV", flush=True)
    total = math.sqrt(sum(row[4] ** 2 for row in rows))
    print()
    print(f"{'group':16s} {'devices':>8s} {'samples':>8s} {'mean mV':>8s} {'sigma mV':>9s}")
    for name, varied, count, mean, spread in rows:
        print(f"{name:16s} {varied:8d} {count:8d} {mean:8.3f} {spread:9.3f}")
    print(f"{'root sum square':16s} {'':8s} {'':8s} {'':8s} {total:9.3f}")


if __name__ == "__main__":
    main()
