"""Reading ngspice output"""

import math
import os
from pathlib import Path

import numpy as np


class OutputError(Exception):
    """A simulator output file is missing, empty or garbled."""


class Table(dict):
    """Columns of one output file. A missing column is an output error."""

    def __init__(self, path):
        super().__init__()
        self.path = path

    def __missing__(self, name):
        raise OutputError(f"{self.path}: no column {name}")


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_wrdata(path, complex_values=False):
    """Return the columns of a wrdata file, written with wr_singlescale and
    wr_vecnames, as a Table of arrays keyed by vector name. The scale comes
    first. With complex_values, every vector after the scale is a pair of
    real and imaginary columns under the same name."""
    path = Path(path)
    if not path.is_file():
        raise OutputError(f"{path}: missing")

    # split into header and numbered rows
    numbered = [(number, line.split())
                for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1)]
    numbered = [(number, fields) for number, fields in numbered if fields]
    if not numbered:
        raise OutputError(f"{path}: empty")
    header = numbered[0][1]
    rows = numbered[1:]
    if any(_is_number(name) for name in header):
        raise OutputError(f"{path}: first line is not a header of vector names")
    if not rows:
        raise OutputError(f"{path}: header but no data")

    # parse every row strictly
    width = len(header)
    table = np.empty((len(rows), width))
    for index, (number, fields) in enumerate(rows):
        if len(fields) != width:
            raise OutputError(f"{path}, line {number}: {len(fields)} fields, header has {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise OutputError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise OutputError(f"{path}, line {number}: value is not finite")
        table[index] = values

    # name the columns
    columns = Table(path)
    columns[header[0]] = table[:, 0]
    if complex_values:
        if width < 3 or (width - 1) % 2:
            raise OutputError(f"{path}: {width - 1} columns cannot be real and imaginary pairs")
        for index in range(1, width, 2):
            name = header[index]
            if header[index + 1] != name:
                raise OutputError(f"{path}: columns {name} and {header[index + 1]} do not pair")
            columns[name] = table[:, index] + 1j * table[:, index + 1]
    else:
        for index in range(1, width):
            columns.setdefault(header[index], table[:, index])
    return columns


def setting(name, default):
    """A bench parameter as the sign-off run set it (SIGNOFF_NAME), or the bench's default."""
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable, str(default))
    try:
        return float(text)
    except ValueError:
        raise OutputError(f"{variable} is {text!r}, not a number") from None
