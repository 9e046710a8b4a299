"""Waveforms that ngspice's wrdata writes, and the crossing times that the bench post scripts use."""

import math
import os
from pathlib import Path

import numpy as np


class WaveError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set; a post script runs in the bench's run folder")
    return Path(folder)


def number(text, what, line):
    """A finite number read from a line of a run's output; what names it in the error."""
    try:
        value = float(text)
    except ValueError:
        raise WaveError(f"{what} is not a number in {line.strip()!r}") from None
    if not math.isfinite(value):
        raise WaveError(f"{what} is {value} in {line.strip()!r}")
    return value


def corner_value(name):
    """A number that sign-off sets for a post script (SIGNOFF_VDD, SIGNOFF_TEMP)."""
    text = os.environ.get(name)
    if text is None:
        raise WaveError(f"{name} is not set; sign-off sets it for a post script")
    try:
        return float(text)
    except ValueError:
        raise WaveError(f"{name} is not a number: {text!r}") from None


def read_wrdata(path, columns):
    """Time and the named columns of a wrdata file, which repeats the time before every vector."""
    path = Path(path)
    if not path.is_file():
        raise WaveError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveError(f"{path} does not parse: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise WaveError(f"{path} holds {data.shape[1]} columns in {data.shape[0]} rows, "
                        f"not time and value for each of {', '.join(columns)}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path} holds a value that is not a number")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, values, level, edge="fall"):
    """Interpolated times where values cross level, falling or rising."""
    if edge not in ("fall", "rise"):
        raise WaveError(f"edge must be fall or rise, not {edge}")
    above = values > level
    if edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = values[index], values[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def last_period(edges, start, stop):
    """The last whole period between two edges that both lie in [start, stop)."""
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 2:
        raise WaveError(f"no whole period between {start * 1e6:.3f} and {stop * 1e6:.3f} us "
                        f"({len(inside)} edge{'s' if len(inside) != 1 else ''})")
    return inside[-1] - inside[-2]


def whole_periods(edges, start, stop):
    """Every whole period between edges in [start, stop)."""
    inside = edges[(edges >= start) & (edges < stop)]
    if len(inside) < 2:
        raise WaveError(f"no whole period between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return np.diff(inside)
