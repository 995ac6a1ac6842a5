# ----------------------------------------------------------------------------
# wavefile.py : ngspice wrdata file reader
# ----------------------------------------------------------------------------

from pathlib import Path

import numpy as np


def read_wrdata(path, names, scale="time"):
    """Return the scale and each named vector of a wrdata file as numpy arrays.

    The deck must set wr_singlescale and wr_vecnames before wrdata. The scale
    is time for a transient, frequency for .ac and v-sweep for .dc, and must
    increase. A node voltage can be asked for as `out` or `v(out)`, whichever
    the deck wrote. The arrays are keyed by the names as given.
    """
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such wrdata file")
    lines = path.read_text(errors="replace").splitlines()

    # header
    if not lines or not lines[0].split():
        raise ValueError(f"{path}: empty file, no vector names")
    header = [name.lower() for name in lines[0].split()]
    if header[0] != scale:
        raise ValueError(f"{path}: first vector is {header[0]!r}, not {scale}")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated vector names {header} "
                         f"(written without wr_singlescale?)")
    columns = {name: _column(path, header, name) for name in names}

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(header):
            raise ValueError(f"{path}: line {number} holds {len(fields)} values, "
                             f"the header names {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}: line {number} holds a value that is not "
                             f"a number: {line.strip()!r}") from None
    if not rows:
        raise ValueError(f"{path}: no data rows")
    table = np.array(rows)

    # values
    bad = ~np.isfinite(table)
    if bad.any():
        row, column = np.argwhere(bad)[0]
        raise ValueError(f"{path}: line {row + 2} holds {table[row, column]} "
                         f"for {header[column]}")
    steps = np.diff(table[:, 0])
    if (steps <= 0).any():
        row = int(np.flatnonzero(steps <= 0)[0]) + 3
        raise ValueError(f"{path}: {scale} does not increase at line {row}")

    data = {scale: table[:, 0]}
    for name, column in columns.items():
        data[name] = table[:, column]
    return data


def _column(path, header, name):
    key = name.lower()
    if key.startswith("v(") and key.endswith(")"):
        candidates = [key, key[2:-1]]
    else:
        candidates = [key, f"v({key})"]
    for candidate in candidates:
        if candidate in header:
            return header.index(candidate)
    raise ValueError(f"{path}: no vector {name!r} (the file holds "
                     f"{', '.join(header)})")
