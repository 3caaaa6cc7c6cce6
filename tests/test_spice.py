import pytest

from bench import spice
from bench.spice import Corner, SimError, check_log, parse_values, read_wrdata


def test_values_take_the_last_printed():
    text = "f = 1.0e9\nnoise\nf = 2.5e9\n g  =  -3\n"
    assert parse_values(text, ["f", "g"]) == {"f": 2.5e9, "g": -3.0}


def test_missing_value_fails():
    with pytest.raises(SimError):
        parse_values("f = 1.0\n", ["f", "g"])
    with pytest.raises(SimError):
        parse_values("f = failed\n", ["f"])


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    "tran simulation(s) aborted",
    "Error: no such vector v(x)",
    " meas tran t1 when v(a)=0.35 rise=2 failed!",
])
def test_fatal_lines(line):
    with pytest.raises(SimError):
        check_log("Circuit: x\n" + line + "\nend\n")


def test_clean_log_passes():
    check_log("Circuit: x\nNo. of Data Rows : 10\nf = 1e9\n")


def test_wrdata_columns(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 1 0 2\n1 3 1 4\n2 5 2 6\n")
    time, (a, b) = read_wrdata(path, 2)
    assert list(time) == [0, 1, 2] and list(a) == [1, 3, 5] and list(b) == [2, 4, 6]
    with pytest.raises(SimError):
        read_wrdata(path, 3)
    with pytest.raises(SimError):
        read_wrdata(tmp_path / "none.txt", 1)
    path.write_text("0 1\n1 x\n")
    with pytest.raises(SimError):
        read_wrdata(path, 1)


def test_corner_needs_signoff_environment(tmp_path):
    header, netlist = tmp_path / "h.sp", tmp_path / "n.sp"
    header.write_text("* h\n")
    netlist.write_text("* n\n")
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path),
           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125",
           "SIGNOFF_RES_SCALE": "1.15", "SIGNOFF_CAP_SCALE": "1.15", "SIGNOFF_WIRE_SCALE": "1"}
    corner = Corner.from_env(env)
    assert corner.vdd == 0.665 and corner.params["cap_scale"] == 1.15
    assert f".include {netlist}" in corner.includes()
    for key in ("SIGNOFF_NETLIST", "SIGNOFF_CAP_SCALE"):
        broken = dict(env)
        del broken[key]
        with pytest.raises(SimError):
            Corner.from_env(broken)
    netlist.unlink()
    with pytest.raises(SimError):
        Corner.from_env(env)


def test_runs_yield_to_the_foreground_run():
    assert spice.command("sweep") == ["nice", "-n", "10", "ngspice", "-b", "sweep.sp"]
    assert spice.command("loop", foreground=True) == ["ngspice", "-b", "loop.sp"]


def test_workers_follow_the_cores_that_the_process_may_use(monkeypatch):
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: {0, 1})
    assert spice.workers(4) == 2
    assert spice.workers(1) == 1
    monkeypatch.setattr(spice.os, "sched_getaffinity", lambda pid: set(range(8)))
    assert spice.workers(4) == 4
    assert spice.workers(3) == 3


def test_workers_refuse_no_jobs():
    with pytest.raises(SimError):
        spice.workers(0)
