"""cycle model of the frequency-locked loop, one step a reference cycle"""

import math
from collections import deque
from dataclasses import dataclass

import numpy as np
from scipy.optimize import curve_fit

from model.dco import FINE_CODES, Dco, ModelError
from model.decode import decode, frequency_error
from model.sampling import Timing, sample_bits

F_REF = 250e6
STEPS_PER_PERIOD = 6
COUNT_MODULUS = 768
WRAP_PERIODS = COUNT_MODULUS // STEPS_PER_PERIOD

FRACTION_BITS = 6
ACCUMULATOR_MAX = (1 << 14) - 1
KI_FRACTION_BITS = 4
FINE_BITS = 8
KI_MAX = 255

LOCK_WINDOW = 16
LOCK_LIMIT = 2
LOSS_WINDOW = 4
LOSS_LIMIT = 8
HOLD_LIMIT = -3
HOLD_CYCLES = 64


def check_line_delays(delays, f_ref=F_REF):
    """delays of the eight fine lines after a reference edge in s, bit 0 first, as one value a
    bit or a (rising, falling) pair a bit; None for none"""
    if delays is None:
        return None
    try:
        pairs = np.broadcast_to(np.asarray(delays, float).reshape(len(delays), -1), (len(delays), 2))
    except (TypeError, ValueError):
        raise ModelError(f"line delays {delays!r} are not numbers") from None
    if pairs.shape != (FINE_BITS, 2) or not np.all(np.isfinite(pairs) & (pairs >= 0) & (pairs < 1 / f_ref)):
        raise ModelError(f"line delays need {FINE_BITS} values or pairs within a reference cycle, got {delays!r}")
    return tuple((float(rising), float(falling)) for rising, falling in pairs)


def ki_register(ki):
    """the 4.4 register value of a gain in fine codes per sixth; it must be exact"""
    raw = ki * (1 << KI_FRACTION_BITS)
    if not (math.isfinite(raw) and abs(raw - round(raw)) < 1e-9 and 0 <= round(raw) <= KI_MAX):
        raise ModelError(f"Ki {ki!r} is not an unsigned 4.4 value")
    return int(round(raw))


def ki_for_gain(kfine, g=0.126, f_ref=F_REF):
    """nearest 4.4 gain to a loop gain g per cycle, in fine codes per sixth"""
    raw = min(KI_MAX, max(0, round(g * f_ref / (kfine * STEPS_PER_PERIOD) * 16)))
    return raw / (1 << KI_FRACTION_BITS)


def loop_gain(kfine, ki, f_ref=F_REF):
    """gain per reference cycle g and the approximate bandwidth g f_ref / 2 pi in Hz"""
    g = ki * kfine * STEPS_PER_PERIOD / f_ref
    return g, g * f_ref / (2 * math.pi)


@dataclass
class Trace:
    """one entry a reference cycle; error[m] is e used at edge m (nan when none or blanked)"""
    f_ref: float
    target_n: np.ndarray
    frequency: np.ndarray
    coarse: np.ndarray
    fine: np.ndarray
    count: np.ndarray
    error: np.ndarray
    lock: np.ndarray
    lol: np.ndarray

    @property
    def target(self):
        return self.target_n * self.f_ref

    @property
    def times(self):
        """start of every cycle in s"""
        return np.arange(self.frequency.size) / self.f_ref


class Loop:
    """DCO phase, count samplers and the control logic, advanced one reference edge at a time

    With count="decode" the sampled bits go through the count decode, and with
    count="floor" the count is six times the DCO phase, rounded down, modulo
    768, which is what a correct decode gives. With line_delays each fine bit
    takes its new value that long after the edge, so a code change across a
    carry passes through the codes in between for part of the cycle.
    """

    def __init__(self, table, coarse, fine, n, ki, f_ref=F_REF, phase0=0.0, count="decode",
                 timing=Timing(), line_delays=None):
        if count not in ("decode", "floor"):
            raise ModelError(f"count must be decode or floor, not {count!r}")
        self.line_delays = check_line_delays(line_delays, f_ref)
        self.dco = table if isinstance(table, Dco) else Dco(table)
        if not 0 <= fine < FINE_CODES:
            raise ModelError(f"fine code {fine} out of range")
        self.f_ref = f_ref
        self.ki = ki_register(ki)
        self.n = n
        self.coarse = coarse
        self.accumulator = fine << FRACTION_BITS
        self.phase = phase0 % WRAP_PERIODS
        self.count = count
        self.timing = timing
        self.rho = 0
        self.bits = []
        self.last_frequency = self.dco.frequency(coarse, fine)
        self.sampled = None
        self.current = None
        self.previous = None
        self.blank = 0
        self.lost = False
        self.release()
        self.clear()
        self.request = None
        self.records = []
        self.applied = (coarse, fine)

    @property
    def fine(self):
        return self.accumulator >> FRACTION_BITS

    def load(self, n, coarse, fine):
        """a DVFS step: the codes of n load at the next edge"""
        self.request = (n, coarse, fine)

    def edge(self, disturbance=0.0):
        """one reference edge and the cycle after it; disturbance scales the DCO frequency"""
        if self.count == "decode":
            bits = sample_bits(self.phase, self.last_frequency, self.timing)
            self.bits.append(bits)
            sample, self.rho = decode(*bits, self.rho)
        else:
            sample = math.floor(STEPS_PER_PERIOD * self.phase) % COUNT_MODULUS
        error = None

        # filter, from the registers captured at the last edge
        if self.current is not None and self.previous is not None and self.request is None:
            if self.blank:
                self.blank -= 1
                self.release()
            else:
                error = int(frequency_error(self.current, self.previous, self.n))
                held = self.hold(error)
                if not held:
                    self.accumulator -= self.ki * error * (1 << (FRACTION_BITS - KI_FRACTION_BITS))
                    self.accumulator = min(ACCUMULATOR_MAX, max(0, self.accumulator))
                self.detect(error, held)
        else:
            self.release()

        # input registers
        self.previous, self.current, self.sampled = self.current, self.sampled, sample

        # dvfs step: every count taken at the old code is dropped, then one more is blanked
        if self.request is not None:
            self.n, self.coarse, fine = self.request
            self.accumulator = fine << FRACTION_BITS
            self.previous = self.current = None
            self.blank = 1
            self.clear()
            self.request = None

        frequency = self.dco.frequency(self.coarse, self.fine) * (1 + disturbance)
        advance = frequency / self.f_ref
        if self.line_delays is not None and self.coarse == self.applied[0] and self.fine != self.applied[1]:
            advance += self.switching(self.applied[1], self.fine) * (1 + disturbance)
        self.applied = (self.coarse, self.fine)
        self.records.append((self.n, advance * self.f_ref, self.coarse, self.fine, sample,
                             np.nan if error is None else error, self.locked, self.lost))
        self.phase = (self.phase + advance) % WRAP_PERIODS
        self.last_frequency = frequency
        return advance * self.f_ref

    def switching(self, old, new):
        """DCO periods gained while the fine lines move from old to new, each at its own delay
        after the edge, against a ring at the new code from the edge on"""
        code, since, gained = old, 0.0, 0.0
        target = self.dco.frequency(self.coarse, new)
        moves = [(self.line_delays[bit][0 if new >> bit & 1 else 1], bit)
                 for bit in range(FINE_BITS) if (old ^ new) >> bit & 1]
        for delay, bit in sorted(moves):
            gained += (self.dco.frequency(self.coarse, code) - target) * (delay - since)
            code = code & ~(1 << bit) | new & (1 << bit)
            since = delay
        return gained

    def hold(self, error):
        """droop hold as the logic runs it; True when this update is withheld

        Locked or not, a two-cycle sum of e below -3 and more than 3 below twice
        its running mean withholds updates for up to 64 edges, until the sum is
        back at -3 or above or within 3 of the mean. The mean, kept in quarters
        with a weight of 1/4, starts from the first e and skips held edges. A
        hold that ran out allows no other until the sum has recovered.
        """
        pair = error + self.error_previous
        slow = self.known and 2 * pair - self.mean < 2 * HOLD_LIMIT and pair < HOLD_LIMIT
        if self.holding:
            freeze = slow and self.held < HOLD_CYCLES
        else:
            freeze = slow and not self.spent
        self.spent = slow and (self.spent or (self.holding and not freeze))
        self.holding = freeze
        self.held = self.held + 1 if freeze else 0
        self.error_previous = error
        if not self.known:
            self.mean = 4 * error
        elif not freeze:
            self.mean += error - (self.mean >> 2)
        self.known = True
        return freeze

    def release(self):
        self.error_previous = 0
        self.mean = 0
        self.known = False
        self.holding = False
        self.held = 0
        self.spent = False

    def detect(self, error, held=False):
        self.errors.appendleft(error)
        self.filled = min(LOCK_WINDOW, self.filled + 1)
        lock_met = self.filled >= LOCK_WINDOW and abs(sum(self.errors)) <= LOCK_LIMIT
        recent = sum(list(self.errors)[:LOSS_WINDOW])
        loss_met = self.filled >= LOSS_WINDOW and abs(recent) > LOSS_LIMIT

        # a loss restarts the lock window but keeps the history in the sums
        if self.locked and loss_met:
            self.locked, self.lost = False, True
            self.filled = 0
        elif not self.locked and lock_met and not held:
            self.locked, self.lost = True, False

    def clear(self):
        self.errors = deque([0] * LOCK_WINDOW, maxlen=LOCK_WINDOW)
        self.filled = 0
        self.locked = False

    def run(self, cycles, disturbance=None):
        offsets = np.zeros(cycles) if disturbance is None else np.asarray(disturbance, float)
        if offsets.shape != (cycles,):
            raise ModelError(f"disturbance needs {cycles} values, got {offsets.shape}")
        for offset in offsets:
            self.edge(offset)
        return self.trace()

    def trace(self):
        if not self.records:
            raise ModelError("no cycles run")
        columns = list(zip(*self.records))
        return Trace(self.f_ref, np.array(columns[0]), np.array(columns[1], float),
                     np.array(columns[2]), np.array(columns[3]), np.array(columns[4]),
                     np.array(columns[5], float), np.array(columns[6]), np.array(columns[7]))


def simulate(table, coarse, fine, N, Ki, cycles, f_ref=F_REF, phase0=0.0, disturbance=None,
             count="decode", line_delays=None):
    """run the loop from a preset code; the first sample is taken at the edge at t = 0"""
    return Loop(table, coarse, fine, N, Ki, f_ref, phase0, count,
                line_delays=line_delays).run(cycles, disturbance)


def preset_code(table, N, offset=-0.02, f_ref=F_REF):
    """a code whose frequency is off N f_ref by offset, in the band that holds the target
    farthest from either end of its fine range"""
    dco = table if isinstance(table, Dco) else Dco(table)
    target = N * f_ref
    best = None
    for coarse, band in dco.bands.items():
        if not band.low <= target * (1 + offset) <= band.high:
            continue
        if not band.low <= target <= band.high:
            continue
        centre = dco.fine_for(coarse, target)
        margin = min(centre, FINE_CODES - 1 - centre)
        if best is None or margin > best[0]:
            best = (margin, coarse, dco.fine_for(coarse, target * (1 + offset)))
    if best is None:
        raise ModelError(f"no band reaches {target / 1e9:.3f} GHz and {offset:+.1%} off it")
    return best[1], best[2]


def window(trace, first=32, last=40):
    """frequencies of reference cycles first to last, both included, and their target"""
    if not 0 <= first < last < trace.frequency.size:
        raise ModelError(f"cycles {first} to {last} not in a trace of {trace.frequency.size}")
    targets = trace.target[first:last + 1]
    if np.any(targets != targets[0]):
        raise ModelError("the target changes inside the window")
    return trace.frequency[first:last + 1], targets[0]


def lock_error(trace, first=32, last=40):
    """mean frequency over cycles first to last against the target, in %"""
    frequencies, target = window(trace, first, last)
    return float((frequencies.mean() / target - 1) * 100)


def hold_error(trace, first=32, last=40):
    """the single cycle of first to last farthest from the target, in %, with its sign"""
    frequencies, target = window(trace, first, last)
    deviation = frequencies / target - 1
    return float(deviation[np.argmax(np.abs(deviation))] * 100)


def lock_run(table, N, Ki, offset=-0.02, cycles=41, f_ref=F_REF, phase0=0.0):
    """the loop from a preset code offset from N f_ref"""
    coarse, fine = preset_code(table, N, offset, f_ref)
    return simulate(table, coarse, fine, N, Ki, cycles, f_ref, phase0)


def step_tau_from_trace(times, freqs, target):
    """time constant of an exponential settling of freqs onto target, in the unit of times

    The initial error is the median of the first three samples, and the fit
    covers the samples after the first from the one whose error has fallen
    below 80% of it up to the first below 10%. This leaves out the loop
    latency and a garbled first cycle at the start, and the count quantization
    at the end.
    """
    times = np.asarray(times, float)
    freqs = np.asarray(freqs, float)
    if times.ndim != 1 or times.shape != freqs.shape or times.size < 6:
        raise ModelError("times and freqs must be equal vectors of 6 or more samples")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(freqs))
            and np.isfinite(target) and target > 0):
        raise ModelError("trace or target is not finite")
    if np.any(np.diff(times) <= 0):
        raise ModelError("times must increase")

    error = freqs - target
    initial = np.median(error[:3])
    if abs(initial) < 1e-3 * target:
        raise ModelError(f"no step: initial error {initial / target:.2e} of target")
    relative = error / initial
    if np.median(np.abs(relative[-max(3, times.size // 5):])) > 0.2:
        raise ModelError("trace does not settle onto the target")

    started = np.nonzero(relative[1:] < 0.8)[0]
    if started.size == 0:
        raise ModelError("the error never falls below 80% of its initial value")
    begin = started[0] + 1
    settled = np.nonzero(relative[begin:] < 0.1)[0]
    end = begin + settled[0] if settled.size else times.size
    if end - begin < 4 or np.any(relative[begin:end] <= 0):
        raise ModelError("the decay is too short or crosses the target")

    span_t = times[begin:end] - times[begin]
    span_r = relative[begin:end]
    slope = np.polyfit(span_t, np.log(span_r), 1)[0]
    if not slope < 0:
        raise ModelError("the error does not decay")
    try:
        (amplitude, tau), _ = curve_fit(lambda t, a, tau: a * np.exp(-t / tau),
                                        span_t, span_r, p0=(span_r[0], -1 / slope))
    except (RuntimeError, ValueError) as failure:
        raise ModelError(f"exponential fit failed: {failure}") from None
    residual = np.sqrt(np.mean((amplitude * np.exp(-span_t / tau) - span_r) ** 2))
    if not tau > 0 or residual > 0.05:
        raise ModelError(f"poor exponential fit: tau {tau:.3g}, rms residual {residual:.3f}")
    return float(tau)


def step_tau_at(table, coarse, fine, N, Ki, cycles=64, f_ref=F_REF, phases=8, line_delays=None):
    """settling time constant in ns of the loop started at a code

    The fit is made to the mean of runs from evenly spaced start phases,
    because the count quantization moves the time constant of a single run by
    about 10%.
    """
    if phases < 1:
        raise ModelError("phases must be 1 or more")
    runs = [simulate(table, coarse, fine, N, Ki, cycles, f_ref, phase0=k / phases, line_delays=line_delays)
            for k in range(phases)]
    mean = np.mean([run.frequency for run in runs], axis=0)
    middle = runs[0].times + 0.5 / f_ref
    return step_tau_from_trace(middle, mean, N * f_ref) * 1e9


def step_tau(table, N, Ki, offset=-0.02, cycles=64, f_ref=F_REF, phases=8):
    """settling time constant in ns of the loop from a preset code offset from N f_ref"""
    coarse, fine = preset_code(table, N, offset, f_ref)
    return step_tau_at(table, coarse, fine, N, Ki, cycles, f_ref, phases)


def agreement(tau_transistor, tau_model):
    """|tau_transistor - tau_model| / tau_model in %"""
    if not (tau_model > 0 and tau_transistor > 0):
        raise ModelError("time constants must be positive")
    return abs(tau_transistor - tau_model) / tau_model * 100


def rms_difference(first, second):
    """rms of the difference between two traces of equal length, in their unit"""
    first, second = np.asarray(first, float), np.asarray(second, float)
    if first.ndim != 1 or first.shape != second.shape or first.size == 0:
        raise ModelError("traces must be equal vectors of one or more samples")
    if not (np.all(np.isfinite(first)) and np.all(np.isfinite(second))):
        raise ModelError("trace is not finite")
    return float(np.sqrt(np.mean((first - second) ** 2)))
