"""Tables that ngspice writes with wrdata, under wr_singlescale and wr_vecnames."""

import math
from pathlib import Path

import numpy as np


class SpiceDataError(Exception):
    """A data file that is missing, incomplete or unreadable."""


class Table:
    """Columns of one wrdata file, by lower-case vector name.

    The first column is the scale. A complex vector takes two adjacent columns under the
    same name, real part first. A later copy of the scale column, as 'wrdata FILE all' writes,
    must equal it and is dropped.
    """

    def __init__(self, path, scale_name, columns, is_complex):
        self.path = Path(path)
        self.scale_name = scale_name
        self._columns = columns
        self._complex = is_complex

    @property
    def names(self):
        return list(self._columns)

    @property
    def rows(self):
        return len(self.scale)

    @property
    def scale(self):
        return self._columns[self.scale_name]

    def _column(self, name):
        key = name.lower()
        if key not in self._columns:
            raise SpiceDataError(f"{self.path}: no column {name} (has {', '.join(self._columns)})")
        return key

    def real(self, name):
        key = self._column(name)
        if self._complex[key]:
            raise SpiceDataError(f"{self.path}: {name} is complex where a real vector was expected")
        return self._columns[key]

    def complex(self, name):
        key = self._column(name)
        if not self._complex[key]:
            raise SpiceDataError(f"{self.path}: {name} is real where a complex vector was expected")
        return self._columns[key]


def read_table(path):
    """Read a wrdata file. Raises SpiceDataError on any defect."""
    path = Path(path)
    if not path.is_file():
        raise SpiceDataError(f"{path}: no such file")
    lines = path.read_text(errors="replace").split("\n")
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise SpiceDataError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if not header:
        raise SpiceDataError(f"{path}: no header")
    # Group the header into vectors; a name twice in a row is one complex vector.
    vectors, at, repeats = [], 1, []
    while at < len(header):
        name = header[at]
        width = 2 if at + 1 < len(header) and header[at + 1] == name else 1
        if name == header[0] and width == 1:
            repeats.append(at)  # 'wrdata FILE all' writes the scale again among the vectors
        else:
            vectors.append((name, at, width))
        at += width
    names = [header[0]] + [name for name, _, _ in vectors]
    if len(set(names)) != len(names):
        raise SpiceDataError(f"{path}: a column name repeats: {' '.join(header)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header):
            raise SpiceDataError(f"{path}:{number}: {len(words)} fields where the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise SpiceDataError(f"{path}:{number}: not a number: {line.strip()[:80]}") from None
        if not all(map(math.isfinite, values)):
            raise SpiceDataError(f"{path}:{number}: not finite: {line.strip()[:80]}")
        rows.append(values)
    if not rows:
        raise SpiceDataError(f"{path}: no data rows")
    data = np.array(rows)
    for at in repeats:
        if not np.array_equal(data[:, at], data[:, 0]):
            raise SpiceDataError(f"{path}: a second column {header[0]} differs from the scale")
    columns = {header[0]: data[:, 0]}
    is_complex = {header[0]: False}
    for name, at, width in vectors:
        columns[name] = data[:, at] + 1j * data[:, at + 1] if width == 2 else data[:, at]
        is_complex[name] = width == 2
    return Table(path, header[0], columns, is_complex)


def read_single(path, name):
    """The value of a real vector in a file of one row, as an operating point writes it."""
    table = read_table(path)
    if table.rows != 1:
        raise SpiceDataError(f"{path}: {table.rows} rows where one value was expected")
    return float(table.real(name)[0])


def read_constant(table, name, tolerance=1e-12):
    """A real column that holds the same value in every row, such as a scalar written beside a sweep."""
    column = table.real(name)
    if np.ptp(column) > tolerance * max(1.0, float(np.max(np.abs(column)))):
        raise SpiceDataError(f"{table.path}: {name} varies, where one value was expected")
    return float(column[0])
