#!/usr/bin/env python3
"""Write the extracted OTA with selft=0 on every npn13G2: selft.py EXTRACTED OUTPUT.

The extraction writes each npn13G2 from its geometry alone, so the kit's default selft=1 comes back
and the filter's 2,048 thermal nodes stall its operating point.
"""

import re
import sys
from pathlib import Path

EXPECTED = 512
SELFT = re.compile(r"^selft=", re.IGNORECASE)


class SelftError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_npn(words):
    models = [word for word in words[1:] if "=" not in word]
    return words[0][:1] in "xX" and bool(models) and models[-1].lower() == "npn13g2"


def add_selft(text, expected=EXPECTED):
    """The netlist with selft=0 on each npn13G2 instance; fails unless there are `expected` of them."""
    out, count = [], 0
    for line in logical_lines(text):
        words = line.split()
        if words and is_npn(words):
            count += 1
            words = [word for word in words if not SELFT.match(word)] + ["selft=0"]
            line = " ".join(words)
        out.append(line)
    if count != expected:
        raise SelftError(f"found {count} npn13G2 instances, expected {expected}")
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: selft.py EXTRACTED OUTPUT", file=sys.stderr)
        return 2
    try:
        text = add_selft(Path(argv[1]).read_text())
    except (OSError, SelftError) as error:
        print(f"selft: {argv[1]}: {error}", file=sys.stderr)
        return 1
    Path(argv[2]).write_text(text)
    print(f"selft: wrote {argv[2]} with selft=0 on {EXPECTED} npn13G2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
