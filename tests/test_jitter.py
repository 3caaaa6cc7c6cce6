import math
from pathlib import Path

import numpy as np
import pytest
from scipy.signal import welch

from bench.loop import ki_default
from model import jitter
from model.dco import ModelError, load_table
from model.loop import preset_code
from model.phase_noise import Spectrum

ROOT = Path(__file__).parent.parent
F_REF = 250e6
F0 = 4e9
N = 16


@pytest.fixture(scope="module")
def slow():
    table = load_table(ROOT / "tests" / "cases" / "dco_table_ss.csv")
    coarse, fine = preset_code(table, N, 0.0)
    return table, coarse, fine


def test_white_increments_have_the_diffusion_of_the_spectrum():
    spectrum = Spectrum(white=1e3)
    steps = jitter.excess_increments(spectrum, F0, 1 << 16, seed=3)
    assert np.var(steps) == pytest.approx(1e3 / F0 ** 2 / F_REF, rel=0.03)


def test_flicker_increments_have_a_one_over_f_frequency():
    spectrum = Spectrum(flicker=1e9)
    steps = jitter.excess_increments(spectrum, F0, 1 << 16, seed=4)
    frequency, density = welch(steps * F_REF, fs=F_REF, nperseg=1 << 12)
    expected = 2 * 1e9 / (F0 ** 2 * frequency[1:])
    band = (frequency[1:] > 1e6) & (frequency[1:] < 3e7)
    ratio = density[1:][band] / expected[band]
    assert np.median(ratio) == pytest.approx(1.0, rel=0.15)


def test_white_phase_integrates_to_its_rms():
    sigma = 2e-12
    rng = np.random.default_rng(5)
    run = jitter.PhaseRun(rng.standard_normal(1 << 15) * sigma, np.zeros(1 << 15), 0, F0)
    assert jitter.jitter_s(run, Spectrum()) == pytest.approx(sigma * math.sqrt(124 / 125), rel=0.03)


def test_band_integral_of_a_flat_spectrum():
    frequency = np.linspace(0.5e6, 125e6, 300)
    assert jitter.band_integral(frequency, np.full(300, 2e-12), 1e6, 125e6) == pytest.approx(2e-12 * 124e6)
    with pytest.raises(ModelError):
        jitter.band_integral(frequency, np.full(300, 2e-12), 0.1e6, 125e6)
    with pytest.raises(ModelError):
        jitter.band_integral(frequency, np.full(300, -2e-12), 1e6, 125e6)


def test_loop_high_passes_a_random_walk(slow):
    table, coarse, fine = slow
    ki = ki_default()
    spectrum = Spectrum(white=2e6)
    cycles = 1 << 15
    steps = jitter.excess_increments(spectrum, F0, jitter.SETTLE + cycles, seed=6)
    run = jitter.phase_run(table, coarse, fine, N, ki, cycles, steps)
    frequency, level = jitter.closed_loop(run)

    # far below the bandwidth the loop removes most of it, far above it leaves it
    low = (frequency > 2e5) & (frequency < 5e5)
    assert np.mean(level[low] / spectrum.level(frequency[low])) < 0.1
    high = (frequency > 40e6) & (frequency < 60e6)
    assert np.mean(level[high] / spectrum.level(frequency[high])) == pytest.approx(1.0, rel=0.3)

    # and the whole agrees with the linear loop
    g = jitter.band_gain(table, coarse, ki)
    assert jitter.jitter_s(run, spectrum) == pytest.approx(jitter.linear_jitter_s(spectrum, g, F0), rel=0.15)


def test_quantization_alone_is_deterministic(slow):
    table, coarse, fine = slow
    first = jitter.phase_run(table, coarse, fine, N, ki_default(), 1 << 13)
    second = jitter.phase_run(table, coarse, fine, N, ki_default(), 1 << 13)
    assert np.array_equal(first.excess_s, second.excess_s)
    assert 0 < jitter.jitter_s(first, Spectrum()) < 10e-12


@pytest.mark.parametrize("at", jitter.CARRIES)
def test_carry_step_lands_with_its_sign(slow, at):
    table, coarse, fine = slow
    detune = jitter.carry_detune(table, coarse, N, at)
    tiny = 1e-19
    args = (table, coarse, fine, N, ki_default(), 1 << 13)
    plain = jitter.phase_run(*args, detune=detune)
    # the other carries are crossed only while the loop settles, before the record starts
    others = [jitter.CarryStep(3 * tiny, 5 * tiny, other) for other in jitter.CARRIES if other != at]
    stepped = jitter.phase_run(*args, carry=[jitter.CarryStep(tiny, 2 * tiny, at), *others], detune=detune)
    assert np.array_equal(plain.fine, stepped.fine)
    above = plain.fine >= at
    ups = np.count_nonzero(above[1:] & ~above[:-1])
    downs = np.count_nonzero(~above[1:] & above[:-1])
    assert ups > 10 and downs > 10
    gained = (stepped.excess_s - plain.excess_s)[-1] - (stepped.excess_s - plain.excess_s)[0]
    assert gained == pytest.approx(tiny * (ups + 2 * downs), rel=1e-3)


def linear_band(coarse=5, low=3.8e9, step=2e6):
    return {(coarse, fine): low + step * fine for fine in range(256)}


@pytest.mark.parametrize("at, expected", [(64, 16 * 250e6 / (3.8e9 + 2e6 * 63.5) - 1),
                                          (128, 16 * 250e6 / (3.8e9 + 2e6 * 127.5) - 1),
                                          (192, 16 * 250e6 / (3.8e9 + 2e6 * 191.5) - 1)])
def test_detune_puts_the_code_on_each_carry(at, expected):
    detune = jitter.carry_detune(linear_band(), 5, 16, at)
    assert detune == pytest.approx(expected, rel=1e-9)
    # 4 GHz lies at code 100 of this band, so the carry above it needs a slower ring
    assert (detune > 0) == (at < 100)


def test_detune_at_a_code_that_is_no_carry_fails():
    with pytest.raises(ModelError):
        jitter.carry_detune(linear_band(), 5, 16, 100)


def test_carry_steps_come_one_a_carry_in_order():
    steps = [jitter.CarryStep(-3e-12, 1e-12, 192), jitter.CarryStep(-1e-12, 2e-12, 64),
             jitter.CarryStep(-2e-12, 4e-12, 128)]
    assert [step.at for step in jitter.carry_steps(steps)] == [64, 128, 192]
    assert [step.at for step in jitter.carry_steps(steps[::-1])] == [64, 128, 192]
    with pytest.raises(ModelError):
        jitter.carry_steps(steps[:2])
    with pytest.raises(ModelError):
        jitter.carry_steps([*steps, jitter.CarryStep(0.0, 0.0, 64)])
    with pytest.raises(ModelError):
        jitter.carry_steps([steps[0], steps[1], jitter.CarryStep(math.nan, 0.0, 128)])
    with pytest.raises(ModelError):
        jitter.carry_steps([steps[0], steps[1], (-2e-12, 4e-12)])


def test_linear_parts_add_in_power():
    g = 0.064
    ring, mirror = Spectrum(white=500.0, flicker=3e8), Spectrum(white=200.0, flicker=1e8)
    both = jitter.linear_jitter_s(ring + mirror, g, F0)
    parts = math.hypot(jitter.linear_jitter_s(ring, g, F0), jitter.linear_jitter_s(mirror, g, F0))
    assert both == pytest.approx(parts, rel=1e-6)


def test_bad_runs_fail(slow):
    table, coarse, fine = slow
    with pytest.raises(ModelError):
        jitter.phase_run(table, coarse, fine, N, ki_default(), 100, np.zeros(5))
    with pytest.raises(ModelError):
        jitter.phase_run(table, coarse, fine, N, ki_default(), 100, np.full(jitter.SETTLE + 100, np.nan))
    short = jitter.PhaseRun(np.zeros(100), np.zeros(100), 0, F0)
    with pytest.raises(ModelError):
        jitter.closed_loop(short)


def test_smooth_fine_code_leaves_out_its_quantization(slow):
    table, coarse, fine = slow
    steps = jitter.phase_run(table, coarse, fine, N, ki_default(), 1 << 13)
    smooth = jitter.phase_run(table, coarse, fine, N, ki_default(), 1 << 13, smooth=True)
    assert np.all(steps.fine == np.round(steps.fine))
    assert np.any(smooth.fine != np.round(smooth.fine))
    assert jitter.jitter_s(smooth, Spectrum()) < jitter.jitter_s(steps, Spectrum())
