"""Values that ngspice wrote with `print ... > file` and with `wrdata`."""

import re
from pathlib import Path

import numpy as np

from lna.errors import MeasurementError


def read_table(path):
    """Every value of a file of `name = value` lines, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise MeasurementError(f"{path}:{number}: not a 'name = value' line: {line!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: {match[2]!r} is not a number") from None
    return values


def read_values(path, names):
    """Return the named values of a file of `name = value` lines, in the order asked."""
    values = read_table(path)
    try:
        return tuple(values[name] for name in names)
    except KeyError as error:
        raise MeasurementError(f"{path}: no {error.args[0]} line") from None


def read_wrdata(path):
    """Vectors of a file written by wrdata with wr_singlescale and wr_vecnames: the scale and each vector by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasurementError(f"{path}: no data lines")
    header, rows = lines[0], lines[1:]
    try:
        table = np.array([[float(field) for field in row] for row in rows if len(row) == len(header)])
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if len(table) != len(rows):
        short = next(number for number, row in enumerate(rows, start=2) if len(row) != len(header))
        raise MeasurementError(f"{path}:{short}: {len(rows[short - 2])} fields, the header names {len(header)}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: NaN or infinite value")

    vectors = {"scale": table[:, 0]}
    column = 1
    while column < len(header):
        name = header[column].lower()
        if column + 1 < len(header) and header[column + 1].lower() == name:
            vectors[name] = table[:, column] + 1j * table[:, column + 1]
            column += 2
        else:
            vectors[name] = table[:, column]
            column += 1
    return vectors
