import numpy as np
import pytest

from bench.waveform import WaveformError, crossings, frequency, frequency_per_window, worst


def square(freq, duration, step=1e-12, delay=0.0):
    time = np.arange(0, duration, step)
    return time, np.where(np.sin(2 * np.pi * freq * (time - delay)) > 0, 0.7, 0.0)


def test_rising_and_falling_edges_of_a_ramp():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert np.allclose(crossings(time, value, 0.25, "rise"), [0.25, 2.25])
    assert np.allclose(crossings(time, value, 0.25, "fall"), [1.75, 3.75])


def test_frequency_of_a_known_square_wave():
    time, value = square(4e9, 5e-9)
    assert frequency(crossings(time, value, 0.35)) == pytest.approx(4e9, rel=1e-3)


def test_frequency_window_keeps_only_its_edges():
    edges = np.array([0.0, 1.0, 2.0, 3.0, 5.0, 7.0, 9.0])
    assert frequency(edges, 0.0, 3.0) == pytest.approx(1.0)
    assert frequency(edges, 3.0, 9.0) == pytest.approx(0.5)
    assert np.allclose(frequency_per_window(edges, [0.0, 3.0, 9.0]), [1.0, 0.5])


def test_too_few_edges_fail():
    with pytest.raises(WaveformError):
        frequency([1.0, 2.0])


def test_worst_keeps_sign_in_both_orders():
    assert worst([4.01, 3.97, 4.02], 4.0) == pytest.approx(3.97)
    assert worst([3.97, 4.01, 4.05], 4.0) == pytest.approx(4.05)
    assert worst([4.05, 3.97], 4.0) == pytest.approx(4.05)


def test_garbled_waveform_fails():
    with pytest.raises(WaveformError):
        crossings([0.0, 1.0, 2.0], [0.0, np.nan, 1.0], 0.5)
    with pytest.raises(WaveformError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(WaveformError):
        crossings([0.0], [0.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")
