import math
import pickle

import numpy as np
import pytest

from model import rtl_loop
from model.dco import ModelError
from model.loop import Loop, preset_code
from model.rtl_loop import RtlLoopError, Scenario, read_traces, run
from model.rtl_plant import n_target_column

KFINE = 1.75e6
KI = 1.8125
CYCLES = 160


def linear_table(kfine=KFINE, top=4.3e9, bottom=1.9e9):
    """64 geometric bands at fine 0 and 255, equal fine gain"""
    table = {}
    for coarse in range(64):
        middle = top * (bottom / top) ** (coarse / 63)
        for fine in (0, 255):
            table[coarse, fine] = middle + kfine * (fine - 128)
    return table


def supply():
    """a droop before lock, a droop held in lock, and a 1% step up too small for a loss of lock"""
    multiplier = np.ones(CYCLES)
    multiplier[3:8] = 0.97
    multiplier[70:95] = 0.90
    multiplier[130:] = 1.01
    return multiplier


READS = {1: 0x0, 40: 0x1, 60: 0x2, 61: 0x2, 62: 0x4}
AGREEMENT = [(8, 0.02, 0.0, KI), (12, -0.02, 0.45, KI), (16, -0.02, 0.8, KI), (16, 0.02, 0.3, 2.5)]


@pytest.fixture(scope="module")
def agreement_runs(tmp_path_factory):
    table = linear_table()
    scenarios, loops = [], {}
    for n, offset, phase0, ki in AGREEMENT:
        coarse, fine = preset_code(table, n, offset)
        name = f"n{n}_phase{phase0}_ki{ki}"
        scenarios.append(Scenario(name, table, CYCLES, supply=supply(), preset=(coarse, fine, n),
                                  ki=ki, phase0=phase0, reads=READS))
        loops[name] = Loop(table, coarse, fine, n, ki, phase0=phase0).run(CYCLES, supply() - 1)
    return run(scenarios, tmp_path_factory.mktemp("agreement")), loops


def test_rtl_and_model_loop_agree_cycle_by_cycle(agreement_runs):
    traces, loops = agreement_runs
    assert set(traces) == set(loops)
    for name, model in loops.items():
        rtl = traces[name]
        assert rtl.fine.shape == (CYCLES,)
        assert np.array_equal(rtl.fine, model.fine), name
        assert np.array_equal(rtl.coarse, model.coarse), name
        assert np.allclose(rtl.frequency, model.frequency, rtol=1e-12), name
        assert np.array_equal(rtl.lock, model.lock), name
        assert np.array_equal(rtl.n_target, model.target_n), name
        assert rtl.lock.any() and not np.all(rtl.fine == rtl.fine[0])

        # the droop in lock is held, so both runs cover the hold
        assert rtl.lock[69] and np.all(rtl.fine[72:98] == rtl.fine[72]), name
        assert rtl.bias_en.all() and rtl.clk_en.all()


def test_code_moves_two_edges_after_its_sample(agreement_runs):
    # the counts of edges 0 and 1 meet in the first correction, after edge 3
    traces, _ = agreement_runs
    moved = 0
    for n, offset, phase0, ki in AGREEMENT:
        trace = traces[f"n{n}_phase{phase0}_ki{ki}"]
        counts = [math.floor(6 * (phase0 + edge * trace.frequency[0] / 250e6)) for edge in (0, 1)]
        error = counts[1] - counts[0] - 6 * n
        expected = (int(trace.fine[0]) * 64 - round(ki * 16) * error * 4) >> 6
        assert np.all(trace.fine[:3] == trace.fine[0])
        assert trace.fine[3] == expected
        moved += expected != trace.fine[0]
    assert moved >= 2


def test_registers_read_one_clock_after_the_address(agreement_runs):
    traces, _ = agreement_runs
    for n, offset, phase0, ki in AGREEMENT:
        trace = traces[f"n{n}_phase{phase0}_ki{ki}"]
        assert set(trace.reads) == set(READS)
        assert trace.reads[1] == round(ki * 16)
        assert trace.reads[40] == n
        assert [trace.reads[cycle] & 1 for cycle in (60, 61)] == [trace.lock[60], trace.lock[61]]
        assert trace.reads[62] == trace.fine[62]
        assert trace.n_target[60] == n


def test_target_is_n_times_the_reference(agreement_runs):
    traces, _ = agreement_runs
    trace = traces["n12_phase0.45_ki1.8125"]
    assert np.all(trace.target == 12 * 250e6)


def test_dead_dco_has_no_frequency(tmp_path):
    table = linear_table()
    coarse, fine = preset_code(table, 16, 0.0)
    traces = run([Scenario("dead", table, 20, preset=(coarse, fine, 16), dead=True)], tmp_path)
    assert np.all(traces["dead"].frequency == 0)
    assert traces["dead"].bias_en.all()


def test_busy_cycle_takes_n_target_from_its_neighbours():
    assert n_target_column([16, 16, 9, 16], {2}, "case") == [16, 16, 16, 16]
    assert n_target_column([9, 12, 12], {0}, "case") == [12, 12, 12]
    assert n_target_column([16, 5, 6, 16], {1, 2}, "case") == [16, 16, 16, 16]
    with pytest.raises(ModelError):
        n_target_column([16, 16, 9, 12], {2}, "case")
    with pytest.raises(ModelError):
        n_target_column([16, 9], {0, 1}, "case")


@pytest.mark.parametrize("change", [
    dict(name=""),
    dict(table={}),
    dict(table=None),
    dict(cycles=0),
    dict(cycles=2.5),
    dict(supply=[1.0] * 9),
    dict(supply=[1.0] * 9 + [float("nan")]),
    dict(supply=[1.0] * 9 + [-1.0]),
    dict(preset=(70, 0, 16)),
    dict(preset=(0, 0, 17)),
    dict(preset=(0, 0)),
    dict(preset=(5, 100, 16)),
    dict(preset=(6, 300, 16)),
    dict(requests={3: 7}),
    dict(requests={3: 17}),
    dict(requests={10: 16}),
    dict(requests={-1: 16}),
    dict(writes={2: (16, 0)}),
    dict(writes={2: (1, 0x10000)}),
    dict(writes={2: 5}),
    dict(writes={0: (1, 1)}, ki=1.8125),
    dict(ki=1.8),
    dict(ki=-1.0),
    dict(dead=1),
    dict(reads={2: 16}),
    dict(reads={12: 1}),
    dict(reads=[(2, 1)]),
    dict(reads={0: 1}, ki=1.8125),
    dict(phase0=float("inf")),
])
def test_bad_scenario_fails(change):
    table = {(coarse, fine): 2e9 + coarse * 1e7 + fine * 1e6 for coarse in range(64)
             for fine in (0, 128, 255)}
    del table[5, 0]
    arguments = dict(name="case", table=table, cycles=10)
    arguments.update(change)
    with pytest.raises(ModelError):
        Scenario(**arguments)


def test_unique_names_and_scenarios_only(tmp_path):
    table = linear_table()
    with pytest.raises(ModelError):
        run([Scenario("a", table, 5), Scenario("a", table, 5)], tmp_path)
    with pytest.raises(ModelError):
        run([("a", table, 5)], tmp_path)
    with pytest.raises(ModelError):
        run([], tmp_path)


def test_table_lacking_a_band_fails():
    table = linear_table()
    del table[40, 255]
    with pytest.raises(ModelError):
        Scenario("gap", table, 10)


def write_result(path, result):
    path.write_bytes(pickle.dumps(result))
    return path


def test_whole_traces_are_read(tmp_path):
    scenario = Scenario("a", linear_table(), 3)
    columns = {name: [1, 0, 1] for name in rtl_loop.FIELDS}
    columns["frequency"] = [4e9, 4e9, 0.0]
    columns["reads"] = {}
    traces = read_traces(write_result(tmp_path / "r", {"traces": {"a": columns}}), [scenario])
    assert traces["a"].lock.dtype == bool and traces["a"].lock.tolist() == [True, False, True]
    assert traces["a"].target.tolist() == [250e6, 0, 250e6]


@pytest.mark.parametrize("result", [
    {"error": "scenario a: band 9 was not measured"},
    {"traces": {}},
    {"traces": {"b": {}}},
    {"traces": {"a": {"fine": [1, 2, 3]}}},
    {"traces": {"a": {name: [0, 0] for name in rtl_loop.FIELDS} | {"reads": {}}}},
    {"traces": {"a": {name: [0, 0, 0, 0] for name in rtl_loop.FIELDS} | {"reads": {}}}},
    {"traces": {"a": {name: [0, 0, 0] for name in rtl_loop.FIELDS}}},
    {"traces": {"a": {name: [0, 0, 0] for name in rtl_loop.FIELDS} | {"reads": {1: 5}}}},
    {},
    [1, 2],
])
def test_partial_or_failed_result_fails(tmp_path, result):
    with pytest.raises(ModelError):
        read_traces(write_result(tmp_path / "r", result), [Scenario("a", linear_table(), 3)])


def test_missing_or_garbled_result_fails(tmp_path):
    scenarios = [Scenario("a", linear_table(), 3)]
    with pytest.raises(RtlLoopError):
        read_traces(tmp_path / "none", scenarios)
    (tmp_path / "garbled").write_bytes(b"not a pickle")
    with pytest.raises(RtlLoopError):
        read_traces(tmp_path / "garbled", scenarios)


def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RtlLoopError):
        run([Scenario("a", linear_table(), 5)], tmp_path)


def test_simulator_crash_fails(tmp_path, monkeypatch):
    broken = tmp_path / "rtl"
    broken.mkdir()
    (broken / "tileclk_ctrl.sv").write_text("module tileclk_ctrl(input logic clk);\n  syntax error\n")
    monkeypatch.setattr(rtl_loop, "RTL", broken)
    with pytest.raises(RtlLoopError):
        run([Scenario("a", linear_table(), 5)], tmp_path / "run")


def test_plant_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(rtl_loop, "PLANT", "model.rtl_loop")
    with pytest.raises(RtlLoopError):
        run([Scenario("a", linear_table(), 5)], tmp_path)
