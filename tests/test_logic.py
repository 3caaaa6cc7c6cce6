import subprocess
import sys
from pathlib import Path

import pytest

from bench.logic import (LogicError, listed_cases, overclock_figure, parse_bench, parse_count,
                         parse_reset, tally)

BENCH_LOG = """case decode_vectors passed
  decode vectors = 3584
case preset_start FAILED
cases = 15
failures = 1
tests/rtl/tileclk_ctrl_tb.sv:490: $finish called at 11899000 (1ps)
"""

RESET_LOG = """checks = 336
unknown_outputs = 7
tests/rtl/tileclk_reset_tb.sv:115: $finish called at 1447000 (1ps)
"""


def test_counts_read():
    assert parse_bench(BENCH_LOG) == 1
    assert parse_reset(RESET_LOG) == 7
    assert parse_count("failures = 0\n", "failures") == 0
    assert parse_count("  failures=12 \n", "failures") == 12


def test_name_must_match_whole():
    with pytest.raises(LogicError):
        parse_count("failures_seen = 3\n", "failures")


@pytest.mark.parametrize("log", [
    BENCH_LOG.replace("failures = 1\n", ""),
    BENCH_LOG.replace("failures = 1", "failures = one"),
    BENCH_LOG.replace("failures = 1", "failures = -1"),
    BENCH_LOG.replace("failures = 1", "failures = 1.5"),
    BENCH_LOG.replace("failures = 1", "failures = 1 2"),
    BENCH_LOG.replace("failures = 1", "failures ="),
    BENCH_LOG + "failures = 0\n",
    BENCH_LOG.replace("cases = 15", "cases = 0"),
    BENCH_LOG.replace("cases = 15\n", ""),
    BENCH_LOG.replace("$finish", "stop"),
    "",
])
def test_bad_bench_log_fails(log):
    with pytest.raises(LogicError):
        parse_bench(log)


@pytest.mark.parametrize("log", [
    RESET_LOG.replace("unknown_outputs = 7\n", ""),
    RESET_LOG.replace("unknown_outputs = 7", "unknown_outputs = x"),
    RESET_LOG.replace("unknown_outputs = 7", "unknown_outputs = 7x"),
    RESET_LOG.replace("checks = 336", "checks = 0"),
    RESET_LOG.replace("$finish", "stop"),
    RESET_LOG + "unknown_outputs = 0\n",
])
def test_bad_reset_log_fails(log):
    with pytest.raises(LogicError):
        parse_reset(log)


def test_missing_tool_fails(tmp_path):
    script = Path(__file__).resolve().parent.parent / "bench" / "logic.py"
    proc = subprocess.run([sys.executable, str(script)], capture_output=True, text=True,
                          env={"PATH": str(tmp_path), "SIGNOFF_DIR": str(tmp_path)})
    assert proc.returncode != 0
    assert "=" not in proc.stdout
    assert "not found" in proc.stderr


PENDING = """tileclk:spec:jitter                       jitter estimate not built yet
logic_case_droop_hold_ss                  the hold engages one count late
logic_case_second_loss_tt                 the rerun of the search is not built yet
"""


def test_listed_cases_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text(PENDING)
    assert listed_cases(path) == {"droop_hold_ss": "the hold engages one count late",
                                  "second_loss_tt": "the rerun of the search is not built yet"}


@pytest.mark.parametrize("text", [
    PENDING + "logic_case_droop_hold_ss   twice\n",
    PENDING + "logic_case_no_reason\n",
    PENDING + "logic_case_Bad-Name   reason\n",
])
def test_garbled_pending_list_fails(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(LogicError):
        listed_cases(path)


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(LogicError):
        listed_cases(tmp_path / "pending")


def test_listed_miss_rule():
    listed = {"droop_hold_ss": "late", "second_loss_tt": "not built"}
    results = {"droop_hold_ss": ["the code moved"], "second_loss_tt": ["no search"],
               "dead_dco_tt": [], "ki_zero_tt": ["lock set"]}
    failures, misses, lines = tally(results, listed)
    assert (failures, misses) == (1, 2)
    assert "case ki_zero_tt FAIL: lock set" in lines
    assert "case dead_dco_tt PASS" in lines

    # a listed case that passes counts as a failure, in either order of the results
    results["second_loss_tt"] = []
    assert tally(results, listed)[:2] == (2, 1)
    assert tally(dict(reversed(list(results.items()))), listed)[:2] == (2, 1)

    # so does a row that no case bears
    failures, misses, lines = tally({"dead_dco_tt": []}, {"dead_dco_ff": "gone"})
    assert (failures, misses) == (1, 0) and "remove logic_case_dead_dco_ff" in lines[-1]


def test_overclock_figure_reads_the_worst_and_fails_without_one():
    assert overclock_figure({"a_tt": 0.2, "b_ss": 0.9}) == (pytest.approx(0.9), "b_ss")
    assert overclock_figure({"b_ss": 0.9, "a_tt": 0.2}) == (pytest.approx(0.9), "b_ss")
    for bad in ({}, {"a_tt": float("nan")}, {"a_tt": "0.2"}):
        with pytest.raises(LogicError):
            overclock_figure(bad)
