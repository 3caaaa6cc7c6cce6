import math

import numpy as np
import pytest

from model.noise_sources import NoiseData, NoiseDataError, Source
from model.phase_noise import (FreeRunning, Spectrum, integrate, period_jitter, period_mean, rms_jitter,
                               source_spectrum, tap_floor)

F0 = 4e9
COUNT = 64
PHASES = [k / COUNT for k in range(COUNT)]
THETA = np.array(PHASES)


def source(name="ring_n1", group="ring", tau=1e3, white=1e-22, flicker=0.0):
    def spread(value):
        return list(np.broadcast_to(np.asarray(value, float), (COUNT,)))
    return Source(name, group, "a", spread(tau), spread(white), spread(flicker))


def data(*sources, tap=0.0):
    return NoiseData("ss", 2, 128, F0, PHASES, list(sources), tap)


def test_constant_sensitivity_gives_the_closed_form():
    spectrum = source_spectrum(source(tau=2e3, white=3e-22), PHASES, F0)
    expected = F0 ** 2 * (2e3) ** 2 * 3e-22 / (2 * 1e6 ** 2)
    assert spectrum.level(1e6) == pytest.approx(expected, rel=1e-9)
    assert spectrum.flicker == 0


def test_white_level_matches_the_period_jitter():
    noisy = source(tau=1e3 * (0.3 + np.sin(2 * np.pi * THETA)), white=2e-22 * (1 + np.cos(2 * np.pi * THETA)))
    spectrum = source_spectrum(noisy, PHASES, F0)
    sigma = period_jitter(noisy, PHASES, F0)
    assert spectrum.level(3e6) == pytest.approx(F0 ** 3 * sigma ** 2 / 3e6 ** 2, rel=1e-9)


def test_white_level_matches_the_impulse_sensitivity_form():
    # L = Gamma_rms^2 W / (2 q_max^2 (2 pi f)^2), with tau = Gamma / (q_max 2 pi f0)
    gamma = np.cos(2 * np.pi * THETA) + 0.3
    q_max = 20e-15
    white = 1.6e-22
    spectrum = source_spectrum(source(tau=gamma / (q_max * 2 * np.pi * F0), white=white), PHASES, F0)
    rms_squared = np.mean(gamma ** 2)
    offset = 1e6
    assert spectrum.level(offset) == pytest.approx(rms_squared * white / (2 * q_max ** 2 * (2 * np.pi * offset) ** 2),
                                                   rel=1e-6)


def test_flicker_takes_only_the_cycle_mean():
    odd = source_spectrum(source(tau=1e3 * np.sin(2 * np.pi * THETA), white=0.0, flicker=1e-15), PHASES, F0)
    assert odd.flicker == pytest.approx(0.0, abs=1e-12 * F0 ** 2 * 1e6 * 1e-15)
    offset = source_spectrum(source(tau=1e3 * (1 + np.sin(2 * np.pi * THETA)), white=0.0, flicker=1e-15), PHASES, F0)
    assert offset.flicker == pytest.approx(F0 ** 2 * 1e6 * 1e-15 / 2, rel=1e-9)


def test_flicker_corner_scales_by_the_dc_share():
    # device corner 2 MHz, Gamma_dc^2 / Gamma_rms^2 = 0.25 / (0.25 + 0.5)
    white = 1e-22
    tau = 1e3 * (0.5 + np.sin(2 * np.pi * THETA))
    spectrum = source_spectrum(source(tau=tau, white=white, flicker=white * 2e6), PHASES, F0)
    assert spectrum.flicker_corner == pytest.approx(2e6 / 3, rel=1e-9)


def test_white_and_flicker_have_their_own_slopes():
    white = source_spectrum(source(white=1e-22), PHASES, F0)
    flicker = source_spectrum(source(white=0.0, flicker=1e-15), PHASES, F0)
    assert white.level(1e6) / white.level(1e7) == pytest.approx(100)
    assert flicker.level(1e6) / flicker.level(1e7) == pytest.approx(1000)


def test_groups_and_total():
    noise = FreeRunning(data(source("ring_n1", white=1e-22), source("ring_p1", white=3e-22),
                             source("mirror_r", "mirror", white=5e-22), tap=1e-13))
    ring, mirror = noise.groups["ring"], noise.groups["mirror"]
    assert mirror.white / ring.white == pytest.approx(5 / 4)
    assert noise.groups["tap"] == Spectrum()
    assert noise.devices.white == pytest.approx(ring.white + mirror.white)
    assert noise.total.floor == pytest.approx(tap_floor(1e-13, F0))
    assert noise.devices.floor == 0


def test_tap_floor_known_answer():
    assert tap_floor(1e-12, F0) == pytest.approx((2 * math.pi * 4e-3) ** 2 / 4e9)


def test_period_mean_on_uneven_phases():
    phases = [0.0, 0.1, 0.5, 0.9]
    assert period_mean(phases, [2.0] * 4) == pytest.approx(2.0)
    # a triangle that is linear between samples: 0 at 0, 1 at 0.5, back to 0 at 1
    assert period_mean(phases, [0.0, 0.2, 1.0, 0.2]) == pytest.approx(0.5)
    assert period_mean(PHASES, np.sin(2 * np.pi * THETA) ** 2) == pytest.approx(0.5)


def test_integration_of_a_power_law():
    a = 1e3
    grid = np.logspace(5, 10, 11)
    integral = integrate(grid, a / grid ** 2, 1e6, 1e9)
    assert integral == pytest.approx(a * (1 / 1e6 - 1 / 1e9), rel=1e-9)
    integral = integrate(grid, a / grid, 1e6, 1e9)
    assert integral == pytest.approx(a * math.log(1e3), rel=1e-9)
    assert rms_jitter(integral, F0) == pytest.approx(math.sqrt(2 * a * math.log(1e3)) / (2 * math.pi * F0))


@pytest.mark.parametrize("frequency, level, low, high", [
    ([1e6, 1e9], [1e-9, 1e-15], 1e5, 1e9),
    ([1e9, 1e6], [1e-15, 1e-9], 1e6, 1e9),
    ([1e6, 1e9], [1e-9, 0.0], 1e6, 1e9),
    ([1e6, 1e9], [1e-9, float("nan")], 1e6, 1e9),
    ([1e6], [1e-9], 1e6, 1e9),
])
def test_integration_rejects_bad_input(frequency, level, low, high):
    with pytest.raises(NoiseDataError):
        integrate(frequency, level, low, high)


def test_missing_or_garbled_data_fails():
    with pytest.raises(NoiseDataError):
        FreeRunning(data())
    bad = data(source())
    bad.sources[0].isf_s_per_c = bad.sources[0].isf_s_per_c[:-1]
    with pytest.raises(NoiseDataError):
        FreeRunning(bad)
    with pytest.raises(NoiseDataError):
        Spectrum(white=1.0).level(0.0)
    with pytest.raises(NoiseDataError):
        Spectrum(flicker=1.0).flicker_corner
