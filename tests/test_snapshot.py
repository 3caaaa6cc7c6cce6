import dataclasses
from pathlib import Path

import numpy as np
import pytest

from bench import snapshot, spice
from bench.snapshot import SnapshotError

CASES = Path(__file__).parent / "cases"
HEADER = CASES / "mismatch_header.sp"


def corner(tmp_path):
    return spice.Corner(name="tt", process="tt", vdd=0.7, temp=25, header=HEADER,
                        netlist=CASES / "mismatch_cells.sp", folder=tmp_path)


def slice_text(title="count coherence"):
    return "\n".join([title, f".include {HEADER}",
                      "Nn1 out in vss vss nmos_lvt l=20n nfin=1 delvtrand=1.0e-03",
                      "Np1 out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand=-2.0e-03 $ load",
                      "Cw out vss 1f", ".end", ""])


def test_device_temperature_moves_every_device_to_the_corner(tmp_path):
    lines = snapshot.device_temperature(slice_text("n-type slice"), corner(tmp_path)).splitlines()
    assert lines[0] == "n-type slice"
    assert lines[1] == f".include {HEADER}"
    assert lines[2] == "Nn1 out in vss vss nmos_lvt l=20n nfin=1 delvtrand=1.0e-03 dtemp=-2"
    assert lines[3] == "Np1 out in vdd vdd pmos_lvt l=20n nfin=2 delvtrand=-2.0e-03 dtemp=-2 $ load"
    assert lines[4] == "Cw out vss 1f"
    hot = dataclasses.replace(corner(tmp_path), temp=125.0)
    assert "dtemp=98" in snapshot.device_temperature(slice_text(), hot)
    cold = dataclasses.replace(corner(tmp_path), temp=-40.0)
    assert "dtemp=-67" in snapshot.device_temperature(slice_text(), cold)

    # devices behind another include are inlined, continuation lines and all, and moved too
    text = snapshot.device_temperature(slice_text() + f".include {CASES / 'mismatch_cells.sp'}\n", corner(tmp_path))
    assert ".include" not in text.replace(f".include {HEADER}", "")
    assert "Np out in vdd vdd pmos_lvt l=20n nfin=2 dtemp=-2 $ pull-up" in text.splitlines()
    assert "Nn out in vss vss nmos_lvt l=20n nfin=1 dtemp=-2" in text.splitlines()

    # a second dtemp, no device at all or a missing include must fail
    with pytest.raises(SnapshotError, match="already has dtemp"):
        snapshot.device_temperature("\n".join(lines), corner(tmp_path))
    with pytest.raises(SnapshotError, match="no device"):
        snapshot.device_temperature("slice\nCw out vss 1f\n.end\n", corner(tmp_path))
    with pytest.raises(spice.DeckError, match="missing include"):
        snapshot.device_temperature(slice_text() + f".include {CASES / 'nothing_here.sp'}\n", corner(tmp_path))


def test_resume_deck_loads_the_circuit_with_its_snapshot():
    lines = snapshot.resume_deck("offset 3 from a snapshot", "slice.sp", "/runs/snapshot2.bin",
                                 ["resume", "wrdata count.dat v(ta)"]).splitlines()
    assert lines == ["offset 3 from a snapshot script", ".control", "snload slice.sp /runs/snapshot2.bin",
                     "resume", "wrdata count.dat v(ta)", "quit", ".endc", ".end"]
    assert snapshot.snapshot_file("/runs", 4) == Path("/runs/snapshot4.bin")


def record(times, level=0.0):
    times = np.array(times)
    return times, {"ta": level + times * 1e12, "k0": level - times * 1e12}


def test_joined_takes_the_prefix_up_to_the_snapshot():
    prefix = record([0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12])
    resumed = record([3.5e-12, 4.5e-12, 6e-12], level=100.0)
    time_axis, waves = snapshot.joined(prefix, resumed, 2.5e-12, 10e-12)
    assert time_axis == pytest.approx([0.0, 1e-12, 2e-12, 3e-12, 3.5e-12, 4.5e-12, 6e-12])
    assert waves["ta"] == pytest.approx([0.0, 1.0, 2.0, 3.0, 103.5, 104.5, 106.0])
    assert waves["k0"] == pytest.approx([0.0, -1.0, -2.0, -3.0, 96.5, 95.5, 94.0])

    # a snapshot before its start or after the reference source rises, or other nets, must fail
    with pytest.raises(SnapshotError, match="snapshot"):
        snapshot.joined(prefix, resumed, 3.2e-12, 10e-12)
    with pytest.raises(SnapshotError, match="snapshot"):
        snapshot.joined(prefix, resumed, 2.5e-12, 3e-12)
    with pytest.raises(SnapshotError, match="snapshot"):
        snapshot.joined(prefix, record([-1e-12, 1e-12]), 0.0, 10e-12)
    with pytest.raises(SnapshotError, match="different nets"):
        snapshot.joined(prefix, (resumed[0], {"ta": resumed[1]["ta"]}), 2.5e-12, 10e-12)
