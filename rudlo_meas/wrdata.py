import os

import numpy as np


def _columns(header):
    # A complex vector fills two adjacent columns under the same name (real, imaginary).
    columns = {}
    index = 0
    while index < len(header):
        name = header[index]
        pair = index + 1 < len(header) and header[index + 1] == name
        width = 2 if pair else 1
        columns.setdefault(name, (index, width))
        index += width
    return columns


def _rows(path):
    with open(path) as handle:
        lines = [(number, line.split()) for number, line in enumerate(handle, 1)]
    return [(number, fields) for number, fields in lines if fields]


def read_wrdata(path, names):
    """Read vectors from an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested name to a numpy array, complex for a vector
    written as a real and imaginary column pair. Names match exactly, else ignoring case.
    """
    if isinstance(names, str):
        names = [names]
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    rows = _rows(path)
    if not rows:
        raise ValueError(f"{path}: empty file")

    _, header = rows[0]
    try:
        float(header[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no vector names in the first line (set wr_vecnames)")
    if len(rows) < 2:
        raise ValueError(f"{path}: no data rows")

    data = np.empty((len(rows) - 1, len(header)))
    for row, (number, fields) in enumerate(rows[1:]):
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            data[row] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None

    columns = _columns(header)
    folded = {name.lower(): place for name, place in reversed(list(columns.items()))}
    result = {}
    for name in names:
        place = columns.get(name) or folded.get(name.lower())
        if place is None:
            raise ValueError(f"{path}: no column {name!r} (found {', '.join(columns)})")
        index, width = place
        if width == 2:
            result[name] = data[:, index] + 1j * data[:, index + 1]
        else:
            result[name] = data[:, index].copy()
    return result
