import math

import numpy as np
import pytest

from bench import noise, spice

PERIOD = 250e-12
OFFSETS = {("a", "rise"): 0.0, ("a", "fall"): 0.52, ("b", "rise"): 0.34,
           ("b", "fall"): 0.85, ("c", "rise"): 0.68, ("c", "fall"): 0.18}


def edge_train(kicks, shifts, cycles=60, drift=0.0, glitch=0.0, skew=0.0):
    """six edge types of a ring whose edges move by each shift after its kick

    A glitch moves the edges of the first period after a kick, as the ring's
    amplitude does, drift bends the period slowly, and skew moves each edge
    type against the others by its own slow ramp.
    """
    edges = {}
    for number, (key, offset) in enumerate(OFFSETS.items()):
        times = []
        for cycle in range(cycles):
            t = (cycle + offset) * PERIOD
            t += drift * (t / (cycles * PERIOD)) ** 2 * PERIOD
            t += skew * (number - 2.5) * t / (cycles * PERIOD) * PERIOD
            for start, shift in zip(kicks, shifts):
                if t > start:
                    t += shift
                    if t - start < 0.8 * noise.SKIP_PERIODS * PERIOD:
                        t += glitch
            times.append(t)
        edges[key] = np.array(times)
    return edges


def kick_times(count=8, first=6):
    return [(first + 4 * k + 0.1 * k) * PERIOD for k in range(count)]


def test_kick_shifts_known_answer():
    kicks = kick_times()
    shifts = [0.5e-12, -0.3e-12, 1.2e-12, 0.0, -0.8e-12, 0.25e-12, 2e-12, -0.05e-12]
    found, residual = noise.kick_shifts(edge_train(kicks, shifts, glitch=3e-12, drift=0.02, skew=1e-4), kicks, PERIOD)
    assert found == pytest.approx(shifts, abs=2e-15)
    assert residual < 1e-15


def test_kick_shift_sign_and_size():
    kicks = kick_times(count=2)
    found, _ = noise.kick_shifts(edge_train(kicks, [1e-12, -2e-12]), kicks, PERIOD)
    assert found[0] == pytest.approx(1e-12, rel=1e-3)
    assert found[1] == pytest.approx(-2e-12, rel=1e-3)


def test_missing_edge_fails():
    kicks = kick_times(count=2)
    edges = edge_train(kicks, [1e-12, 1e-12])
    edges["b", "fall"] = np.delete(edges["b", "fall"], 20)
    with pytest.raises(spice.SimError):
        noise.kick_shifts(edges, kicks, PERIOD)


def test_kick_without_clean_edge_after_fails():
    kicks = kick_times(count=2)
    edges = {key: times[times < kicks[1] + 0.5 * PERIOD] for key, times in edge_train(kicks, [1e-12, 1e-12]).items()}
    with pytest.raises(spice.SimError):
        noise.kick_shifts(edges, kicks, PERIOD)


def test_kicks_too_close_fail():
    kicks = [10 * PERIOD, 10.5 * PERIOD]
    with pytest.raises(spice.SimError):
        noise.kick_shifts(edge_train(kicks, [1e-12, 1e-12]), kicks, PERIOD)


def test_kick_order_is_seeded_and_complete():
    first = noise.kick_order(24, noise.KICK_NODES, seed=1)
    assert first == noise.kick_order(24, noise.KICK_NODES, seed=1)
    assert first != noise.kick_order(24, noise.KICK_NODES, seed=2)
    for node in noise.KICK_NODES:
        assert sorted(i for n, i, s in first if n == node and s == 1.0) == list(range(24))
        places = [k for k, (n, _, _) in enumerate(first) if n == node]
        assert places == list(range(places[0], places[-1] + 1))
    indices = [i for n, i, s in first if n == "b"]
    assert indices != sorted(indices)
    assert sum(1 for n, i, s in first if s != 1.0) == len(noise.LINEARITY_PHASES) * len(noise.LINEARITY_SIZES)


def test_place_kicks_lands_on_phase_with_room():
    order = [("a", 6, 1.0), ("b", 0, 1.0), ("a", 23, 2.0), ("nbias", 12, 1.0)]
    charges = {"a": 5e-15, "b": 2e-15, "nbias": 1e-15}
    reference = 3e-10
    kicks = noise.place_kicks(order, reference, PERIOD, 24, charges, first=40 * PERIOD)
    centres = [begin + noise.KICK_RISE + noise.KICK_FLAT / 2 for _, _, _, begin, _ in kicks]
    for (node, index, size), centre, kick in zip(order, centres, kicks):
        assert ((centre - reference) / PERIOD) % 1 == pytest.approx(index / 24, abs=1e-9)
        assert kick[4] * (noise.KICK_RISE + noise.KICK_FLAT) == pytest.approx(size * charges[node])
    gaps = np.diff(centres) / PERIOD
    assert np.all(gaps >= noise.SKIP_PERIODS + noise.CLEAN_PERIODS)
    assert np.all(gaps < noise.SKIP_PERIODS + noise.CLEAN_PERIODS + 1)


def test_kick_phase():
    rises = np.array([0.0, 1.0, 2.0]) * PERIOD
    assert noise.kick_phase(1.25 * PERIOD, rises, PERIOD) == pytest.approx(0.25)
    with pytest.raises(spice.SimError):
        noise.kick_phase(-0.1 * PERIOD, rises, PERIOD)


def test_periodic_interp_wraps():
    values = noise.periodic_interp([0.0, 0.5], [0.1, 0.6, 0.9], [1.0, 2.0, 3.0])
    assert values[0] == pytest.approx(3.0 + (1.0 - 3.0) * 0.1 / 0.2)
    assert values[1] == pytest.approx(1.0 + (2.0 - 1.0) * 0.4 / 0.5)


def test_fit_white_flicker_known_corner():
    freq = np.logspace(3, 9, 19)
    white, corner = 2e-22, 3e6
    found_white, found_flicker = noise.fit_white_flicker(freq, white + white * corner / freq)
    assert found_white == pytest.approx(white, rel=1e-6)
    assert found_flicker / found_white == pytest.approx(corner, rel=1e-6)


def test_fit_pure_parts():
    freq = np.logspace(3, 9, 19)
    assert noise.fit_white_flicker(freq, np.full(19, 1e-22)) == pytest.approx((1e-22, 0.0), abs=1e-30)
    white, flicker = noise.fit_white_flicker(freq, 1e-16 / freq)
    assert white == pytest.approx(0.0, abs=1e-30)
    assert flicker == pytest.approx(1e-16, rel=1e-6)
    assert noise.fit_white_flicker(freq, np.zeros(19)) == (0.0, 0.0)


def test_fit_rejects_negative_and_nan():
    freq = np.logspace(3, 9, 5)
    with pytest.raises(spice.SimError):
        noise.fit_white_flicker(freq, np.array([1e-22, 1e-22, -1e-24, 1e-22, 1e-22]))
    with pytest.raises(spice.SimError):
        noise.fit_white_flicker(freq, np.array([1e-22, np.nan, 1e-22, 1e-22, 1e-22]))


def write_noise(path, rows, names=("onoise_n.x1", "onoise_n.x2")):
    lines = [" ".join(["frequency", "onoise_spectrum", *names])]
    lines += [" ".join(f"{v:.6e}" for v in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_read_noise(tmp_path):
    path = tmp_path / "n.dat"
    write_noise(path, [[1e3, 3e-22, 1e-22, 2e-22], [1e4, 3e-22, 1e-22, 2e-22], [1e5, 3e-22, 1e-22, 2e-22]])
    freq, total, parts = noise.read_noise(path, ["onoise_n.x1", "onoise_n.x2"])
    assert freq[1] == 1e4 and total[0] == 3e-22 and parts[2, 1] == 2e-22


@pytest.mark.parametrize("rows", [
    [[1e3, 3e-22, 1e-22, -2e-22], [1e4, 3e-22, 1e-22, 2e-22], [1e5, 3e-22, 1e-22, 2e-22]],
    [[1e3, 3e-22, 1e-22, float("nan")], [1e4, 3e-22, 1e-22, 2e-22], [1e5, 3e-22, 1e-22, 2e-22]],
    [[1e3, 3e-22, 1e-22, 2e-22]],
])
def test_read_noise_bad_values_fail(tmp_path, rows):
    path = tmp_path / "n.dat"
    write_noise(path, rows)
    with pytest.raises(spice.SimError):
        noise.read_noise(path, ["onoise_n.x1", "onoise_n.x2"])


def test_read_noise_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "n.dat"
    with pytest.raises(spice.SimError):
        noise.read_noise(path, ["onoise_n.x1"])
    write_noise(path, [[1e3, 3e-22, 1e-22, 2e-22]] * 3)
    with pytest.raises(spice.SimError):
        noise.read_noise(path, ["onoise_n.x2", "onoise_n.x1"])
    path.write_text("frequency onoise_spectrum onoise_n.x1 onoise_n.x2\n1e3 3e-22 oops 2e-22\n" * 3)
    with pytest.raises(spice.SimError):
        noise.read_noise(path, ["onoise_n.x1", "onoise_n.x2"])


def test_read_printed(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("i(vh_a) = 4.8e-04\ni(vh_b) = -6.0e-04\n")
    assert noise.read_printed(path, ["i(vh_b)", "i(vh_a)"]) == [-6.0e-04, 4.8e-04]
    with pytest.raises(spice.SimError):
        noise.read_printed(path, ["i(vh_c)"])
    with pytest.raises(spice.SimError):
        noise.read_printed(tmp_path / "none.txt", ["i(vh_a)"])


def test_garbled_ngspice_log_fails():
    with pytest.raises(spice.SimError):
        spice.check_log("Note: ok\nError: no such vector onoise_spectrum\n")
    with pytest.raises(spice.SimError):
        noise._check_solver("Using KLU as Direct Linear Solver\n")
    with pytest.raises(spice.SimError):
        noise._check_solver("Doing analysis at TEMP = 25\n")
    noise._check_solver("Using SPARSE 1.3 as Direct Linear Solver\n")


def test_tap_jitter_white_known_answer():
    white, delay, current = 4e-22, 10e-12, 50e-6
    expected = math.sqrt(white * delay / 2) / current
    assert noise.tap_jitter(white, 0.0, delay, current) == pytest.approx(expected, rel=0.02)
    assert noise.tap_jitter(white, 0.0, 2 * delay, current) == pytest.approx(expected * math.sqrt(2), rel=0.02)
    with pytest.raises(spice.SimError):
        noise.tap_jitter(white, 0.0, delay, 0.0)


def test_tap_flicker_adds():
    base = noise.tap_jitter(4e-22, 0.0, 10e-12, 50e-6)
    assert noise.tap_jitter(4e-22, 4e-22 * 1e8, 10e-12, 50e-6) > base


def test_worst_tap_both_orders():
    low, high = {"jitter_s": 1e-15}, {"jitter_s": 3e-15}
    assert noise.worst_tap({"ta_rise": low, "tb_fall": high}) == 3e-15
    assert noise.worst_tap({"tb_fall": high, "ta_rise": low}) == 3e-15
    with pytest.raises(spice.SimError):
        noise.worst_tap({})


def test_assign_nodes_both_orders():
    total = np.ones((2, 3))
    first = np.array([[[0.6, 0.6, 0.6], [0.1, 0.1, 0.1]]])
    second = np.array([[[0.1, 0.1, 0.1], [0.9, 0.9, 0.9]]])
    tiny = np.full((1, 2, 3), 1e-6)
    home, lost = noise.assign_nodes(np.concatenate([first, second, tiny]), total, lost_share=0.5)
    assert home == {0: 0, 1: 1}
    assert lost == pytest.approx(1 - 1.5 / 2)
    home, _ = noise.assign_nodes(np.concatenate([second, first]), total, lost_share=0.5)
    assert home == {0: 1, 1: 0}
    with pytest.raises(spice.SimError):
        noise.assign_nodes(np.concatenate([first, second]), total, lost_share=0.01)


def test_operating_point_of_a_sine():
    vdd = 0.7
    time_s = np.arange(0, 12 * PERIOD, 1e-13)
    waves = {name: vdd / 2 * (1 + np.sin(2 * np.pi * time_s / PERIOD)) for name in noise.WAVES}
    period, reference, volts = noise.operating_point(time_s, waves, vdd, phases=8)
    assert period == pytest.approx(PERIOD, rel=1e-6)
    assert (reference / PERIOD) % 1 == pytest.approx(0.0, abs=1e-6) or (reference / PERIOD) % 1 == pytest.approx(1.0, abs=1e-6)
    assert volts[2]["a"] == pytest.approx(vdd, rel=1e-3)
    assert volts[6]["a"] == pytest.approx(0.0, abs=1e-3)


def test_devices_of_the_core(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt bias_mirror vdd vss en nbias pbias\nNd nbias nbias vss vss nmos_lvt\n"
                       "R1 top nbias 300\nC1 top 0 1f\n.ends bias_mirror\n"
                       ".subckt dco vdd vss nbias pbias a b c\nNni1 b a nv1 nv1 nmos_lvt\n.ends\n"
                       ".subckt tap_buffer vdd vss in out\nNn out in vss vss nmos_lvt\n.ends\n")
    names = noise.devices(netlist)
    assert names["xbias.nd"] == "onoise_n.xcore.xbias.nd"
    assert names["xbias.r1"] == "onoise_r.xcore.xbias.r1"
    assert names["xring.nni1"] == "onoise_n.xcore.xring.nni1"
    assert names["xtapc.nn"] == "onoise_n.xcore.xtapc.nn"
    assert "xbias.c1" not in names
    assert noise.group_of("xtapb.np") == "tap" and noise.group_of("xbias.rp") == "mirror"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    with pytest.raises(spice.SimError):
        noise.devices(empty)


def test_unfilled_deck_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n@CORNER@\n@CODE@\n")
    with pytest.raises(spice.SimError):
        noise._fill(deck, {"CORNER": "* corner"})


def test_linearity_against_the_unit_kicks_at_the_same_phase():
    unit = [(k, k / 8, 100.0 + 10 * k) for k in range(8)]
    measured = {("a", 1.0): unit,
                ("a", 0.5): [(2, 0.3, 100.0 + 10 * 0.3 * 8)],
                ("a", 2.0): [(4, 0.5, 2 * (100.0 + 10 * 4))]}
    found = noise.linearity(measured, rms=50.0)
    assert found["0.5x_phase2"] == pytest.approx(0.0, abs=1e-9)
    assert found["2x_phase4"] == pytest.approx(140.0 / 50.0)


def test_group_figures_known_answer():
    from model.noise_sources import NoiseData, Source
    phases = [k / 4 for k in range(4)]
    ring = Source("xring.nni1", "ring", "b", [100.0, -100.0, 100.0, -100.0], [1e-21] * 4, [1e-15] * 4)
    mirror = Source("xbias.nd", "mirror", "nbias", [0.0, 0.0, 200.0, 0.0], [2e-22, 2e-22, 4e-22, 2e-22], [0.0] * 4)
    data = NoiseData("ss", 2, 185, 4e9, phases, [ring, mirror], 1e-13)
    found = noise.group_figures(data)
    assert found["ring_corner_rise_hz"] == pytest.approx(1e6)
    assert found["mirror_white_fall_a2_hz"] == pytest.approx(4e-22)
    assert found["ring_white_period_jitter_s"] == pytest.approx(math.sqrt(0.25e-9 * 1e4 * 1e-21 / 2))
    assert found["mirror_white_period_jitter_s"] == pytest.approx(math.sqrt(0.25e-9 * 4e4 * 4e-22 / 4 / 2))


def test_check_parts(tmp_path):
    path = tmp_path / "parts.dat"
    path.write_text("frequency onoise_n.x1_1overf onoise_n.x1_id\n1e3 1e-20 1e-22\n1e4 1e-21 1e-22\n")
    assert noise.check_parts(path) == 3
    path.write_text("frequency onoise_n.x1_1overf onoise_n.x1_id\n1e3 1e-20 -1e-22\n1e4 1e-21 1e-22\n")
    with pytest.raises(spice.SimError):
        noise.check_parts(path)
    path.write_text("frequency onoise_n.x1_1overf onoise_n.x1_id\n1e3 1e-20 nan\n1e4 1e-21 1e-22\n")
    with pytest.raises(spice.SimError):
        noise.check_parts(path)
    path.write_text("frequency onoise_spectrum\n1e3 1e-20\n")
    with pytest.raises(spice.SimError):
        noise.check_parts(path)
    with pytest.raises(spice.SimError):
        noise.check_parts(tmp_path / "none.dat")


def test_phase_gap():
    assert noise.phase_gap([0.1, 0.2, 0.9]) == pytest.approx(0.7)
    assert noise.phase_gap([0.95, 0.05, 0.5]) == pytest.approx(0.45)
    with pytest.raises(spice.SimError):
        noise.phase_gap([])


def test_missing_or_short_waves_fail(tmp_path):
    with pytest.raises(spice.SimError):
        noise._read_waves(tmp_path / "waves.dat")
    path = tmp_path / "waves.dat"
    path.write_text("0 0.1 0 0.2\n1e-12 0.1 1e-12 0.2\n")
    with pytest.raises(spice.SimError):
        noise._read_waves(path)


def test_ring_that_did_not_run_fails():
    time_s = np.arange(0, 2e-9, 1e-12)
    waves = {name: np.full(time_s.size, 0.3) for name in noise.WAVES}
    with pytest.raises(spice.SimError):
        noise.operating_point(time_s, waves, 0.7)


def test_drift_basis_ends_on_the_data():
    # these ends put first + (last - first) / count * count one rounding step below last
    first, last, spacing = 2.7894317243923466e-09, 1.8454338138908744e-08, 6.305518558756433e-10
    basis = noise.drift_basis(np.array([first, (first + last) / 2, last]), first, last, spacing)
    assert basis.shape[0] == 3
    assert np.allclose(basis.sum(axis=1), 1.0)
