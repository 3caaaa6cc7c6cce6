import numpy as np
import pytest

from bench import logic_cases as cases
from bench.logic_cases import (CaseError, coverage, dead_zone, first, outside, refused, relocked,
                               top_just_reaching, top_short, without_n)
from model.dco import ModelError
from model.loop import F_REF
from model.rtl_loop import RtlTrace

TOP = 255


def trace(cycles=200, n=16, **columns):
    values = dict(frequency=np.full(cycles, n * F_REF), coarse=np.zeros(cycles, int),
                  fine=np.full(cycles, 128), n_target=np.full(cycles, n))
    for flag in ("lock", "lol", "fine_limit", "cal_done", "cal_fail", "clk_en", "bias_en",
                 "dvfs_ack", "dvfs_refused"):
        values[flag] = np.zeros(cycles, bool)
    values.update(columns)
    return RtlTrace(F_REF, **values)


def stepped(request=20, n=12, ack_at=22, relock_at=60, lock_at=90, cycles=200, start_n=16):
    """a step from start_n to n that lands 3% slow and is within 1% from relock_at"""
    frequency = np.full(cycles, start_n * F_REF)
    frequency[ack_at + 1:] = n * F_REF * 0.97
    frequency[relock_at:] = n * F_REF * 1.004
    n_target = np.full(cycles, start_n)
    n_target[ack_at + 1:] = n
    ack = np.zeros(cycles, bool)
    ack[ack_at] = True
    lock = np.ones(cycles, bool)
    lock[ack_at + 1:lock_at] = False
    return trace(cycles, frequency=frequency, n_target=n_target, dvfs_ack=ack, lock=lock)


def test_first_and_outside():
    assert first([0, 0, 1, 1]) == 2
    assert first([1, 0, 0, 1], 1) == 3
    assert first([0, 0]) is None
    run = trace(10, n=16)
    run.frequency[3] = 16 * F_REF * 1.011
    run.frequency[5] = 16 * F_REF * 0.989
    run.frequency[7] = 16 * F_REF * 1.009
    run.frequency[8] = np.nan
    assert outside(run, 0, 10) == [3, 5, 8]
    assert outside(run, 4, 6) == [5]
    assert outside(run, 0, 10, 8 * F_REF) == list(range(10))
    with pytest.raises(CaseError):
        outside(run, 5, 11)


def test_step_within_200_ns_passes():
    problems = []
    relocked(stepped(), 20, 200, 12, problems, "step")
    assert problems == []


@pytest.mark.parametrize("change, message", [
    (dict(relock_at=71), "1% off from 200 ns"),
    (dict(ack_at=25), "no dvfs_ack"),
    (dict(lock_at=200), "not locked"),
    (dict(lock_at=22), "lock not cleared"),
])
def test_bad_step_fails(change, message):
    problems = []
    relocked(stepped(**change), 20, 200, 12, problems, "step")
    assert any(message in problem for problem in problems), problems


def test_step_that_lands_fast_fails():
    run = stepped()
    run.frequency[23:30] = 12 * F_REF * 1.03
    problems = []
    relocked(run, 20, 200, 12, problems, "step")
    assert any("7 cycles more than 1% fast after the load, first at 3 cycles" in problem
               for problem in problems), problems


def test_step_to_the_wrong_n_fails():
    problems = []
    relocked(stepped(n=12), 20, 200, 13, problems, "step")
    assert any("N_TARGET" in problem for problem in problems)


def test_step_that_overshoots_late_fails():
    run = stepped()
    run.frequency[150] = 12 * F_REF * 1.02
    problems = []
    relocked(run, 20, 200, 12, problems, "step")
    assert problems and "first at 130 cycles" in problems[0]


def refused_trace(flag_at=22, drop_at=None, frequency_step=None):
    run = trace(200, lock=np.ones(200, bool))
    run.dvfs_refused[flag_at:drop_at] = True
    if frequency_step is not None:
        run.frequency[frequency_step:] = 16 * F_REF * 0.98
    return run


def test_refusal_passes_and_its_faults_fail():
    problems = []
    refused(refused_trace(), 20, 200, problems, "step")
    assert problems == []
    for run, message in ((refused_trace(flag_at=30), "not set"),
                         (refused_trace(drop_at=100), "dropped"),
                         (refused_trace(frequency_step=120), "left 4.00 GHz")):
        problems = []
        refused(run, 20, 200, problems, "step")
        assert any(message in problem for problem in problems), problems
    run = refused_trace()
    run.dvfs_ack[21] = True
    run.n_target[23:] = 8
    problems = []
    refused(run, 20, 200, problems, "step")
    assert len(problems) == 2


@pytest.fixture(scope="module")
def table():
    return cases.corner_table("tt")


def test_corner_tables_are_whole():
    for corner in cases.CORNERS:
        table = cases.corner_table(corner)
        assert len(table) == 128
        assert all((coarse, fine) in table for coarse in range(64) for fine in (0, TOP))


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(cases, "TABLES", tmp_path)
    with pytest.raises(ModelError):
        cases.cases(["tt"])


def test_coverage_of_a_known_table():
    table = {(coarse, fine): 4e9 - coarse * 50e6 + fine * 1e6 for coarse in range(64)
             for fine in (0, TOP)}
    # 3.8 GHz sits at 0 of band 4's fine range and at 0.98 of band 9's
    assert coverage(table, 3.8e9) == [4, 5, 6, 7, 8, 9]
    assert coverage(table, 3.8e9, 0.1) == [5, 6, 7, 8]


def test_unreachable_n_has_no_band(table):
    edited = without_n(table, 12)
    assert coverage(edited, 12 * F_REF) == []
    assert coverage(edited, 12 * F_REF * 0.981) == [] and coverage(edited, 12 * F_REF * 1.019) == []
    for n in (11, 13):
        assert coverage(edited, n * F_REF)
    assert coverage(table, 12 * F_REF)


def test_short_top_stops_below_4_ghz(table):
    edited = top_short(table)
    assert max(edited.values()) < 0.97 * 4e9
    assert coverage(edited, 3.75e9)


def test_top_band_just_reaches_4_ghz(table):
    edited = top_just_reaching(table)
    low, high = edited[0, 0], edited[0, TOP]
    assert (4e9 - low) / (high - low) == pytest.approx(0.95)
    assert coverage(edited, 4e9) == [0]
    assert max(edited.values()) == high


def test_guard_zone_puts_the_target_in_both_guards(table):
    edited, kept = dead_zone(table)
    position = {coarse: (3e9 - edited[coarse, 0]) / (edited[coarse, TOP] - edited[coarse, 0])
                for coarse in coverage(edited, 3e9)}
    assert position == pytest.approx({kept: 0.92, kept - 1: 0.04})
    assert edited[kept - 1, 0] > edited[kept, 0]


def test_edit_that_leaves_another_n_out_fails():
    # the slowest code is 2.2 GHz, so N = 8 has no band
    table = {(coarse, fine): 4.1e9 - coarse * 30e6 + fine * 0.5e6 for coarse in range(64)
             for fine in (0, TOP)}
    with pytest.raises(CaseError):
        cases.check_reachable(table, set())
    with pytest.raises(CaseError):
        without_n(table, 12)


def test_every_case_is_built_once_per_corner():
    built = cases.cases()
    names = [case.name for case in built]
    assert len(names) == len(set(names))
    for corner in cases.CORNERS:
        assert f"dead_dco_{corner}" in names and f"second_loss_{corner}" in names
    dead = next(case for case in built if case.name == "dead_dco_tt")
    assert dead.scenario.dead and dead.scenario.preset is None


def test_dead_dco_check(table):
    case = cases.dead_dco_case("tt", table)[0]
    run = trace(64)
    run.cal_fail[19:] = True
    assert case.check(run) == []
    late = trace(64)
    late.cal_fail[20:] = True
    assert case.check(late)
    run.clk_en[30] = True
    assert case.check(run)


def test_ki_zero_check(table):
    case = cases.ki_zero_case("tt", table)[0]
    assert case.check(trace(300)) == []
    locked = trace(300)
    locked.lock[250] = True
    assert case.check(locked)


def droop_trace(case, moved_at=None, lock_before=True):
    size = case.scenario.cycles
    begin = cases.LOCKED_BY + 20
    run = trace(size, lock=np.ones(size, bool))
    if not lock_before:
        run.lock[:begin] = False
    run.fine[::2] = 129
    run.fine[begin + cases.LATENCY:begin + cases.DROOP_CYCLES + cases.LATENCY + 1] = 140
    if moved_at is not None:
        run.fine[moved_at:begin + cases.DROOP_CYCLES + cases.LATENCY + 1] = 150
    return run, begin


def test_droop_hold_check(table):
    case = cases.droop_cases("tt", table)[0]
    run, begin = droop_trace(case)
    assert case.check(run) == []
    run, begin = droop_trace(case, moved_at=begin + 3)
    assert any("moved 3 cycles" in problem for problem in case.check(run))
    run, begin = droop_trace(case, lock_before=False)
    assert "not locked" in case.check(run)[0]


def test_supply_step_up_check(table):
    case = cases.droop_cases("tt", table)[1]
    size = case.scenario.cycles
    begin = cases.LOCKED_BY + 20
    run = trace(size, lock=np.ones(size, bool))
    run.fine[begin + 3:] = np.maximum(0, 110 - 17 * np.arange(size - begin - 3))
    assert case.check(run) == []
    held = trace(size, lock=np.ones(size, bool))
    held.fine[begin + 10:] = 90
    assert case.check(held)
    wrong_way = trace(size, lock=np.ones(size, bool))
    wrong_way.fine[begin + 3:] = 150
    assert case.check(wrong_way)


def test_preset_band_step_check(table):
    case = cases.preset_band_step_case("tt", table)[0]
    size = case.scenario.cycles
    start = case.scenario.preset
    run = trace(size, coarse=np.full(size, start[0]), clk_en=np.ones(size, bool))
    run.fine[200:] = TOP
    run.fine_limit[200:] = True
    assert case.check(run) == []
    stepped_band = trace(size, coarse=np.full(size, start[0]), clk_en=np.ones(size, bool),
                         fine=run.fine.copy(), fine_limit=run.fine_limit.copy())
    stepped_band.coarse[300:] = start[0] - 1
    assert case.check(stepped_band)
    unflagged = trace(size, coarse=np.full(size, start[0]), clk_en=np.ones(size, bool),
                      fine=run.fine.copy())
    assert case.check(unflagged)


def cold_trace(valid=0x1FF, failed=0, clk_en_from=3001, done_at=3000):
    size = cases.START + cases.SLOT
    run = trace(size, bias_en=np.ones(size, bool), lock=np.ones(size, bool))
    run.bias_en[0] = False
    run.cal_done[done_at:] = True
    run.clk_en[clk_en_from:] = True
    run.lock[:done_at + 40] = False
    run.frequency[:done_at] = 3.1e9
    run.reads.update({cases.READ_VALID: valid | 0xFE00, cases.READ_FAILED: failed})
    return run


def test_cold_start_search_check():
    problems = []
    assert cases.searched(cold_trace(), problems) == 3000 and problems == []

    problems = []
    cases.searched(cold_trace(valid=0x1EF, failed=0x010), problems, {12})
    assert problems == []


@pytest.mark.parametrize("run, failed, message", [
    (cold_trace(clk_en_from=2000), (), "clk_en high during the search"),
    (cold_trace(done_at=cases.SEARCH_CYCLES), (), "cal_done not set"),
    (cold_trace(valid=0x1EF, failed=0x010), (), "CAL_VALID 0x1ef"),
    (cold_trace(), {12}, "CAL_VALID 0x1ff"),
    (cold_trace(valid=0x1EF, failed=0x020), {12}, "CAL_FAILED 0x020"),
    (cold_trace(clk_en_from=cases.START - 10), (), "clk_en not high"),
])
def test_bad_cold_start_fails(run, failed, message):
    problems = []
    cases.searched(run, problems, failed)
    assert any(message in problem for problem in problems), problems


def test_target_that_failed_must_raise_cal_fail():
    problems = []
    run = cold_trace(valid=0x0FF, failed=0x100)
    cases.searched(run, problems, {16})
    assert problems == ["cal_fail not set for a target N that failed"]
    run.cal_fail[3000:] = True
    problems = []
    cases.searched(run, problems, {16})
    assert problems == []


def test_band_steps_follow_the_fine_end():
    run = trace(40)
    run.fine[10:20] = np.linspace(150, 255, 10).astype(int)
    run.fine[20:] = 140
    run.coarse[20:] = -1
    problems = []
    assert cases.band_steps(run, 5, 40, -1, problems, "drop") == 1 and problems == []

    # the same step read as a rise is a move away from the error
    problems = []
    cases.band_steps(run, 5, 40, 1, problems, "rise")
    assert problems and "away from the error" in problems[0]

    stuck = trace(40)
    stuck.fine[10:] = 255
    problems = []
    assert cases.band_steps(stuck, 5, 40, -1, problems, "drop") == 0
    assert problems and "no band step within 4 cycles" in problems[0] and "cycle 10" in problems[0]

    # a code that reaches 0 while the clock is slow is not at the end that the error drives
    low = trace(40)
    low.fine[10:] = 0
    problems = []
    cases.band_steps(low, 5, 40, -1, problems, "drop")
    assert problems == []


def test_lasting_case_needs_a_fine_range_under_both_steps(table):
    built = cases.lasting_case("tt", table)[0]
    supply = np.asarray(built.scenario.supply)
    assert sorted(set(np.round(supply, 2))) == [0.9, 1.0, 1.1]
    wide = {key: (value if key[1] == 0 else value * 1.3) for key, value in table.items()}
    with pytest.raises(CaseError):
        cases.lasting_case("tt", wide)


def padded_cold_trace(size):
    """the cold-start trace held at its last cycle out to size cycles"""
    run = cold_trace()
    pad = size - run.frequency.size
    columns = {name: np.concatenate([getattr(run, name), np.repeat(getattr(run, name)[-1:], pad)])
               for name in rtl_loop_fields()}
    return RtlTrace(F_REF, **columns, reads=dict(run.reads))


def second_loss_trace(case, rerun_at=None):
    size = case.scenario.cycles
    run = padded_cold_trace(size)
    request = cases.START
    run.dvfs_ack[request + 1] = True
    run.n_target[request + 2:] = 12
    run.frequency[request + 2:] = 3e9
    run.lock[request + 2:request + 40] = False
    if rerun_at is not None:
        run.clk_en[rerun_at:rerun_at + 300] = False
        run.lock[rerun_at - 100:rerun_at + 400] = False
        run.frequency[rerun_at - 100:rerun_at + 300] = 2.4e9
    return run


def rtl_loop_fields():
    return [name for name in RtlTrace.__dataclass_fields__ if name not in ("f_ref", "reads")]


def test_second_loss_check(table):
    case = cases.second_loss_case("tt", table)[0]
    begin = cases.START + cases.SLOT
    assert case.check(second_loss_trace(case, rerun_at=begin + 500)) == []
    assert "no search with clk_en low after the loss" in case.check(second_loss_trace(case))
    late = second_loss_trace(case, rerun_at=begin + 500)
    late.clk_en[-50:] = False
    assert "clk_en not high again after the search" in case.check(late)


def test_preset_refused_check_reads_cal_valid(table):
    case = cases.preset_refused_case("tt", table)[0]
    assert case.scenario.reads == {50: cases.ADDR_CAL_VALID}
    size = case.scenario.cycles
    run = trace(size, lock=np.ones(size, bool))
    run.reads[50] = 0x100
    run.dvfs_refused[102:100 + cases.SLOT] = True
    run.dvfs_ack[100 + cases.SLOT + 1] = True
    run.lock[100 + cases.SLOT + 2:100 + cases.SLOT + 40] = False
    assert case.check(run) == []
    run.reads[50] = 0x1FF
    assert "CAL_VALID 0x1ff" in case.check(run)[0]


def test_relock_time():
    # within 1% from cycle 60 for a request at cycle 20: 40 cycles of 4 ns
    assert cases.relock_ns(stepped(), 20, 200, 12) == pytest.approx(160)
    assert cases.relock_ns(stepped(relock_at=30), 20, 200, 12) == pytest.approx(40)
    assert cases.relock_ns(stepped(), 20, 200, 16) == pytest.approx(720)


def test_calibrate_register_check(table):
    case = cases.calibrate_register_case("tt", table)[0]
    size = case.scenario.cycles
    request = max(case.scenario.requests)
    run = trace(size, lock=np.ones(size, bool), clk_en=np.ones(size, bool))
    run.clk_en[101:3000] = False
    run.reads.update({50: 0x100, request - 8: 0x1FF})
    run.dvfs_ack[request + 1] = True
    run.n_target[request + 2:] = 8
    run.frequency[request + 2:] = 2e9
    run.lock[request + 2:request + 40] = False
    assert case.check(run) == []

    never = trace(size, clk_en=np.ones(size, bool))
    never.reads.update(run.reads)
    assert "clk_en still high" in case.check(never)[0]

    run.reads[request - 8] = 0x100
    assert "CAL_VALID 0x100 after the search" in case.check(run)[0]


# overclock measurement

def test_fast_pct_known_answer_and_window_edges():
    run = trace(40, n=16)
    run.frequency[10] = 16 * F_REF * 1.02
    run.frequency[20] = 16 * F_REF * 0.95
    run.frequency[30] = 16 * F_REF * 1.004
    assert cases.fast_pct(run, 0) == pytest.approx(2.0)
    assert cases.fast_pct(run, 10, 11) == pytest.approx(2.0)
    assert cases.fast_pct(run, 11) == pytest.approx(0.4)
    assert cases.fast_pct(run, 20, 21) == pytest.approx(-5.0)
    assert cases.fast_pct(run, 0, 10) == pytest.approx(0.0)


def test_fast_pct_takes_each_cycle_against_its_own_target():
    run = trace(20, n=16)
    run.n_target[10:] = 8
    run.frequency[10:] = 8 * F_REF * 1.015
    assert cases.fast_pct(run, 0) == pytest.approx(1.5)
    assert cases.fast_pct(run, 0, 10) == pytest.approx(0.0)


@pytest.mark.parametrize("begin, end", [(-1, None), (40, None), (10, 10), (0, 41)])
def test_fast_pct_outside_the_trace_fails(begin, end):
    with pytest.raises(CaseError):
        cases.fast_pct(trace(40), begin, end)


def test_fast_pct_of_a_garbled_trace_fails():
    run = trace(40)
    run.frequency[5] = np.nan
    with pytest.raises(CaseError):
        cases.fast_pct(run, 0)
    run = trace(40)
    run.n_target[7] = 0
    with pytest.raises(CaseError):
        cases.fast_pct(run, 0)


def test_overclock_picks_the_worst_in_either_order():
    fast = {"droop_4_after_step_tt": 0.06, "dvfs_rise_200_ss": 2.26, "second_droop_9_ff": -0.4}
    assert cases.overclock(fast) == (pytest.approx(2.26), "dvfs_rise_200_ss")
    assert cases.overclock(dict(reversed(list(fast.items())))) == (pytest.approx(2.26), "dvfs_rise_200_ss")
    assert cases.overclock({"a": -0.5, "b": -0.2}) == (pytest.approx(-0.2), "b")


@pytest.mark.parametrize("fast", [{}, None, {"a": float("nan")}, {"a": "1.2"}, {"a": None},
                                  {"a": True}, {"a": 0.1, "b": float("inf")}])
def test_overclock_without_a_number_fails(fast):
    with pytest.raises(CaseError):
        cases.overclock(fast)


def test_not_fast_names_the_worst_cycle():
    run = trace(40, n=16)
    problems = []
    cases.not_fast(run, 0, problems, "step")
    assert problems == []
    run.frequency[12:15] = 16 * F_REF * 1.011
    run.frequency[14] = 16 * F_REF * 1.03
    cases.not_fast(run, 10, problems, "step")
    assert problems == ["step: worst cycle +3.00% against its target, 3 cycles more than 1% fast, "
                        "first 2 cycles after it"]
    problems = []
    cases.not_fast(run, 15, problems, "step")
    assert problems == []


def test_overclock_cases_at_every_corner():
    built = {case.name: case for case in cases.cases()}
    for corner in cases.CORNERS:
        names = ([f"codes_high_{corner}"] + [f"dvfs_rise_{dwell}_{corner}" for dwell in cases.RISE_DWELLS]
                 + [f"droop_{after}_after_step_{corner}" for after in cases.DROOP_AFTER_STEP]
                 + [f"second_droop_{gap}_{corner}" for gap in cases.SECOND_DROOP_GAPS])
        for name in names:
            assert built[name].fast is not None, name
    assert cases.RISE == pytest.approx(1.10) and cases.DROOP == pytest.approx(0.90)
    measured = [case for case in built.values() if case.fast]
    assert len(measured) == 3 * (1 + len(cases.RISE_DWELLS) + len(cases.DROOP_AFTER_STEP)
                                 + len(cases.SECOND_DROOP_GAPS))


def test_second_droop_supply_and_check(table):
    case = cases.second_droop_cases("tt", table)[0]
    supply = np.asarray(case.scenario.supply)
    begin = cases.LOCKED_BY + 20
    second = begin + cases.SHORT_DROOP_CYCLES + cases.SECOND_DROOP_GAPS[0]
    dropped = np.nonzero(supply < 1)[0]
    assert list(dropped) == (list(range(begin, begin + cases.SHORT_DROOP_CYCLES))
                             + list(range(second, second + cases.SHORT_DROOP_CYCLES)))
    size = case.scenario.cycles
    run = trace(size, lock=np.ones(size, bool))
    assert case.check(run) == []
    assert case.fast(run) == pytest.approx(0.0)
    run.frequency[second + 30] = 16 * F_REF * 1.05
    assert case.fast(run) == pytest.approx(5.0)
    assert any("worst cycle +5.00%" in problem for problem in case.check(run))
    run.frequency[second + 30] = 16 * F_REF
    run.frequency[begin - 1] = 16 * F_REF * 1.05
    assert case.check(run) == [] and case.fast(run) == pytest.approx(0.0)


def test_drift_case_measures_from_the_step(table):
    case = cases.drift_cases("tt", table)[1]
    rise = cases.START + cases.SLOT
    up = rise + cases.RISE_DWELLS[1]
    supply = np.asarray(case.scenario.supply)
    assert np.all(supply[:rise] == 1) and np.all(supply[rise:] == pytest.approx(cases.RISE))
    assert case.scenario.requests == {cases.START: 8, up: 16}
    run = trace(case.scenario.cycles, n=8)
    run.n_target[up + 2:] = 16
    run.frequency[up + 2:] = 16 * F_REF * 1.023
    run.frequency[up - 5] = 8 * F_REF * 1.2
    assert case.fast(run) == pytest.approx(2.3)


def codes_high_trace(case, landed=0.995):
    size = case.scenario.cycles
    run = padded_cold_trace(size)
    down, up = cases.START, cases.START + cases.SLOT
    run.dvfs_ack[down + 1] = True
    run.n_target[down + 2:] = 8
    run.frequency[down + 2:] = 8 * F_REF
    run.lock[down + 2:down + 40] = False
    run.dvfs_ack[up + 1] = True
    run.n_target[up + 2:] = 16
    run.frequency[up + 2:] = 16 * F_REF * landed
    run.lock[up + 2:up + 40] = False
    return run


def test_codes_high_case_speeds_the_ring_from_the_load(table):
    case = cases.codes_high_case("tt", table)[0]
    up = cases.START + cases.SLOT
    loaded = up + cases.LATENCY
    supply = np.asarray(case.scenario.supply)
    assert np.all(supply[:loaded] == 1) and np.all(supply[loaded:] == pytest.approx(1.03))
    assert case.scenario.requests == {cases.START: 8, up: 16}

    run = codes_high_trace(case)
    assert case.check(run) == []
    run.frequency[up - 3] = 8 * F_REF * 1.05
    assert case.fast(run) == pytest.approx(0.0)
    assert case.fast(codes_high_trace(case, landed=1.004)) == pytest.approx(0.4)

    run.frequency[loaded + 4] = 16 * F_REF * 1.022
    assert case.fast(run) == pytest.approx(2.2)
    assert any("worst cycle +2.20%" in problem for problem in case.check(run))

    late = codes_high_trace(case)
    late.n_target[loaded] = 8
    assert any("did not load at cycle" in problem for problem in case.check(late))
