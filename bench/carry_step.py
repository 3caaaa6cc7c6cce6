"""phase that the ring gains or loses when the fine code crosses its major carry"""

from pathlib import Path

import numpy as np

from bench import carry

PAIR = (127, 128)


def line_through(edges, start, stop):
    """least-squares edge time t = intercept + k period over the edges in [start, stop]"""
    edges = np.asarray(edges, float)
    inside = np.nonzero((edges >= start) & (edges <= stop))[0]
    if inside.size < carry.LEAST_STATIC_PERIODS + 1:
        raise carry.CarryError(f"{inside.size} edges in {start:.3e} to {stop:.3e} s")
    period, intercept = np.polyfit(inside.astype(float), edges[inside], 1)
    if not period > 0:
        raise carry.CarryError("edges do not rise")
    return period, intercept


def phase_step(edges, at, before=carry.STATIC, judged=carry.JUDGED, after=carry.STATIC):
    """excess time in s that a change at `at` leaves in the edges, later edges positive

    The edges before the change and those after it has settled each lie on a
    line, and the step is the distance between the two lines at `at`, taken
    in periods of the new code.
    """
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise carry.CarryError("edges must be two or more increasing times")
    if edges[-1] < at + judged + after:
        raise carry.CarryError(f"the record ends before {at + judged + after:.3e} s")
    old_period, old_intercept = line_through(edges, at - before, at)
    new_period, new_intercept = line_through(edges, at + judged, at + judged + after)
    gained = (at - new_intercept) / new_period - (at - old_intercept) / old_period
    return float(-gained * new_period)


def measure(corner, coarse, folder):
    """excess time of a change up and of a change down across 127/128 in one band"""
    edges, _, _ = carry.run_pair(corner, coarse, PAIR, Path(folder))
    up, down = carry.changes(*PAIR)
    return phase_step(edges, up.time), phase_step(edges, down.time)
