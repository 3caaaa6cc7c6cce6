import shutil
from pathlib import Path

import pytest

from bench.margins import MarginError, main, read_config, read_log, read_values, run_lines, show_where

CASES = Path(__file__).parent / "cases" / "margins"
CONFIG = CASES / "tileclk.toml"
DROOP = CASES / "crossings" / "droop-slow_cold"
CARRY = CASES / "crossings" / "carry-fast_hot"


def copy_run(folder, tmp_path):
    target = tmp_path / folder.name
    shutil.copytree(folder, target)
    shutil.copy(folder.with_name(folder.name + ".log"), target.with_name(target.name + ".log"))
    return target


def cells(text):
    """the list-table as rows of cells"""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - "):
            rows[-1].append(line[7:])
    return rows


def test_rows_and_limits_come_from_the_configuration_and_its_include():
    rows, benches = read_config(CONFIG)
    assert [row.low for row in rows["droop.stretch_pct"]] == [3]
    assert rows["carry.excess_steps"][0].high == 2
    assert rows["loop.hold_error_pct"][0].corners == ("tt",)
    assert rows["droop.stretch_pct"][0].limit == "≥ 3 %"
    assert rows["carry.line_skew_ps"][0].limit == "≤ 25 ps"
    assert "no_corners" in benches["logic"]


def test_known_crossings_table(tmp_path):
    out = tmp_path / "crossings.rst"
    assert main(["crossings", "--config", str(CONFIG), "--out", str(out), str(DROOP), str(CARRY)]) == 0
    table = cells(out.read_text())
    assert table[0] == ["Bench", "Crossing", "Figure", "Value", "Limit", "Result"]
    assert table[1] == ["droop", "ss, temp -40", "stretch_pct", "11.71", "≥ 3 %", "met"]
    assert table[2] == ["droop", "ss, temp -40", "coarse", "3", "no row", "printed"]
    assert ["carry", "ff, temp 125, vdd 0.735", "excess_steps", "40.5", "≤ 2", "missed"] in table
    assert ["carry", "ff, temp 125, vdd 0.735", "line_skew_ps", "-6.25", "≤ 25 ps", "met"] in table
    assert len(table) == 7


def test_result_follows_the_status_of_each_row(tmp_path):
    rows, _ = read_config(CONFIG)
    for first, second in (("met", "missed"), ("missed", "met")):
        run = copy_run(CARRY, tmp_path / first)
        log = run.with_name(run.name + ".log")
        log.write_text(log.read_text().replace("row fine_carry, missed", f"row fine_carry, {first}")
                       .replace("row fine_line_skew, met", f"row fine_line_skew, {second}"))
        results = {line.figure: line.result for line in run_lines(run, rows)}
        assert results["excess_steps"] == first
        assert results["line_skew_ps"] == second


def test_known_wires_table_with_the_1x_value_and_the_benches_without_corners(tmp_path):
    out = tmp_path / "wires.rst"
    run = CASES / "wires" / "droop-ss"
    assert main(["wires", "--config", str(CONFIG), "--base", str(CASES / "base"), "--out", str(out), str(run)]) == 0
    table = cells(out.read_text())
    assert table[1] == ["droop", "ss, wire_scale 2", "stretch_pct", "8.75", "8.5", "≥ 3 %", "met"]
    assert table[-1][0] == "logic" and table[-1][4] == "not run"
    assert table[-1][6].startswith("not run: no corners")


def test_a_missing_1x_value_fails(tmp_path):
    base = tmp_path / "base"
    (base / "spec").mkdir(parents=True)
    (base / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndroop_stretch,tt,9.8,%,configured\n")
    out = tmp_path / "wires.rst"
    assert main(["wires", "--config", str(CONFIG), "--base", str(base), "--out", str(out),
                 str(CASES / "wires" / "droop-ss")]) == 1
    assert "missing: no 1x value of droop_stretch at ss" in out.read_text()


@pytest.mark.parametrize("removed", ["spec/values.csv", ".log"])
def test_a_missing_file_shows_missing_and_fails(tmp_path, removed):
    run = copy_run(DROOP, tmp_path)
    (run / removed if "/" in removed else run.with_name(run.name + removed)).unlink()
    out = tmp_path / "crossings.rst"
    assert main(["crossings", "--config", str(CONFIG), "--out", str(out), str(run)]) == 1
    row = cells(out.read_text())[1]
    assert row[:4] == ["droop", "slow_cold", "stretch_pct", "missing"]
    assert row[5].startswith("missing")


def test_a_missing_run_folder_fails(tmp_path):
    out = tmp_path / "crossings.rst"
    assert main(["crossings", "--config", str(CONFIG), "--out", str(out), str(tmp_path / "droop-fast_hot")]) == 1
    assert "missing" in out.read_text()


def test_a_row_without_its_value_fails(tmp_path):
    run = copy_run(DROOP, tmp_path)
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "crossings.rst"
    assert main(["crossings", "--config", str(CONFIG), "--out", str(out), str(run)]) == 1
    assert cells(out.read_text())[1][5] == "missing: no value of droop_stretch"


def test_garbled_inputs_fail(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ndroop_stretch,tt,9.8x,%,configured\n")
    with pytest.raises(MarginError):
        read_values(values)
    values.write_text("stretch,9.8\n")
    with pytest.raises(MarginError):
        read_values(values)

    log = tmp_path / "droop.log"
    log.write_text("droop ss: ngspice: timestep too small; see build/run.log\n")
    with pytest.raises(MarginError):
        read_log(log, "droop")
    log.write_text("droop ss: stretch_pct=8.5, coarse=\n")
    with pytest.raises(MarginError):
        read_log(log, "droop")
    log.write_text("row droop_stretch, met on the schematic: 8.5 %\n")
    with pytest.raises(MarginError):
        read_log(log, "droop")


def test_a_cut_summary_keeps_the_figures_that_it_shows(tmp_path):
    log = tmp_path / "droop.log"
    log.write_text("droop ss: stretch_pct=8.5, coarse=3 and 2 more\n"
                   "row droop_stretch, met on the schematic: 8.5 %\n")
    where, figures, status = read_log(log, "droop")
    assert (where, figures, status) == ("ss", {"stretch_pct": 8.5, "coarse": 3.0}, {"droop_stretch": "met on the schematic"})
    for garbled in ("stretch_pct=8.5, coarse= and 2 more", "stretch_pct=8.5, coarse=3 and more",
                    "stretch_pct=8.5 and 2 more, coarse=3"):
        log.write_text(f"droop ss: {garbled}\n")
        with pytest.raises(MarginError):
            read_log(log, "droop")


def test_a_figure_printed_as_none_fails(tmp_path):
    run = copy_run(DROOP, tmp_path)
    log = run.with_name(run.name + ".log")
    log.write_text(log.read_text().replace("coarse=3", "coarse=none"))
    rows, _ = read_config(CONFIG)
    lines = {line.figure: line for line in run_lines(run, rows)}
    assert lines["coarse"].missing and lines["coarse"].value == "missing"
    assert not lines["stretch_pct"].missing


def test_a_crash_of_signoff_fails(tmp_path):
    run = copy_run(DROOP, tmp_path)
    run.with_name(run.name + ".log").write_text("Traceback (most recent call last):\n  KeyError: 'droop'\n")
    rows, _ = read_config(CONFIG)
    assert all(line.missing for line in run_lines(run, rows))


def test_where_is_shown_plainly():
    assert show_where("ff temp=125.0 vdd=0.665") == "ff, temp 125, vdd 0.665"
    assert show_where("ss cap_scale=0.85 res_scale=0.85") == "ss, cap_scale 0.85, res_scale 0.85"
    assert show_where("tt") == "tt"


def test_chosen_figures_hide_the_others_and_a_chosen_one_not_printed_fails(tmp_path):
    rows, _ = read_config(CONFIG)
    lines = run_lines(DROOP, rows, chosen=["droop.fine", "carry.coarse"])
    assert [line.figure for line in lines] == ["stretch_pct", "fine"]
    lines = run_lines(DROOP, rows, chosen=["droop.fine", "droop.period_ps"])
    assert [line.figure for line in lines if line.missing] == ["period_ps"]
