"""Post of a deck with no file to read: fails the run when its log shows a bad operating point.

It prints no figure. The deck's own printed figures stand; this only voids a run whose
operating point came from ngspice's transient fallback or failed.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from bauxite import post  # noqa: E402

if __name__ == "__main__":
    if sys.argv[1:]:
        sys.exit(f"log_post: unknown arguments {' '.join(sys.argv[1:])}")
    post.run("log_post", lambda folder: [], log="run.log")
