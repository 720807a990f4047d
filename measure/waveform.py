# ------------------------------------------------------------------------------
# waveform.py
# ngspice wrdata reader and window averages
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import numpy as np

from . import MeasureError

# Digits, signs, points, exponents and blanks only, so nan, inf and 1_0 fail
FOREIGN = re.compile(r"[^0-9eE+\-. \t\r\n]")


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def column_key(name):
    """Name of a vector as it is looked up: v(x) is x, i(x) is x#branch."""
    key = name.strip().lower()
    if key.startswith("v(") and key.endswith(")"):
        return key[2:-1].strip()
    if key.startswith("i(") and key.endswith(")"):
        return key[2:-1].strip() + "#branch"
    return key


def read_wrdata(path, names=()):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by column_key."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    lines = text.rstrip().splitlines()
    if not lines or not lines[0].strip():
        raise MeasureError(f"{path}: empty file")

    # header
    header = lines[0].split()
    keys = [column_key(name) for name in header]
    if keys[0] != "time":
        raise MeasureError(f"{path}: first column is {header[0]!r}, not time")
    for key in keys:
        if keys.count(key) > 1:
            raise MeasureError(f"{path}: column {key!r} appears more than once")
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows of data")

    # rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        foreign = FOREIGN.search(line)
        if foreign:
            raise MeasureError(f"{path}:{number}: non-numeric field near {foreign.group()!r}")
        rows.append(fields)
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for number, fields in enumerate(rows, start=2):
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise MeasureError(f"{path}:{number}: non-numeric field {field!r}") from None
        raise MeasureError(f"{path}: unreadable numbers") from None
    bad = np.flatnonzero(~np.isfinite(table).all(axis=1))
    if len(bad):
        raise MeasureError(f"{path}:{bad[0] + 2}: value out of range")

    # time
    time = table[:, 0]
    backward = np.flatnonzero(np.diff(time) <= 0)
    if len(backward):
        row = backward[0] + 3
        raise MeasureError(f"{path}:{row}: time {time[backward[0] + 1]:.9e} does not increase")

    data = {key: table[:, index].copy() for index, key in enumerate(keys)}
    missing = [name for name in names if column_key(name) not in data]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} (has {' '.join(header)})")
    return data


# ------------------------------------------------------------------------------
# Averages
# ------------------------------------------------------------------------------

def average(time, values, start, stop):
    """Time average over [start, stop], trapezoid rule on uneven steps."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.ndim != 1 or len(time) < 2:
        raise MeasureError("time and values must be equal one-dimensional arrays")
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:.4e} to {stop:.4e} s lies outside the data "
                           f"({time[0]:.4e} to {time[-1]:.4e} s)")

    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside],
                        [np.interp(stop, time, values)]))
    area = np.sum((y[1:] + y[:-1]) * np.diff(t)) / 2
    return area / (stop - start)


def average_power(time, current, vdd, start, stop):
    """Mean power drawn from a supply source; ngspice's current is negative when it delivers."""
    if not vdd > 0:
        raise MeasureError(f"supply voltage {vdd} must be positive")
    return average(time, -vdd * np.asarray(current, dtype=float), start, stop)
