"""The one reader of the tables that the benches write with ngspice's wrdata
(`set wr_singlescale` and `set wr_vecnames`): a header line of vector names,
the scale first, then one line of numbers a point.

A table that can't be read whole fails: a missing file, too few points, a
missing column, a line with the wrong number of fields, a field that is not a
number, a value that is not finite, or (where asked) a scale that does not
rise at every line. Each measurement module passes its own error class, so
its callers see its own kind of failure.
"""

import math
import sys
from pathlib import Path

import numpy as np


class TableError(Exception):
    """A wrdata table that can't be read whole."""


def read(path, columns, error=TableError, min_points=10, rising=False, scale=None, noun="table"):
    """{name: numpy array} for every column of the table at path, names in lower case.

    columns: the names that must be there. min_points: the fewest points.
    rising: the first column must rise at every line. scale: the first
    column's required name, if any. noun: what the caller calls the file.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no {noun} at {path}")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < min_points + 1:
        raise error(f"{path} holds fewer than {min_points} points")
    header = [name.lower() for name in lines[0]]
    if scale is not None and header[0] != scale:
        raise error(f"{path}: the first column is {header[0]!r}, not {scale}")
    missing = [name for name in columns if name not in header]
    if missing:
        raise error(f"{path} lacks the columns {' '.join(missing[:8])}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise error(f"{path} line {number}: {len(words)} fields, the header has {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise error(f"{path} line {number} is not numbers: {' '.join(words)[:80]}") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    data = np.array(rows)
    if rising and np.any(np.diff(data[:, 0]) <= 0):
        raise error(f"{path}: {header[0]} does not rise at every line")
    return {name: data[:, index] for index, name in enumerate(header)}


def print_figures(result, who, digits=2):
    """Print each figure as 'name = value' and return 0, or say which is not
    finite (on stderr) and return 1."""
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"{who}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.{digits}f}")
    return 0
