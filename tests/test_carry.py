import numpy as np
import pytest

from bench import carry
from bench.carry import (CarryError, code_step, excursion, fill_deck, judge_pair, pair_statics,
                         period_spans, static_period)
from bench.spice import SimError, read_wrdata

PERIOD = 250e-12
STEP = 0.125e-12


def edges_from(periods, start=0.1e-9):
    return start + np.concatenate([[0.0], np.cumsum(periods)])


def stepped(first_period, second_period, glitch_up=None, glitch_down=None):
    """rising edges of a ring held at first, second and first again, around carry.UP and carry.DOWN"""
    periods, time = [], 0.1e-9
    for stop, period, glitch in ((carry.UP, first_period, None), (carry.DOWN, second_period, glitch_up),
                                 (carry.STOP + 0.3e-9, first_period, glitch_down)):
        first = True
        while time < stop:
            length = glitch if first and glitch is not None and time > carry.UP else period
            first = False
            periods.append(length)
            time += length
    return edges_from(periods)


def test_static_period_takes_whole_periods_only():
    edges = edges_from([PERIOD] * 10 + [300e-12] * 10)
    assert static_period(edges, 0.0, edges[10] + 1e-15) == pytest.approx(PERIOD)
    assert static_period(edges, edges[10], edges[-1]) == pytest.approx(300e-12)
    assert static_period(edges, edges[8], edges[13]) == pytest.approx((2 * PERIOD + 3 * 300e-12) / 5)


def test_static_window_with_too_few_periods_fails():
    with pytest.raises(CarryError):
        static_period(edges_from([PERIOD] * 10), 0.1e-9, 0.1e-9 + 2.5 * PERIOD)


def test_long_glitch_counts_against_the_slower_static_period():
    edges = edges_from([PERIOD] * 8 + [PERIOD + 4 * STEP] + [PERIOD - STEP] * 8)
    distance, worst = excursion(edges, edges[8] + 1e-12, PERIOD, PERIOD - STEP)
    assert distance == pytest.approx(4 * STEP)
    assert worst == pytest.approx(PERIOD + 4 * STEP)


def test_short_glitch_counts_against_the_faster_static_period():
    edges = edges_from([PERIOD] * 8 + [PERIOD - 3 * STEP] + [PERIOD - STEP] * 8)
    distance, _ = excursion(edges, edges[8] + 1e-12, PERIOD, PERIOD - STEP)
    assert distance == pytest.approx(2 * STEP)

    # the same glitch on the step back, where the old period is the faster one
    edges = edges_from([PERIOD - STEP] * 8 + [PERIOD - 3 * STEP] + [PERIOD] * 8)
    distance, _ = excursion(edges, edges[8] + 1e-12, PERIOD - STEP, PERIOD)
    assert distance == pytest.approx(2 * STEP)


def test_period_between_the_static_periods_is_no_excursion():
    edges = edges_from([PERIOD] * 8 + [PERIOD - STEP / 2] + [PERIOD - STEP] * 8)
    assert excursion(edges, edges[8] + 1e-12, PERIOD, PERIOD - STEP)[0] == pytest.approx(0.0, abs=1e-18)


def test_worst_of_two_unequal_glitches_in_both_orders():
    for first, second in ((PERIOD + 5 * STEP, PERIOD - 2 * STEP), (PERIOD - 2 * STEP, PERIOD + 5 * STEP)):
        edges = edges_from([PERIOD] * 8 + [first, second] + [PERIOD] * 8)
        distance, worst = excursion(edges, edges[8] + 1e-12, PERIOD, PERIOD)
        assert distance == pytest.approx(5 * STEP)
        assert worst == pytest.approx(PERIOD + 5 * STEP)


def test_glitch_after_the_judged_span_is_not_taken():
    edges = edges_from([PERIOD] * 8 + [PERIOD] * 8 + [PERIOD + 9 * STEP] + [PERIOD] * 4)
    assert excursion(edges, edges[8] + 1e-12, PERIOD, PERIOD, judged=1e-9)[0] == pytest.approx(0.0, abs=1e-18)


def test_record_that_ends_inside_the_judged_span_fails():
    edges = edges_from([PERIOD] * 10)
    with pytest.raises(CarryError):
        excursion(edges, edges[8], PERIOD, PERIOD)


def test_code_step_known_answer_and_sign():
    codes = [63, 64, 127, 128, 191, 192]
    periods = [260e-12 - STEP * code for code in codes]
    assert code_step(codes, periods) == pytest.approx(STEP, rel=1e-6)
    with pytest.raises(CarryError):
        code_step(codes, [200e-12 + STEP * code for code in codes])
    with pytest.raises(CarryError):
        code_step([127, 127], [PERIOD, PERIOD])


def test_pair_judged_in_both_directions():
    edges = stepped(PERIOD, PERIOD - STEP, glitch_up=PERIOD + 6 * STEP, glitch_down=PERIOD - 4 * STEP)
    statics = pair_statics(edges, 127, 128)
    assert statics["before"] == (127, pytest.approx(PERIOD))
    assert statics["held"] == (128, pytest.approx(PERIOD - STEP))
    assert statics["after"] == (127, pytest.approx(PERIOD))
    _, rows = judge_pair(edges, 127, 128)
    (up, up_distance, up_worst, up_new), (down, down_distance, _, down_new) = rows
    assert (up.old, up.new, down.old, down.new) == (127, 128, 128, 127)
    assert up_distance == pytest.approx(6 * STEP)
    assert up_worst == pytest.approx(PERIOD + 6 * STEP)
    assert up_new == pytest.approx(PERIOD - STEP)
    assert down_distance == pytest.approx(3 * STEP)
    assert down_new == pytest.approx(PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(CarryError):
        period_spans([1e-9])
    with pytest.raises(CarryError):
        period_spans([1e-9, 0.5e-9, 2e-9])


def test_fill_deck_puts_the_corner_and_codes_in_place():
    text = carry.DECK.read_text()
    filled = fill_deck(text, ".include /corner/header.spice\n.include /corner/cells.spice\n", 21, 63, 64)
    assert ".include /corner/header.spice\n.include /corner/cells.spice\n" in filled
    assert "7nm_TT" not in filled and "pre_osdi" not in filled and "BUFx2_ASAP7_75t_L A VDD" not in filled
    assert "../spice" not in filled and f"{carry.spice.ROOT}/spice/dco_core.sp" in filled
    assert ".param coarse=21 first=63 second=64" in filled
    assert f".param up={carry.UP:g} down={carry.DOWN:g}" in filled
    assert filled.splitlines()[0] == text.splitlines()[0]


def test_fill_deck_without_its_blocks_fails():
    text = carry.DECK.read_text()
    with pytest.raises(CarryError):
        fill_deck(text.replace("* typical corner", "* corner"), "", 0, 127, 128)
    with pytest.raises(CarryError):
        fill_deck(text.replace(".param coarse=", ".param band="), "", 0, 127, 128)


def test_missing_or_garbled_waveform_fails(tmp_path):
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "carry.dat", 1)
    (tmp_path / "carry.dat").write_text("0 0.1\n1e-12 oops\n")
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "carry.dat", 1)


def ramp(time_axis, at, rising, edge=20e-12):
    fraction = np.clip((time_axis - at) / edge, 0.0, 1.0)
    return 0.7 * (fraction if rising else 1.0 - fraction)


def test_line_skew_known_answer_in_both_directions():
    time_axis = np.arange(0.0, 8e-9, 1e-12)
    change = carry.Change(5e-9, 127, 128)

    # a bit that rises opens its switch, so its line falls; bit 7 is 40 ps late here
    lines = [ramp(time_axis, 5.06e-9, rising=True) for _ in range(7)] + [ramp(time_axis, 5.10e-9, rising=False)]
    assert carry.line_skew(time_axis, lines, change, 0.35) == pytest.approx(40e-12, abs=0.5e-12)

    # bit 0 late instead, on the step back
    back = carry.Change(5e-9, 128, 127)
    lines = ([ramp(time_axis, 5.09e-9, rising=False)] + [ramp(time_axis, 5.06e-9, rising=False) for _ in range(6)]
             + [ramp(time_axis, 5.06e-9, rising=True)])
    assert carry.line_skew(time_axis, lines, back, 0.35) == pytest.approx(30e-12, abs=0.5e-12)


def test_line_skew_ignores_lines_that_stay():
    time_axis = np.arange(0.0, 8e-9, 1e-12)
    lines = [np.full_like(time_axis, 0.7) for _ in range(8)]
    lines[0] = ramp(time_axis, 5.05e-9, rising=True)
    assert carry.line_skew(time_axis, lines, carry.Change(5e-9, 63, 62), 0.35) == pytest.approx(0.0, abs=1e-15)


def test_line_that_never_moves_or_moves_the_wrong_way_fails():
    time_axis = np.arange(0.0, 8e-9, 1e-12)
    still = [np.zeros_like(time_axis) for _ in range(8)]
    with pytest.raises(CarryError):
        carry.line_skew(time_axis, still, carry.Change(5e-9, 127, 128), 0.35)
    wrong = [ramp(time_axis, 5.06e-9, rising=False) for _ in range(8)]
    with pytest.raises(CarryError):
        carry.line_skew(time_axis, wrong, carry.Change(5e-9, 127, 128), 0.35)


def test_run_with_missing_lines_fails(tmp_path):
    (tmp_path / "carry.dat").write_text("".join(f"{k * 1e-12:g} 0.1\n" for k in range(5)))
    with pytest.raises(SimError):
        carry.read_run(tmp_path / "carry.dat", 0.7)


def fake_sweep(hz, runs):
    def sweep(corner, codes, folder, jobs=3):
        runs.extend(codes)
        return {code: hz(code) for code in codes}
    return sweep


def test_code_search_runs_each_code_once(monkeypatch, tmp_path):
    # 4 GHz lies near the middle of band 21, 60 MHz a band and 1 MHz a fine code
    def hz(code):
        return 4.0e9 + 60e6 * (21 - code[0]) + 1e6 * (code[1] - 128) + 0.4e6

    runs = []
    monkeypatch.setattr(carry.dco_sweep, "sweep", fake_sweep(hz, runs))
    coarse, fine = carry.find_code(None, tmp_path, 2)
    assert coarse == 21 and fine == 128
    assert sorted(runs) == sorted({(0, 128), (20, 128)} | {(c, f) for c in (21, 22) for f in (0, 128, 255)})


@pytest.mark.parametrize("power", [0.5, 2.0])
def test_code_search_walks_from_a_wrong_guess(monkeypatch, tmp_path, power):
    # period far from even in the band, so that the anchors miss band 9 from above and below
    def hz(code):
        return 1.0 / (200e-12 + 50e-12 * ((code[0] + 0.5) / 10) ** power - 0.1e-12 * (code[1] - 128))

    runs = []
    monkeypatch.setattr(carry.dco_sweep, "sweep", fake_sweep(hz, runs))
    coarse, fine = carry.find_code(None, tmp_path, 2)
    wanted = {(c, f) for c in (9, 10) for f in (0, 128, 255)}
    assert wanted <= set(runs) and {c for c, _ in runs} - {0, 20, 9, 10}
    assert len(runs) == len(set(runs))
    assert coarse in (9, 10) and abs(1 / hz((coarse, fine)) - 250e-12) < 0.2e-12


def test_code_search_without_a_band_at_the_target_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(carry.dco_sweep, "sweep",
                        lambda corner, codes, folder, jobs=3: {code: 1e9 + 1e6 * code[1] - 1e7 * code[0]
                                                               for code in codes})
    with pytest.raises(carry.dco_sweep.TableError):
        carry.find_code(None, tmp_path, 2)


def test_code_search_with_garbled_anchors_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(carry.dco_sweep, "sweep",
                        lambda corner, codes, folder, jobs=3: {code: 4e9 + 1e7 * code[0] for code in codes})
    with pytest.raises(CarryError):
        carry.find_code(None, tmp_path, 2)
