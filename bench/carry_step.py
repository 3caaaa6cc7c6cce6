"""phase that the ring gains or loses when the fine code crosses a carry, at eight ring phases"""

import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import carry, spice, waveform
from model.jitter import CarryStep

PAIRS = ((63, 64), (127, 128), (191, 192))
PHASES = 8
LEAD = carry.UP
JOBS = 3

# from a ta edge to the select line at half supply: bridge, flop, gate and half the select's
# edge, taken off each flop's delay so that a change lands near its planned phase
LATENCY = 13e-12

# a change lands at the first ta edge after its request and up to one more period later, so
# requests are two periods further apart than the windows that judge a change
GUARD = 50e-12


@dataclass(frozen=True)
class PhaseStep:
    """one change: its phase after the last rising ta edge, in periods, and its step in s"""
    phase: float
    step_s: float
    up: bool


@dataclass(frozen=True)
class CarryPhases:
    """every change measured across one carry, in the order of the run"""
    pair: tuple
    steps: tuple

    def worst(self):
        return worst_steps(self.steps)

    def model_step(self):
        """the worst change each way, as the cycle model takes it"""
        up, down = self.worst()
        return CarryStep(up.step_s, down.step_s, self.pair[1])


def line_through(edges, start, stop):
    """least-squares edge time t = intercept + k period over the edges in [start, stop]"""
    edges = np.asarray(edges, float)
    inside = np.nonzero((edges >= start) & (edges <= stop))[0]
    if inside.size < carry.LEAST_STATIC_PERIODS + 1:
        raise carry.CarryError(f"{inside.size} edges in {start:.3e} to {stop:.3e} s")
    period, intercept = np.polyfit(inside.astype(float), edges[inside], 1)
    if not period > 0:
        raise carry.CarryError("edges do not rise")
    return period, intercept


def check_edges(edges):
    edges = np.asarray(edges, float)
    if edges.ndim != 1 or edges.size < 2 or not np.all(np.isfinite(edges)) or np.any(np.diff(edges) <= 0):
        raise carry.CarryError("edges must be two or more increasing times")
    return edges


def phase_step(edges, at, before=carry.STATIC, judged=carry.JUDGED, after=carry.STATIC):
    """excess time in s that a change at `at` leaves in the edges, later edges positive

    The edges before the change and those after it has settled each lie on a
    line, and the step is the distance between the two lines at `at`, taken
    in periods of the new code.
    """
    edges = check_edges(edges)
    if edges[-1] < at + judged + after:
        raise carry.CarryError(f"the record ends before {at + judged + after:.3e} s")
    old_period, old_intercept = line_through(edges, at - before, at)
    new_period, new_intercept = line_through(edges, at + judged, at + judged + after)
    gained = (at - new_intercept) / new_period - (at - old_intercept) / old_period
    return float(-gained * new_period)


def edge_phase(edges, at, before=carry.STATIC):
    """where `at` falls in the ring period, in periods after a rising edge, from the line
    through the edges before it"""
    edges = check_edges(edges)
    period, intercept = line_through(edges, at - before, at)
    return float(((at - intercept) / period) % 1.0)


def sequence_steps(edges, rises, falls, before=carry.STATIC, judged=carry.JUDGED, after=carry.STATIC):
    """the phase and step of every change of a run, first code to second at each rise of the
    select line and back at each fall

    The settled window of one change is the window before the next, so the
    changes must lie at least judged + after apart.
    """
    rises, falls = np.atleast_1d(np.asarray(rises, float)), np.atleast_1d(np.asarray(falls, float))
    times = np.concatenate([rises, falls])
    ups = np.concatenate([np.ones(rises.size, bool), np.zeros(falls.size, bool)])
    if times.size == 0 or not np.all(np.isfinite(times)):
        raise carry.CarryError("no change times")
    order = np.argsort(times)
    times, ups = times[order], ups[order]
    if not ups[0] or np.any(ups[1:] == ups[:-1]):
        raise carry.CarryError("the select line does not alternate from a rise")
    if np.any(np.diff(times) < judged + after):
        raise carry.CarryError(f"changes closer than {(judged + after) * 1e9:.2f} ns")
    return tuple(PhaseStep(edge_phase(edges, at, before), phase_step(edges, at, before, judged, after), bool(up))
                 for at, up in zip(times, ups))


def worst_steps(steps):
    """the change up and the change down of the largest step magnitude"""
    steps = tuple(steps)
    if any(not (np.isfinite(step.step_s) and 0 <= step.phase < 1) for step in steps):
        raise carry.CarryError("a change has no finite step or phase")
    worst = []
    for up in (True, False):
        same = [step for step in steps if step.up == up]
        if not same:
            raise carry.CarryError(f"no change {'up' if up else 'down'}")
        worst.append(max(same, key=lambda step: abs(step.step_s)))
    return tuple(worst)


def schedule(period, phases, lead=LEAD, judged=carry.JUDGED, after=carry.STATIC):
    """request times of the changes, one for each planned phase, and the run's end"""
    spacing = judged + after + 2 * period + GUARD
    requests = lead + spacing * np.arange(len(phases))

    # the last settled window must end at or before the last edge
    return requests, float(requests[-1] + spacing + period)


def trigger_lines(period, phases, requests, edge=carry.EDGE):
    """a flop for each phase, clocked by ta and delayed by that phase's part of a period, and
    the select line that every flop's change toggles"""
    used = sorted(set(phases))
    # the xor needs two inputs, so a held zero pads a lone flop
    lines = ["* changes timed from ta: one flop a phase, toggled by its requests",
             ".model phase_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
             ".model select_xor d_xor rise_delay=1p fall_delay=1p",
             f".model select_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise={edge:g} t_fall={edge:g}"]
    for k in used:
        points, level = ["0 0"], 0
        for at in requests[np.asarray(phases) == k]:
            points += [f"{at:.6g} {{vdd*{level}}}", f"{at + edge:.6g} {{vdd*{1 - level}}}"]
            level = 1 - level
        delay = (k / PHASES * period - LATENCY) % period
        lines += [f"Vrequest{k} request{k} 0 pwl({' '.join(points)})",
                  f".model phase{k} d_dff clk_delay={delay:.6g} rise_delay=1p fall_delay=1p",
                  f"aphase{k} drequest{k} dta null null dphase{k} null phase{k}"]
    inputs = " ".join(f"request{k}" for k in used)
    digital = " ".join(f"drequest{k}" for k in used)
    lines += [f"abridge_phase [ta {inputs}] [dta {digital}] phase_bridge",
              f"aselect [{' '.join(f'dphase{k}' for k in used)} dzero] dselect select_xor",
              "aselect_out [dselect] [select] select_bridge",
              "Vzero zero 0 0",
              "abridge_zero [zero] [dzero] phase_bridge"]
    return lines


def drive_lines(first, second):
    """each fine line held, or following the select line up or down"""
    lines = []
    for bit in range(carry.LINES):
        old, new = first >> bit & 1, second >> bit & 1
        if old == new:
            lines.append(f"Vf{bit} f{bit}_drive 0 {{vdd*{old}}}")
        elif new:
            lines.append(f"Ef{bit} f{bit}_drive 0 select 0 1")
        else:
            lines.append(f"Ef{bit} f{bit}_drive 0 vdig select 1")
    return lines


def fill_deck(text, corner_lines, coarse, pair, period, phases, lead=LEAD):
    """the carry deck with its fine lines set by the select line, which changes at the planned
    phases in turn, first code to second and back"""
    text = carry.fill_deck(text, corner_lines, coarse, *pair)
    requests, stop = schedule(period, phases, lead)

    drives = list(re.finditer(r"^Vf(\d) f\1_drive 0 pwl\(.*\)\n", text, re.M))
    if [int(hit.group(1)) for hit in drives] != list(range(carry.LINES)):
        raise carry.CarryError("the deck has no eight fine-code sources in order")
    lines = trigger_lines(period, phases, requests) + drive_lines(*pair)
    text = text[:drives[0].start()] + "\n".join(lines) + "\n" + text[drives[-1].end():]

    replacements = ((r"^(\.param up=.*\bstop=)\S+", rf"\g<1>{stop:g}"),
                    (r"^wrdata carry\.dat .*$", "wrdata carry.dat v(ta) v(select)"))
    for pattern, line in replacements:
        text, count = re.subn(pattern, line, text, flags=re.M)
        if count != 1:
            raise carry.CarryError(f"the deck has {count} lines matching {pattern}")
    return text


def plan(phases=PHASES):
    """up and then down at each phase in turn"""
    return [k for k in range(phases) for _ in range(2)]


def run(corner, coarse, pair, period, phases, folder, lead=LEAD):
    deck = fill_deck(carry.DECK.read_text(), corner.includes(), coarse, pair, period, phases, lead)
    spice.run(deck, folder, name="carry")
    time_axis, (tap, select) = spice.read_wrdata(Path(folder) / "carry.dat", 2)
    level = corner.vdd / 2
    edges = waveform.crossings(time_axis, tap, level, "rise")
    rises = waveform.crossings(time_axis, select, level, "rise")
    falls = waveform.crossings(time_axis, select, level, "fall")
    expected = len(phases)
    if rises.size != (expected + 1) // 2 or falls.size != expected // 2:
        raise carry.CarryError(f"{folder}: {rises.size} rises and {falls.size} falls of the select line, "
                               f"wanted {expected} changes")
    return sequence_steps(edges, rises, falls)


def measure(corner, coarse, dco, folder, jobs=JOBS):
    """every change across each carry of PAIRS at PHASES phases, both ways, one run a carry"""
    def one(pair):
        period = 1.0 / dco.frequency(coarse, pair[0])
        return CarryPhases(pair, run(corner, coarse, pair, period, plan(), Path(folder) / f"pair{pair[0]}"))

    with ThreadPoolExecutor(max_workers=spice.workers(jobs)) as pool:
        results = list(pool.map(one, PAIRS))
    return {result.pair[0]: result for result in results}


def report(measured, out=sys.stderr):
    """every change on stderr, and the phase of each carry's worst change as a figure"""
    print("carry    way   phase  step ps", file=out)
    for low, result in sorted(measured.items()):
        worst = result.worst()
        for step in result.steps:
            mark = " worst" if step in worst else ""
            print(f"{low:3d}/{low + 1:<3d} {'up  ' if step.up else 'down'}  {step.phase:6.3f}  "
                  f"{step.step_s * 1e12:7.2f}{mark}", file=out)
        up, down = worst
        spice.figure(f"carry_phase_up_{low}", up.phase)
        spice.figure(f"carry_phase_down_{low}", down.phase)
