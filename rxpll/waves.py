import math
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

    # ngspice can print a point twice where its steps fall below the printed digits at a breakpoint; a row that
    # repeats the one before it in every column carries nothing and is dropped
    repeated = np.all(data[1:] == data[:-1], axis=1)
    data = data[np.concatenate(([True], ~repeated))]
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


def read_state(path, nodes):
    """Read the node voltages that an ngspice print of 'v(NODE)[k]' lines wrote at a run's last point.

    Returns a dict keyed by the requested node names; every node must be present exactly once.
    """
    if not os.path.isfile(path):
        raise ValueError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            if not line.strip():
                continue
            name, equals, value = line.partition("=")
            name = name.strip().lower()
            if not equals or not (name.startswith("v(") and name.endswith(")[k]")):
                raise ValueError(f"{path}:{number}: not a 'v(NODE)[k] = VALUE' line")
            node = name[2:-4]
            if node in values:
                raise ValueError(f"{path}:{number}: {node} given twice")
            try:
                values[node] = float(value)
            except ValueError:
                raise ValueError(f"{path}:{number}: non-numeric value") from None
            if not math.isfinite(values[node]):
                raise ValueError(f"{path}:{number}: non-finite value")
    missing = [node for node in nodes if node.lower() not in values]
    if missing:
        raise ValueError(f"{path}: no value for {missing[0]} and {len(missing) - 1} more")
    return {node: values[node.lower()] for node in nodes}


def join_segments(parts):
    """Join runs that each start where the last one ended: (start time, data) pairs in order.

    Each part's time is shifted by its start; the first point of every later part, which repeats the
    state at the join, is dropped. The joined time must increase.
    """
    if not parts:
        raise ValueError("no segments to join")
    names = set(parts[0][1])
    joined = {name: [] for name in names}
    for index, (start, data) in enumerate(parts):
        if set(data) != names:
            raise ValueError(f"segment {index} has other columns")
        skip = 1 if index else 0
        for name in names:
            values = data[name][skip:]
            joined[name].append(values + start if name == "time" else values)
    result = {name: np.concatenate(pieces) for name, pieces in joined.items()}
    if np.any(np.diff(result["time"]) <= 0):
        raise ValueError("joined time does not increase")
    return result


def write_wrdata(path, data, names):
    """Write time and the named columns in the form that read_wrdata reads."""
    columns = [data["time"]] + [data[name] for name in names]
    with open(path, "w") as handle:
        handle.write(" ".join(["time", *names]) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
