import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from bench import dco_sweep
from bench.spice import ROOT, Corner, SimError, child_cpu, figure, read_wrdata, run
from bench.waveform import crossings, frequency, frequency_per_window
from model import loop as model_loop
from model.dco import Dco, ModelError

F_REF = 250e6
T_REF = 1 / F_REF
N_TARGET = 16
PRESET_OFFSET = -0.02
FIRST, LAST = 32, 40

# timing of bench/loop.sp
DECK = ROOT / "bench" / "loop.sp"
REF_DELAY = 1e-9
REF_EDGE = 20e-12
START_EDGE = 4
FILTER_EDGE = START_EDGE + 3
CYCLES = 41
LINES = ["en", "clk_en"] + [f"c{bit}" for bit in range(5, -1, -1)] + [f"f{bit}" for bit in range(7, -1, -1)]
FINE_LINES = slice(LINES.index("f7"), LINES.index("f0") + 1)
VECTORS = ["ref", "clk_out", *LINES, "xanalog.ta", "xanalog.refb"]

# model table swept in the loop deck: bias start, then each code for a settling time and one
# whole reference cycle, because the reference edges pull the ring by about 10 MHz within a cycle
SWEEP_LEAD = 10e-9
SWEEP_SETTLE = 1e-9
SWEEP_GAP = 0.25e-9
SWEEP_TAIL = 0.6e-9
SWEEP_MARGIN = 6
SWEEP_SPACING = 12
LINE_EDGE = 10e-12
MAJOR_CARRIES = (64, 128, 192)


def ki_default(source=ROOT / "rtl" / "tileclk_ctrl.sv"):
    """the reset value of the Ki register, in fine codes per sixth"""
    hits = re.findall(r"KI_DEFAULT\s*=\s*8'h([0-9a-fA-F]{1,2})\b", Path(source).read_text())
    if len(hits) != 1:
        raise SimError(f"{source}: {len(hits)} KI_DEFAULT values, wanted one")
    return int(hits[0], 16) / 16


def ref_edge(k):
    """time of the reference's k-th rising edge at mid swing"""
    return REF_DELAY + REF_EDGE / 2 + k * T_REF


def compile_logic(folder, coarse, fine, n, ki):
    """tileclk_cosim with the preset and the gain that the model is given"""
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimError("no rtl sources")
    target = folder / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-s", "tileclk_cosim", "-o", str(target),
               f"-Ptileclk_cosim.PRESET_COARSE={coarse}", f"-Ptileclk_cosim.PRESET_FINE={fine}",
               f"-Ptileclk_cosim.PRESET_N={n}", f"-Ptileclk_cosim.KI=8'h{model_loop.ki_register(ki):02x}"] + sources
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SimError("iverilog: " + result.stdout.strip())
    return target


def corner_deck(corner, text=None):
    """bench/loop.sp with its corner block, the lines from the title to the first blank line,
    replaced by the corner's models, parameters and cells"""
    lines = (DECK.read_text() if text is None else text).splitlines()
    try:
        blank = lines.index("")
    except ValueError:
        raise SimError("loop deck has no blank line after its corner block") from None
    block = lines[1:blank]
    if not block or not all(re.match(r"\.(include|temp|param)\b", line) for line in block):
        raise SimError("loop deck's corner block holds other lines than .include, .temp and .param")
    levels = [f".include {ROOT / 'spice' / name}" for name in ("dco_core.sp", "tileclk_analog.sp")]
    body = lines[blank:]

    # gear at 4 ps collapses at a fine-code change at the fast corner, 3 ps runs through
    step = FAST_STEP if corner.process == "ff" else None
    if step:
        runs = [k for k, line in enumerate(body) if re.match(r"tran 4p \S+ 0 4p uic$", line)]
        if len(runs) != 1:
            raise SimError("loop deck has no single 'tran 4p ... 0 4p uic' line")
        body[runs[0]] = body[runs[0]].replace("4p", step)
    return "\n".join([lines[0], corner.includes().rstrip(), *levels, *body]) + "\n"


FAST_STEP = "3p"
GRID = sorted(set(range(0, 64, 8)) | {63})
FINE_POINTS = (0, 64, 128, 192, 255)


def bracket(scan, target):
    """the measured grid codes just above and just below target at mid fine code"""
    grid = [coarse for coarse in GRID if (coarse, 128) in scan]
    above = [coarse for coarse in grid if scan[coarse, 128] >= target]
    below = [coarse for coarse in grid if scan[coarse, 128] < target]
    if not above or not below:
        raise SimError(f"no coarse code brackets {target / 1e9:.2f} GHz at mid fine code")
    return max(above), min(below)


def reduced_sweep(corner, targets, folder, grid_fines=(128,), jobs=4):
    """tuning table of a coarse grid, and every band between the grid codes around each target"""
    scan = dco_sweep.sweep(corner, [(coarse, fine) for coarse in GRID for fine in sorted({128, *grid_fines})],
                           folder / "grid", jobs)
    codes = set()
    for target in targets:
        first, last = bracket(scan, target)
        codes |= {(coarse, fine) for coarse in range(first, last + 1) for fine in FINE_POINTS}
    table = dict(scan)
    table.update(dco_sweep.sweep(corner, sorted(codes - set(scan)), folder / "bands", jobs))
    return table


def bands_with_ends(table):
    return {coarse for coarse, fine in table if fine == 0 and (coarse, 255) in table}


def loop_table(corner, target, folder, jobs=1, foreground=False):
    """tuning table for the loop: the ends of every band around target, and the inner fine
    points of the band that the preset takes"""
    scan = dco_sweep.sweep(corner, [(coarse, 128) for coarse in GRID], folder / "grid", jobs, foreground=foreground)
    first, last = bracket(scan, target)
    ends = dco_sweep.sweep(corner, [(coarse, fine) for coarse in range(first, last + 1) for fine in (0, 255)],
                           folder / "ends", jobs, foreground=foreground)
    table = {code: hz for code, hz in {**scan, **ends}.items() if code[0] in range(first, last + 1)}
    coarse, _ = model_loop.preset_code(table, N_TARGET, PRESET_OFFSET)
    inner = [(coarse, fine) for fine in FINE_POINTS if (coarse, fine) not in table]
    table.update(dco_sweep.sweep(corner, inner, folder / "inner", jobs, foreground=foreground))
    return {code: hz for code, hz in table.items() if code[0] == coarse}


def cycle_frequencies(times, ref, out, enable, vdd, cycles):
    """DCO frequency in each reference cycle, cycle 0 starting at the edge where the logic takes
    its preset; the bias must be on before the first reference edge and stay on"""
    ref_edges = crossings(times, ref, vdd / 2, "rise")
    if ref_edges.size == 0:
        raise SimError("no reference edge")
    rises = crossings(times, enable, vdd / 2, "rise")
    falls = crossings(times, enable, vdd / 2, "fall")
    if rises.size != 1 or falls.size or rises[0] >= ref_edges[0]:
        raise SimError(f"bias enable rose {rises.size} and fell {falls.size} times, "
                       "wanted one rise before the first reference edge")
    if START_EDGE + cycles >= ref_edges.size:
        raise SimError("run too short for the cycles asked")
    bounds = ref_edges[START_EDGE:START_EDGE + cycles + 1]
    return bounds, frequency_per_window(crossings(times, out, vdd / 2, "rise"), bounds)


def fine_codes(times, lines, vdd, instants):
    """fine code at each instant from the eight fine lines, f7 first"""
    lines = np.asarray(lines, float)
    if lines.shape != (8, np.size(times)):
        raise SimError(f"fine lines of shape {lines.shape}, wanted 8 by {np.size(times)}")
    index = np.searchsorted(times, instants)
    if np.any(index == 0) or np.any(index >= np.size(times)):
        raise SimError("an instant lies outside the run")
    bits = lines[:, index] > vdd / 2
    return (bits * (1 << np.arange(7, -1, -1))[:, None]).sum(axis=0)


def first_move(times, lines, vdd, bounds):
    """index of the first cycle in which the fine code differs from its value in cycle 0"""
    codes = fine_codes(times, lines, vdd, (bounds[:-1] + bounds[1:]) / 2)
    moved = np.nonzero(codes != codes[0])[0]
    if moved.size == 0:
        raise SimError("the fine code never moved")
    return int(moved[0]), codes


def sample_phase(times, tap, clock, vdd, edge=START_EDGE):
    """ring phase in periods, 0 to 1 from a rising edge of tap a, at the sample flops' clock edge
    that starts cycle 0; the model counts its phase from the same tap edge"""
    clocks = crossings(times, clock, vdd / 2, "rise")
    taps = crossings(times, tap, vdd / 2, "rise")
    if clocks.size <= edge:
        raise SimError(f"{clocks.size} sample clock edges, wanted more than {edge}")
    instant = clocks[edge]
    after = np.searchsorted(taps, instant)
    if after == 0 or after >= taps.size:
        raise SimError("no tap edge on either side of the first sample")
    return float((instant - taps[after - 1]) / (taps[after] - taps[after - 1]))


def read_run(path, vdd, cycles=CYCLES):
    """cycle bounds, frequency and fine code of each cycle, the clock's rising edges and the ring
    phase at the first sample, from the wrdata file of bench/loop.sp"""
    times, columns = read_wrdata(path, len(VECTORS))
    vector = dict(zip(VECTORS, columns))
    lines = [vector[name] for name in LINES]
    bounds, per_cycle = cycle_frequencies(times, vector["ref"], vector["clk_out"], vector["en"], vdd, cycles)
    moved, codes = first_move(times, lines[FINE_LINES], vdd, bounds)
    if moved < FILTER_EDGE - START_EDGE:
        raise SimError(f"the fine code moved in cycle {moved}, before the filter could start")
    phase = sample_phase(times, vector["xanalog.ta"], vector["xanalog.refb"], vdd)
    return bounds, per_cycle, codes, crossings(times, vector["clk_out"], vdd / 2, "rise"), phase


def sweep_codes(visited, margin=SWEEP_MARGIN, spacing=SWEEP_SPACING):
    """fine codes that a sweep in the loop deck takes for the model: the first code, the range
    that the step crosses with a margin on the side it heads to, both codes of every major carry
    inside, and codes between them at most spacing apart; the first code comes first"""
    visited = [int(code) for code in visited]
    if len(visited) < 2 or not all(0 <= code < 256 for code in visited):
        raise SimError(f"visited fine codes {visited!r} are no step")
    up = visited[-1] >= visited[0]
    low = max(0, min(visited) - (0 if up else margin))
    high = min(255, max(visited) + (margin if up else 0))
    anchors = {low, visited[0], high}
    anchors |= {code for carry in MAJOR_CARRIES for code in (carry - 1, carry) if low < carry <= high}
    anchors = sorted(anchors)
    codes = set(anchors)
    for first, last in zip(anchors[:-1], anchors[1:]):
        parts = -(-(last - first) // spacing)
        codes |= {int(round(first + (last - first) * k / parts)) for k in range(1, parts)}
    return [visited[0]] + sorted(codes - {visited[0]})


def sweep_schedule(count):
    """time at which each code goes onto the lines, and the window that measures it"""
    if count < 1:
        raise SimError("no codes to sweep")
    hold = SWEEP_SETTLE + T_REF + SWEEP_GAP
    changes = SWEEP_LEAD - SWEEP_SETTLE + hold * np.arange(count)
    return changes, [(change + SWEEP_SETTLE, change + SWEEP_SETTLE + T_REF) for change in changes]


def sweep_deck(corner, coarse, fines, text=None):
    """the loop deck with the logic taken out and the code lines driven by sources that hold each
    fine code in turn; integration, step, loads and reference stay as in the loop"""
    lines = corner_deck(corner, text).splitlines()
    try:
        first = lines.index("* logic")
        last = next(k for k in range(first, len(lines)) if lines[k].startswith("* code lines"))
        saved = next(k for k, line in enumerate(lines) if line.startswith(".save"))
        control, end = lines.index(".control"), lines.index(".endc")
    except (ValueError, StopIteration):
        raise SimError("loop deck has no logic, .save or control block to replace") from None
    runs = [re.match(r"tran (\S+) \S+ 0 (\S+) uic$", line) for line in lines[control:end]]
    runs = [run for run in runs if run]
    if len(runs) != 1:
        raise SimError("loop deck has no single 'tran STEP STOP 0 STEP uic' line")
    saved_end = saved + 1
    while saved_end < len(lines) and lines[saved_end].startswith("+"):
        saved_end += 1
    if not (first < last < saved < control < end):
        raise SimError("loop deck's logic, .save and control blocks are out of order")
    if not 0 <= coarse < 64 or not all(0 <= fine < 256 for fine in fines):
        raise SimError(f"code ({coarse}, {fines!r}) out of range")

    changes, windows = sweep_schedule(len(fines))
    vdd = corner.vdd
    sources = ["* code lines held by sources, each fine code for one window",
               f"vdrive_en ven 0 {vdd:g}", f"vdrive_clk_en vclk_en 0 {vdd:g}"]
    sources += [f"vdrive_c{bit} vc{bit} 0 {vdd * (coarse >> bit & 1):g}" for bit in range(5, -1, -1)]
    for bit in range(7, -1, -1):
        level = fines[0] >> bit & 1
        points = [f"0 {vdd * level:g}"]
        for change, fine in zip(changes[1:], fines[1:]):
            if fine >> bit & 1 != level:
                points += [f"{change:.6g} {vdd * level:g}", f"{change + LINE_EDGE:.6g} {vdd * (1 - level):g}"]
                level = 1 - level
        sources.append(f"vdrive_f{bit} vf{bit} 0 pwl({' '.join(points)})")
    stop = windows[-1][1] + SWEEP_TAIL
    step, largest = runs[0].groups()
    body = (lines[:first] + sources + [""] + lines[last:saved] + [".save v(clk_out)"]
            + lines[saved_end:control]
            + [".control", f"tran {step} {stop * 1e9:.4f}n 0 {largest} uic", "wrdata sweep.txt v(clk_out)"]
            + lines[end:])
    return "\n".join(body) + "\n"


def window_frequency(edges, start, stop):
    """mean frequency over [start, stop], the phase taken linearly between the rising edges around
    each end, so a window of whole reference cycles weighs every part of the cycle alike"""
    edges = np.asarray(edges, float)
    if edges.size < 2 or not edges[0] <= start < stop <= edges[-1]:
        raise SimError(f"no clock edges around the window {start * 1e9:.3f} to {stop * 1e9:.3f} ns")
    begin, end = np.interp([start, stop], edges, np.arange(edges.size))
    return float((end - begin) / (stop - start))


def read_sweep(path, vdd, count):
    """frequency of each swept code from the wrdata file of sweep_deck"""
    times, (out,) = read_wrdata(path, 1)
    edges = crossings(times, out, vdd / 2, "rise")
    return [window_frequency(edges, start, stop) for start, stop in sweep_schedule(count)[1]]


def loop_sweep(corner, coarse, fines, folder):
    """tuning table of the given fine codes of one band, measured in the loop deck"""
    run(sweep_deck(corner, coarse, fines), folder, "sweep", foreground=True)
    hz = read_sweep(Path(folder) / "sweep.txt", corner.vdd, len(fines))
    return {(coarse, fine): value for fine, value in zip(fines, hz)}


def lock_figures(bounds, per_cycle, edges, target, first=FIRST, last=LAST):
    """error_pct over cycles first..last (one mean) and the worst single cycle there"""
    if last + 1 >= bounds.size:
        raise SimError("window past the end of the run")
    mean = frequency(edges, bounds[first], bounds[last + 1])
    window = per_cycle[first:last + 1]
    worst = window[np.argmax(np.abs(window - target))]
    return (mean / target - 1) * 100, abs(worst / target - 1) * 100


def step_tau_ns(per_cycle, target, last=LAST):
    """settling time constant of cycles 0..last from the preset, with each cycle at its middle"""
    trace = np.asarray(per_cycle, float)[:last + 1]
    return model_loop.step_tau_from_trace((np.arange(trace.size) + 0.5) * T_REF, trace, target) * 1e9


def main():
    corner = Corner.from_env()
    target = N_TARGET * F_REF

    # preset from a reduced sweep
    dco = Dco(loop_table(corner, target, corner.folder / "sweep", jobs=3, foreground=True))
    coarse, fine = model_loop.preset_code(dco, N_TARGET, PRESET_OFFSET)
    ki = ki_default()
    figure("preset_coarse", coarse)
    figure("preset_fine", fine)
    figure("kfine_mhz", dco.bands[coarse].kfine / 1e6)
    figure("loop_gain", model_loop.loop_gain(dco.bands[coarse].kfine, ki)[0])

    # transistor loop
    folder = corner.folder / "loop"
    compile_logic(folder, coarse, fine, N_TARGET, ki)
    started, used = time.monotonic(), child_cpu()
    values, _ = run(corner_deck(corner), folder, "loop", ["supply_current"], foreground=True)
    wall, cpu = time.monotonic() - started, child_cpu() - used
    bounds, per_cycle, codes, edges, phase = read_run(folder / "loop.txt", corner.vdd)
    error_pct, hold_pct = lock_figures(bounds, per_cycle, edges, target)
    figure("error_pct", error_pct)
    figure("hold_error_pct", hold_pct)
    figure("power_mw", -values["supply_current"] * corner.vdd * 1e3)
    figure("wall_s", wall)
    figure("cpu_s", cpu)
    figure("first_sample_phase", phase)

    # model on the codes that the step crossed, swept in the loop deck, from the first sample's phase
    used = child_cpu()
    table = loop_sweep(corner, coarse, sweep_codes(codes[:LAST + 1]), corner.folder / "loop_sweep")
    figure("sweep_cpu_s", child_cpu() - used)

    # a model that leaves the swept codes, or a trace that no time constant fits, leaves
    # agreement_pct unprinted, so its row fails while the lock figures above stand
    try:
        model_trace = model_loop.simulate(Dco(table), coarse, fine, N_TARGET, ki, CYCLES, phase0=phase)
        np.savetxt(folder / "cycles.txt",
                   np.column_stack([np.arange(CYCLES), per_cycle, model_trace.frequency, codes, model_trace.fine]),
                   fmt=["%d", "%.6e", "%.6e", "%d", "%d"],
                   header="cycle transistors_hz model_hz transistor_fine model_fine")
        figure("agreement_rms_mhz", model_loop.rms_difference(per_cycle[:LAST + 1],
                                                              model_trace.frequency[:LAST + 1]) / 1e6)
        tau_model = step_tau_ns(model_trace.frequency, target)
        figure("tau_model_ns", tau_model)
        tau = step_tau_ns(per_cycle, target)
    except ModelError as failure:
        print(f"loop bench: no model agreement: {failure}", file=sys.stderr)
        return 0
    figure("tau_ns", tau)
    figure("agreement_pct", model_loop.agreement(tau, tau_model))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ModelError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
