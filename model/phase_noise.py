"""free-running phase noise of the ring from its noise sources

Each source puts a current i(t) into its node, and the ring's edges move by
tau(theta) per coulomb, so the excess time grows at the rate tau(theta) i(t).
With the one-sided current noise S(theta, f) = W(theta) + F(theta) / f the
single-sideband phase noise is

    L(f) = f0^2 <tau^2 W> / (2 f^2) + f0^2 <tau sqrt(F)>^2 / (2 f^3)

where <.> is the mean over one ring period. White noise reaches the phase
through the whole of tau, and flicker noise only through the cycle mean of
tau sqrt(F), since the other harmonics move it far from the carrier. This is
equation (21) of "A General Theory of Phase Noise in Electrical Oscillators"
(Hajimiri and Lee) with tau = Gamma / (q_max 2 pi f0), and its flicker corner
is the device corner times Gamma_dc^2 / Gamma_rms^2.
"""

import math
from dataclasses import dataclass

import numpy as np

from model.noise_sources import GROUPS, NoiseDataError


def period_mean(phases, values):
    """mean over one period of a quantity sampled at rising phases in [0, 1)"""
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    if phases.ndim != 1 or phases.shape != values.shape or phases.size < 2:
        raise NoiseDataError("phases and values must be equal vectors of two or more")
    if np.any(np.diff(phases) <= 0) or phases[0] < 0 or phases[-1] >= 1:
        raise NoiseDataError("phases must rise within [0, 1)")

    # trapezoids around the closed period, the last sample joined to the first
    closed = np.append(phases, phases[0] + 1)
    wrapped = np.append(values, values[0])
    return float(np.sum((wrapped[1:] + wrapped[:-1]) / 2 * np.diff(closed)))


@dataclass(frozen=True)
class Spectrum:
    """L(f) = white / f^2 + flicker / f^3 + floor, in 1/Hz (linear, not dB)"""
    white: float = 0.0
    flicker: float = 0.0
    floor: float = 0.0

    def __add__(self, other):
        return Spectrum(self.white + other.white, self.flicker + other.flicker, self.floor + other.floor)

    def level(self, frequency):
        f = np.asarray(frequency, float)
        if np.any(f <= 0):
            raise NoiseDataError("phase noise is taken at positive offsets only")
        return self.white / f ** 2 + self.flicker / f ** 3 + self.floor

    def dbc(self, frequency):
        return 10 * np.log10(self.level(frequency))

    @property
    def flicker_corner(self):
        """offset in Hz where the 1/f^3 part meets the 1/f^2 part"""
        if not self.white > 0:
            raise NoiseDataError("no white part, so no flicker corner")
        return self.flicker / self.white


def source_spectrum(source, phases, f0):
    tau = np.asarray(source.isf_s_per_c, float)
    white = np.asarray(source.white_a2_hz, float)
    flicker = np.asarray(source.flicker_a2, float)
    return Spectrum(white=f0 ** 2 * period_mean(phases, tau ** 2 * white) / 2,
                    flicker=f0 ** 2 * period_mean(phases, tau * np.sqrt(flicker)) ** 2 / 2)


def period_jitter(source, phases, f0):
    """rms excess time that one source's white noise gathers in one period, in s"""
    tau = np.asarray(source.isf_s_per_c, float)
    white = np.asarray(source.white_a2_hz, float)
    return math.sqrt(period_mean(phases, tau ** 2 * white) / (2 * f0))


def tap_floor(jitter_s, f0):
    """white phase floor of edges that each carry jitter_s rms, one edge a period"""
    return (2 * math.pi * f0 * jitter_s) ** 2 / f0


class FreeRunning:
    """phase noise of the free-running ring by source, by group and in total"""

    def __init__(self, data):
        data.check()
        self.data = data
        self.f0 = data.f0_hz
        self.sources = {source.name: source_spectrum(source, data.phases, self.f0) for source in data.sources}
        self.groups = {group: Spectrum() for group in GROUPS}
        for source in data.sources:
            self.groups[source.group] += self.sources[source.name]
        self.floor = Spectrum(floor=tap_floor(data.tap_jitter_s, self.f0))

    @property
    def devices(self):
        """every source together, without the tap floor"""
        total = Spectrum()
        for spectrum in self.groups.values():
            total += spectrum
        return total

    @property
    def total(self):
        return self.devices + self.floor


def integrate(frequency, level, low, high):
    """integral of L(f) from low to high, exact where L is a power law between points"""
    f = np.asarray(frequency, float)
    value = np.asarray(level, float)
    if f.ndim != 1 or f.shape != value.shape or f.size < 2:
        raise NoiseDataError("frequency and level must be equal vectors of two or more")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise NoiseDataError("frequencies must be positive and rise")
    if not (np.all(np.isfinite(value)) and np.all(value > 0)):
        raise NoiseDataError("phase noise must be positive and finite")
    if not (f[0] <= low < high <= f[-1]):
        raise NoiseDataError(f"{low:.3g} to {high:.3g} Hz is not inside {f[0]:.3g} to {f[-1]:.3g} Hz")

    # clip to the band, interpolating in log-log
    inside = (f > low) & (f < high)
    log_f, log_l = np.log(f), np.log(value)
    edges = np.log([low, high])
    f = np.concatenate([[low], f[inside], [high]])
    value = np.exp(np.concatenate([[np.interp(edges[0], log_f, log_l)], log_l[inside],
                                   [np.interp(edges[1], log_f, log_l)]]))

    ratio = f[1:] / f[:-1]
    slope = np.log(value[1:] / value[:-1]) / np.log(ratio)
    power = slope + 1
    flat = np.abs(power) < 1e-9
    safe = np.where(flat, 1.0, power)
    pieces = np.where(flat, value[:-1] * f[:-1] * np.log(ratio),
                      value[:-1] * f[:-1] * (ratio ** safe - 1) / safe)
    return float(np.sum(pieces))


def rms_jitter(integral, f0):
    """rms time jitter in s from the integral of L(f) over a band"""
    if not (integral >= 0 and f0 > 0):
        raise NoiseDataError(f"integral {integral!r} or frequency {f0!r} out of range")
    return math.sqrt(2 * integral) / (2 * math.pi * f0)
