import re
from pathlib import Path

import numpy as np
import pytest

from bench import loop
from bench.spice import Corner, SimError
from model.dco import ModelError


def clock(freq, stop, step=1e-12, start=0.0):
    time = np.arange(0, stop, step)
    value = np.where((time >= start) & (np.sin(2 * np.pi * freq * (time - start)) > 0), 0.7, 0.0)
    return time, value


def run_waveforms(out_freq, bias_on=0.1e-9, cycles=6):
    stop = loop.ref_edge(loop.START_EDGE + cycles + 1) + 0.2e-9
    time = np.arange(0, stop, 1e-12)
    ref = np.where(((time - loop.REF_DELAY) % loop.T_REF < loop.T_REF / 2) & (time >= loop.REF_DELAY), 0.7, 0.0)
    _, out = clock(out_freq, stop)
    enable = np.where(time > bias_on, 0.7, 0.0)
    return time, ref, out, enable


def test_cycle_frequencies_known_clock():
    time, ref, out, enable = run_waveforms(3.92e9)
    bounds, per_cycle = loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)
    assert bounds.size == 7
    assert bounds[0] == pytest.approx(loop.ref_edge(loop.START_EDGE) - loop.REF_EDGE / 2, abs=2e-12)
    assert np.allclose(per_cycle, 3.92e9, rtol=2e-3)
    _, faster = loop.cycle_frequencies(time, ref, clock(4.08e9, time[-1] + 1e-12)[1], enable, 0.7, 6)
    assert np.allclose(faster, 4.08e9, rtol=2e-3)


def test_cycle_frequencies_bias_after_the_first_edge_fails():
    time, ref, out, enable = run_waveforms(4e9, bias_on=loop.ref_edge(0) + 30e-12)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)


def test_cycle_frequencies_bias_toggling_fails():
    time, ref, out, enable = run_waveforms(4e9)
    enable = np.where((time > 20e-9) & (time < 21e-9), 0.0, enable)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, enable, 0.7, 6)
    with pytest.raises(SimError):
        loop.cycle_frequencies(time, ref, out, np.zeros_like(time), 0.7, 6)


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


def fine_lines(codes, time, change_times):
    """eight lines, f7 first, that take each code at its change time"""
    lines = np.zeros((8, time.size))
    for code, start in zip(codes, change_times):
        for bit in range(8):
            lines[7 - bit, time >= start] = 0.7 * ((code >> bit) & 1)
    return lines


def test_fine_codes_msb_first_and_in_order():
    time = np.arange(0, 20e-9, 1e-12)
    lines = fine_lines([90, 128, 1, 255], time, [0.0, 5e-9, 10e-9, 15e-9])
    assert list(loop.fine_codes(time, lines, 0.7, [2e-9, 7e-9, 12e-9, 17e-9])) == [90, 128, 1, 255]
    assert list(loop.fine_codes(time, lines, 0.7, [12e-9, 7e-9])) == [1, 128]


def test_fine_codes_bad_lines_or_instants_fail():
    time = np.arange(0, 20e-9, 1e-12)
    lines = fine_lines([90], time, [0.0])
    with pytest.raises(SimError):
        loop.fine_codes(time, lines[:7], 0.7, [2e-9])
    with pytest.raises(SimError):
        loop.fine_codes(time, lines, 0.7, [25e-9])


def test_first_move_finds_the_cycle_of_the_first_code_change():
    time = np.arange(0, 40e-9, 1e-12)
    bounds = np.arange(0, 41e-9, 4e-9)[:10]
    lines = fine_lines([90, 92, 95], time, [0.0, 12.05e-9, 16.05e-9])
    moved, codes = loop.first_move(time, lines, 0.7, bounds)
    assert moved == 3
    assert list(codes) == [90, 90, 90, 92, 95, 95, 95, 95, 95]
    with pytest.raises(SimError):
        loop.first_move(time, fine_lines([90], time, [0.0]), 0.7, bounds)


def test_step_tau_ns_of_a_known_settling():
    middle = (np.arange(loop.LAST + 1) + 0.5) * loop.T_REF
    per_cycle = 4e9 * (1 - 0.02 * np.exp(-np.maximum(middle - 3 * loop.T_REF, 0) / 30e-9))
    assert loop.step_tau_ns(per_cycle, 4e9) == pytest.approx(30, rel=0.05)
    rising = 4e9 * (1 + 0.02 * np.exp(-np.maximum(middle - 3 * loop.T_REF, 0) / 15e-9))
    assert loop.step_tau_ns(rising, 4e9) == pytest.approx(15, rel=0.05)
    with pytest.raises(ModelError):
        loop.step_tau_ns(np.full(loop.LAST + 1, 3.92e9), 4e9)
    with pytest.raises(ModelError):
        loop.step_tau_ns(np.where(np.arange(loop.LAST + 1) == 9, np.nan, per_cycle), 4e9)


def test_corner_deck_replaces_the_corner_block():
    corner = Corner("ss", "ss", 0.665, 125, Path("/corner/header.spice"), Path("/corner/cells.spice"),
                    Path("/corner"), {})
    text = loop.corner_deck(corner)
    lines = text.splitlines()
    assert lines[0] == loop.DECK.read_text().splitlines()[0]
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert "7nm_TT" not in text and "../spice/" not in text and ".param vdd=0.7" not in text
    assert text.count(".include") == 4
    assert "tran 4p" in text
    with pytest.raises(SimError):
        loop.corner_deck(corner, "title\n.include a.sp\nvdd vdd 0 0.7\n\n.end\n")
    with pytest.raises(SimError):
        loop.corner_deck(corner, "title\n.include a.sp\n.end\n")


def test_corner_deck_takes_the_fast_step_at_the_fast_corner_alone():
    def deck(process):
        corner = Corner(process, process, 0.7, 25, Path("/h.spice"), Path("/c.spice"), Path("/"), {})
        return loop.corner_deck(corner)
    assert re.search(r"^tran 3p \S+ 0 3p uic$", deck("ff"), re.M)
    assert "tran 4p" not in deck("ff")
    for process in ("tt", "ss"):
        assert re.search(r"^tran 4p \S+ 0 4p uic$", deck(process), re.M)
    corner = Corner("ff", "ff", 0.735, -40, Path("/h.spice"), Path("/c.spice"), Path("/"), {})
    with pytest.raises(SimError):
        loop.corner_deck(corner, "title\n.include a.sp\n\ntran 5p 10n 0 5p uic\n.end\n")


def test_deck_writes_the_vectors_that_the_bench_reads():
    text = loop.DECK.read_text()
    written = re.search(r"^wrdata loop.txt (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    names = re.findall(r"v\(([\w.]+)\)", written)
    assert names == loop.VECTORS
    saved = re.search(r"^\.save (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    assert set(loop.VECTORS) <= set(re.findall(r"v\(([\w.]+)\)", saved))


def test_deck_timing_agrees_with_the_bench():
    text = loop.DECK.read_text()
    pulse = re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", text).groups()
    delay, rise, fall, width, period = (float(word.replace("n", "e-9").replace("p", "e-12")) for word in pulse)
    assert (delay, rise, fall, period) == pytest.approx((loop.REF_DELAY, loop.REF_EDGE, loop.REF_EDGE, loop.T_REF))
    assert width + rise == pytest.approx(loop.T_REF / 2)
    stop = float(re.search(r"^tran 4p (\S+)n", text, re.M).group(1)) * 1e-9
    assert loop.ref_edge(loop.START_EDGE + loop.CYCLES) + 0.2e-9 < stop < loop.ref_edge(loop.START_EDGE + loop.CYCLES + 1)
    start, end = (float(word) * 1e-9 for word in re.search(r"from=(\S+)n to=(\S+)n", text).groups())
    assert start == pytest.approx(loop.ref_edge(loop.START_EDGE + loop.FIRST))
    assert end == pytest.approx(loop.ref_edge(loop.START_EDGE + loop.LAST + 1))
    release = float(re.search(r"^vrst rst 0 pwl\(0 0 (\S+)n", text, re.M).group(1)) * 1e-9
    assert loop.ref_edge(1) < release < loop.ref_edge(2)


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


def test_loop_table_sweeps_band_ends_and_the_inner_points_of_the_preset_band(monkeypatch):
    def frequency(coarse, fine):
        return 6e9 / (1 + 0.05 * coarse) + 2e6 * (fine - 128)

    asked = []

    def sweep(corner, codes, folder, jobs, foreground):
        assert jobs == 1 and foreground
        asked.append(sorted(codes))
        return {code: frequency(*code) for code in codes}

    monkeypatch.setattr(loop.dco_sweep, "sweep", sweep)
    table = loop.loop_table(None, 4.0e9, Path("/unused"), foreground=True)
    grid, ends, inner = asked
    assert grid == [(coarse, 128) for coarse in loop.GRID]
    assert ends == [(coarse, fine) for coarse in range(8, 17) for fine in (0, 255)]
    # 4 GHz at fine 128 lies in band 10, so its code is the farthest from either end
    assert inner == [(10, 64), (10, 128), (10, 192)]
    assert sorted(table) == [(10, fine) for fine in loop.FINE_POINTS]


def write_run(path, moves_at_edge, cycles=8, step=5e-12, tap_lag=0.3):
    """a wrdata file as bench/loop.sp writes it: a 3.92 GHz clock, fine code 90 moving to 95, and
    tap a rising tap_lag of a period before the sample clock's edges"""
    time = np.arange(0, loop.ref_edge(loop.START_EDGE + cycles + 1) + 0.5e-9, step)
    ref = np.clip(0.35 + 0.35 * np.sign(np.sin(2 * np.pi * (time - loop.REF_DELAY) / loop.T_REF)), 0, 0.7)
    ref[time < loop.REF_DELAY] = 0
    refb = np.interp(time - 15e-12, time, ref)
    out = 0.35 + 0.35 * np.sin(2 * np.pi * 3.92e9 * time)
    sample = loop.REF_DELAY + 15e-12 + loop.START_EDGE * loop.T_REF
    tap = 0.35 + 0.35 * np.sin(2 * np.pi * (3.92e9 * (time - sample) + tap_lag))
    on = np.where(time > 0.1e-9, 0.7, 0.0)
    code = np.where(time > loop.ref_edge(moves_at_edge) + 40e-12, 95, 90)
    fine = [0.7 * ((code >> bit) & 1) for bit in range(7, -1, -1)]
    vectors = [ref, out, on, on] + [np.zeros_like(time)] * 6 + fine + [tap, refb]
    np.savetxt(path, np.column_stack([column for vector in vectors for column in (time, vector)]))


def test_read_run_of_a_known_run(tmp_path):
    path = tmp_path / "loop.txt"
    write_run(path, loop.FILTER_EDGE)
    bounds, per_cycle, codes, edges, phase = loop.read_run(path, 0.7, cycles=8)
    assert bounds.size == 9
    assert bounds[0] == pytest.approx(loop.ref_edge(loop.START_EDGE) - loop.REF_EDGE / 2, abs=5e-12)
    assert np.allclose(per_cycle, 3.92e9, rtol=1e-3)
    assert list(codes) == [90, 90, 90] + [95] * 5
    assert np.diff(edges).mean() == pytest.approx(1 / 3.92e9, rel=1e-3)
    assert phase == pytest.approx(0.3, abs=0.02)
    write_run(path, loop.FILTER_EDGE, tap_lag=0.8)
    assert loop.read_run(path, 0.7, cycles=8)[4] == pytest.approx(0.8, abs=0.02)


def test_sample_phase_without_edges_fails():
    time = np.arange(0, 30e-9, 1e-12)
    clock = np.where(((time - 0.0625e-9) % 4e-9) > 2e-9, 0.7, 0.0)
    tap = np.where(np.sin(2 * np.pi * 4e9 * time) > 0, 0.7, 0.0)
    assert loop.sample_phase(time, tap, clock, 0.7, edge=2) == pytest.approx(0.25, abs=0.01)
    with pytest.raises(SimError):
        loop.sample_phase(time, tap, clock, 0.7, edge=8)
    with pytest.raises(SimError):
        loop.sample_phase(time, np.where(time > 12e-9, 0.7, 0.0), clock, 0.7, edge=2)


def test_read_run_with_the_code_moving_before_the_filter_or_garbled_fails(tmp_path):
    path = tmp_path / "loop.txt"
    write_run(path, loop.FILTER_EDGE - 1)
    with pytest.raises(SimError):
        loop.read_run(path, 0.7, cycles=8)
    path.write_text("0 0 0 0\n1 1 1 1\n")
    with pytest.raises(SimError):
        loop.read_run(path, 0.7, cycles=8)
    with pytest.raises(SimError):
        loop.read_run(tmp_path / "none.txt", 0.7, cycles=8)


def test_compile_logic_takes_the_model_gain(tmp_path):
    target = loop.compile_logic(tmp_path, 8, 112, 16, 3.0)
    assert target.is_file()
    text = target.read_text(errors="replace")
    assert re.search(r'"KI_DEFAULT"[ \d]*, C4<00110000>', text)
    assert re.search(r'"PRESET_FINE"[ \d]*, C4<01110000>', text)
    with pytest.raises(ModelError):
        loop.compile_logic(tmp_path, 8, 112, 16, 1.81)


def test_sweep_codes_cover_the_step_and_both_sides_of_a_carry():
    tt = [107, 107, 107, 110, 114, 121, 128, 136, 145, 150, 148, 150]
    assert loop.sweep_codes(tt, margin=2) == [107, 117, 127, 128, 140, 152]
    assert loop.sweep_codes(tt, margin=6) == [107, 117, 127, 128, 137, 147, 156]
    ss = [143, 146, 159, 175, 191, 197, 195]
    assert loop.sweep_codes(ss, margin=2) == [143, 155, 167, 179, 191, 192, 199]
    down = [150, 148, 140, 131, 124, 122]
    assert loop.sweep_codes(down, margin=2) == [150, 120, 127, 128, 139]
    assert loop.sweep_codes([250, 255, 254], margin=2) == [250, 255]
    for bad in ([107], [107, 256], []):
        with pytest.raises(SimError):
            loop.sweep_codes(bad)


def sweep_corner(vdd=0.7):
    return Corner("tt", "tt", vdd, 25, Path("/h.spice"), Path("/c.spice"), Path("/"), {})


def pwl_level(line, at):
    values = [float(word) for word in re.search(r"pwl\((.*)\)", line).group(1).split()]
    times, levels = values[0::2], values[1::2]
    return np.interp(at, times, levels)


def test_sweep_deck_holds_each_code_through_its_window():
    fines = [107, 117, 127, 128, 140]
    text = loop.sweep_deck(sweep_corner(0.7), 8, fines)
    assert not re.search(r"^(a|\.model )", text, re.M | re.I)
    assert re.search(r"^\.options method=gear rshunt=1e9$", text, re.M)
    assert "xbuf_f7 vf7 vdig 0 f7 BUFx2_ASAP7_75t_L" in text and "cload clk_out 0 200f" in text
    assert re.search(r"^tran 4p \S+n 0 4p uic$", text, re.M)
    assert "wrdata sweep.txt v(clk_out)" in text and "meas tran" not in text
    lines = text.splitlines()
    assert [line for line in lines if re.match(r"vdrive_c\d", line)] == [
        "vdrive_c5 vc5 0 0", "vdrive_c4 vc4 0 0", "vdrive_c3 vc3 0 0.7",
        "vdrive_c2 vc2 0 0", "vdrive_c1 vc1 0 0", "vdrive_c0 vc0 0 0"]
    drives = {int(line[8]): line for line in lines if line.startswith("vdrive_f")}
    _, windows = loop.sweep_schedule(len(fines))
    for fine, (start, stop) in zip(fines, windows):
        for at in (start, (start + stop) / 2, stop):
            code = sum(1 << bit for bit in range(8) if pwl_level(drives[bit], at) > 0.35)
            assert code == fine
    stop = float(re.search(r"^tran 4p (\S+)n", text, re.M).group(1)) * 1e-9
    # two periods of the slowest band after the last window, so an edge lies beyond its end
    assert windows[-1][1] + 2 / 3.8e9 < stop < windows[-1][1] + 1e-9


def test_sweep_schedule_leaves_a_whole_reference_cycle_a_code():
    changes, windows = loop.sweep_schedule(3)
    assert windows[0][0] == pytest.approx(loop.SWEEP_LEAD)
    for change, (start, stop) in zip(changes, windows):
        assert stop - start == pytest.approx(loop.T_REF)
        assert start - change == pytest.approx(loop.SWEEP_SETTLE)
    assert np.all(np.diff(changes) == pytest.approx(loop.T_REF + loop.SWEEP_SETTLE + loop.SWEEP_GAP))
    assert np.all(changes[1:] > np.array(windows)[:-1, 1])
    with pytest.raises(SimError):
        loop.sweep_schedule(0)


def test_sweep_deck_of_a_garbled_deck_or_code_fails():
    corner = sweep_corner()
    with pytest.raises(SimError):
        loop.sweep_deck(corner, 8, [107, 117], "title\n.include a.sp\n\nvdd vdd 0 0.7\n.end\n")
    no_run = loop.DECK.read_text().replace("tran 4p", "op\n* tran 4p")
    with pytest.raises(SimError):
        loop.sweep_deck(corner, 8, [107, 117], no_run)
    with pytest.raises(SimError):
        loop.sweep_deck(corner, 64, [107, 117])
    with pytest.raises(SimError):
        loop.sweep_deck(corner, 8, [107, 300])


def test_window_frequency_weighs_the_whole_window():
    # a clock pulled 1% fast in the first half of each 4 ns cycle and 1% slow in the second
    start, period, edges, t = 0.0, 0.25e-9, [0.0], 0.0
    while t < 20e-9:
        t += period * (0.99 if (t % 4e-9) < 2e-9 else 1.01)
        edges.append(t)
    edges = np.array(edges)
    whole = loop.window_frequency(edges, 4e-9, 8e-9)
    assert whole == pytest.approx(4e9, rel=2e-4)
    assert loop.window_frequency(edges, 4e-9, 6e-9) == pytest.approx(4e9 / 0.99, rel=5e-3)
    assert loop.window_frequency(edges, 6e-9, 8e-9) == pytest.approx(4e9 / 1.01, rel=5e-3)
    with pytest.raises(SimError):
        loop.window_frequency(edges, 18e-9, 22e-9)


def test_read_sweep_of_known_codes(tmp_path):
    frequencies = [3.90e9, 3.93e9, 3.96e9]
    changes, windows = loop.sweep_schedule(len(frequencies))
    time = np.arange(0, windows[-1][1] + 0.2e-9, 2e-12)
    rate = np.full(time.size, frequencies[0])
    for change, hz in zip(changes[1:], frequencies[1:]):
        rate[time >= change] = hz
    phase = np.concatenate([[0], np.cumsum(rate[1:] * np.diff(time))])
    out = 0.35 - 0.35 * np.cos(2 * np.pi * phase)
    path = tmp_path / "sweep.txt"
    np.savetxt(path, np.column_stack([time, out]))
    assert loop.read_sweep(path, 0.7, 3) == pytest.approx(frequencies, rel=1e-4)
    with pytest.raises(SimError):
        loop.read_sweep(path, 0.7, 4)
    path.write_text("0 0 0\n")
    with pytest.raises(SimError):
        loop.read_sweep(path, 0.7, 3)
    with pytest.raises(SimError):
        loop.read_sweep(tmp_path / "none.txt", 0.7, 3)
