"""signoff bench clock_buffer: edges, duty and power of the clock buffer into the tile clock load"""

import re
import sys

import numpy as np

from bench import spice, waveform

ROOT = spice.ROOT
DECK = ROOT / "bench" / "clock_buffer.sp"
FIGURES = ("period_ps", "duty_pct", "rise_ps", "fall_ps", "power_mw")
SETTLE = 2e-9
LOW, HIGH = 0.2, 0.8


def deck(corner, text=None):
    """the clock buffer deck with the corner's models, parameters and cells after its title"""
    title, *body = (DECK.read_text() if text is None else text).splitlines()

    # the corner sets these, and a later .param in the deck would win over it
    for line in body:
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib", ".temp"):
            raise spice.DeckError(f"clock buffer deck sets its own corner: {line}")
        if words and words[0].lower() == ".param" and re.search(r"\b(vdd|res_scale|cap_scale|wire_scale)\s*=", line, re.I):
            raise spice.DeckError(f"clock buffer deck sets a corner parameter: {line}")
    return "\n".join([title, corner.includes().rstrip(), *body]) + "\n"


def first_after(times, start, stop=np.inf):
    later = times[(times > start) & (times < stop)]
    return later[0] if later.size else None


def edge_times(time, out, vdd, start, first, second, edge):
    """first to second fraction of vdd on every edge of one kind after start"""
    begins = waveform.crossings(time, out, first * vdd, edge)
    ends = waveform.crossings(time, out, second * vdd, edge)
    opposite = waveform.crossings(time, out, vdd / 2, "fall" if edge == "rise" else "rise")
    times = []
    for begin in begins[begins > start]:
        turn = first_after(opposite, begin)
        end = first_after(ends, begin, np.inf if turn is None else turn)
        if end is not None:
            times.append(end - begin)
    if len(times) < 2:
        raise waveform.WaveformError(f"{len(times)} whole {edge} edges after {start:.3g} s")
    return np.mean(times)


def measure(time, out, current, vdd, start=SETTLE):
    """period, duty, 20 to 80% edges and supply power of the buffer output after start"""
    time, out, current = (np.asarray(values, float) for values in (time, out, current))
    rises = waveform.crossings(time, out, vdd / 2, "rise")
    falls = waveform.crossings(time, out, vdd / 2, "fall")
    rises = rises[rises > start]
    if rises.size < 3:
        raise waveform.WaveformError(f"{rises.size} rising edges after {start:.3g} s, need 3 or more")
    period = (rises[-1] - rises[0]) / (rises.size - 1)
    highs = [fall - rise for rise, following in zip(rises[:-1], rises[1:])
             if (fall := first_after(falls, rise, following)) is not None]
    if len(highs) != rises.size - 1:
        raise waveform.WaveformError(f"{len(highs)} falling edges between {rises.size} rising ones")

    # supply power over whole periods
    window = (time >= rises[0]) & (time <= rises[-1])
    if np.count_nonzero(window) < 2 or not np.all(np.isfinite(current[window])):
        raise waveform.WaveformError("no supply current over the measured periods")
    drawn = -np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])
    if drawn <= 0:
        raise waveform.WaveformError(f"supply current {drawn:.3g} A flows into the supply")
    return {"period_ps": 1e12 * period, "duty_pct": 100 * np.mean(highs) / period,
            "rise_ps": 1e12 * edge_times(time, out, vdd, start, LOW, HIGH, "rise"),
            "fall_ps": 1e12 * edge_times(time, out, vdd, start, HIGH, LOW, "fall"),
            "power_mw": 1e3 * drawn * vdd}


def main():
    corner = spice.Corner.from_env()
    folder = corner.folder / "clock_buffer"
    spice.run(deck(corner), folder, name="clock_buffer")
    time, (out, current) = spice.read_wrdata(folder / "clock_buffer.dat", 2)
    figures = measure(time, out, current, corner.vdd)
    for name in FIGURES:
        spice.figure(name, figures[name])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, spice.DeckError, waveform.WaveformError, OSError, ValueError) as error:
        print(f"clock_buffer bench failed: {error}", file=sys.stderr)
        sys.exit(1)
