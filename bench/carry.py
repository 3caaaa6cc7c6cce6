"""signoff bench carry: single DCO periods while the fine code steps across a carry and back"""

import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import dco_sweep, spice, waveform

TARGET_HZ = 4.0e9
PAIRS = ((127, 128), (63, 64), (191, 192))
DECK = spice.ROOT / "bench" / "carry.sp"
JOBS = 2

# the code steps up at UP and back at DOWN; each static period is the mean of the
# periods in the STATIC before a change, and every period that ends after a change
# and starts within JUDGED of it is held to the static range
UP = 5e-9
DOWN = 8e-9
STOP = 11e-9
EDGE = 20e-12
STATIC = 1.2e-9
JUDGED = 1.5e-9
LEAST_STATIC_PERIODS = 3
LINES = 8
ANCHOR_BANDS = (0, 20)


class CarryError(ValueError):
    """a deck or waveform that the carry figure cannot be taken from"""


@dataclass(frozen=True)
class Change:
    time: float
    old: int
    new: int


def fill_deck(text, corner_lines, coarse, first, second):
    """the deck with the corner's lines in place of its typical block, and this run's codes"""
    block = re.compile(r"^\* typical corner\n.*?\n\n", re.S | re.M)
    if len(block.findall(text)) != 1:
        raise CarryError("the deck has no single typical-corner block")
    text = block.sub(lambda _: corner_lines.rstrip("\n") + "\n\n", text)
    text = text.replace("../spice/", f"{spice.ROOT / 'spice'}/")
    replacements = (
        (r"^\.param coarse=.*$", f".param coarse={coarse} first={first} second={second}"),
        (r"^\.param up=.*$", f".param up={UP:g} down={DOWN:g} stop={STOP:g} edge={EDGE:g}"),
    )
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise CarryError(f"the deck has {count} lines matching {pattern}")
    return text


def period_spans(edges):
    """(start, length) of every period between successive rising edges"""
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise CarryError("edges must be two or more increasing times")
    return edges[:-1], np.diff(edges)


def static_period(edges, start, stop):
    """mean period of the periods lying wholly within [start, stop]"""
    starts, lengths = period_spans(edges)
    inside = (starts >= start) & (starts + lengths <= stop)
    if np.count_nonzero(inside) < LEAST_STATIC_PERIODS:
        raise CarryError(f"{np.count_nonzero(inside)} whole periods in {start:.3e} to {stop:.3e} s")
    return float(np.mean(lengths[inside]))


def excursion(edges, at, old_period, new_period, judged=JUDGED):
    """largest distance of a period near a change outside the range of the two static periods

    returns the distance in seconds and the period it was taken from
    """
    starts, lengths = period_spans(edges)
    near = (starts + lengths > at) & (starts < at + judged)
    if not np.any(near):
        raise CarryError(f"no period around the change at {at:.3e} s")
    if starts[0] >= at or starts[-1] + lengths[-1] < at + judged:
        raise CarryError(f"the record does not cover the change at {at:.3e} s")
    low, high = min(old_period, new_period), max(old_period, new_period)
    periods = lengths[near]
    outside = np.maximum(np.maximum(periods - high, low - periods), 0.0)
    worst = int(np.argmax(outside))
    return float(outside[worst]), float(periods[worst])


def line_skew(time_axis, lines, change, level, settle=JUDGED):
    """spread of the times at which the switch lines that a change moves cross level

    a line is the inverse of its fine bit, so a bit that rises gives a falling line
    """
    moved = [bit for bit in range(len(lines)) if (change.old ^ change.new) >> bit & 1]
    if not moved:
        raise CarryError(f"change {change.old} to {change.new} moves no line")
    times = []
    for bit in moved:
        edge = "fall" if change.new >> bit & 1 else "rise"
        hits = waveform.crossings(time_axis, lines[bit], level, edge)
        hits = hits[(hits > change.time) & (hits < change.time + settle)]
        if hits.size != 1:
            raise CarryError(f"line {bit} crosses {hits.size} times after the change at {change.time:.3e} s")
        times.append(hits[0])
    return float(max(times) - min(times))


def code_step(codes, periods):
    """static period step of one fine code, from a least-squares line through the static periods"""
    codes = np.asarray(codes, float)
    periods = np.asarray(periods, float)
    if codes.shape != periods.shape or np.unique(codes).size < 2:
        raise CarryError("need static periods at two or more codes")
    slope = np.polyfit(codes, periods, 1)[0]

    # a fine code up must shorten the period
    if not slope < 0:
        raise CarryError(f"static period rises with the fine code ({slope:.3e} s per code)")
    return float(-slope)


def changes(first, second, up=UP, down=DOWN):
    return [Change(up, first, second), Change(down, second, first)]


def pair_statics(edges, first, second, up=UP, down=DOWN, stop=STOP, window=STATIC):
    """static periods before the step up, before the step down and at the end"""
    return {"before": (first, static_period(edges, up - window, up)),
            "held": (second, static_period(edges, down - window, down)),
            "after": (first, static_period(edges, stop - window, stop))}


def judge_pair(edges, first, second):
    """per change: (change, excursion in s, worst period, static period of the new code)"""
    statics = pair_statics(edges, first, second)
    up, down = changes(first, second)
    rows = []
    for change, old, new in ((up, "before", "held"), (down, "held", "after")):
        distance, period = excursion(edges, change.time, statics[old][1], statics[new][1])
        rows.append((change, distance, period, statics[new][1]))
    return statics, rows


def read_run(path, vdd):
    """rising edges of ta, and the time axis with the eight switch lines"""
    time_axis, (tap, *lines) = spice.read_wrdata(path, 1 + LINES)
    return waveform.crossings(time_axis, tap, vdd / 2, "rise"), time_axis, lines


def find_code(corner, folder, jobs):
    """(coarse, fine) for TARGET_HZ from the fine ranges of the two bands around it: the
    slowest band whose middle code reaches TARGET_HZ and the next slower one"""
    middle = 2 ** (dco_sweep.FINE_BITS - 1)
    top = 2 ** dco_sweep.COARSE_BITS - 1
    table = {}

    def measure(codes, name):
        missing = [code for code in dict.fromkeys(codes) if code not in table]
        if missing:
            table.update(dco_sweep.sweep(corner, missing, Path(folder) / name, jobs=jobs))

    def pair(low):
        return [(coarse, fine) for coarse in (low, min(low + 1, top))
                for fine in (0, middle, dco_sweep.FINE_TOP)]

    # coarse steps are near even in period, so two bands predict the one at the target
    first, last = ANCHOR_BANDS
    measure([(first, middle), (last, middle)], "anchors")
    slow, fast = 1.0 / table[(last, middle)], 1.0 / table[(first, middle)]
    if not slow > fast:
        raise CarryError(f"band {last} is not slower than band {first}")
    guess = first + (1.0 / TARGET_HZ - fast) / (slow - fast) * (last - first)
    low = min(top, max(0, int(np.floor(guess))))

    # a wrong guess walks one band at a time, and every code is run once
    for walk in range(top + 1):
        measure(pair(low), f"bands{walk}")
        if low > 0 and table[(low, middle)] < TARGET_HZ:
            low -= 1
        elif low < top and table[(low + 1, middle)] >= TARGET_HZ:
            low += 1
        else:
            break
    return dco_sweep.preset_code({code: table[code] for code in pair(low)}, TARGET_HZ, margin=0.0)


def run_pair(corner, coarse, pair, folder):
    first, second = pair
    deck = fill_deck(DECK.read_text(), corner.includes(), coarse, first, second)
    spice.run(deck, folder, name="carry")
    return read_run(Path(folder) / "carry.dat", corner.vdd)


def main():
    started = time.time()
    corner = spice.Corner.from_env()
    folder = corner.folder / "carry"
    coarse = find_code(corner, folder / "band", JOBS)[0]
    print(f"band {coarse}", file=sys.stderr)

    with ThreadPoolExecutor(max_workers=spice.workers(JOBS)) as pool:
        runs = list(pool.map(lambda pair: run_pair(corner, coarse, pair, folder / f"pair{pair[0]}"), PAIRS))

    codes, statics, rows, skews = [], [], [], []
    for pair, (edges, time_axis, lines) in zip(PAIRS, runs):
        pair_static, pair_rows = judge_pair(edges, *pair)
        for code, period in pair_static.values():
            codes.append(code)
            statics.append(period)
        rows += pair_rows
        skews += [line_skew(time_axis, lines, change, corner.vdd / 2) for change in changes(*pair)]
    step = code_step(codes, statics)

    print("change      static old ps  static new ps  worst ps  excess steps  line skew ps", file=sys.stderr)
    statics_by_code = {}
    for code, period in zip(codes, statics):
        statics_by_code.setdefault(code, []).append(period)
    worst_row = max(rows, key=lambda row: row[1])
    for (change, distance, period, new_period), skew in zip(rows, skews):
        old_period = np.mean(statics_by_code[change.old])
        print(f"{change.old:3d} to {change.new:3d}  {old_period * 1e12:13.3f}  {new_period * 1e12:13.3f}"
              f"  {period * 1e12:8.3f}  {distance / step:12.2f}  {skew * 1e12:12.1f}", file=sys.stderr)
    print(f"ngspice cpu {spice.child_cpu():.0f} s, wall {time.time() - started:.0f} s",
          file=sys.stderr)

    spice.figure("excess_steps", worst_row[1] / step)
    spice.figure("worst_period_pct", 100.0 * (worst_row[2] / worst_row[3] - 1.0))
    spice.figure("line_skew_ps", max(skews) * 1e12)
    spice.figure("step_fs", step * 1e15)
    spice.figure("coarse", coarse)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, dco_sweep.TableError, waveform.WaveformError, CarryError, OSError) as error:
        print(f"carry bench failed: {error}", file=sys.stderr)
        sys.exit(1)
