import dataclasses
from pathlib import Path

import numpy as np
import pytest

from bench import count, spice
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


def test_carry_edge_checks_the_counter_before_the_next_q1_edge():
    time_axis = np.arange(0.0, 1.5e-9, STEP)
    waves = counter_waves(time_axis, 400e-12)
    waves["pre1"] = VDD * (((time_axis >= 400e-12) & (time_axis < 900e-12)) | (time_axis >= 1.4e-9))
    waves["k0"] = np.where(time_axis >= 1.45e-9, VDD, waves["k0"])
    assert carry_edge(time_axis, waves, VDD) == pytest.approx(400e-12, abs=STEP)
    waves["k0"] = np.where(time_axis >= 1.3e-9, VDD, waves["k0"])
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


def ramps(time_axis, start_level, changes, ramp=10e-12):
    """0 or VDD from start_level, with a linear ramp of `ramp` centred on each change time"""
    value = np.full_like(time_axis, VDD * start_level)
    level = start_level
    for when in changes:
        level = 1 - level
        share = np.clip((time_axis - when + ramp / 2) / ramp, 0.0, 1.0)
        after = time_axis >= when - ramp / 2
        value[after] = VDD * ((1 - level) + (2 * level - 1) * share[after])
    return value


def pilot_waves(late_p=90e-12, late_c=320e-12, ramp=10e-12, ref_time=1.2e-9):
    """ideal pilot: ta rising at 30 ps + k * PERIOD, q0 and q1 20 ps after a rising ta,
    a carry at 290 ps rippling 10 to 70 ps after it, and the reference at 1.2 ns"""
    time_axis = np.arange(0.0, 1.8e-9, STEP)
    ta_rises = 30e-12 + PERIOD * np.arange(8)
    sixth = PERIOD / 6

    def tap(delay, rising_first):
        changes = sorted(list(ta_rises + delay) + list(ta_rises + delay + PERIOD / 2))
        return ramps(time_axis, 0 if rising_first else 1, changes, ramp)

    waves = {"ta": tap(0.0, True), "tb": tap(sixth, False), "tc": tap(2 * sixth, True),
             "pre0": ramps(time_axis, 0, ta_rises[[0, 2, 4, 6]] + 20e-12, ramp),
             "pre1": ramps(time_axis, 0, ta_rises[[1, 3, 5, 7]] + 20e-12, ramp)}
    carry = ta_rises[1] + 20e-12
    for bit in range(5):
        waves[f"k{bit}"] = ramps(time_axis, 1, [carry + 10e-12 + 15e-12 * bit], ramp)
    waves["refb"] = ramps(time_axis, 0, [ref_time], ramp)
    waves["late_p"] = ramps(time_axis, 0, [ref_time + late_p], 1.5 * ramp)
    waves["late_c"] = ramps(time_axis, 0, [ref_time + late_c], 2 * ramp)
    return time_axis, waves


def test_moving_spans_known_answer():
    time_axis = np.arange(0.0, 200e-12, STEP)
    value = ramps(time_axis, 0, [50e-12, 150e-12], 20e-12)
    spans = count.moving_spans(time_axis, value, VDD)
    assert len(spans) == 2
    assert spans[0] == pytest.approx((42e-12, 58e-12), abs=2 * STEP)
    assert spans[1] == pytest.approx((142e-12, 158e-12), abs=2 * STEP)
    assert count.moving_spans(time_axis, np.full_like(time_axis, VDD), VDD) == []

    # a net that starts or ends between its rails moves there
    spans = count.moving_spans(time_axis, np.full_like(time_axis, VDD / 2), VDD)
    assert spans == [(0.0, time_axis[-1])]


def test_moving_spans_reject_garbled_waves():
    time_axis = np.arange(0.0, 100e-12, STEP)
    value = np.zeros_like(time_axis)
    with pytest.raises(CountError):
        count.moving_spans(time_axis, value[:-1], VDD)
    value[10] = np.nan
    with pytest.raises(CountError):
        count.moving_spans(time_axis, value, VDD)
    with pytest.raises(CountError):
        count.moving_spans(time_axis[::-1], np.zeros_like(time_axis), VDD)
    with pytest.raises(CountError):
        count.moving_spans(time_axis[:1], value[:1], VDD)


def test_edge_time_known_answer():
    time_axis = np.arange(0.0, 200e-12, STEP)
    for ramp in (20e-12, 40e-12):
        value = ramps(time_axis, 0, [80e-12], ramp)
        assert count.edge_time(time_axis, value, VDD) == pytest.approx(0.8 * ramp, abs=STEP)
    with pytest.raises(CountError):
        count.edge_time(time_axis, np.zeros_like(time_axis), VDD)
    with pytest.raises(CountError):
        count.edge_time(time_axis, ramps(time_axis, 1, [80e-12], 20e-12), VDD)


def test_pilot_timing_known_answer():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    assert timing.period == pytest.approx(PERIOD, abs=2 * STEP)
    assert timing.carry == pytest.approx(290e-12, abs=STEP)
    assert timing.ref_delay == pytest.approx(20e-12, abs=STEP)
    assert timing.record.end == pytest.approx(1.195e-9, abs=2 * STEP)
    assert timing.late_p == pytest.approx(90e-12, abs=STEP)
    assert timing.late_c == pytest.approx(320e-12, abs=STEP)
    assert timing.guards["refb"] == pytest.approx(8e-12, abs=STEP)
    assert timing.guards["late_p"] == pytest.approx(12e-12, abs=STEP)
    assert timing.guards["late_c"] == pytest.approx(16e-12, abs=STEP)
    assert timing.record.spans["k4"][-1] == pytest.approx((355e-12, 365e-12), abs=2 * STEP)


def test_sample_state_takes_each_clock_and_its_guard():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    carry = timing.carry

    # just after the q1 edge the early samples see it move, the late ones see it high
    state = count.sample_state(timing, carry)
    assert state["pe1"] is None and state["pl1"] == 1 and state["kl0"] == 0
    assert count.sample_state(timing, carry - 10e-12)["pe1"] is None
    assert count.sample_state(timing, carry - 40e-12)["pe1"] == 0

    # late_p reaches the q1 edge 90 ps after the reference, late_c the ripple 320 ps after it
    assert count.sample_state(timing, carry - 90e-12)["pl1"] is None
    assert count.sample_state(timing, carry - 90e-12)["pe1"] == 0
    assert count.sample_state(timing, carry + 40e-12 - 320e-12)["kl2"] is None
    assert count.sample_state(timing, carry + 40e-12 - 320e-12)["ke2"] == 1
    with pytest.raises(CountError):
        count.sample_state(timing, 1.3e-9)

    # a late sample past the pilot's own reference edge has no waveform to come from
    count.sample_state(timing, 1.19e-9 - 320e-12 - 20e-12)
    with pytest.raises(CountError):
        count.sample_state(timing, 1.19e-9 - 320e-12)


def test_simulated_offsets_run_what_the_pilot_cannot_clear_and_check_each_guard():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    chosen = count.simulated_offsets(timing)
    every = count.simulated_offsets(timing, every_moving=True)
    states = [count.sample_state(timing, count.reference_time(timing, index)) for index in range(96)]
    carry = count.STEPS_PER_OFFSET_PERIOD

    # ta and q1 caught together can decode a period off, so that offset runs
    assert carry - 2 in chosen
    assert all(index in chosen for index in range(96) if abs(count.predicted_error(timing, index)[-1]) > 1)

    # the settled offset either side of every prescaler and counter stretch runs, early and late
    step = PERIOD / count.STEPS_PER_OFFSET_PERIOD
    assert count.moving_stretches(states, "pl1")[0] == list(range(27, 34))
    assert carry - round(90e-12 / step) not in chosen
    for flop in count.FLOPS:
        if flop in count.RING_FLOPS:
            continue
        for stretch in count.moving_stretches(states, flop):
            assert stretch[0] == 0 or stretch[0] - 1 in chosen
            assert stretch[-1] == 95 or stretch[-1] + 1 in chosen

    # one whole stretch of each kind of tap edge has both its borders run
    for flop in count.RING_FLOPS:
        bordered = [stretch for stretch in count.moving_stretches(states, flop)
                    if stretch[0] - 1 in chosen and stretch[-1] + 1 in chosen]
        assert {states[stretch[0] - 1][flop] for stretch in bordered} == {0, 1}

    # mid-ripple the early counter sample moves but is never selected, and nothing runs where
    # every sample is settled
    assert states[57]["ke2"] is None and 57 not in chosen
    assert all(value is not None for value in states[40].values()) and 40 not in every
    assert set(chosen) <= set(every)
    assert set(every) == set(chosen) | {index for index, state in enumerate(states) if any(
        state[flop] is None for flop in count.FLOPS if flop not in count.RING_FLOPS)}
    assert 20 < len(chosen) < 40


def test_predicted_error_known_answers():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    step = PERIOD / count.STEPS_PER_OFFSET_PERIOD
    carry = count.STEPS_PER_OFFSET_PERIOD
    for index in (carry - round(40e-12 / step), carry + round(120e-12 / step)):
        assert count.predicted_error(timing, index)[-1] == 0

    # on a tap edge the moving ring sample costs at most one sixth either way
    tap_edge = carry - round((PERIOD + 20e-12 - PERIOD / 6) / step)
    assert count.sample_state(timing, count.reference_time(timing, tap_edge))["sb"] is None
    assert abs(count.predicted_error(timing, tap_edge)[-1]) <= 1

    # ta and q1 both caught moving: rho 5 read with q1 already high runs five sixths ahead
    assert count.predicted_error(timing, carry - 2)[-1] > 1


def test_predicted_error_sees_a_late_prescaler_sample_taken_too_soon():
    index = count.STEPS_PER_OFFSET_PERIOD - 1
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    assert count.predicted_error(timing, index)[-1] == 0
    timing = count.pilot_timing(*pilot_waves(late_p=10e-12), VDD, 1.18e-9)
    assert count.predicted_error(timing, index)[-1] == -6
    assert index in count.simulated_offsets(timing)


def test_check_settled_fails_on_a_flop_that_read_against_the_pilot():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    reference = timing.carry - 60e-12
    bits = count.sample_state(timing, reference)
    count.check_settled(timing, 30, reference, bits)
    for flop, wrong in (("kl4", 1), ("pe0", 0)):
        assert bits[flop] == 1 - wrong
        with pytest.raises(CountError, match=flop):
            count.check_settled(timing, 30, reference, dict(bits, **{flop: wrong}))


def test_offset_results_take_runs_where_they_exist():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    chosen = count.simulated_offsets(timing)
    runs = {index: (index, 0.0, 0, (0, 0, 0, 0, 0), 0) for index in chosen}
    runs[chosen[0]] = (chosen[0], 0.0, 0, (0, 0, 0, 0, 0), 3)
    results = count.offset_results(timing, runs)
    assert len(results) == 2 * count.STEPS_PER_OFFSET_PERIOD
    assert [result[0] for result in results] == list(range(len(results)))
    assert glitches([result[-1] for result in results]) == 1
    dropped = next(index for index in range(len(results)) if index not in runs)
    assert results[dropped][3] is None

    # a chosen offset without its run, or a run outside the offsets, must fail
    with pytest.raises(CountError):
        count.offset_results(timing, {index: runs[index] for index in chosen[1:]})
    with pytest.raises(CountError):
        count.offset_results(timing, {**runs, 200: runs[chosen[0]]})


def test_slice_deck_takes_the_step_asked():
    class Corner:
        def includes(self):
            return ".include header.spice\n"

    state = {"xcore.a": 0.7, "xcore.b": 0.0, "xcore.c": 0.7}
    default = count.deck(Corner(), (8, 121), 1e-9, 2e-9, state)
    assert f".tran {count.MAX_STEP:g} 2.0000e-09 0 {count.MAX_STEP:g} uic" in default
    coarse = count.deck(Corner(), (8, 121), 1e-9, 2e-9, state, step=3e-12)
    assert ".tran 3e-12 2.0000e-09 0 3e-12 uic" in coarse
    assert coarse.replace("3e-12", "2e-12") == default


def test_offsets_are_not_cleared_without_the_pilot_record():
    timing = count.pilot_timing(*pilot_waves(), VDD, 1.18e-9)
    with pytest.raises(CountError, match="no pilot record"):
        count.simulated_offsets(dataclasses.replace(timing, record=None))


def test_snapshot_starts_lead_each_reference_source():
    timing = count.Timing(period=250e-12, carry=400e-12, ref_delay=24e-12, late_p=90e-12, late_c=320e-12)
    starts = count.snapshot_starts(timing, [0, 48, 95])
    assert starts[0] == pytest.approx(400e-12 - 250e-12 - 24e-12 - 10e-12)
    assert starts[48] == pytest.approx(400e-12 - 24e-12 - 10e-12)
    assert starts[95] - starts[48] == pytest.approx(47 * 250e-12 / 48)


def test_slices_stop_a_tail_after_late_c():
    timing = count.Timing(period=250e-12, carry=400e-12, ref_delay=24e-12, late_p=90e-12, late_c=320e-12)
    assert count.slice_stop(timing, 48) == pytest.approx(400e-12 + 320e-12 + 100e-12)
    assert count.slice_stop(timing, 0) == pytest.approx(150e-12 + 320e-12 + 100e-12)


class PlainCorner:
    vdd = VDD
    temp = 25.0
    header = Path("/nokit/header.spice")

    def includes(self):
        return f".include {self.header}\n"

    def finish(self, deck):
        return deck + "Nn1 out in 0 0 nmos_lvt l=20n nfin=1\n"


def test_prefix_run_refuses_starts_it_cannot_pause_at_and_a_missing_snapshot(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", lambda *args, **kwargs: ({}, ""))
    for starts in ([], [-1e-12, 100e-12], [100e-12, 102e-12], [200e-12, 100e-12], [100e-12, 1.3e-9]):
        with pytest.raises(CountError, match="snapshot starts"):
            count.prefix_run(PlainCorner(), (8, 100), {}, 250e-12, starts, tmp_path)
    with pytest.raises(spice.SimError, match="missing snapshot 0"):
        count.prefix_run(PlainCorner(), (8, 100), {}, 250e-12, [100e-12, 120e-12], tmp_path)


def test_edge_drift_known_answer_in_both_orders():
    _, _, edges = origin_edges()
    later = [(time + 40e-15 * (k % 3 == 1), tap, edge) for k, (time, tap, edge) in enumerate(edges)]
    assert count.edge_drift(edges, later, 100e-12, 1.0e-9) == pytest.approx(40e-15, abs=1e-18)
    assert count.edge_drift(later, edges, 100e-12, 1.0e-9) == pytest.approx(40e-15, abs=1e-18)

    # a ring 0.4 ps off, one that stopped early or one with an edge out of order must fail
    off = [(time + 0.4e-12, tap, edge) for time, tap, edge in edges]
    with pytest.raises(CountError, match="off the unbroken run"):
        count.edge_drift(edges, off, 100e-12, 1.0e-9)
    with pytest.raises(CountError, match="edges against"):
        count.edge_drift(edges, [edge for edge in edges if edge[0] < 0.8e-9], 100e-12, 1.0e-9)
    swapped = list(edges)
    swapped[5], swapped[6] = (swapped[5][0],) + swapped[6][1:], (swapped[6][0],) + swapped[5][1:]
    with pytest.raises(CountError, match="edges against"):
        count.edge_drift(edges, swapped, 100e-12, 1.0e-9)
    with pytest.raises(CountError, match="edges against"):
        count.edge_drift([], [], 100e-12, 1.0e-9)


def test_resume_check_measures_the_resumed_pilot_against_the_pilot(tmp_path, monkeypatch):
    time_axis, waves = ring_waves()
    others = {name: np.zeros_like(time_axis) for name in count.PROBES + count.FLOPS if name not in waves}
    record = count.Record(time_axis=time_axis, waves=waves, vdd=VDD, spans={},
                          edges=tap_edges(time_axis, waves, VDD), end=1.2e-9)

    def fake_run(shift):
        def run(deck, folder, name="run", values=(), foreground=False):
            late = time_axis > 200e-12
            columns = []
            for name in count.PROBES + count.FLOPS:
                columns += [time_axis[late] + shift, waves[name][late] if name in waves else others[name][late]]
            np.savetxt(Path(folder) / "count.dat", np.column_stack(columns))
            return {}, ""
        return run

    monkeypatch.setattr(spice, "run", fake_run(20e-15))
    drift = count.resume_check(PlainCorner(), (8, 121), {}, PERIOD, tmp_path / "s.bin", record, tmp_path / "near")
    assert drift == pytest.approx(20e-15, abs=2e-15)
    assert "dtemp=-2" in (tmp_path / "near" / "slice.sp").read_text()
    monkeypatch.setattr(spice, "run", fake_run(0.4e-12))
    with pytest.raises(CountError, match="off the unbroken run"):
        count.resume_check(PlainCorner(), (8, 121), {}, PERIOD, tmp_path / "s.bin", record, tmp_path / "far")


class FakeRing:
    """settle() on a ring whose band b has the period bases[b] at fine 0, shortened by
    slope per fine code; a run at any other step than MAX_STEP reads probe_error off"""

    def __init__(self, bases, slope=0.0005, probe_error=0.0):
        self.bases, self.slope, self.probe_error = bases, slope, probe_error
        self.calls = []

    def period(self, code):
        coarse, fine = code
        return self.bases[coarse] * (1 - self.slope * fine)

    def __call__(self, corner, code, folder, step=count.MAX_STEP):
        self.calls.append((code, step))
        error = 0.0 if step == count.MAX_STEP else self.probe_error
        return count.Settled(period=self.period(code) * (1 + error), state={"step": step})

    def steps(self, code):
        return [step for called, step in self.calls if called == code]


def bands_from(first, ratio=1.06):
    return [first * ratio ** band for band in range(64)]


def test_find_code_known_answer_in_the_band_below_the_middle(monkeypatch, tmp_path):
    ring = FakeRing(bands_from(200e-12))
    monkeypatch.setattr(count, "settle", ring)
    code, settled = count.find_code(None, tmp_path, 2)

    # band 4 is the slowest whose middle code reaches 250 ps: 252.5 ps at fine 0, 236.3 at 128
    assert code == (4, 20)
    assert ring.period((4, 19)) > 250e-12 >= ring.period(code)
    assert settled.state["step"] == count.MAX_STEP
    for needed in ((4, 0), (4, count.FINE_MIDDLE), code):
        assert count.MAX_STEP in ring.steps(needed)


def test_find_code_known_answer_in_the_band_above(monkeypatch, tmp_path):
    # band 2 is fast at fine 0, and band 3's middle code is slow, so the code lies in band 3
    bases = [150e-12, 200e-12, 249e-12, 275e-12] + bands_from(300e-12)[:60]
    ring = FakeRing(bases, slope=0.0006)
    monkeypatch.setattr(count, "settle", ring)
    code, settled = count.find_code(None, tmp_path, 2)
    assert code == (3, 152)
    assert ring.period((3, 151)) > 250e-12 >= ring.period(code)
    assert settled.state["step"] == count.MAX_STEP


@pytest.mark.parametrize("error", [-0.009, 0.009])
def test_find_code_probes_coarsely_and_ends_where_full_runs_would(monkeypatch, tmp_path, error):
    exact = FakeRing(bands_from(200e-12))
    monkeypatch.setattr(count, "settle", exact)
    expected = count.find_code(None, tmp_path, 2)[0]

    # probes read up to 0.9% off either way: the far ones stay coarse, every one near the
    # target and every code that the interpolation takes is run at the full step
    ring = FakeRing(bands_from(200e-12), probe_error=error)
    monkeypatch.setattr(count, "settle", ring)
    code, settled = count.find_code(None, tmp_path, 2)
    assert code == expected
    assert settled.state["step"] == count.MAX_STEP
    assert ring.steps((20, count.FINE_MIDDLE)) == [count.PROBE_STEP]
    assert ring.steps((0, count.FINE_MIDDLE)) == [count.PROBE_STEP]
    full = {called for called, step in ring.calls if step == count.MAX_STEP}
    needed = {(code[0], 0), (code[0], count.FINE_MIDDLE), code}
    assert needed <= full
    assert all(abs(ring.period(called) / 250e-12 - 1) < 2 * count.PROBE_GUARD for called in full - needed)


def test_find_code_runs_a_probe_near_the_target_at_the_full_step(monkeypatch, tmp_path):
    # band 3's middle code is 0.6% slow of 250 ps, inside the guard
    middle = 250e-12 * 1.006
    ring = FakeRing([middle / (1 - 0.0005 * 128) * 1.06 ** (band - 3) for band in range(64)])
    monkeypatch.setattr(count, "settle", ring)
    code, _ = count.find_code(None, tmp_path, 2)
    assert ring.steps((3, count.FINE_MIDDLE)) == [count.PROBE_STEP, count.MAX_STEP]
    assert code[0] == 2


def test_find_code_fails_when_no_probe_reaches_the_target_or_a_probe_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(count, "settle", FakeRing(bands_from(300e-12)))
    with pytest.raises(CountError):
        count.find_code(None, tmp_path, 2)

    ring = FakeRing(bands_from(200e-12))

    def failing(corner, code, folder, step=count.MAX_STEP):
        if step == count.PROBE_STEP and code == (20, count.FINE_MIDDLE):
            raise SimError("ngspice: timestep too small")
        return ring(corner, code, folder, step)
    monkeypatch.setattr(count, "settle", failing)
    with pytest.raises(SimError):
        count.find_code(None, tmp_path, 2)


def test_settle_deck_takes_the_step_asked(monkeypatch, tmp_path):
    decks = []

    class Corner:
        vdd = 0.7

        def includes(self):
            return ".include header.spice\n"

        def finish(self, deck):
            return deck

    def run(deck, folder, name):
        decks.append(deck)
        raise SimError("stop here")

    monkeypatch.setattr(count.spice, "run", run)
    for step in (count.MAX_STEP, count.PROBE_STEP):
        with pytest.raises(SimError):
            count.settle(Corner(), (8, 121), tmp_path, step)
    assert "tran 2e-12 4e-09 2e-09 2e-12 uic" in decks[0]
    assert "tran 4e-12 4e-09 2e-09 4e-12 uic" in decks[1]
    assert decks[1].replace("4e-12", "2e-12") == decks[0]


def test_resumed_slice_names_its_snapshot_from_the_run_folder(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    corner = spice.Corner(name="ss", process="ss", vdd=0.7, temp=25.0, header=header, netlist=netlist,
                          folder=tmp_path)
    decks = []

    def run(deck, folder, name="run", values=(), foreground=False):
        decks.append(deck)
        raise SimError("stop here")

    monkeypatch.setattr(spice, "run", run)
    state = {"xcore.a": 0.7, "xcore.b": 0.0, "xcore.c": 0.7}
    base = tmp_path / "Run Folder"
    with pytest.raises(SimError):
        count.resumed_slice(corner, (8, 121), state, 1e-9, 1.5e-9, base / "prefix" / "snapshot0.bin",
                            base / "offsets" / "3", "t")
    assert "snload slice.sp ../../prefix/snapshot0.bin" in decks[0]
    assert "Run Folder" not in decks[0]

    # ngspice would fold an upper-case name on the way
    with pytest.raises(count.CountError, match="upper-case"):
        count.resumed_slice(corner, (8, 121), state, 1e-9, 1.5e-9, base / "Prefix" / "snapshot0.bin",
                            base / "offsets" / "3", "t")
