import csv
import dataclasses
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from bench import count, dco_sweep, mismatch, spice
from bench.mismatch import MismatchError

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "mismatch_header.sp"


def deck_text():
    return (CASES / "mismatch_deck.sp").read_text().replace(".include mismatch_", f".include {CASES}/mismatch_")


def rewritten(seed=1, sigma=mismatch.SIGMA_V):
    return mismatch.rewrite(deck_text(), seed, sigma, keep={HEADER})


def device_lines(text):
    return [line for line in text.splitlines() if line[:1].lower() == "n"]


def tt_table():
    with open(CASES / "dco_table_tt.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        return {(int(row["coarse"]), int(row["fine"])): float(row["hz"]) for row in rows}


def test_one_delvtrand_on_every_device_line():
    text, draws = rewritten()

    # two pairs of two inverters, the wrapper's load and the top-level device
    assert len(draws) == 2 * 2 * 2 + 1 + 1
    devices = device_lines(text)
    assert len(devices) == len(draws)
    assert all(len(re.findall(r"delvtrand=", line)) == 1 for line in devices)
    others = [line for line in text.splitlines() if line not in devices]
    assert not any("delvtrand" in line for line in others)
    assert "$ pull-up" in text
    assert f".include {HEADER}" in text


def test_every_instance_draws_its_own_offsets():
    text, draws = rewritten()
    copies = re.findall(r"^\.subckt (inv__\S+)", text, re.M)
    assert sorted(copies) == sorted(["inv__xleft__xfirst", "inv__xleft__xsecond",
                                     "inv__xwrap__xpair__xfirst", "inv__xwrap__xpair__xsecond"])
    assert draws["xleft.xfirst.np"] != draws["xleft.xsecond.np"]

    # the wrapper is the deck's own, so its instance name is not part of the key
    assert {"xpair.xfirst.nn", "nload", "ntop"} <= draws.keys()
    assert not any(key.startswith("xwrap") for key in draws)
    line = next(line for line in device_lines(text) if line.lower().startswith("nn ") and "xleft" not in line)
    assert line


def test_drawn_value_is_written_on_its_line():
    text, draws = rewritten()
    top = next(line for line in device_lines(text) if line.startswith("Ntop"))
    assert float(top.split("delvtrand=")[1].split()[0]) == pytest.approx(draws["ntop"], rel=1e-6)


def test_a_seed_gives_the_same_draw_and_seeds_differ():
    assert rewritten(3) == rewritten(3)
    first, second = rewritten(1)[1], rewritten(2)[1]
    assert first.keys() == second.keys()
    assert all(first[key] != second[key] for key in first)
    assert mismatch.draw(7, "xcore.xring.nps1") == mismatch.draw(7, "XCORE.XRING.NPS1")


def test_sample_sigma_of_many_draws():
    values = np.array([mismatch.draw(1, f"xcore.n{k}") for k in range(5000)])
    assert np.std(values, ddof=1) == pytest.approx(0.010, abs=0.0004)
    assert abs(np.mean(values)) < 0.0005
    devices, sigma = mismatch.summary({f"n{k}": value for k, value in enumerate(values)})
    assert devices == 5000 and sigma == pytest.approx(np.std(values, ddof=1))
    assert mismatch.draw(1, "n0", sigma=0.0) == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends pair", ""), "inside pair"),
    (lambda text: text.replace("xsecond vdd vss mid out inv", "xsecond vdd vss mid out nand"), "unknown subcircuit"),
    (lambda text: text.replace("Cw_mid mid vss 0.15f", "Nbad mid vss"), "garbled device"),
    (lambda text: text.replace("Cw_mid mid vss 0.15f", "MM1 mid mid vss vss nmos_lvt l=20n"), "named with M"),
    (lambda text: text.replace("nfin=2 $", "nfin=2 delvtrand=0.01 $"), "already has delvtrand"),
    (lambda text: text.replace(".ends inv", ".subckt inner a b\n.ends inner\n.ends inv"), "inside"),
    (lambda text: text.replace(".ends inv", ".ends inv\n.subckt inv a b\n.ends inv"), "defined twice"),
])
def test_garbled_cells_fail(tmp_path, change, message):
    cells = tmp_path / "cells.sp"
    cells.write_text(change((CASES / "mismatch_cells.sp").read_text()))
    text = deck_text().replace(f"{CASES}/mismatch_cells.sp", str(cells))
    with pytest.raises(MismatchError, match=message):
        mismatch.rewrite(text, 1, keep={HEADER})


def test_missing_include_or_empty_deck_fails(tmp_path):
    with pytest.raises(spice.DeckError, match="missing include"):
        mismatch.rewrite(deck_text().replace("mismatch_cells.sp", "nothing_here.sp"), 1, keep={HEADER})
    with pytest.raises(MismatchError, match="no device line"):
        mismatch.rewrite("title\nVdd vdd 0 0.7\n.end\n", 1)
    with pytest.raises(MismatchError):
        mismatch.rewrite("", 1)
    with pytest.raises(MismatchError, match="no .ends"):
        mismatch.rewrite("title\n.subckt cell a\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n", 1)
    with pytest.raises(MismatchError, match="without .endc"):
        mismatch.rewrite("title\nN1 a a 0 0 nmos_lvt l=20n nfin=1\n.control\nop\n", 1)


def test_worst_of_seeds_both_orders():
    low_first = {1: {"overlap_pct": 20.0, "glitches": 0}, 2: {"overlap_pct": 30.0, "glitches": 2}}
    low_last = {1: {"overlap_pct": 30.0, "glitches": 2}, 2: {"overlap_pct": 20.0, "glitches": 0}}
    assert mismatch.worst(low_first, "overlap_pct", min) == (20.0, 1)
    assert mismatch.worst(low_last, "overlap_pct", min) == (20.0, 2)
    assert mismatch.worst(low_first, "glitches", max) == (2, 2)
    assert mismatch.worst(low_last, "glitches", max) == (2, 1)


def test_missing_figure_fails():
    with pytest.raises(MismatchError, match="seed 2"):
        mismatch.worst({1: {"gain_spread_pct": 9.0}, 2: {}}, "gain_spread_pct", max)
    with pytest.raises(MismatchError, match="seed 1"):
        mismatch.worst({1: {"gain_spread_pct": float("nan")}}, "gain_spread_pct", max)
    with pytest.raises(MismatchError):
        mismatch.worst({}, "glitches", max)


def corner(tmp_path):
    return spice.Corner(name="tt", process="tt", vdd=0.7, temp=25, header=HEADER,
                        netlist=CASES / "mismatch_cells.sp", folder=tmp_path)


def test_deck_is_filled_with_corner_code_and_run(tmp_path):
    run = ["let check = 1e-9", "tran 2.5e-12 4e-09 0 2.5e-12 uic", "delete all"]
    text = mismatch.fill_deck(mismatch.DECK.read_text(), corner(tmp_path), (9, 200), run)
    assert f".include {HEADER}" in text and "7nm_TT" not in text and "pre_osdi" not in text
    assert re.search(r"^\.param coarse=9 fine=200$", text, re.M)
    assert "\n".join(run) + "\nwrdata code.dat v(ta)" in text
    assert len(re.findall(r"^\.?tran ", text, re.M)) == 1
    assert "../spice/" not in text
    with pytest.raises(MismatchError, match="typical-corner"):
        mismatch.fill_deck("title\n.end\n", corner(tmp_path), (9, 200), run)
    with pytest.raises(MismatchError, match="tran"):
        mismatch.fill_deck(mismatch.DECK.read_text().replace("\ntran ", "\n.tran "), corner(tmp_path), (9, 200), run)
    with pytest.raises(dco_sweep.TableError):
        mismatch.fill_deck(mismatch.DECK.read_text(), corner(tmp_path), (64, 0), run)


def fake_ring(hz, edges=dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1, decks=None):
    """spice.run stand-in: writes a sine at hz with the given count of rising edges"""

    def run(deck, folder, name="run", values=()):
        if decks is not None:
            decks.append(deck)
        time_axis = np.linspace(0, (edges - 0.25) / hz, 4000)
        tap = 0.35 - 0.35 * np.cos(2 * np.pi * hz * time_axis)
        np.savetxt(Path(folder) / "code.dat", np.column_stack([time_axis, tap]))
        return {}, ""

    return run


def test_code_run_step_run_and_frequency(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(spice, "run", fake_ring(2.5e9, decks=decks))
    assert mismatch.code_run(corner(tmp_path), (20, 0), tmp_path) == pytest.approx(2.5e9, rel=1e-4)

    # band 20: slowest period 1.04 ns, 120 steps in it, run bounded at 21.5 of them
    tran = re.search(r"^tran (\S+) (\S+) 0 (\S+) uic$", decks[0], re.M)
    assert float(tran.group(1)) == pytest.approx(8.667e-12, rel=1e-3) == float(tran.group(3))
    assert float(tran.group(2)) == pytest.approx(22.36e-9, rel=1e-3)
    assert "stop when time" in decks[0] and "resume" in decks[0]

    # the step never exceeds 10 ps at the slowest bands
    mismatch.code_run(corner(tmp_path), (63, 0), tmp_path)
    assert float(re.search(r"^tran (\S+) ", decks[1], re.M).group(1)) == pytest.approx(1e-11)


def test_code_run_short_or_garbled_wave_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run", fake_ring(2.5e9, edges=dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS))
    with pytest.raises(spice.SimError, match="rising edges"):
        mismatch.code_run(corner(tmp_path), (20, 0), tmp_path)

    def garbled(deck, folder, name="run", values=()):
        (Path(folder) / "code.dat").write_text("0 0.1\n1e-12 nonsense\n")
        return {}, ""

    monkeypatch.setattr(spice, "run", garbled)
    with pytest.raises(spice.SimError):
        mismatch.code_run(corner(tmp_path), (20, 0), tmp_path)


def test_corner_finish_applies_its_rewrite(tmp_path):
    plain = corner(tmp_path)
    assert plain.finish("deck") == "deck"
    seeded, _ = mismatch.seeded(plain, 1, mismatch.SIGMA_V, lambda text: None)
    assert "delvtrand=" in seeded.finish(deck_text())


def scaled(table, factor):
    return {code: hz * factor for code, hz in table.items()}


@pytest.mark.parametrize("factor, low, high", [(1.0, 6, 32), (0.94, 5, 30), (0.97, 6, 31), (1.04, 7, 34), (1.06, 7, 35)])
def test_sweep_reaches_a_spare_at_each_end(factor, low, high):
    table = scaled(tt_table(), factor)
    asked = []

    def run(task):
        asked.append(task)
        return table[task[1]]

    tables = mismatch.sweep(run, [1, 2])
    assert len(asked) == len(set(asked))
    for seed in (1, 2):
        swept = tables[seed]
        assert (min(swept)[0], max(swept)[0]) == (low, high)
        assert set(swept) == set(mismatch.band_codes(range(low, high + 1)))
        counted = dco_sweep.bands(swept)
        assert (min(counted), max(counted)) == (low + 1, high - 1)
        assert dco_sweep.bands(table) == counted
        subset = {code: hz for code, hz in table.items() if code in swept}
        assert dco_sweep.overlap_pct(subset) == dco_sweep.overlap_pct(table)
        assert dco_sweep.gain_spread_pct(subset) == dco_sweep.gain_spread_pct(table)
        mismatch.check_window(swept)


def test_each_seed_finds_its_own_spares():
    table = tt_table()
    tables = mismatch.sweep(lambda task: table[task[1]] * (0.94 if task[0] == 2 else 1.06), [1, 2])
    assert (min(tables[1])[0], max(tables[1])[0]) == (7, 35)
    assert (min(tables[2])[0], max(tables[2])[0]) == (5, 30)


def test_next_band_at_either_end():
    table = tt_table()
    middle = {code: hz for code, hz in table.items() if 7 <= code[0] <= 31}
    assert mismatch.next_bands(middle) == [6, 32]
    low = {code: hz for code, hz in table.items() if 6 <= code[0] <= 31}
    high = {code: hz for code, hz in table.items() if 7 <= code[0] <= 32}
    assert mismatch.next_bands(low) == [32]
    assert mismatch.next_bands(high) == [6]
    assert mismatch.next_bands({code: hz for code, hz in table.items() if 6 <= code[0] <= 32}) == []

    # the coarse range ends the search
    top = {(0, 0): 3.0e9, (0, 255): 3.5e9, (63, 0): 2.5e9, (63, 255): 3.9e9}
    assert mismatch.next_bands(top) == []


def test_window_check_fails_on_a_gap_or_a_missing_spare():
    table = {code: hz for code, hz in tt_table().items() if 6 <= code[0] <= 32}
    mismatch.check_window(table)
    with pytest.raises(MismatchError, match="32 meet"):
        mismatch.check_window({code: hz for code, hz in table.items() if code[0] <= 31})
    with pytest.raises(MismatchError, match="6 meet"):
        mismatch.check_window({code: hz for code, hz in table.items() if code[0] >= 7})

    # bands 15 to 22 left out, so bands 14 and 23 leave 2.48 to 2.71 GHz to none
    holed = {code: hz for code, hz in table.items() if not 15 <= code[0] <= 22}
    with pytest.raises(MismatchError, match="met by no band"):
        mismatch.check_window(holed)
    with pytest.raises(dco_sweep.TableError):
        mismatch.check_window({})


def fake_device_run(sign_n, sign_p):
    """spice.run stand-in: thresholds moved by the delvtrand on each line, with the given signs"""

    def run(deck, folder, name="run", values=()):
        offsets = {line.split()[0].lower(): float(line.split("delvtrand=")[1].split()[0])
                   for line in device_lines(deck)}
        printed = {}
        for device, offset in offsets.items():
            n = device.startswith("nn")
            vth = 0.287 + sign_n * offset if n else -0.241 + sign_p * offset
            printed[f"@{device}[vth]"] = vth
            printed[f"@{device}[ids]"] = (1 if n else -1) * 6.6e-6 * np.exp(-(abs(vth) - 0.26) / 0.04)
        return {key: printed[key] for key in values}, ""

    return run


def test_known_answer_takes_the_sign_of_the_kit(tmp_path, monkeypatch):
    plain = corner(tmp_path)
    monkeypatch.setattr(spice, "run", fake_device_run(-1.0, 1.0))
    draws = mismatch.known_answer(plain, tmp_path)
    assert set(draws) == {"nnref", "nntest", "npref", "nptest"}

    # a threshold raised by delvtrand, or a p device taken like an n device, must fail
    monkeypatch.setattr(spice, "run", fake_device_run(1.0, 1.0))
    with pytest.raises(MismatchError, match="n device"):
        mismatch.known_answer(plain, tmp_path)
    monkeypatch.setattr(spice, "run", fake_device_run(-1.0, -1.0))
    with pytest.raises(MismatchError, match="p device"):
        mismatch.known_answer(plain, tmp_path)


def bench_env(tmp_path, corner_name):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update({"SIGNOFF_HEADER": str(HEADER), "SIGNOFF_NETLIST": str(CASES / "mismatch_cells.sp"),
                "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": "0.7",
                "SIGNOFF_TEMP": "25", "SIGNOFF_RES_SCALE": "1", "SIGNOFF_CAP_SCALE": "1",
                "SIGNOFF_WIRE_SCALE": "1"})
    return env


@pytest.mark.parametrize("corner_name", ["ss", "ff"])
def test_bench_at_another_corner_exits_non_zero(tmp_path, corner_name):
    result = subprocess.run([sys.executable, "-m", "bench.mismatch"], cwd=spice.ROOT,
                            env=bench_env(tmp_path, corner_name), capture_output=True, text=True)
    assert result.returncode != 0
    assert f"mismatch bench failed: the reduced sweep takes the typical bands, not those of {corner_name}" \
        in result.stderr
    assert "=" not in result.stdout


def test_bench_outside_signoff_exits_non_zero(tmp_path):
    env = bench_env(tmp_path, "tt")
    del env["SIGNOFF_NETLIST"]
    result = subprocess.run([sys.executable, "-m", "bench.mismatch"], cwd=spice.ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "mismatch bench failed: not started by signoff: SIGNOFF_NETLIST unset" in result.stderr


def slice_text(title="count coherence"):
    return "\n".join([title, f".include {HEADER}",
                      "Nn1 out in vss vss nmos_lvt l=20n nfin=1 delvtrand=1.0e-03",
                      "Np1 out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand=-2.0e-03 $ load",
                      "Cw out vss 1f", ".end", ""])


def test_tally_counts_transistor_and_pilot_offsets():
    results = [(index, 0.0, 0, (0, 0, 0, 0, 0) if index % 3 == 0 else None, 0) for index in range(96)]
    assert mismatch.tally(results) == (32, 64)
    assert mismatch.tally(results[:4], offsets=4) == (2, 2)
    assert mismatch.tally(results[:5], offsets=5) == (2, 3)
    with pytest.raises(MismatchError):
        mismatch.tally(results[:-1])
    with pytest.raises(MismatchError):
        mismatch.tally(results[::-1])
    with pytest.raises(MismatchError):
        mismatch.tally(results + results[:1])


def ring_file(path, shift=0.0, stop=1.5e-9):
    time_axis = np.arange(0.0, stop, 1e-12)
    tap = 0.35 + 0.35 * np.sin(2 * np.pi * (time_axis - shift) / 250e-12)
    np.savetxt(path, np.column_stack([time_axis, tap]))


def fake_resume_runs(shift, stop=1.5e-9):
    def run(deck, folder, name="run", values=(), foreground=False):
        Path(folder).mkdir(parents=True, exist_ok=True)
        if name == "whole":
            ring_file(Path(folder) / "whole.dat")
        elif shift is not None:
            ring_file(Path(folder) / "resumed.dat", shift, stop)
        return {}, ""

    return run


def test_resume_check_measures_the_resumed_ring_against_the_whole_run(tmp_path, monkeypatch):
    plain = dataclasses.replace(corner(tmp_path), rewrite=lambda deck: slice_text())
    monkeypatch.setattr(spice, "run", fake_resume_runs(5e-15))
    assert mismatch.resume_check(plain, tmp_path / "near") == pytest.approx(5e-15, abs=1e-15)
    assert "dtemp=-2" in (tmp_path / "near" / "slice.sp").read_text()

    # a ring 0.1 ps off, one that stopped early, or no resumed record must fail
    monkeypatch.setattr(spice, "run", fake_resume_runs(-0.1e-12))
    with pytest.raises(MismatchError, match="off the run resumed in place"):
        mismatch.resume_check(plain, tmp_path / "far")
    monkeypatch.setattr(spice, "run", fake_resume_runs(0.0, stop=1.0e-9))
    with pytest.raises(MismatchError, match="edges against"):
        mismatch.resume_check(plain, tmp_path / "short")
    monkeypatch.setattr(spice, "run", fake_resume_runs(None))
    with pytest.raises(spice.SimError, match="missing"):
        mismatch.resume_check(plain, tmp_path / "missing")
