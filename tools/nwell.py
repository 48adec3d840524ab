#!/usr/bin/env python3
"""Loop margin and corner tracking of the filter with the n-well capacitance of M1 and M2 added on S1 and S2."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from bauxite import configs  # noqa: E402

EXTRACTED = "build/extracted/ota_selft.spice"
OUT = ROOT / "build" / "nwell"
CORNERS = ("tt", "slow_cold", "fast_hot")
BENCHES = ("loop", "ac")

# Each source node carries the wells of two halves, 139 um2 and 49 um of edge each as drawn.
# Neither Magic's IHP rules nor PSP model that junction, so we add it as a plain capacitor to
# the substrate. The kit's well-to-substrate diode (ddnwpsub) gives 25 fF per half-well at
# 1.5 V reverse bias, below the lowest source voltage, and 38 fF at zero bias; --per-node-ff 80
# runs that zero-bias bound.
PER_NODE_FF = 50


def with_wells(text, farads):
    """The extracted OTA with a capacitor from each of s1 and s2 to VSS before its .ends."""
    lines = text.rstrip("\n").split("\n")
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(ends) != 1:
        raise SystemExit(f"nwell: {EXTRACTED} holds {len(ends)} .ends lines, not one")
    nets = {net.lower() for line in lines for net in line.split()[1:5]}
    for net in ("s1", "s2"):
        if net not in nets:
            raise SystemExit(f"nwell: {EXTRACTED} has no net {net}")
    added = [f"CNWELL_S1 s1 VSS {farads:g}", f"CNWELL_S2 s2 VSS {farads:g}"]
    return "\n".join(lines[:ends[0]] + added + lines[ends[0]:]) + "\n"


def config(text, netlist):
    """A configuration derived from signoff/biquad.toml with the OTA's extracted netlist replaced."""
    replaced, count = re.subn(r'^extracted\s*=\s*"' + re.escape(EXTRACTED) + '"', f'extracted = "{netlist}"', text, flags=re.M)
    if count != 1:
        raise SystemExit(f"nwell: signoff/biquad.toml names {EXTRACTED} {count} times, not once")
    return replaced


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--per-node-ff", type=float, default=PER_NODE_FF, help="well capacitance on each of S1 and S2")
    args = parser.parse_args()
    if not 0 < args.per_node_ff < 1000:
        raise SystemExit(f"nwell: --per-node-ff {args.per_node_ff} is outside 0 to 1000 fF")
    out = OUT / f"c{args.per_node_ff:g}f"
    source = ROOT / EXTRACTED
    if not source.is_file():
        raise SystemExit(f"nwell: no {EXTRACTED}; run make extract first")
    out.mkdir(parents=True, exist_ok=True)
    netlist = out / "ota_nwell.spice"
    netlist.write_text(with_wells(source.read_text(), args.per_node_ff * 1e-15))
    print(f"nwell: {args.per_node_ff:g} fF on each of s1 and s2")
    toml = out / "biquad_nwell.toml"
    toml.write_text(config(configs.derived(), netlist.relative_to(ROOT)))

    # one single-thread run per corner, side by side
    runs = []
    for corner in CORNERS:
        log = out / f"{corner}.log"
        command = ["signoff", "sim", str(toml.relative_to(ROOT)), *BENCHES, "--corner", corner,
                   "--out", str((out / corner).relative_to(ROOT)), "-j", "1"]
        runs.append((corner, log, subprocess.Popen(command, cwd=ROOT, stdout=open(log, "w"), stderr=subprocess.STDOUT)))
    corners_of = {row["name"]: row.get("corners") for row in configs.spec_rows()}
    failed = False
    for corner, log, process in runs:
        process.wait()
        print(f"== {corner} (exit {process.returncode})")
        text = log.read_text()
        for line in text.split("\n"):
            if re.match(r"^(loop|ac) |^row ", line):
                print(line)
        # signoff sim exits with 1 on a missed row, which judged_miss weighs, and with 2 on an error
        failed |= process.returncode not in (0, 1) or judged_miss(text, corner, corners_of)
    sys.exit(1 if failed else 0)


def judged_miss(text, corner, corners_of):
    """True unless both benches printed their figures and every row judged at this corner is met.

    signoff sim also prints rows that the specification judges at other corners only (fc_typical
    at tt), so its exit status alone would fail those corners. corners_of maps each row to its
    corners, None for every corner; a missed row that it does not name counts."""
    if not all(re.search(rf"^{bench} {corner}: ", text, re.M) for bench in BENCHES):
        return True
    missed = re.findall(r"^row (\S+), missed", text, re.M)
    return any(corners_of.get(row) is None or corner in corners_of[row] for row in missed)


if __name__ == "__main__":
    main()
