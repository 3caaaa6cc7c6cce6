"""band search and DVFS relock, as the logic runs them"""

from dataclasses import dataclass

import numpy as np

from model.dco import COARSE_CODES, FINE_CODES, Dco, ModelError
from model.loop import COUNT_MODULUS, F_REF, STEPS_PER_PERIOD, Loop, Trace

N_VALUES = range(8, 17)
SEARCH_FINE = 128
SEARCH_CYCLES = 4
SETTLE_CYCLES = 128
GUARD = 0.1


@dataclass(frozen=True)
class Calibration:
    n: int
    coarse: int
    fine: int
    cal_fail: bool
    tried: tuple


@dataclass(frozen=True)
class Relock:
    ns: float
    step_cycle: int
    trace: Trace


def count_over(dco, coarse, fine, cycles, f_ref=F_REF, phase0=0.0):
    """count increment over a number of reference cycles at a held code, from the direct floor"""
    start = int(np.floor(STEPS_PER_PERIOD * phase0))
    phase = phase0 + dco.frequency(coarse, fine) * cycles / f_ref
    return (int(np.floor(STEPS_PER_PERIOD * phase)) - start) % COUNT_MODULUS


def settle(dco, coarse, n, ki, f_ref=F_REF, phase0=0.0):
    """fine code that the loop reaches from the middle of a band, taken at lock"""
    loop = Loop(dco, coarse, SEARCH_FINE, n, ki, f_ref, phase0)
    for _ in range(SETTLE_CYCLES):
        loop.edge()
        if loop.locked:
            break
    return loop.fine


def guarded(fine):
    return min(fine, FINE_CODES - 1 - fine) < GUARD * FINE_CODES


def band_search(table, N, Ki, f_ref=F_REF, phase0=0.0):
    """coarse bits from the top at fine 128, then the fine code settled by the loop

    The four-cycle count is compared unsigned, because 24N reaches 384 at
    N = 16 and would wrap if read as a signed increment. A guarded code in a
    band with no neighbour on that side is kept unless it saturated.
    """
    dco = table if isinstance(table, Dco) else Dco(table)
    coarse = 0
    for bit in reversed(range(6)):
        trial = coarse | (1 << bit)
        if count_over(dco, trial, SEARCH_FINE, SEARCH_CYCLES, f_ref, phase0) > SEARCH_CYCLES * STEPS_PER_PERIOD * N:
            coarse = trial

    # a code near an end moves the band once toward the code's centre
    tried = [(coarse, settle(dco, coarse, N, Ki, f_ref, phase0))]
    fine = tried[0][1]
    if guarded(fine):
        neighbour = coarse + 1 if fine < FINE_CODES // 2 else coarse - 1
        if 0 <= neighbour < COARSE_CODES:
            tried.append((neighbour, settle(dco, neighbour, N, Ki, f_ref, phase0)))

    best = max(tried, key=lambda code: min(code[1], FINE_CODES - 1 - code[1]))
    failed = all(code[1] in (0, FINE_CODES - 1) for code in tried)
    return Calibration(N, best[0], best[1], failed, tuple(tried))


def calibrate(table, Ki, f_ref=F_REF, n_values=N_VALUES, phase0=0.0):
    """stored band and fine code of every operating point"""
    dco = table if isinstance(table, Dco) else Dco(table)
    return {n: band_search(dco, n, Ki, f_ref, phase0) for n in n_values}


def relock(table, Ki, codes=None, start_n=8, stop_n=16, code_error=0.0, tolerance=0.01,
           lock_cycles=64, after_cycles=64, f_ref=F_REF, phase0=0.0):
    """time in ns from a DVFS request until the frequency stays within tolerance of stop_n f_ref

    The loop first locks at start_n from its stored codes. The request is
    registered at the edge that follows, and the codes of stop_n, moved by
    code_error (a fraction of the target), load one edge later.
    """
    dco = table if isinstance(table, Dco) else Dco(table)
    if codes is None:
        codes = calibrate(dco, Ki, f_ref, (start_n, stop_n), phase0)
    for n in (start_n, stop_n):
        if n not in codes or codes[n].cal_fail:
            raise ModelError(f"no stored codes for N = {n}")

    start, stop = codes[start_n], codes[stop_n]
    loop = Loop(dco, start.coarse, start.fine, start_n, Ki, f_ref, phase0)
    for _ in range(lock_cycles):
        loop.edge()
    if not loop.locked:
        raise ModelError(f"not locked at N = {start_n} after {lock_cycles} cycles")

    step_cycle = lock_cycles
    loop.edge()
    target = stop_n * f_ref
    shift = int(round(code_error * target / dco.bands[stop.coarse].kfine))
    loop.load(stop_n, stop.coarse, min(FINE_CODES - 1, max(0, stop.fine + shift)))
    trace = loop.run(after_cycles)

    outside = np.nonzero(np.abs(trace.frequency / target - 1) > tolerance)[0]
    settled = outside[-1] + 1
    if settled > trace.frequency.size - 8:
        raise ModelError(f"not within {tolerance:.1%} of {target / 1e9:.2f} GHz "
                         f"for 8 cycles by the end of the run")
    return Relock(float((settled - step_cycle) / f_ref * 1e9), step_cycle, trace)
