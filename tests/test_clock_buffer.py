import re

import numpy as np
import pytest

from bench import clock_buffer, parasitics, spice, waveform
from bench.spice import Corner

VDD = 0.7
PERIOD = 250e-12


def clock(period=PERIOD, high=100e-12, rise=20e-12, fall=30e-12, stop=4e-9, step=0.1e-12, delay=37e-12):
    """a trapezoid clock whose half-supply crossings are high apart, with 0 to 100% edges of rise and fall"""
    time = np.arange(0, stop, step)
    phase = (time - delay + rise / 2) % period - rise / 2
    corners = [-rise / 2, rise / 2, high - fall / 2, high + fall / 2, period - rise / 2]
    return time, np.interp(phase, corners, [0, VDD, VDD, 0, 0])


def test_known_clock():
    time, out = clock()
    figures = clock_buffer.measure(time, out, np.full_like(time, -2e-3), VDD)
    assert figures["period_ps"] == pytest.approx(250, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(12, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(18, abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.4, rel=1e-6)


def test_rise_and_fall_are_kept_apart_in_both_orders():
    time, out = clock(rise=30e-12, fall=20e-12, high=150e-12)
    figures = clock_buffer.measure(time, out, np.full_like(time, -1e-3), VDD)
    assert figures["rise_ps"] == pytest.approx(18, abs=0.01)
    assert figures["fall_ps"] == pytest.approx(12, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(60, abs=0.01)
    time, out = clock(period=125e-12, high=50e-12, rise=10e-12, fall=10e-12)
    figures = clock_buffer.measure(time, out, np.full_like(time, -1e-3), VDD)
    assert figures["period_ps"] == pytest.approx(125, abs=0.01)
    assert figures["duty_pct"] == pytest.approx(40, abs=0.01)


def test_power_takes_whole_periods_of_the_current():
    time, out = clock()
    # a current pulse once a period averages to its charge over the period
    current = np.where((time % PERIOD) < 10e-12, -25e-3, 0.0)
    figures = clock_buffer.measure(time, out, current, VDD)
    assert figures["power_mw"] == pytest.approx(1e3 * 25e-3 * 10 / 250 * VDD, rel=2e-3)


def test_a_clock_that_does_not_toggle_or_a_current_into_the_supply_fails():
    time, out = clock()
    with pytest.raises(waveform.WaveformError):
        clock_buffer.measure(time, np.full_like(time, VDD), np.full_like(time, -1e-3), VDD)
    with pytest.raises(waveform.WaveformError):
        clock_buffer.measure(time, out, np.full_like(time, 1e-3), VDD)
    with pytest.raises(waveform.WaveformError):
        clock_buffer.measure(time, out, np.full_like(time, np.nan), VDD)

    # edges that never reach 80% of the supply are no edges
    with pytest.raises(waveform.WaveformError):
        clock_buffer.measure(time, 0.7 * out, np.full_like(time, -1e-3), VDD)

    # all edges before the settling time
    short = time < 2.3e-9
    with pytest.raises(waveform.WaveformError):
        clock_buffer.measure(time[short], out[short], np.full_like(time[short], -1e-3), VDD)


def corner(tmp_path):
    header, netlist = tmp_path / "header.spice", tmp_path / "cells.spice"
    return Corner("ss", "ss", 0.665, 125, header, netlist, tmp_path, {})


def test_deck_takes_the_corner_after_its_title(tmp_path):
    text = clock_buffer.deck(corner(tmp_path))
    lines = text.splitlines()
    assert lines[0] == clock_buffer.DECK.read_text().splitlines()[0]
    assert lines[1:3] == [f".include {tmp_path / 'header.spice'}", f".include {tmp_path / 'cells.spice'}"]
    assert not re.search(r"^\.param .*\b(vdd|cap_scale|wire_scale)=", text, re.M)
    assert "wrdata clock_buffer.dat v(clk_out) i(vbuf)" in text
    assert re.search(r"^tran 0\.5p 4n$", text, re.M)
    for pin in ("tap_buffer", "sample_flop", "clock_buffer"):
        assert re.search(rf"^X\w+ .* {pin}$", text, re.M)


@pytest.mark.parametrize("line", [".param vdd=0.7", ".param cap_scale=1.0 wire_scale=1.0",
                                  ".include /opt/pdk/asap7/models/ngspice/7nm_TT.pm", ".temp 25"])
def test_deck_that_sets_its_own_corner_fails(tmp_path, line):
    title, body = clock_buffer.DECK.read_text().split("\n", 1)
    with pytest.raises(spice.DeckError):
        clock_buffer.deck(corner(tmp_path), f"{title}\n{line}\n{body}")


def test_deck_with_a_signoff_corner_carries_the_estimate(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(f".include {parasitics.kit_path(parasitics.KIT_MODELS, process='SS')}\n.temp 125\n.param vdd=0.665\n"
                      ".param res_scale=1.15\n.param cap_scale=1.15\n.param wire_scale=1.0\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("".join((spice.ROOT / "spice" / f"{name}.sp").read_text() + "\n"
                               for name in ("tap_buffer", "sample_flop", "clock_buffer")))
    env = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run"),
           "SIGNOFF_CORNER": "ss", "SIGNOFF_VDD": "0.665", "SIGNOFF_TEMP": "125", "SIGNOFF_RES_SCALE": "1.15",
           "SIGNOFF_CAP_SCALE": "1.15", "SIGNOFF_WIRE_SCALE": "1"}
    assert parasitics.check_deck(clock_buffer.deck(Corner.from_env(env))) == 1
