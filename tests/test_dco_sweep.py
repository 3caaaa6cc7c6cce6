import csv
import dataclasses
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
    for code, coarse, fine in (((5, 1), [0.7, 0, 0.7, 0, 0, 0], [0.7] + [0] * 7),
                               ((32, 128), [0] * 5 + [0.7], [0] * 7 + [0.7])):
        deck = dco_sweep._deck(corner, code, 3, 2e-12, {})
        levels = dict((words[1], float(words[4])) for words in map(str.split, deck.splitlines())
                      if words and words[0] == "alter")
        assert [levels[f"vc{k}"] for k in range(6)] == coarse
        assert [levels[f"vf{k}"] for k in range(8)] == fine
        assert deck.count("tran ") == 1 and "wrdata code3.dat v(ta)" in deck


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
    wanted = dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1
    periods = dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1.5
    for coarse, fine in ((0, 0), (63, 255)):
        deck = dco_sweep._deck(corner, (coarse, fine), 0, 10e-12, {})
        assert deck.count(f"if edges ge {wanted}\n") == 1
        assert deck.count("resume\n") == 1 and deck.count("stop when time > $&check\n") == 2
        assert deck.count(f"while rounds lt {dco_sweep.STOP_ROUNDS}\n") == 1
        assert "v(ta) ge 0.3675\n" in deck

        # every run ends at the stop that the slowest band needs, pauses or not
        lines = deck.splitlines()
        (start,) = [k for k, line in enumerate(lines) if line.startswith("tran ")]
        assert float(lines[start].split()[2]) == pytest.approx(periods / dco_sweep.lowest_hz(coarse), rel=1e-3)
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
    limits = [dco_sweep.step_limit(10, 10e-12, own) for own in (1 / (60 * 4e9), slow / 2, None)]
    assert limits == pytest.approx([1 / 240e9, slow, slow], rel=1e-9)
    assert dco_sweep.step_limit(10, slow / 3) == pytest.approx(slow / 3)
    deck = dco_sweep._deck(corner, (10, 0), 0, limits[0], {})
    steps = [float(line.split()[1]) for line in deck.splitlines() if line.startswith("tran ")]
    assert steps == pytest.approx([1 / 240e9], rel=1e-3)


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


CORE = """.subckt dco_core vdd vss en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc
xbias vdd vss en nbias pbias bias_mirror
xring vdd vss nbias pbias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 a b c dco
.ends
"""


def driver_netlist(stages=3, lines=range(8), extra=""):
    """a dco whose fine lines each drive a chain of inverters, beside a ring stage and a switch"""
    rows = [".subckt dco vdd vss nbias pbias c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 a b c",
            "Npi1 b a pv1 pv1 pmos_lvt L=40n nfin=300",
            "Nni1 b a nv1 nv1 nmos_lvt L=40n nfin=300",
            "Nps1 pv1 pbias vdd vdd pmos_lvt L=40n nfin=523",
            "Ncs0_a cb0_a c0 vss vss nmos_lvt L=20n nfin=16"]
    for k in lines:
        nodes = [f"f{k}"] + [f"s{stage}_{k}" for stage in range(stages)]
        for source, drain in zip(nodes, nodes[1:]):
            rows += [f"Np{drain} {drain} {source} vdd vdd pmos_lvt L=20n nfin=1 $ a comment",
                     f"Nn{drain} {drain} {source} vss vss nmos_lvt L=20n nfin=1"]
        rows.append(f"Nfs{k} fb{k} {nodes[-1]} vss vss nmos_lvt L=20n nfin=34")
    return "\n".join(rows + [extra, ".ends", ".subckt tap_buffer vdd vss in out",
                              "Np out in vdd vdd pmos_lvt L=20n nfin=6", "Nn out in vss vss nmos_lvt L=20n nfin=6",
                              ".ends", ""])


def core_nets(tmp_path, text=CORE):
    path = tmp_path / "dco_core.sp"
    path.write_text(text)
    return dco_sweep._core_nets(dco_sweep.CORE_PINS, path)


def test_fine_chains_known_answer(tmp_path):
    chains = dco_sweep.fine_chains(driver_netlist(), core_nets(tmp_path))
    assert len(chains) == 24
    assert ("f0", "xcore.xring.s0_0") in chains and ("xcore.xring.s1_7", "xcore.xring.s2_7") in chains

    # the ring stage, its starving device, the switches and the tap buffer are no fine drivers
    assert not any(node.endswith((".b", ".pv1", ".cb0_a", ".fb0", "out")) for pair in chains for node in pair)


@pytest.mark.parametrize("fine", [0b10000001, 0b01111110])
def test_start_levels_follow_each_bit_down_the_chain(tmp_path, fine):
    chains = dco_sweep.fine_chains(driver_netlist(), core_nets(tmp_path))
    levels = dco_sweep.start_levels(chains, fine, 0.7)
    assert len(levels) == 8 * 2 + 24
    for k in range(8):
        high = 0.7 if (fine >> k) & 1 else 0.0
        assert levels[f"f{k}"] == levels[f"f{k}_drive"] == high
        assert [levels[f"xcore.xring.s{stage}_{k}"] for stage in range(3)] == [0.7 - high, high, 0.7 - high]


def test_deck_starts_the_drivers_at_the_code(tmp_path):
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, header=tmp_path / "h.sp",
                    netlist=tmp_path / "n.sp", folder=tmp_path, params={})
    chains = dco_sweep.fine_chains(driver_netlist(), core_nets(tmp_path))
    deck = dco_sweep._deck(corner, (36, 128), 0, 6.467e-12, dco_sweep.start_levels(chains, 128, 0.7))
    (line,) = [line for line in deck.splitlines() if line.startswith(".ic ")]
    held = dict(word[2:].split(")=") for word in line.split()[1:])
    assert held["xcore.a"] == "0" and held["xcore.b"] == "{vdd}" and held["xcore.c"] == "0"
    assert held["f7"] == held["f7_drive"] == held["xcore.xring.s1_7"] == "0.7"
    assert held["xcore.xring.s2_7"] == held["f6"] == held["xcore.xring.s1_6"] == "0"
    assert held["xcore.xring.s2_6"] == "0.7"
    assert "tran 6.467e-12 " in deck and deck.rstrip().endswith(".end")


def test_the_real_drivers_open_their_switch_for_a_high_bit():
    netlist = "\n".join((dco_sweep.spice.ROOT / "spice" / f"{name}.sp").read_text()
                        for name in ("bias_mirror", "dco", "tap_buffer"))
    chains = dco_sweep.fine_chains(netlist)
    switches = {words[2]: words[1] for words in map(str.split, netlist.splitlines())
                if words and words[0].startswith("Nfs")}
    assert len(switches) == 8
    for fine in (0b10000000, 0b01111111):
        levels = dco_sweep.start_levels(chains, fine, 0.7)
        for k in range(8):
            gate = f"xcore.xring.{[g for g, d in switches.items() if d == f'fb{k}'][0]}"
            assert levels[gate] == (0.0 if (fine >> k) & 1 else 0.7)


@pytest.mark.parametrize("netlist, match", [
    (driver_netlist().replace(".subckt dco ", ".subckt other "), "no dco"),
    (driver_netlist() + driver_netlist(), "twice"),
    (driver_netlist(lines=range(7)), "f7 drives no inverter"),
    (driver_netlist(extra="Nbroken x1 x2"), "unreadable"),
    (driver_netlist().replace(" a b c\n", " a b\n", 1), "ports"),
])
def test_garbled_driver_netlists_fail(tmp_path, netlist, match):
    with pytest.raises(TableError, match=match):
        chains = dco_sweep.fine_chains(netlist, core_nets(tmp_path))
        dco_sweep.start_levels(chains, 0, 0.7)


@pytest.mark.parametrize("text", [CORE.replace("dco_core", "other"), CORE.replace(" dco\n", " dco\nxring2 dco\n"),
                                  CORE.replace(" ta tb tc", " ta tb")])
def test_garbled_core_fails(tmp_path, text):
    with pytest.raises(TableError):
        core_nets(tmp_path, text)


def fake_ngspice(monkeypatch, aborted=()):
    """spice.run answered with a wave at a frequency set by the code, or with an aborted log for
    the codes in aborted; returns the decks run, by code"""
    decks = {}

    def run(deck, folder, name="run", values=(), foreground=False):
        levels = {words[1]: float(words[4]) for words in map(str.split, deck.splitlines()) if words and words[0] == "alter"}
        coarse = sum(1 << k for k in range(6) if levels[f"vc{k}"] > 0)
        fine = sum(1 << k for k in range(8) if levels[f"vf{k}"] > 0)
        decks[coarse, fine] = deck
        if (coarse, fine) in aborted:
            dco_sweep.spice.check_log("doAnalyses: TRAN:  Timestep too small; time = 1.48379e-11, "
                                      "timestep = 8.08375e-24: trouble with node \"en\"\n")
        index = deck.split("wrdata code")[1].split(".dat")[0]
        Path(folder).mkdir(parents=True, exist_ok=True)
        write_wave(Path(folder) / f"code{index}.dat", 1e9 + 1e7 * coarse + 1e5 * fine, 24, vdd=0.7, step=2e-12)
        return {}, ""
    monkeypatch.setattr(dco_sweep.spice, "run", run)
    return decks


def test_sweep_starts_every_code_from_its_own_levels(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(driver_netlist())
    corner = Corner(name="tt", process="tt", vdd=0.7, temp=25, header=tmp_path / "h.sp",
                    netlist=netlist, folder=tmp_path, params={})
    decks = fake_ngspice(monkeypatch)
    codes = [(36, 128), (36, 0), (5, 255)]
    table = dco_sweep.sweep(corner, codes, tmp_path / "sweep", jobs=2)
    assert table == pytest.approx({code: 1e9 + 1e7 * code[0] + 1e5 * code[1] for code in codes}, rel=1e-4)
    for coarse, fine in codes:
        (line,) = [line for line in decks[coarse, fine].splitlines() if line.startswith(".ic ")]
        for k in range(8):
            high = "0.7" if (fine >> k) & 1 else "0"
            low = "0" if high == "0.7" else "0.7"
            assert f" v(f{k})={high} " in line and f" v(xcore.xring.s0_{k})={low} " in line


def test_an_aborted_code_fails_the_sweep(monkeypatch, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(driver_netlist())
    corner = Corner(name="ff", process="ff", vdd=0.7, temp=-40, header=tmp_path / "h.sp",
                    netlist=netlist, folder=tmp_path, params={})
    fake_ngspice(monkeypatch, aborted={(36, 128)})
    with pytest.raises(SimError, match="Timestep too small"):
        dco_sweep.sweep(corner, [(36, 0), (36, 128), (36, 255)], tmp_path / "sweep", jobs=2)

    # a cell netlist without the dco, or none at all
    (tmp_path / "other.spice").write_text(driver_netlist().replace(".subckt dco ", ".subckt other "))
    with pytest.raises(TableError):
        dco_sweep.sweep(dataclasses.replace(corner, netlist=tmp_path / "other.spice"), [(36, 0)], tmp_path / "none")
    with pytest.raises(OSError):
        dco_sweep.sweep(dataclasses.replace(corner, netlist=tmp_path / "none.spice"), [(36, 0)], tmp_path / "none")
