import re

import numpy as np
import pytest

from bench import carry, carry_step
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


def ring_edges(changes, period=T_OLD, start=0.1e-9, stop=30e-9):
    """edges of a ring at one period that is moved later by each (time, step) from that time on"""
    times = np.arange(start, stop, period)
    for at, step in changes:
        times[times > at] += step
    return times


@pytest.mark.parametrize("phase", [0.05, 0.3, 0.7])
def test_phase_read_from_the_edges(phase):
    times = ring_edges([])
    at = times[20] + phase * T_OLD
    assert carry_step.edge_phase(times, at) == pytest.approx(phase, abs=1e-3)


def test_sequence_gives_each_change_its_step_phase_and_way():
    plan = [(5.1e-9, 0.2, -3e-12), (8.0e-9, 0.6, 4e-12), (11.2e-9, 0.9, -1e-12)]
    starts = ring_edges([])
    changes, shift = [], 0.0
    for near, phase, step in plan:
        before = starts[starts + shift <= near][-1] + shift
        changes.append((before + phase * T_OLD, step))
        shift += step
    times = ring_edges(changes)
    found = carry_step.sequence_steps(times, [changes[0][0], changes[2][0]], [changes[1][0]])
    assert [step.up for step in found] == [True, False, True]
    for step, (_, phase, size) in zip(found, plan):
        assert step.phase == pytest.approx(phase, abs=2e-3)
        assert step.step_s == pytest.approx(size, abs=0.05e-12)


def test_sequence_that_does_not_alternate_or_crowds_fails():
    times = ring_edges([])
    with pytest.raises(carry.CarryError):
        carry_step.sequence_steps(times, [5e-9, 11e-9], [])
    with pytest.raises(carry.CarryError):
        carry_step.sequence_steps(times, [8e-9], [5e-9])
    with pytest.raises(carry.CarryError):
        carry_step.sequence_steps(times, [5e-9], [6e-9])
    with pytest.raises(carry.CarryError):
        carry_step.sequence_steps(times, [], [])
    with pytest.raises(carry.CarryError):
        carry_step.sequence_steps(times, [5e-9, np.nan], [8e-9])


def steps(*rows):
    return [carry_step.PhaseStep(phase, size, up) for phase, size, up in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_change_each_way_by_magnitude(order):
    rows = steps((0.1, -2e-12, True), (0.4, 5e-12, True), (0.6, -7e-12, True),
                 (0.2, 3e-12, False), (0.8, -1e-12, False), (0.9, 2e-12, False))[::order]
    up, down = carry_step.worst_steps(rows)
    assert (up.phase, up.step_s, up.up) == (0.6, -7e-12, True)
    assert (down.phase, down.step_s, down.up) == (0.2, 3e-12, False)


def test_worst_needs_both_ways_and_finite_values():
    with pytest.raises(carry.CarryError):
        carry_step.worst_steps(steps((0.1, -2e-12, True), (0.4, 5e-12, True)))
    with pytest.raises(carry.CarryError):
        carry_step.worst_steps(steps((0.1, np.nan, True), (0.4, 5e-12, False)))
    with pytest.raises(carry.CarryError):
        carry_step.worst_steps(steps((1.2, 1e-12, True), (0.4, 5e-12, False)))
    with pytest.raises(carry.CarryError):
        carry_step.worst_steps([])


def test_model_step_names_its_carry():
    result = carry_step.CarryPhases((191, 192), tuple(steps((0.1, -2e-12, True), (0.3, 4e-12, False),
                                                            (0.6, -5e-12, True), (0.7, 1e-12, False))))
    step = result.model_step()
    assert (step.up_s, step.down_s, step.at) == (-5e-12, 4e-12, 192)


def test_deck_takes_its_fine_lines_from_the_select_line():
    period = 256e-12
    plan = carry_step.plan()
    text = carry_step.fill_deck(carry.DECK.read_text(), "* corner\n", 2, (191, 192), period, plan)
    assert "pwl" not in "".join(line for line in text.splitlines() if line.startswith("Vf"))
    # 191 to 192 raises bit 6 with the select line, lowers bits 0 to 5 and holds bit 7
    assert re.findall(r"^Ef(\d) f\d_drive 0 select 0 1$", text, re.M) == ["6"]
    assert re.findall(r"^Ef(\d) f\d_drive 0 vdig select 1$", text, re.M) == [str(bit) for bit in range(6)]
    assert re.search(r"^Vf7 f7_drive 0 \{vdd\*1\}$", text, re.M)
    assert len(re.findall(r"^aphase\d ", text, re.M)) == carry_step.PHASES
    requests, stop = carry_step.schedule(period, plan)
    assert np.all(np.diff(requests) >= carry.JUDGED + carry.STATIC + 2 * period)
    assert re.search(rf"^\.param up=.* stop={stop:g} ", text, re.M)
    assert re.search(r"^wrdata carry\.dat v\(ta\) v\(select\)$", text, re.M)
    delays = [float(value) for value in re.findall(r"^\.model phase\d d_dff clk_delay=(\S+)", text, re.M)]
    assert delays[1] == pytest.approx(period / 8 - carry_step.LATENCY, abs=1e-15)
    assert delays[0] == pytest.approx(period - carry_step.LATENCY, abs=1e-15)
    assert delays[5] == pytest.approx(5 * period / 8 - carry_step.LATENCY, abs=1e-15)


def test_deck_without_its_fine_sources_fails():
    text = carry.DECK.read_text()
    with pytest.raises(carry.CarryError):
        carry_step.fill_deck(re.sub(r"^Vf3 .*\n", "", text, flags=re.M), "* corner\n", 2, (127, 128), 256e-12,
                             carry_step.plan())
    with pytest.raises(carry.CarryError):
        carry_step.fill_deck(re.sub(r"^wrdata .*\n", "", text, flags=re.M), "* corner\n", 2, (127, 128), 256e-12,
                             carry_step.plan())


def test_held_lines_keep_their_level():
    lines = carry_step.drive_lines(63, 64)
    assert lines[7] == "Vf7 f7_drive 0 {vdd*0}"
    assert lines[6] == "Ef6 f6_drive 0 select 0 1"
    assert lines[0] == "Ef0 f0_drive 0 vdig select 1"
    assert carry_step.drive_lines(128, 127)[7] == "Ef7 f7_drive 0 vdig select 1"
