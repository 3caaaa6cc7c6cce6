"""edge times and frequencies from sampled waveforms"""

import numpy as np


class WaveformError(ValueError):
    """a waveform too short or too flat to measure"""


def crossings(time, value, level, edge="rise"):
    """times where value crosses level, linearly interpolated"""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise WaveformError("time and value must be equal vectors of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time) >= 0):
        raise WaveformError("waveform has gaps or time runs backwards")
    above = value >= level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"edge must be rise or fall, not {edge}")
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, start=None, stop=None):
    """mean frequency from rising edges lying in [start, stop]"""
    edges = np.asarray(edges, float)
    if start is not None:
        edges = edges[edges >= start]
    if stop is not None:
        edges = edges[edges <= stop]
    if edges.size < 3:
        raise WaveformError(f"{edges.size} edges in the window, need 3 or more")
    return (edges.size - 1) / (edges[-1] - edges[0])


def frequency_per_window(edges, bounds):
    """mean frequency in each window between successive bounds"""
    bounds = np.asarray(bounds, float)
    return np.array([frequency(edges, lo, hi) for lo, hi in zip(bounds[:-1], bounds[1:])])


def worst(values, target):
    """the value farthest from target, with its sign kept"""
    values = np.asarray(values, float)
    if values.size == 0:
        raise WaveformError("no values")
    deviation = values - target
    return values[np.argmax(np.abs(deviation))]
