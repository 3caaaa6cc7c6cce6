"""ring noise through the cycle model of the loop, and the jitter of the output clock"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.signal import welch

from model.dco import Dco, ModelError
from model.figures import closed_loop_response, loop_gain
from model.loop import F_REF, FRACTION_BITS, WRAP_PERIODS, Loop
from model.phase_noise import Spectrum, integrate, rms_jitter

CARRY = 128
CARRIES = (64, 128, 192)
LOW_HZ = 1e6
HIGH_HZ = 1e9
SEGMENT = 4096
SETTLE = 1024
POINTS_PER_DECADE = 400


@dataclass(frozen=True)
class CarryStep:
    """excess time in s that the ring gains when the applied fine code crosses at - 1 / at,
    later edges positive, for a change up and for a change down"""
    up_s: float = 0.0
    down_s: float = 0.0
    at: int = CARRY


def carry_steps(steps):
    """one step for each of CARRIES, in their order"""
    steps = (steps,) if isinstance(steps, CarryStep) else tuple(steps)
    by_carry = {}
    for step in steps:
        if not isinstance(step, CarryStep) or not (math.isfinite(step.up_s) and math.isfinite(step.down_s)):
            raise ModelError(f"{step!r} is not a finite carry step")
        if step.at in by_carry:
            raise ModelError(f"two steps at carry {step.at}")
        by_carry[step.at] = step
    if sorted(by_carry) != sorted(CARRIES):
        raise ModelError(f"carry steps at {sorted(by_carry)}, wanted {list(CARRIES)}")
    return tuple(by_carry[at] for at in CARRIES)


def white_increments(spectrum, f0, cycles, rng, f_ref=F_REF):
    """excess time gathered in each reference cycle from the 1/f^2 part, in s"""
    diffusion = spectrum.white / f0 ** 2
    return rng.standard_normal(cycles) * math.sqrt(diffusion / f_ref)


def flicker_increments(spectrum, f0, cycles, rng, f_ref=F_REF):
    """excess time gathered in each reference cycle from the 1/f^3 part, in s

    The fractional frequency has the one-sided spectrum 2 flicker / (f0^2 f).
    It is drawn in the frequency domain over twice the run and the first half
    kept, so that the run does not wrap onto itself.
    """
    span = 2 * cycles
    frequency = np.fft.rfftfreq(span, 1 / f_ref)
    density = np.zeros_like(frequency)
    density[1:] = 2 * spectrum.flicker / (f0 ** 2 * frequency[1:])
    amplitude = np.sqrt(density * span * f_ref / 2)
    amplitude[-1] *= math.sqrt(2) if span % 2 == 0 else 1.0
    bins = amplitude * (rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)) / math.sqrt(2)
    fractional = np.fft.irfft(bins, n=span)[:cycles]
    return fractional / f_ref


def excess_increments(spectrum, f0, cycles, seed, f_ref=F_REF):
    """seeded excess time of the free-running ring in each reference cycle, in s"""
    if cycles < 1:
        raise ModelError(f"{cycles} cycles")
    rng = np.random.default_rng(seed)
    return white_increments(spectrum, f0, cycles, rng, f_ref) + flicker_increments(spectrum, f0, cycles, rng, f_ref)


class NoisyLoop(Loop):
    """the loop with a jittered sample, and a phase step at every crossing of a carry that has one"""

    def __init__(self, *args, carry=CarryStep(), sample_jitter=None, **kwargs):
        super().__init__(*args, **kwargs)
        self.carries = (carry,) if isinstance(carry, CarryStep) else tuple(carry)
        self.sample_jitter = sample_jitter
        self.excess = 0.0
        self.edges = [0.0]
        self.crossings = 0

    def edge(self, disturbance=0.0):
        # the taps are sampled with their own jitter, which does not stay in the ring
        shift = 0.0
        if self.sample_jitter is not None:
            shift = -next(self.sample_jitter) * self.last_frequency
            self.phase = (self.phase + shift) % WRAP_PERIODS
        old = self.applied
        frequency = super().edge(disturbance)
        self.phase = (self.phase - shift) % WRAP_PERIODS
        advance = frequency / self.f_ref

        new = self.applied
        for carry in self.carries if old[0] == new[0] else ():
            if (old[1] < carry.at) != (new[1] < carry.at):
                step = carry.up_s if new[1] >= carry.at else carry.down_s
                self.phase = (self.phase - step * frequency) % WRAP_PERIODS
                advance -= step * frequency
                self.crossings += 1

        # excess time of the output at the next edge against n f_ref, later positive
        self.excess += (self.n - advance) / (self.n * self.f_ref)
        self.edges.append(self.excess)
        return frequency


class SmoothLoop(NoisyLoop):
    """the same loop with the DCO set by the accumulator's fraction bits too, which leaves
    out the quantization of the fine code"""

    @property
    def fine(self):
        return self.accumulator / (1 << FRACTION_BITS)


@dataclass
class PhaseRun:
    excess_s: np.ndarray
    fine: np.ndarray
    crossings: int
    f0: float


def phase_run(table, coarse, fine, n, ki, cycles, increments=None, sample_jitter_s=0.0, carry=CarryStep(),
              detune=0.0, seed=1, f_ref=F_REF, smooth=False):
    """excess time of the output at every reference edge, after SETTLE cycles

    increments is the free-running ring's excess time in each cycle (s), and
    detune a lasting fractional frequency offset of the ring, which moves the
    code that the loop settles at. carry is one CarryStep or several.
    """
    total = SETTLE + cycles
    if increments is None:
        increments = np.zeros(total)
    increments = np.asarray(increments, float)
    if increments.shape != (total,) or not np.all(np.isfinite(increments)):
        raise ModelError(f"increments need {total} finite values")
    rng = np.random.default_rng(seed)
    jitter = iter(rng.standard_normal(total) * sample_jitter_s) if sample_jitter_s > 0 else None
    loop = (SmoothLoop if smooth else NoisyLoop)(table, coarse, fine, n, ki, f_ref, carry=carry, sample_jitter=jitter)

    # the loop adds the disturbance as a fraction of the frequency over the cycle
    disturbance = (1 + detune) * (1 - increments * f_ref) - 1
    trace = loop.run(total, disturbance)
    return PhaseRun(np.asarray(loop.edges[SETTLE + 1:]), trace.fine[SETTLE:], loop.crossings, n * f_ref)


def closed_loop(run, f_ref=F_REF, segment=SEGMENT):
    """L(f) in 1/Hz below f_ref / 2 from the output phase at the reference edges

    Welch's average of Hann-windowed periodograms over segments of `segment`
    cycles with half overlap, each with its linear trend removed.
    """
    excess = np.asarray(run.excess_s, float)
    if excess.size < 2 * segment:
        raise ModelError(f"{excess.size} edges, wanted at least {2 * segment}")
    phase = 2 * math.pi * run.f0 * excess
    frequency, density = welch(phase, fs=f_ref, window="hann", nperseg=segment, detrend="linear",
                               scaling="density")

    # bins are k f_ref / segment, exactly, so that the last one is f_ref / 2
    frequency = np.arange(frequency.size) * f_ref / segment
    return frequency[1:], density[1:] / 2


def band_integral(frequency, level, low=LOW_HZ, high=None):
    """integral of a sampled L(f) over bins from low to high by trapezoids"""
    frequency = np.asarray(frequency, float)
    level = np.asarray(level, float)
    high = frequency[-1] if high is None else high
    if not (frequency[0] <= low < high <= frequency[-1]):
        raise ModelError(f"{low:.3g} to {high:.3g} Hz is outside the spectrum")
    if not np.all(np.isfinite(level)) or np.any(level < 0):
        raise ModelError("spectrum is not finite and non-negative")
    grid = np.concatenate([[low], frequency[(frequency > low) & (frequency < high)], [high]])
    values = np.interp(grid, frequency, level)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))


def log_grid(low, high, per_decade=POINTS_PER_DECADE):
    count = max(2, int(math.ceil(math.log10(high / low) * per_decade)) + 1)
    grid = np.logspace(math.log10(low), math.log10(high), count)
    grid[0], grid[-1] = low, high
    return grid


def jitter_s(run, spectrum, f_ref=F_REF, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter from low to high: the cycle model below f_ref / 2, the free-running ring above"""
    nyquist = f_ref / 2
    frequency, level = closed_loop(run, f_ref)
    below = band_integral(frequency, level, low, nyquist)
    grid = log_grid(nyquist, high)
    above = integrate(grid, spectrum.level(grid), nyquist, high) if spectrum != Spectrum() else 0.0
    return rms_jitter(below + above, run.f0)


def linear_jitter_s(spectrum, g, f0, f_ref=F_REF, low=LOW_HZ, high=HIGH_HZ):
    """rms jitter of one source through the linear loop, x(m) = x(m-1) - g x(m-3) + noise

    Below f_ref / 2 the free-running L(f) is shaped by the error response
    1 - H, and above it the loop does not act.
    """
    nyquist = f_ref / 2
    grid = log_grid(low, nyquist)
    shaped = spectrum.level(grid) * np.abs(1 - closed_loop_gain(g, grid, f_ref)) ** 2
    total = integrate(grid, np.maximum(shaped, 1e-300), low, nyquist)
    grid = log_grid(nyquist, high)
    total += integrate(grid, spectrum.level(grid), nyquist, high)
    return rms_jitter(total, f0)


def closed_loop_gain(g, frequency, f_ref=F_REF):
    """complex H(z) = g / (z^3 - z^2 + g) of the phase loop with its latency"""
    z = np.exp(2j * np.pi * np.asarray(frequency, float) / f_ref)
    response = g / (z ** 3 - z ** 2 + g)
    if not np.allclose(np.abs(response), closed_loop_response(g, frequency, f_ref)):
        raise ModelError("loop response differs from the model's figures")
    return response


def carry_detune(table, coarse, n, at=CARRY, f_ref=F_REF):
    """fractional offset that puts the loop's settled code on the carry at - 1 / at"""
    dco = table if isinstance(table, Dco) else Dco(table)
    if at not in CARRIES:
        raise ModelError(f"{at} is not a carry of the fine code")
    middle = (dco.frequency(coarse, at - 1) + dco.frequency(coarse, at)) / 2
    return n * f_ref / middle - 1


def band_gain(table, coarse, ki):
    dco = table if isinstance(table, Dco) else Dco(table)
    return loop_gain(ki, dco.bands[coarse].kfine)
