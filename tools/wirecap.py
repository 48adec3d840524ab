#!/usr/bin/env python3
"""Wire capacitance of the gain-cell nets in an extracted OTA netlist, against their budgets."""

import re
import sys
from pathlib import Path

BUDGET_FF = {"A": 300.0, "B": 300.0, "T": 300.0, "VB": 500.0}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?f?$", re.IGNORECASE)


class WirecapError(Exception):
    pass


def value(text):
    """A SPICE number in farads: 1.2e-14, 12f, 0.012p."""
    match = NUMBER.match(text)
    if not match:
        raise WirecapError(f"not a capacitance: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def totals(text):
    """Total capacitance on each net, coupling included, from the netlist's C lines."""
    found = {}
    lines = text.replace("\n+", " ").splitlines()
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        if len(words) < 4:
            raise WirecapError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        farads = value(words[3])
        for node in words[1:3]:
            found[node.upper()] = found.get(node.upper(), 0.0) + farads
    return found


def report(path, budget=BUDGET_FF):
    found = totals(Path(path).read_text())
    missing = [net for net in budget if net not in found]
    if missing:
        raise WirecapError(f"{path}: no capacitance on {', '.join(missing)}")
    rows = [(net, found[net] * 1e15, limit) for net, limit in budget.items()]
    return rows


def main(argv):
    path = argv[1] if len(argv) > 1 else "build/extracted/ota.spice"
    try:
        rows = report(path)
    except (OSError, WirecapError) as error:
        print(f"wirecap: {error}", file=sys.stderr)
        return 1
    print(f"{'net':4s} {'wire fF':>8s} {'budget fF':>9s}")
    for net, femtofarads, limit in rows:
        print(f"{net:4s} {femtofarads:8.1f} {limit:9.0f}  {'within' if femtofarads <= limit else 'OVER'}")
    return 0 if all(f <= limit for _, f, limit in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
