"""Reading ngspice wrdata files and finding threshold crossings."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def read_wrdata(path):
    """Columns of a file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path}: fewer than two data rows")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise WaveError(f"{path}: repeated column name")
    try:
        data = np.array([[float(x) for x in row] for row in lines[1:]])
    except ValueError as error:
        raise WaveError(f"{path}: unparsed value ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise WaveError(f"{path}: rows do not match the {len(names)} column names")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: value that is not finite")
    columns = {name: data[:, i] for i, name in enumerate(names)}
    if np.any(np.diff(columns[names[0]]) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.size < 2:
        raise WaveError("time and value differ in length or hold under two points")
    if rising:
        index = np.nonzero((value[:-1] < 0) & (value[1:] >= 0))[0]
    else:
        index = np.nonzero((value[:-1] > 0) & (value[1:] <= 0))[0]
    span = value[index + 1] - value[index]
    return time[index] - value[index] * (time[index + 1] - time[index]) / span


def need(columns, *names):
    missing = [name for name in names if name not in columns]
    if missing:
        raise WaveError("missing column: " + ", ".join(missing))
    return [columns[name] for name in names]


def finite(value, name):
    if value is None or not math.isfinite(value):
        raise WaveError(f"{name} could not be measured")
    return value


def supply():
    """The corner's supply voltage, as signoff sets it in SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD", "").strip()
    try:
        vdd = float(text)
    except ValueError:
        raise WaveError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not (math.isfinite(vdd) and vdd > 0):
        raise WaveError(f"supply must be a positive voltage, not {vdd}")
    return vdd
