import math

import numpy as np
from scipy.optimize import brentq

from model.dco import ModelError
from model.loop import F_REF, STEPS_PER_PERIOD

N_VALUES = range(8, 17)
LATENCY = 3


def loop_gain(ki, kfine, f_ref=F_REF):
    """phase gain per reference cycle, g = Ki Kfine 6 / fref"""
    g = ki * kfine * STEPS_PER_PERIOD / f_ref
    if not (math.isfinite(g) and g > 0):
        raise ModelError(f"loop gain {g!r} from Ki {ki!r} and Kfine {kfine!r} is not positive")
    return g


def closed_loop_response(g, frequency, f_ref=F_REF):
    """|H| of x(m) = x(m-1) - g x(m-3), that is H(z) = g / (z^3 - z^2 + g)"""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / f_ref)
    return np.abs(g / (z ** LATENCY - z ** (LATENCY - 1) + g))


def closed_loop_bandwidth(g, f_ref=F_REF):
    """-3 dB frequency in Hz of the closed loop with its three-cycle latency"""
    if not (math.isfinite(g) and g > 0):
        raise ModelError(f"loop gain {g!r} is not positive")
    poles = np.roots([1, -1] + [0] * (LATENCY - 2) + [g])
    if np.max(np.abs(poles)) >= 1:
        raise ModelError(f"loop gain {g:.3g} is unstable with a latency of {LATENCY} cycles")

    # the first crossing from DC, since the response can peak above 1 first
    grid = np.linspace(0, f_ref / 2, 4097)
    below = np.nonzero(closed_loop_response(g, grid, f_ref) < 2 ** -0.5)[0]
    if below.size == 0:
        raise ModelError(f"loop gain {g:.3g} never falls 3 dB below Nyquist")
    index = below[0]
    return float(brentq(lambda f: closed_loop_response(g, f, f_ref) - 2 ** -0.5, grid[index - 1], grid[index]))


def supply_sensitivity(nominal_hz, raised_hz, rise):
    """frequency change in % for each % of supply"""
    if not (rise > 0 and nominal_hz > 0 and raised_hz > 0):
        raise ModelError(f"need positive frequencies and supply rise, got {nominal_hz!r}, {raised_hz!r}, {rise!r}")
    return (raised_hz / nominal_hz - 1) / rise


def supply_multiplier(sensitivity, change):
    """DCO frequency multiplier for a fractional supply change"""
    multiplier = 1 + sensitivity * change
    if not multiplier > 0:
        raise ModelError(f"a supply change of {change:+.1%} at {sensitivity:.2f} %/% stops the ring")
    return multiplier


def check_n(n):
    if n not in N_VALUES:
        raise ModelError(f"N = {n!r} is not an operating point (8 to 16)")
    return n


def check_trace(trace, after=0):
    frequency = np.asarray(getattr(trace, "frequency", ()), float)
    if frequency.ndim != 1 or frequency.size == 0:
        raise ModelError("empty trace")
    if not np.all(np.isfinite(frequency)):
        raise ModelError("trace holds a frequency that is not a number")
    if not 0 <= after < frequency.size:
        raise ModelError(f"cycle {after} is outside a trace of {frequency.size} cycles")
    return frequency


def deviation(trace):
    """frequency against the target of each cycle, as a fraction"""
    frequency = check_trace(trace)
    target = np.asarray(trace.n_target, float) * trace.f_ref
    if target.shape != frequency.shape or not np.all(target > 0):
        raise ModelError("trace has no target in some cycle")
    return frequency / target - 1


def settled_cycle(trace, start, n, tolerance=0.01, hold=32):
    """first cycle from start on after which every cycle stays within tolerance of n fref

    The run must end with at least hold cycles inside, so that a clock that
    is still moving at the end of the run never counts as relocked.
    """
    frequency = check_trace(trace, start)
    target = check_n(n) * trace.f_ref
    outside = np.nonzero(np.abs(frequency[start:] / target - 1) > tolerance)[0]
    settled = start + (outside[-1] + 1 if outside.size else 0)
    if frequency.size - settled < hold:
        raise ModelError(f"not within {tolerance:.1%} of {target / 1e9:.2f} GHz for {hold} cycles "
                         f"by the end of the run")
    return int(settled)


def relock_ns(trace, request, n, tolerance=0.01, hold=32):
    """time from a DVFS request at cycle request until the clock stays within tolerance of n fref"""
    check_trace(trace, request)
    taken = np.nonzero(np.asarray(trace.n_target)[request:] == check_n(n))[0]
    if taken.size == 0:
        raise ModelError(f"the step to N = {n} at cycle {request} was never taken")
    if np.any(np.asarray(trace.dvfs_refused)[request:]):
        raise ModelError(f"the step to N = {n} at cycle {request} was refused")
    settled = settled_cycle(trace, request, n, tolerance, hold)
    return (settled - request) / trace.f_ref * 1e9


def lock_cycle(trace, n=16, after=0):
    """first cycle from after on that is calibrated and locked at N = n"""
    check_trace(trace, after)
    check_n(n)
    if np.any(np.asarray(trace.cal_fail)[after:]):
        raise ModelError("calibration failed")
    ready = (np.asarray(trace.cal_done, bool) & np.asarray(trace.lock, bool)
             & (np.asarray(trace.n_target) == n))
    hits = np.nonzero(ready[after:])[0]
    if hits.size == 0:
        raise ModelError(f"never calibrated and locked at N = {n}")
    return int(after + hits[0])


def cal_ns(trace, n=16):
    """time from reset release to the first lock at N = n after calibration"""
    return lock_cycle(trace, n) / trace.f_ref * 1e9


def gated_ns(trace, start, stop=None):
    """time with the tile clock gated off (clk_en low) from start to stop"""
    check_trace(trace, start)
    enabled = np.asarray(trace.clk_en, bool)[start:stop]
    if enabled.size == 0:
        raise ModelError(f"no cycles from {start} to {stop}")
    return np.count_nonzero(~enabled) / trace.f_ref * 1e9


def deviation_window(trace, start, stop=None):
    """the deviation of cycles start to stop from their target"""
    error = deviation(trace)
    check_trace(trace, start)
    window = error[start:stop]
    if window.size == 0:
        raise ModelError(f"no cycles from {start} to {stop}")
    return window


def fast_pct(trace, start, stop=None):
    """the fastest cycle of start to stop against its target, in %"""
    return float(deviation_window(trace, start, stop).max() * 100)


def worst_pct(trace, start, stop=None):
    """the cycle of start to stop farthest from its target, in % with its sign"""
    window = deviation_window(trace, start, stop)
    return float(window[np.argmax(np.abs(window))] * 100)


def signed_worst(values):
    """the value of largest magnitude, with its sign"""
    values = list(values)
    if not values:
        raise ModelError("no values")
    return max(values, key=abs)


def overclock_pct(trace, windows):
    """the fastest cycle of the windows (start, stop) against its target, in %

    Every window must lie whole inside the trace, so that a run cut short is
    never judged on the cycles that it has.
    """
    windows = list(windows)
    if not windows:
        raise ModelError("no window to judge")
    size = check_trace(trace).size
    for start, stop in windows:
        if not (isinstance(start, (int, np.integer)) and isinstance(stop, (int, np.integer))
                and 0 <= start < stop):
            raise ModelError(f"window {start!r} to {stop!r} holds no cycle")
        if stop > size:
            raise ModelError(f"window {start} to {stop} runs past the end of a trace of {size} cycles")
    return max(fast_pct(trace, start, stop) for start, stop in windows)


def fastest_case(values):
    """the name and value of the largest value, the first of equal ones"""
    values = dict(values)
    if not values:
        raise ModelError("no cases")
    for name, value in values.items():
        if not (isinstance(value, (int, float, np.number)) and math.isfinite(value)):
            raise ModelError(f"case {name}: {value!r} is not a number")
    name = max(values, key=values.get)
    return name, float(values[name])
