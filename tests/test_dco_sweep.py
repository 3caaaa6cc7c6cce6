import csv
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import dco_sweep
from bench.dco_sweep import TableError
from bench.spice import Corner, SimError
from rings import fake_sweep, ring

CASES = Path(__file__).parent / "cases"


def two_bands():
    with open(CASES / "dco_two_bands.csv") as handle:
        return {(int(row["coarse"]), int(row["fine"])): float(row["hz"]) for row in csv.DictReader(handle)}


def band(low, high, coarse):
    return {(coarse, 0): low, (coarse, 255): high}


def table_of(*ranges):
    table = {}
    for coarse, (low, high) in enumerate(ranges):
        table.update(band(low, high, coarse))
    return table


def test_fine_gain_known_answer():
    gains = dco_sweep.fine_gain(two_bands())
    codes = np.array([0, 128, 255])
    expected = np.polyfit(codes, [4.0e9, 4.2e9, 4.4e9], 1)[0]
    assert gains[0] == pytest.approx(expected, rel=1e-9)
    assert gains[0] == pytest.approx(1.5686e6, rel=1e-3)
    assert gains[1] == pytest.approx(0.3e9 / 255, rel=1e-9)


def test_fine_gain_keeps_its_sign():
    gains = dco_sweep.fine_gain(table_of((4.4e9, 4.0e9)))
    assert gains[0] == pytest.approx(-0.4e9 / 255)


def test_spread_known_answer_in_both_orders():
    first = dco_sweep.gain_spread_pct(two_bands())
    assert first == pytest.approx(100 * (1.5686 - 1.17647) / (1.5686 + 1.17647), rel=1e-3)
    swapped = table_of((3.6e9, 3.9e9), (3.0e9, 3.4e9))
    assert dco_sweep.gain_spread_pct(swapped) == pytest.approx(100 * 0.1 / 0.7)
    assert dco_sweep.gain_spread_pct(table_of((3.0e9, 3.4e9), (2.6e9, 2.9e9))) == pytest.approx(100 * 0.1 / 0.7)


def test_spread_with_falling_mean_fails():
    with pytest.raises(TableError):
        dco_sweep.gain_spread_pct(table_of((3.4e9, 3.0e9), (3.0e9, 2.6e9)))


def test_overlap_against_the_wider_band_in_both_orders():
    # 0.1 GHz of overlap, ranges 0.5 and 0.4 GHz: 20 %, not 25 %
    assert dco_sweep.overlap_pct(table_of((3.8e9, 4.3e9), (3.5e9, 3.9e9))) == pytest.approx(20.0)
    assert dco_sweep.overlap_pct(table_of((3.8e9, 4.2e9), (3.4e9, 3.9e9))) == pytest.approx(20.0)


def test_overlap_takes_the_worst_pair_in_both_orders():
    narrow_first = table_of((3.6e9, 4.0e9), (3.2e9, 3.64e9), (2.9e9, 3.32e9))
    narrow_last = table_of((3.6e9, 4.0e9), (3.28e9, 3.64e9), (2.9e9, 3.32e9))
    assert dco_sweep.overlap_pct(narrow_first) == pytest.approx(100 * 0.04 / 0.44)
    assert dco_sweep.overlap_pct(narrow_last) == pytest.approx(100 * 0.04 / 0.42)


def test_gap_gives_negative_overlap():
    assert dco_sweep.overlap_pct(two_bands()) == pytest.approx(-25.0)


def test_bands_meet_the_window():
    table = table_of((4.1e9, 4.5e9), (3.9e9, 4.3e9), (1.5e9, 2.0e9), (1.5e9, 1.99e9))
    assert dco_sweep.bands(table) == [1, 2]
    assert dco_sweep.bands(table, (1.0e9, 1.6e9)) == [2, 3]


def test_bands_outside_the_window_are_not_judged():
    table = table_of((5.0e9, 5.1e9), (3.6e9, 4.0e9), (3.3e9, 3.7e9))
    assert dco_sweep.overlap_pct(table) == pytest.approx(25.0)
    assert dco_sweep.gain_spread_pct(table) == pytest.approx(0.0, abs=1e-9)


def test_preset_picks_the_code_farthest_from_the_ends():
    table = table_of((3.8e9, 4.2e9), (3.2e9, 4.1e9))
    # band 0 would need code 178.5, band 1 code 249
    assert dco_sweep.preset_code(table, 4.08e9) == (0, 178)
    table = table_of((3.9e9, 4.1e9), (3.9e9, 4.3e9))
    assert dco_sweep.preset_code(table, 4.08e9) == (1, 115)


def test_preset_interpolates_middle_codes():
    table = {(0, 0): 3.0e9, (0, 128): 3.2e9, (0, 255): 3.8e9}
    assert dco_sweep.preset_code(table, 3.1e9) == (0, 64)
    assert dco_sweep.preset_code(table, 3.5e9) == (0, 192)


@pytest.mark.parametrize("target", [4.5e9, 3.81e9, 0.0, math.nan])
def test_preset_out_of_reach_fails(target):
    with pytest.raises(TableError):
        dco_sweep.preset_code(table_of((3.8e9, 4.2e9)), target)


@pytest.mark.parametrize("table", [
    {},
    None,
    {(0, 0): 4.0e9},
    {(0, 0): 4.0e9, (0, 255): "fast"},
    {(0, 0): 4.0e9, (0, 255): math.nan},
    {(0, 0): 4.0e9, (0, 255): -4.2e9},
    {(0, 0): 4.0e9, (64, 255): 4.2e9, (64, 0): 4.0e9},
    {(0, 0): 4.0e9, (0, 256): 4.2e9},
    {(0, 0): 4.0e9, (0, 1.5): 4.2e9},
    {(0, 0, 1): 4.0e9, (0, 255): 4.2e9},
    {"0,0": 4.0e9, (0, 255): 4.2e9},
])
def test_garbled_tables_fail(table):
    for function in (dco_sweep.fine_gain, dco_sweep.bands, dco_sweep.overlap_pct, dco_sweep.gain_spread_pct,
                     dco_sweep.coverage_gap_hz):
        with pytest.raises(TableError):
            function(table)
    with pytest.raises(TableError):
        dco_sweep.preset_code(table, 4.1e9)


def test_no_band_in_the_window_fails():
    table = table_of((5.0e9, 5.5e9), (4.5e9, 5.1e9))
    with pytest.raises(TableError):
        dco_sweep.gain_spread_pct(table)
    with pytest.raises(TableError):
        dco_sweep.overlap_pct(table)


def write_wave(path, hz, periods, vdd=0.7, step=1e-12):
    time = np.arange(0, periods / hz, step)
    value = vdd / 2 * (1 - np.cos(2 * np.pi * hz * time))
    path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))


def test_frequency_of_a_written_wave(tmp_path):
    path = tmp_path / "code0.dat"
    write_wave(path, 3.0e9, dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 4)
    assert dco_sweep.tap_frequency(path, 0.7) == pytest.approx(3.0e9, rel=1e-4)


def test_short_or_missing_wave_fails(tmp_path):
    path = tmp_path / "code0.dat"
    write_wave(path, 3.0e9, 5)
    with pytest.raises(SimError):
        dco_sweep.tap_frequency(path, 0.7)
    with pytest.raises(SimError):
        dco_sweep.tap_frequency(tmp_path / "none.dat", 0.7)
    path.write_text("0 0.1\n1e-12 garbled\n")
    with pytest.raises(SimError):
        dco_sweep.tap_frequency(path, 0.7)


def test_deck_sets_each_code_bit(tmp_path):
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, header=tmp_path / "h.sp",
                    netlist=tmp_path / "n.sp", folder=tmp_path, params={})
    deck = dco_sweep._deck(corner, [(5, 1), (32, 128)], 2e-12)
    levels = [line.split()[1:] for line in deck.splitlines() if line.startswith("alter")]
    first = dict((pin, float(value)) for pin, _, _, value in levels[:14])
    second = dict((pin, float(value)) for pin, _, _, value in levels[14:])
    assert [first[f"vc{k}"] for k in range(6)] == [0.7, 0, 0.7, 0, 0, 0]
    assert [first[f"vf{k}"] for k in range(8)] == [0.7] + [0] * 7
    assert [second[f"vc{k}"] for k in range(6)] == [0] * 5 + [0.7]
    assert [second[f"vf{k}"] for k in range(8)] == [0] * 7 + [0.7]
    assert deck.count("tran ") == 2 and "code1.dat" in deck


def test_sweep_rejects_bad_codes(tmp_path):
    with pytest.raises(TableError):
        dco_sweep.sweep(None, [(0, 300)], tmp_path)
    with pytest.raises(TableError):
        dco_sweep.sweep(None, [], tmp_path)


def test_gap_in_the_window_is_found():
    covered = table_of((3.9e9, 4.3e9), (3.0e9, 3.95e9), (1.9e9, 3.1e9))
    assert dco_sweep.coverage_gap_hz(covered) == 0.0
    # band 1 stops at 3.915 GHz and band 0, which does not count, starts at 4.05 GHz
    gap_below_top = table_of((4.05e9, 4.3e9), (3.5e9, 3.915e9), (1.9e9, 3.6e9))
    assert dco_sweep.coverage_gap_hz(gap_below_top) == pytest.approx(0.085e9)
    two_gaps = table_of((3.9e9, 4.3e9), (3.0e9, 3.7e9), (1.9e9, 2.9e9))
    assert dco_sweep.coverage_gap_hz(two_gaps) == pytest.approx(0.2e9)
    assert dco_sweep.coverage_gap_hz(table_of((3.9e9, 4.3e9), (2.8e9, 3.8e9), (1.9e9, 2.9e9))) == pytest.approx(0.1e9)


def test_window_ends_not_reached():
    assert dco_sweep.coverage_gap_hz(table_of((3.0e9, 3.9e9), (2.1e9, 3.1e9))) == pytest.approx(0.1e9)
    assert dco_sweep.coverage_gap_hz(table_of((3.0e9, 4.1e9), (2.2e9, 3.1e9))) == pytest.approx(0.2e9)


def test_droop_stretch_known_answer():
    from bench.droop import stretch_pct
    before = np.arange(0, 3.0e-9, 250e-12)
    after = 4.1e-9 + np.arange(0, 2.0e-9, 260e-12)
    edges = np.concatenate([before, after])
    assert stretch_pct(edges, 3.0e-9, 4.0e-9) == pytest.approx(4.0)
    shrink = np.concatenate([before, 4.1e-9 + np.arange(0, 2.0e-9, 240e-12)])
    assert stretch_pct(shrink, 3.0e-9, 4.0e-9) == pytest.approx(-4.0)


def test_droop_takes_the_first_period_after_the_edge():
    from bench.droop import stretch_pct
    before = np.arange(0, 3.0e-9, 250e-12)
    after = 4.1e-9 + np.cumsum([0, 265e-12, 255e-12, 255e-12])
    assert stretch_pct(np.concatenate([before, after]), 3.0e-9, 4.0e-9) == pytest.approx(6.0)


def test_droop_without_edges_fails():
    from bench.droop import stretch_pct
    from bench.waveform import WaveformError
    with pytest.raises(WaveformError):
        stretch_pct(np.arange(0, 3.0e-9, 250e-12), 3.0e-9, 4.0e-9)
    with pytest.raises(WaveformError):
        stretch_pct(4.1e-9 + np.arange(0, 2.0e-9, 250e-12), 3.0e-9, 4.0e-9)


def test_frequency_takes_its_window_alone(tmp_path):
    # a ring that runs at 3 GHz through its window and at 2 GHz after it
    step = 1e-12
    window = (dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 0.75) / 3.0e9
    time = np.arange(0, window + 10 / 2.0e9, step)
    phase = np.where(time < window, 3.0e9 * time, 3.0e9 * window + 2.0e9 * (time - window))
    value = 0.35 * (1 - np.cos(2 * np.pi * phase))
    path = tmp_path / "code0.dat"
    path.write_text("".join(f"{t:.6e} {v:.6e}\n" for t, v in zip(time, value)))
    assert dco_sweep.tap_frequency(path, 0.7) == pytest.approx(3.0e9, rel=1e-4)


def test_one_edge_short_of_the_window_fails(tmp_path):
    path = tmp_path / "code0.dat"
    write_wave(path, 3.0e9, dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 0.25)
    with pytest.raises(SimError):
        dco_sweep.tap_frequency(path, 0.7)


def test_each_run_pauses_on_its_edge_count(tmp_path):
    corner = Corner(name="ff", process="ff", vdd=0.735, temp=-40, header=tmp_path / "h.sp",
                    netlist=tmp_path / "n.sp", folder=tmp_path, params={})
    deck = dco_sweep._deck(corner, [(0, 0), (63, 255)], 10e-12)
    wanted = dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1
    assert deck.count(f"if edges ge {wanted}\n") == 2
    assert deck.count("resume\n") == 2 and deck.count("stop when time > $&check\n") == 4
    assert deck.count(f"while rounds lt {dco_sweep.STOP_ROUNDS}\n") == 2
    assert "v(ta) ge 0.3675\n" in deck

    # every run ends at the stop that the slowest band needs, pauses or not
    stops = [float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran ")]
    periods = dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1.5
    assert stops == pytest.approx([periods / dco_sweep.lowest_hz(0), periods / dco_sweep.lowest_hz(63)], rel=1e-3)
    lines = deck.splitlines()
    for start in [k for k, line in enumerate(lines) if line.startswith("tran ")]:
        assert lines[start - 1] == "stop when time > $&check" and lines[start - 3] == "delete all"


def whole(frequency):
    return {(coarse, fine): frequency(coarse, fine) for coarse in range(64) for fine in (0, 255)}


def test_window_sweep_takes_the_window_and_one_band_each_side(monkeypatch, tmp_path):
    calls = fake_sweep(monkeypatch, ring)
    table = dco_sweep.window_sweep(None, tmp_path)
    inside = dco_sweep.bands(whole(ring))
    assert sorted({coarse for coarse, _ in table}) == [0, *range(inside[0] - 1, inside[-1] + 2), 63]
    assert calls[0] == [(0, 0), (0, 255), (63, 0), (63, 255)]
    assert all(fine in (0, 255) for call in calls for _, fine in call)
    for figure in (dco_sweep.overlap_pct, dco_sweep.gain_spread_pct, dco_sweep.coverage_gap_hz, dco_sweep.bands):
        assert figure(table) == figure(whole(ring))


def test_window_sweep_widens_past_a_wrong_guess(monkeypatch, tmp_path):
    # the period bends between the outer bands, so the straight guess stops short at the slow end
    def bent(coarse, fine):
        return ring(coarse, fine) * (1 + 0.25 * math.sin(math.pi * coarse / 63))
    calls = fake_sweep(monkeypatch, bent)
    table = dco_sweep.window_sweep(None, tmp_path)
    guess = dco_sweep.predicted_bands({code: bent(*code) for code in calls[0]})
    inside = dco_sweep.bands(whole(bent))
    assert inside[-1] > guess[-1] + 1 and len(calls) > 2
    assert set(range(inside[0] - 1, inside[-1] + 2)) <= {coarse for coarse, _ in table}
    assert inside[-1] + 2 not in {coarse for coarse, _ in table}
    for figure in (dco_sweep.overlap_pct, dco_sweep.gain_spread_pct, dco_sweep.bands):
        assert figure(table) == figure(whole(bent))


def test_window_at_the_end_of_the_coarse_range_needs_no_band_beyond(monkeypatch, tmp_path):
    def fast(coarse, fine):
        return ring(coarse, fine, fastest=9.2e9, slowest=2.1e9)
    fake_sweep(monkeypatch, fast)
    table = dco_sweep.window_sweep(None, tmp_path)
    assert dco_sweep.bands(table)[-1] == 63
    assert dco_sweep.bands(table) == dco_sweep.bands(whole(fast))


def test_predicted_bands_known_answer():
    # periods 1/6 and 1/1 ns at fine 0, 1/7.2 and 1/1.2 at fine 255, both linear in the code
    table = {(0, 0): 6e9, (0, 255): 7.2e9, (63, 0): 1e9, (63, 255): 1.2e9}
    low_ok = [n for n in range(64) if 1 / (1 / 7.2 + (1 / 1.2 - 1 / 7.2) * n / 63) >= 2]
    high_ok = [n for n in range(64) if 1 / (1 / 6 + (1 / 1 - 1 / 6) * n / 63) <= 4]
    assert dco_sweep.predicted_bands(table) == sorted(set(low_ok) & set(high_ok))
    assert dco_sweep.predicted_bands(table) == list(range(7, 33))
    with pytest.raises(TableError):
        dco_sweep.predicted_bands({(0, 0): 6e9, (0, 255): 7.2e9, (63, 0): 1e9})


def bands_from(first, *ranges):
    return {(first + k, fine): hz for k, span in enumerate(ranges) for fine, hz in zip((0, 255), span)}


def test_band_beyond_the_window_that_meets_it_is_not_a_spare():
    spans = [(4.6e9, 5.0e9), (3.9e9, 4.3e9), (3.0e9, 3.95e9), (1.9e9, 3.1e9), (1.5e9, 1.95e9)]
    table = bands_from(5, *spans)
    assert dco_sweep.missing_bands(table) == []
    dco_sweep.check_window_margin(table)

    # a spare that reaches into the window is part of it and needs a spare of its own
    low_inside = bands_from(5, (3.7e9, 4.05e9), *spans[1:])
    assert dco_sweep.missing_bands(low_inside) == [4]
    high_inside = bands_from(5, *spans[:-1], (1.6e9, 2.05e9))
    assert dco_sweep.missing_bands(high_inside) == [10]
    for short in (low_inside, high_inside):
        with pytest.raises(TableError):
            dco_sweep.check_window_margin(short)

    # no band left out inside the window, and none beyond the ends of the coarse range
    hole = {code: hz for code, hz in table.items() if code[0] != 7}
    assert dco_sweep.missing_bands(hole) == [7]
    assert dco_sweep.missing_bands(bands_from(0, *spans[1:])) == []
    assert dco_sweep.missing_bands(bands_from(60, *spans[:-1])) == []


def test_band_list_takes_both_fine_ends():
    assert dco_sweep.band_ends([3, 1]) == [(1, 0), (1, 255), (3, 0), (3, 255)]


@pytest.mark.parametrize("bands", [None, "every", ""])
def test_dco_bench_with_an_unknown_band_choice_or_outside_signoff_fails(bands):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("SIGNOFF_") and key != "TILECLK_DCO_BANDS"}
    if bands is not None:
        env["TILECLK_DCO_BANDS"] = bands
    result = subprocess.run([sys.executable, "-m", "bench.dco"], cwd=CASES.parent.parent, env=env,
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    assert result.returncode != 0
    assert "dco bench failed" in result.stderr and "=" not in result.stdout
    assert ("TILECLK_DCO_BANDS" in result.stderr) == (bands is not None)


def test_own_step_known_answer():
    assert dco_sweep.own_step(4.0e9, 60) == pytest.approx(1 / 240e9, rel=1e-12)
    assert dco_sweep.own_step("2e9", 50) == pytest.approx(10e-12, rel=1e-12)


def test_own_step_rejects_bad_input():
    for hz, steps in ((None, 60), ("garbled", 60), (0.0, 60), (-4e9, 60), (float("nan"), 60),
                      (4e9, 49), (4e9, 60.0), (4e9, True)):
        with pytest.raises(TableError):
            dco_sweep.own_step(hz, steps)


def test_own_steps_follow_the_fast_end_and_never_go_below_the_slow_period_step(tmp_path):
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, header=tmp_path / "h.sp",
                    netlist=tmp_path / "n.sp", folder=tmp_path, params={})
    slow = 1 / (dco_sweep.STEPS_PER_SLOW_PERIOD * dco_sweep.lowest_hz(10))
    deck = dco_sweep._deck(corner, [(10, 0), (10, 255), (10, 0)], 10e-12, [1 / (60 * 4e9), 1 / (60 * 4e9), slow / 2])
    steps = [float(line.split()[1]) for line in deck.splitlines() if line.startswith("tran ")]
    assert steps == pytest.approx([1 / 240e9, 1 / 240e9, slow], rel=1e-3)


def test_sweep_without_an_expected_frequency_fails(tmp_path):
    with pytest.raises(TableError):
        dco_sweep.sweep(None, [(10, 0), (10, 255)], tmp_path, expected={(10, 0): 3e9}, steps=60)
    with pytest.raises(TableError):
        dco_sweep.sweep(None, [(10, 0)], tmp_path, expected={(10, 0): "garbled"}, steps=60)


def test_predicted_hz_known_answer():
    table = {(0, 0): 6e9, (0, 255): 7.2e9, (63, 0): 1e9, (63, 255): 1.2e9}
    predicted = dco_sweep.predicted_hz(table, [(21, 0), (21, 255)])
    assert predicted[21, 0] == pytest.approx(1 / (1 / 6e9 + (1 / 1e9 - 1 / 6e9) / 3))
    assert predicted[21, 255] == pytest.approx(1 / (1 / 7.2e9 + (1 / 1.2e9 - 1 / 7.2e9) / 3))
    with pytest.raises(TableError):
        dco_sweep.predicted_hz(table, [(21, 128)])
    with pytest.raises(TableError):
        dco_sweep.predicted_hz({(0, 0): 6e9, (0, 255): 7.2e9}, [(21, 0)])
