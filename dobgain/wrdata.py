"""ngspice wrdata reader"""

from pathlib import Path

import numpy as np


class WrdataError(ValueError):
    """A wrdata file that is missing, garbled or of the wrong kind."""


def read_table(path):
    """Return the header names and the rows of a wrdata file as a float array.

    The file must be written with wr_singlescale and wr_vecnames set: one header
    line (scale name, then vector names, a complex vector's name twice) and one
    row per point, with a strictly increasing scale.
    """
    path = Path(path)
    if not path.is_file():
        raise WrdataError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise WrdataError(f"{path}: empty file")

    # check the header line
    header = lines[0].split()
    if not header:
        raise WrdataError(f"{path}:1: blank header line")
    if _is_number(header[0]):
        raise WrdataError(f"{path}:1: no header line (write it with set wr_vecnames)")

    # parse the rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        tokens = line.split()
        if len(tokens) != len(header):
            raise WrdataError(
                f"{path}:{number}: {len(tokens)} columns, the header has {len(header)}")
        values = []
        for token in tokens:
            try:
                values.append(float(token))
            except ValueError:
                raise WrdataError(f"{path}:{number}: non-numeric value {token!r}") from None
        rows.append(values)
    if not rows:
        raise WrdataError(f"{path}: header only, no data")
    data = np.array(rows)

    # reject NaN and a falling scale
    bad = np.argwhere(~np.isfinite(data))
    if len(bad):
        row, column = bad[0]
        raise WrdataError(
            f"{path}:{row + 2}: {header[column]} is {float(data[row, column])}")
    back = np.flatnonzero(np.diff(data[:, 0]) <= 0)
    if len(back):
        row = back[0] + 1
        raise WrdataError(
            f"{path}:{row + 2}: {header[0]} {float(data[row, 0])!r} does not increase on "
            f"{float(data[row - 1, 0])!r} (write with set numdgt=12)")
    return header, data


def read_transient(path):
    """Return time and values of the single real vector of a transient file."""
    header, data = read_table(path)
    if header[0] != "time":
        raise WrdataError(f"{path}: scale is {header[0]}, a transient needs time")
    if len(header) != 2:
        raise WrdataError(f"{path}: {len(header) - 1} columns of data, expected one vector")
    return data[:, 0], data[:, 1]


def read_ac(path):
    """Return frequency and complex values of the single vector of an AC file."""
    header, data = read_table(path)
    if header[0] != "frequency":
        raise WrdataError(f"{path}: scale is {header[0]}, an AC file needs frequency")
    if len(header) != 3 or header[1] != header[2]:
        raise WrdataError(
            f"{path}: columns {' '.join(header[1:])}, expected one complex vector "
            "(its name twice, real and imaginary)")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True
