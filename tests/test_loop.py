import numpy as np
import pytest

from bench import loop
from bench.spice import SimError


def clock(freq, stop, step=1e-12, start=0.0):
    time = np.arange(0, stop, step)
    value = np.where((time >= start) & (np.sin(2 * np.pi * freq * (time - start)) > 0), 0.7, 0.0)
    return time, value


def run_waveforms(out_freq, bias_edge=loop.START_EDGE, cycles=6):
    stop = loop.ref_edge(loop.START_EDGE + cycles + 1) + 0.2e-9
    time = np.arange(0, stop, 1e-12)
    ref = np.where(((time - loop.REF_DELAY) % loop.T_REF < loop.T_REF / 2) & (time >= loop.REF_DELAY), 0.7, 0.0)
    _, out = clock(out_freq, stop)
    enable = np.where(time > loop.ref_edge(bias_edge) + 30e-12, 0.7, 0.0)
    return time, ref, out, enable


def test_cycle_frequencies_known_clock():
    time, ref, out, enable = run_waveforms(3.92e9)
    bounds, per_cycle = loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)
    assert bounds.size == 7
    assert bounds[0] == pytest.approx(loop.ref_edge(loop.START_EDGE) - loop.REF_EDGE / 2, abs=2e-12)
    assert np.allclose(per_cycle, 3.92e9, rtol=2e-3)


def test_cycle_frequencies_bias_at_the_wrong_edge_fails():
    time, ref, out, enable = run_waveforms(4e9, bias_edge=loop.START_EDGE + 1)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)


def test_cycle_frequencies_bias_toggling_fails():
    time, ref, out, enable = run_waveforms(4e9)
    enable = np.where((time > 20e-9) & (time < 21e-9), 0.0, enable)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)


def test_cycle_frequencies_short_run_fails():
    time, ref, out, enable = run_waveforms(4e9, cycles=3)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)


def windows(frequencies):
    """edges and bounds of consecutive 4 ns cycles at the given frequencies"""
    bounds, edges, start = [0.0], [], 0.0
    for freq in frequencies:
        period = 1 / freq
        edges.extend(start + period * np.arange(int(loop.T_REF * freq) + 1))
        start += loop.T_REF
        bounds.append(start)
    return np.array(bounds), np.unique(np.round(np.array(edges), 18))


def test_lock_figures_sign_and_worst_in_both_orders():
    per_cycle = np.full(45, 4.0e9)
    per_cycle[33] = 4.02e9
    per_cycle[36] = 3.99e9
    bounds = np.arange(46) * loop.T_REF
    edges = np.arange(0, 46 * loop.T_REF, 1 / 4.004e9)
    error, worst = loop.lock_figures(bounds, per_cycle, edges, 4.0e9)
    assert error == pytest.approx(0.1, abs=1e-3)
    assert worst == pytest.approx(0.5)
    per_cycle[33], per_cycle[36] = 3.99e9, 4.02e9
    assert loop.lock_figures(bounds, per_cycle, edges, 4.0e9)[1] == pytest.approx(0.5)
    per_cycle[36] = 3.97e9
    assert loop.lock_figures(bounds, per_cycle, edges, 4.0e9)[1] == pytest.approx(0.75)
    slow = np.arange(0, 46 * loop.T_REF, 1 / 3.992e9)
    assert loop.lock_figures(bounds, per_cycle, slow, 4.0e9)[0] == pytest.approx(-0.2, abs=1e-3)


def test_lock_figures_window_past_the_run_fails():
    bounds = np.arange(40) * loop.T_REF
    with pytest.raises(SimError):
        loop.lock_figures(bounds, np.full(39, 4e9), np.arange(0, 1.6e-7, 2.5e-10), 4e9)


def test_code_at_msb_first():
    assert loop.code_at([0.7, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.1], 0.7) == 128
    assert loop.code_at([0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.69], 0.7) == 1


def test_ki_default(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("  parameter logic [7:0] KI_DEFAULT = 8'h30\n")
    assert loop.ki_default(source) == 3.0
    source.write_text("  parameter logic [7:0] KI_DEFAULT = 8'h2c\n")
    assert loop.ki_default(source) == 2.75
    source.write_text("  parameter logic [7:0] KI = 8'h30\n")
    with pytest.raises(SimError):
        loop.ki_default(source)
    source.write_text("KI_DEFAULT = 8'h30\nKI_DEFAULT = 8'h20\n")
    with pytest.raises(SimError):
        loop.ki_default(source)


def test_bracket_picks_the_codes_around_the_target():
    scan = {(coarse, 128): 6e9 / (1 + 0.05 * coarse) for coarse in loop.GRID}
    first, last = loop.bracket(scan, 4.0e9)
    assert scan[first, 128] >= 4.0e9 > scan[last, 128]
    assert (first, last) == (8, 16)
    with pytest.raises(SimError):
        loop.bracket(scan, 7e9)


def test_reference_phase_step():
    points = loop.ref_source(loop.START_EDGE + loop.STEP_CYCLE + 3)
    rises = np.array([time for (time, level), (_, previous) in zip(points[1:], points[:-1])
                      if level == 1 and previous == 0])
    spacing = np.diff(rises)
    step = loop.START_EDGE + loop.STEP_CYCLE - 1
    assert spacing[step] == pytest.approx(loop.T_REF + loop.STEP_DELAY)
    assert np.allclose(np.delete(spacing, step), loop.T_REF)
    assert rises[0] == pytest.approx(loop.ref_edge(0) + loop.REF_EDGE / 2)
