"""Waveforms written by ngspice's wrdata, and edge and level look-ups on them."""

import numpy as np


class WaveformError(ValueError):
    pass


def load_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}") from error

    if len(header) < 2 or not rows:
        raise WaveformError(f"{path}: no header or no data")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise WaveformError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise WaveformError(f"{path}: {len(header)} names but rows of another width")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: values that are not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise WaveformError(f"{path}: time runs backwards")

    return {name.lower(): data[:, column] for column, name in enumerate(header)}


def trace(waves, name):
    try:
        return waves[name.lower()]
    except KeyError:
        raise WaveformError(f"no vector {name} in the waveform file") from None


def crossings(time, value, level, rising=True):
    """Times at which value crosses level, linearly interpolated."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def at(time, value, when):
    if np.any(np.asarray(when) < time[0]) or np.any(np.asarray(when) > time[-1]):
        raise WaveformError(f"time {when} outside the simulated span")
    return np.interp(when, time, value)


def last_before(times, when):
    earlier = times[times < when]
    if earlier.size == 0:
        raise WaveformError(f"no edge before {when}")
    return earlier[-1]


def charge(time, current, start, stop):
    """Charge into the source's positive terminal between start and stop."""
    if not start < stop:
        raise ValueError(f"window {start} to {stop} is empty or reversed")
    if start < time[0] or stop > time[-1]:
        raise WaveformError("window outside the simulated span")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(points)))
