"""What the record generators in tools/ share: the tree a run read, RST list-tables, limits in words."""

import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def commit(ignore=()):
    """HEAD's short hash, with a word when tracked files other than those in ignore differ from it.

    A record tool ignores its own output, which no run reads.
    """
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    status = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                            text=True).stdout
    dirty = [line for line in status.split("\n") if line.strip() and line[3:].strip() not in ignore]
    return (head or "unknown") + (" with uncommitted changes" if dirty else "")


def list_table(title, header, rows):
    """Lines of an RST list-table with one header row."""
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        out += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return out + [""]


def limit_words(row):
    """A specification row's limits in words, such as 'at least 190, at most 210'."""
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words)
