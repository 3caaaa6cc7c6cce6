import numpy as np
import pytest

from bench import count
from bench.count import (CountError, carry_edge, count_error, glitches, sample_codes,
                         settled_state, tap_edges, true_count)
from bench.spice import SimError

VDD = 0.7
PERIOD = 240e-12
STEP = 0.5e-12


def ring_waves(duration=1.2e-9, start=30e-12):
    """taps of an ideal three-stage ring, ta rising at start + k * PERIOD"""
    time_axis = np.arange(0.0, duration, STEP)
    sixth = PERIOD / 6

    def square(delay, rising_first):
        phase = ((time_axis - start - delay) % PERIOD) < PERIOD / 2
        return VDD * (phase if rising_first else ~phase)

    waves = {"ta": square(0.0, True), "tb": square(sixth, False), "tc": square(2 * sixth, True)}
    return time_axis, waves


def origin_edges(offset=30e-12):
    time_axis, waves = ring_waves(start=offset)
    return time_axis, waves, tap_edges(time_axis, waves, VDD)


def test_tap_edges_follow_the_ring():
    _, _, edges = origin_edges()
    labels = [edge[1:] for edge in edges if edge[0] > 30e-12 + 1e-13]
    assert labels[:6] == list(count.SIXTH_EDGES[1:]) + [count.SIXTH_EDGES[0]]
    spacing = np.diff([edge[0] for edge in edges])
    assert np.allclose(spacing, PERIOD / 6, atol=STEP)


def test_true_count_known_answers():
    _, _, edges = origin_edges()
    carry = 30e-12 + 2 * PERIOD + 20e-12
    origin = 30e-12 + 2 * PERIOD
    assert true_count(edges, carry, origin + 1e-12) == 0
    assert true_count(edges, carry, origin - 1e-12) == 767
    assert true_count(edges, carry, origin + PERIOD + 1e-12) == 6
    assert true_count(edges, carry, origin + 2.5 * PERIOD + 1e-12) == 15
    assert true_count(edges, carry, origin + PERIOD / 6 + 1e-12) == 1
    assert true_count(edges, carry, origin - PERIOD / 6 - 1e-12) == 766


def test_true_count_rejects_a_tap_out_of_order():
    time_axis, waves = ring_waves()
    waves["tb"], waves["tc"] = waves["tc"], waves["tb"]
    edges = tap_edges(time_axis, waves, VDD)
    with pytest.raises(CountError):
        true_count(edges, 30e-12 + 2 * PERIOD + 20e-12, 30e-12 + 2.2 * PERIOD)


def test_true_count_rejects_missing_or_outside_edges():
    _, _, edges = origin_edges()
    carry = 30e-12 + 2 * PERIOD + 20e-12
    with pytest.raises(CountError):
        true_count([], carry, carry)
    with pytest.raises(CountError):
        true_count(edges, carry, 5e-9)
    with pytest.raises(CountError):
        true_count(edges, 1e-12, 0.5e-9)


def counter_waves(time_axis, carry, bits_before=0b11111, bits_after=0):
    waves = {"pre1": VDD * (time_axis >= carry)}
    for bit in range(5):
        before = (bits_before >> bit) & 1
        after = (bits_after >> bit) & 1
        waves[f"k{bit}"] = VDD * np.where(time_axis < carry + 50e-12 + 10e-12 * bit, before, after)
    return waves


def test_carry_edge_found_and_checked():
    time_axis = np.arange(0.0, 1e-9, STEP)
    assert carry_edge(time_axis, counter_waves(time_axis, 400e-12), VDD) == pytest.approx(400e-12,
                                                                                           abs=STEP)
    with pytest.raises(CountError):
        carry_edge(time_axis, counter_waves(time_axis, 400e-12, bits_before=0b11110), VDD)
    with pytest.raises(CountError):
        carry_edge(time_axis, counter_waves(time_axis, 400e-12, bits_after=0b00010), VDD)
    waves = counter_waves(time_axis, 400e-12)
    waves["pre1"] = np.zeros_like(time_axis)
    with pytest.raises(CountError):
        carry_edge(time_axis, waves, VDD)


def flop_waves(time_axis, bits):
    return {flop: np.full_like(time_axis, VDD * bits.get(flop, 0)) for flop in count.FLOPS}


def test_sample_codes_bit_order():
    time_axis = np.arange(0.0, 300e-12, STEP)
    bits = {"sa": 1, "pe0": 1, "pl1": 1, "ke0": 1, "kl4": 1}
    assert sample_codes(flop_waves(time_axis, bits), time_axis, VDD) == (0b100, 0b01, 0b10, 1, 16)
    bits = {"sc": 1, "pe1": 1, "pl0": 1, "ke4": 1, "kl0": 1}
    assert sample_codes(flop_waves(time_axis, bits), time_axis, VDD) == (0b001, 0b10, 0b01, 16, 1)


def test_sample_codes_reject_an_undecided_flop():
    time_axis = np.arange(0.0, 300e-12, STEP)
    waves = flop_waves(time_axis, {})
    waves["ke2"] = np.full_like(time_axis, VDD / 2)
    with pytest.raises(CountError):
        sample_codes(waves, time_axis, VDD)
    waves = flop_waves(time_axis, {})
    waves["sb"] = np.where(time_axis < time_axis[-1] - 20e-12, 0.0, VDD)
    with pytest.raises(CountError):
        sample_codes(waves, time_axis, VDD)
    with pytest.raises(CountError):
        sample_codes(flop_waves(time_axis[:1], {}), time_axis[:1], VDD)


def test_count_error_sign_and_worst_previous_rho():
    # rho 2, j 1 (code 10), k 3: count 6 * 13 + 2 = 80
    codes = (0b101, 0b10, 0b10, 3, 3)
    assert count_error(codes, 80) == 0
    assert count_error(codes, 79) == 1
    assert count_error(codes, 82) == -2
    with pytest.raises(ValueError):
        count_error(codes, 768)

    # an invalid ring code decodes to 78..83 over the previous rho
    invalid = (0b111, 0b10, 0b10, 3, 3)
    assert count_error(invalid, 81) == -3
    assert count_error(invalid, 80) == 3
    assert count_error((0b000, 0b10, 0b10, 3, 3), 78) == 5


def test_count_error_wraps():
    assert count_error((0b110, 0b11, 0b11, 0, 0), 767) == 1
    assert count_error((0b010, 0b01, 0b01, 31, 31), 0) == -1


def test_glitches_count_only_errors_beyond_one_step():
    assert glitches([0, 1, -1, 2, -2, 0]) == 2
    assert glitches([-5]) == 1
    assert glitches([0, 0]) == 0
    with pytest.raises(CountError):
        glitches([])


def write_settle(path, rows, names=("time", "ta", "xcore.a", "xcore.b", "xcore.c", "n.xcore.x#di")):
    lines = [" ".join(names)] + [" ".join(f"{value:.6e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_settled_state_period_and_row(tmp_path):
    time_axis, waves = ring_waves(duration=2e-9)
    rows = np.column_stack([time_axis, waves["ta"], waves["ta"] * 0 + 0.1, waves["tb"],
                            waves["tc"], waves["ta"] * 0])
    path = tmp_path / "settle.dat"
    write_settle(path, rows)
    settled = settled_state(path, VDD)
    assert settled.period == pytest.approx(PERIOD, abs=STEP)
    assert settled.state["ta"] < 0.1 * VDD
    assert "n.xcore.x#di" not in settled.state
    assert set(settled.state) == {"ta", "xcore.a", "xcore.b", "xcore.c"}


def test_settled_state_rejects_garbled_files(tmp_path):
    with pytest.raises(SimError):
        settled_state(tmp_path / "missing.dat", VDD)
    path = tmp_path / "short.dat"
    write_settle(path, [[0.0, 0.0, 0.0, 0.0, 0.0, 0.0], [1e-12, 0.7, 0.0, 0.0, 0.0, 0.0]])
    with pytest.raises(CountError):
        settled_state(path, VDD)
    path.write_text("time ta\n0 0 0\n1 1\n")
    with pytest.raises(CountError):
        settled_state(path, VDD)
    path.write_text("time ta\n0 x\n1 y\n")
    with pytest.raises(CountError):
        settled_state(path, VDD)
