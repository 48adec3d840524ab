import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))


def write_wrdata(path, scale_name, scale, vectors):
    """A file as ngspice's wrdata writes it under wr_singlescale and wr_vecnames; a complex vector takes two columns."""
    header, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.broadcast_to(values, np.shape(scale))
        if np.iscomplexobj(values):
            header += [name, name]
            columns += [values.real, values.imag]
        else:
            header.append(name)
            columns.append(np.asarray(values, dtype=float))
    rows = np.stack(columns, axis=1)
    lines = [" " + " ".join(f"{name:<17s}" for name in header)]
    lines += [" " + " ".join(f"{value: .10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)
