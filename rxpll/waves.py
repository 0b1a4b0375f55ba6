import os

import numpy as np


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of numpy arrays keyed by the requested names and 'time'.
    Vector names are matched without regard to case, as ngspice lowers them.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    header = [name.lower() for name in lines[0]]
    if header[0] != "time":
        raise ValueError(f"{path}: first column is {lines[0][0]!r}, not time")
    if len(set(header)) != len(header):
        raise ValueError(f"{path}: repeated column names")
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two data lines")

    width = len(header)
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != width:
            raise ValueError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric field") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite value")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")

    result = {"time": time}
    for name in names:
        key = name.lower()
        if key not in header:
            raise ValueError(f"{path}: no column {name!r}")
        result[name] = data[:, header.index(key)]
    return result
