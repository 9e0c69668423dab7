# ---------------------------------------------------------------------------
# waves.py  Reader and writer for ngspice wrdata tables
# ---------------------------------------------------------------------------
# The layout is what ngspice writes after `set wr_singlescale` and
# `set wr_vecnames`: one line of column names, scale first (v-sweep for a
# DC sweep, time for a transient), then one row of numbers per point.

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

NUMBER     = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
NON_FINITE = re.compile(r"[+-]?(nan|inf|infinity)", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Table
# ---------------------------------------------------------------------------

class Waves:
    """Named columns of one wrdata file."""

    def __init__(self, source, names, table):
        self.source = str(source)
        self.names  = list(names)
        self._table = table

    def __len__(self):
        return self._table.shape[0]

    def __contains__(self, name):
        return name in self.names

    def __getitem__(self, name):
        if name not in self.names:
            raise ValueError(f"{self.source}: no column named {name!r} "
                             f"(columns: {' '.join(self.names)})")
        return self._table[:, self.names.index(name)].copy()

    @property
    def scale(self):
        return self[self.names[0]]


# ---------------------------------------------------------------------------
# Reading
# ---------------------------------------------------------------------------

def _number(token, source, line_number):
    if NON_FINITE.fullmatch(token):
        raise ValueError(f"{source}: line {line_number} holds a non-finite "
                         f"value ({token})")
    if not NUMBER.fullmatch(token):
        raise ValueError(f"{source}: line {line_number} holds {token!r}, "
                         f"which is not a number")
    value = float(token)
    if not math.isfinite(value):
        raise ValueError(f"{source}: line {line_number} holds a non-finite "
                         f"value ({token})")
    return value


def read(path, columns=()):
    """Read a wrdata file, failing on anything that is not a whole table.

    columns names the columns that the caller needs, so that a missing one
    fails here with the file's name in the message.
    """
    path = Path(path)
    if not path.exists():
        raise ValueError(f"{path}: no such file")
    if not path.is_file():
        raise ValueError(f"{path}: not a file")

    raw = path.read_bytes()
    if not raw.strip():
        raise ValueError(f"{path}: file is empty")
    try:
        text = raw.decode("ascii")
    except UnicodeDecodeError:
        raise ValueError(f"{path}: not a text table") from None

    # ngspice ends every row with a line end, so a file without one lost
    # the end of its last row even where the fields still count right.
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut short (no line end)")
    lines = text[:-1].split("\n")

    # header
    names = lines[0].split()
    if not names:
        raise ValueError(f"{path}: first line is blank, no column names")
    if NUMBER.fullmatch(names[0]) or NON_FINITE.fullmatch(names[0]):
        raise ValueError(f"{path}: no header line (first line holds "
                         f"numbers, not column names)")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise ValueError(f"{path}: column names repeated: "
                         f"{' '.join(repeated)}")

    # rows
    rows = []
    for line_number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if not tokens:
            raise ValueError(f"{path}: line {line_number} is blank")
        if len(tokens) != len(names):
            raise ValueError(f"{path}: line {line_number} has {len(tokens)} "
                             f"fields, the header names {len(names)}")
        rows.append([_number(token, path, line_number) for token in tokens])
    if not rows:
        raise ValueError(f"{path}: header only, no data rows")

    missing = [name for name in columns if name not in names]
    if missing:
        raise ValueError(f"{path}: no column named {' or '.join(missing)} "
                         f"(columns: {' '.join(names)})")
    return Waves(path, names, np.array(rows, dtype=float))


# ---------------------------------------------------------------------------
# Writing
# ---------------------------------------------------------------------------

def write(path, columns):
    """Write columns (a dict, scale first) in the layout that ngspice uses."""
    names  = list(columns)
    arrays = [np.asarray(columns[name], dtype=float) for name in names]
    if len({len(array) for array in arrays}) != 1:
        raise ValueError("columns differ in length")
    with open(path, "w", encoding="ascii") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names) + "\n")
        for row in zip(*arrays):
            stream.write("".join(f"{value: .8e} " for value in row) + "\n")


# ---------------------------------------------------------------------------
# Level crossings
# ---------------------------------------------------------------------------

@dataclass(frozen=True)
class Crossing:
    position:  float
    direction: int


def crossings(x, y, level):
    """Every place where y passes level, found by linear interpolation.

    A point exactly at the level counts as below it, so a touch from below
    is no crossing and a touch from above is two.
    """
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    above = y > level
    found = []
    for i in np.flatnonzero(above[1:] != above[:-1]):
        x0, x1, y0, y1 = x[i], x[i + 1], y[i], y[i + 1]
        position = x0 + (level - y0) * (x1 - x0) / (y1 - y0)
        found.append(Crossing(float(position), 1 if above[i + 1] else -1))
    return found
