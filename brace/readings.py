"""Tables written by ngspice's wrdata with wr_vecnames and wr_singlescale."""

from pathlib import Path

import numpy as np


def read_wrdata(path, *names):
    """Columns of a wrdata table as float arrays, keyed by name.

    With no names every column is returned under its header name. Names are matched
    without regard to case, as ngspice treats node names, and come back as asked.
    """
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from None

    rows = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not rows:
        raise ValueError(f"{path}: empty")
    header = rows[0][1]
    if len(rows) < 2:
        raise ValueError(f"{path}: header and no data")

    values = np.empty((len(rows) - 1, len(header)))
    for row, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, the header has {len(header)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a row of numbers: {' '.join(fields)[:80]}") from None
    bad = np.argwhere(~np.isfinite(values))
    if bad.size:
        row, column = bad[0]
        raise ValueError(f"{path}:{rows[row + 1][0]}: {header[column]} is {values[row, column]}")

    if not names:
        if len({name.lower() for name in header}) != len(header):
            raise ValueError(f"{path}: repeated column names in {header}")
        return {name: values[:, index] for index, name in enumerate(header)}

    columns = {}
    lowered = [name.lower() for name in header]
    for name in names:
        matches = [index for index, label in enumerate(lowered) if label == name.lower()]
        if len(matches) != 1:
            found = "missing" if not matches else "repeated"
            raise ValueError(f"{path}: column {name} is {found}; the header has {' '.join(header)}")
        columns[name] = values[:, matches[0]]
    return columns
