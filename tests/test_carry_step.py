import numpy as np
import pytest

from bench import carry
from bench.carry_step import phase_step

T_OLD = 250e-12
T_NEW = 249.9e-12
AT = 5e-9


def edges(step, glitch=-3e-12):
    """edges at T_OLD up to AT, then at T_NEW, later by step from the change on, with one
    period near the change moved by glitch and given back in the next"""
    before = np.arange(0.1e-9, AT, T_OLD)
    left = 1 - (AT - before[-1]) / T_OLD
    after = AT + T_NEW * (left + np.arange(40)) + step
    after[0] += glitch
    return np.concatenate([before, after])


@pytest.mark.parametrize("step", [2e-12, -5e-12])
def test_known_step_with_its_sign(step):
    assert phase_step(edges(step), AT) == pytest.approx(step, abs=0.05e-12)


def test_no_step_across_a_code_change():
    assert phase_step(edges(0.0, glitch=0.0), AT) == pytest.approx(0.0, abs=0.05e-12)


def test_short_or_garbled_record_fails():
    with pytest.raises(carry.CarryError):
        phase_step(edges(1e-12)[:25], AT)
    with pytest.raises(carry.CarryError):
        phase_step(edges(1e-12)[::-1], AT)
    with pytest.raises(carry.CarryError):
        phase_step(np.arange(0, 6e-9, T_OLD), AT, before=0.5e-12)
