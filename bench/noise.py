"""noise sources of the ring: impulse sensitivity from charge kicks and device noise from .noise"""

import argparse
import json
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import dco_sweep, spice, waveform
from model.noise_sources import NoiseData, Source, save

KICK_DECK = spice.ROOT / "bench" / "kick.sp"
NOISE_DECK = spice.ROOT / "bench" / "noise.sp"
CORE = spice.ROOT / "spice" / "dco_core.sp"

PHASES = 20
SEED = 1

# Kick shifts near 400 fs are read from edge crossings. At 2 ps the ring's sensitivity
# moved by 0.5% to 1.9% against 1 ps and the fit residual stayed near 5 fs at ss.
STEP = 2e-12

# the code is the 4 GHz operating code, so runs are laid out in its periods
TARGET_HZ = 4.0e9

# The ring period still drifts slowly after 10 periods from a cold start. The
# kick fit takes that out, and each kick's phase is read from the edges around
# it, not from the plan.
SETTLE_PERIODS = 10
LEAD_PERIODS = 3

# kicks
# A kick also disturbs the ring's amplitude for part of a period. The fit leaves
# out the edges of 0.7 periods after each kick's start (at ss the shifts moved
# by 3 fs rms against 0.9 periods, and by 8 fs at 0.5, with a median shift of
# 370 fs), and the next kick waits for 0.3 periods of clean edges after that.
KICK_RISE = 5e-12
KICK_FLAT = 5e-12
KICK_SHARE = 0.01
SKIP_PERIODS = 0.7
CLEAN_PERIODS = 0.3
LINEARITY_SIZES = (0.5, 2.0)
LINEARITY_PHASES = (0, PHASES // 6, PHASES // 2)
# knots of the drift spline: the ring's period settles with a time constant of
# about six periods after a cold start, which a spline on 8 periods follows to
# a few fs from the first kick on
KNOT_PERIODS = 8
# The edge types also drift against each other, by up to 30 fs over a run of
# some 200 periods at ss, as the waveform's shape settles. A spline of each type
# against the first, on 32 periods, takes that out (fit residual 31 to 3 fs).
TYPE_KNOT_PERIODS = 32
# the fit must follow the edges to this share of the median shift
FIT_SHARE = 0.1
# widest stretch of the cycle that a node's kicks may leave, three phase steps
MAX_PHASE_GAP = 3.0 / PHASES

RING_NODES = ("a", "b", "c")
BIAS_NODES = ("nbias", "pbias")
KICK_NODES = RING_NODES + BIAS_NODES
TAPS = {"ta": "a", "tb": "b", "tc": "c"}
HELD = KICK_NODES + tuple(TAPS)
WAVES = ("a", "b", "c", "nbias", "pbias", "ta", "tb", "tc")

# noise sweep
# Above 1 GHz the off devices of a stage reach the held node through their
# gate capacitance, which no white-plus-flicker form follows, and the offsets
# that the jitter integral needs end at 1 GHz.
NOISE_START = 1e3
NOISE_STOP = 1e9
NOISE_PER_DECADE = 2
CAPACITANCE_HZ = 1e9
# kick sizes need only the mean capacitance of each node
CAPACITANCE_EVERY = 6
# phases at which every part of every device is checked
PART_CHECKS = (0, PHASES // 2)

# shares of the noise are compared at this frequency
SHARE_HZ = 1e6
# a device is a source when it reaches this share of its node's noise at some phase
SOURCE_SHARE = 1e-3
# the sources together must carry all but this share of every node's noise
LOST_SHARE = 0.01
# jitter band start, below which the tap's flicker is a delay drift
TAP_BAND_START = 1e6


class NoiseError(spice.SimError):
    """a kick, edge, spectrum or fit that cannot give a measurement"""


# decks

def _fill(template, fields):
    text = Path(template).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise NoiseError(f"{template}: unfilled {', '.join(sorted(set(left)))}")
    return text


def _corner_block(corner):
    return corner.includes().rstrip()


def _code_lines(code):
    coarse, fine = dco_sweep.check_code(code)
    lines = []
    for prefix, value, bits in (("c", coarse, dco_sweep.COARSE_BITS), ("f", fine, dco_sweep.FINE_BITS)):
        for bit in range(bits):
            rail = "vdd" if (value >> bit) & 1 else "0"
            lines.append(f"r{prefix}{bit} {rail} {prefix}{bit} 1k")
    return "\n".join(lines)


def kick_deck(corner, code, kicks, stop, start, out):
    """kicks: (node, start time, current) each"""
    lines = []
    for index, (node, begin, current) in enumerate(kicks):
        corners = [(0.0, 0.0), (begin, 0.0), (begin + KICK_RISE, current),
                   (begin + KICK_RISE + KICK_FLAT, current), (begin + 2 * KICK_RISE + KICK_FLAT, 0.0)]
        points = " ".join(f"{t:.6e} {i:.6e}" for t, i in corners)
        lines.append(f"ikick{index} 0 xcore.{node} pwl({points})")
    return _fill(KICK_DECK, {
        "CORNER": _corner_block(corner), "CORE": str(CORE), "CODE": _code_lines(code),
        "KICKS": "\n".join(lines) or "* none", "STEP": f"{STEP:g}", "STOP": f"{stop:.6e}",
        "START": f"{start:.6e}", "OUT": out})


def _hold_lines(nodes):
    lines = []
    for node in nodes:
        path = f"xcore.{node}" if node in KICK_NODES else node
        lines += [f"vh_{node} {path} hm_{node} 0", f"vs_{node} hm_{node} 0 dc 0 ac 0",
                  f"hout_{node} out_{node} 0 vh_{node} 1", f"rout_{node} out_{node} 0 1"]
    return "\n".join(lines)


def noise_deck(corner, code, points, vectors):
    """points: (label, {node: volts}, [output nodes], capacitance wanted, every part wanted) each"""
    runs = []
    for label, volts, outputs, with_capacitance, with_parts in points:
        runs += [f"alter vs_{node} dc = {volts[node]:.9g}" for node in HELD]
        runs += ["op", "print " + " ".join(f"i(vh_{node})" for node in HELD) + f" > op_{label}.txt"]
        for node in outputs:
            runs.append(f"noise v(out_{node}) vnin dec {NOISE_PER_DECADE} {NOISE_START:g} {NOISE_STOP:g} 1")
            runs.append("setplot previous")
            runs.append(f"wrdata noise_{label}_{node}.dat onoise_spectrum " + " ".join(vectors))
            if with_parts:
                runs.append(f"wrdata parts_{label}_{node}.dat all")
            runs.append("destroy all")
        if with_capacitance:
            for node in KICK_NODES:
                runs.append(f"alter vs_{node} ac = 1")
                runs.append(f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}")
                runs.append(f"print imag(i(vh_{node})) > cap_{label}_{node}.txt")
                runs.append("destroy all")
                runs.append(f"alter vs_{node} ac = 0")
    return _fill(NOISE_DECK, {
        "CORNER": _corner_block(corner), "CORE": str(CORE), "CODE": _code_lines(code),
        "HOLDS": _hold_lines(HELD), "RUNS": "\n".join(runs)})


# devices

def devices(netlist, core=CORE):
    """noise vector names of every device and resistor in dco_core, keyed by its path below xcore"""
    cells = {}
    current = None
    for line in Path(netlist).read_text().lower().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == ".subckt":
            current = cells.setdefault(words[1], [])
        elif words[0].startswith(".ends"):
            current = None
        elif current is not None and words[0][0] in "nr":
            current.append(words[0])
    names = {}
    for line in Path(core).read_text().lower().splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in cells:
            for device in cells[words[-1]]:
                kind = "n" if device[0] == "n" else "r"
                names[f"{words[0]}.{device}"] = f"onoise_{kind}.xcore.{words[0]}.{device}"
    if not names:
        raise NoiseError(f"no devices of dco_core in {netlist}")
    return names


def group_of(path):
    instance = path.split(".")[0]
    if instance == "xring":
        return "ring"
    if instance == "xbias":
        return "mirror"
    if instance.startswith("xtap"):
        return "tap"
    raise NoiseError(f"{path}: no group")


# waveforms

def _read_waves(path):
    time_s, columns = spice.read_wrdata(path, len(WAVES))
    return time_s, dict(zip(WAVES, columns))


def ring_edges(time_s, waves, vdd, start=None):
    """crossings of half supply, by (node, edge)"""
    edges = {}
    for node in RING_NODES:
        for edge in ("rise", "fall"):
            found = waveform.crossings(time_s, waves[node], vdd / 2, edge)
            if start is not None:
                found = found[found >= start]
            edges[node, edge] = found
    return edges


def operating_point(time_s, waves, vdd, phases=PHASES):
    """period, reference edge and node voltages at each phase of the last full period of node a"""
    rises = waveform.crossings(time_s, waves["a"], vdd / 2, "rise")
    if rises.size < 4:
        raise NoiseError(f"{rises.size} rising edges of node a, the ring did not run")
    period = float(np.mean(np.diff(rises[-4:])))
    reference = float(rises[-2])
    points = reference + period * np.arange(phases) / phases
    volts = [{node: float(np.interp(t, time_s, waves[node])) for node in WAVES} for t in points]
    return period, reference, volts


def tap_crossings(time_s, waves, vdd, reference, period):
    """for each tap edge in the sampled period: its time, the tap's delay and the node voltages"""
    found = []
    for tap, node in TAPS.items():
        for edge, input_edge in (("rise", "fall"), ("fall", "rise")):
            outputs = waveform.crossings(time_s, waves[tap], vdd / 2, edge)
            outputs = outputs[(outputs >= reference) & (outputs < reference + period)]
            inputs = waveform.crossings(time_s, waves[node], vdd / 2, input_edge)
            if outputs.size != 1:
                raise NoiseError(f"{outputs.size} {edge} edges of {tap} in the sampled period")
            before = inputs[inputs < outputs[0]]
            if before.size == 0:
                raise NoiseError(f"no {input_edge} edge of {node} before the {edge} edge of {tap}")
            delay = float(outputs[0] - before[-1])
            if not 0 < delay < period / 2:
                raise NoiseError(f"tap {tap} delay {delay:.3g} s")
            volts = {name: float(np.interp(outputs[0], time_s, waves[name])) for name in WAVES}
            volts[tap] = vdd / 2
            found.append((f"{tap}_{edge}", tap, delay, volts))
    return found


# kicks

def kick_order(phases, nodes, seed=SEED):
    """(node, phase index, size) of every kick, in a seeded order

    Each node takes its kicks in one block, in shuffled phase order, and the
    blocks come in shuffled node order. The ring's period keeps settling by
    about 1 ps over the run, so a kick lands up to a third of a period from its
    planned phase late in the run. Within one block that error changes little,
    which keeps each node's phases evenly spread, and the shuffle keeps drift
    from lining up with phase. Node a's block also holds the linearity kicks.
    """
    rng = np.random.default_rng(seed)
    order = []
    for position in rng.permutation(len(nodes)):
        node = nodes[position]
        jobs = [(node, index, 1.0) for index in range(phases)]
        if node == "a":
            jobs += [("a", index, size) for index in LINEARITY_PHASES for size in LINEARITY_SIZES]
        order += [jobs[k] for k in rng.permutation(len(jobs))]
    return order


def place_kicks(order, reference, period, phases, charges, first):
    """(node, phase index, size, start time, current) of each kick, one after another from first on"""
    kicks = []
    earliest = first
    for node, index, size in order:
        centre_phase = index / phases
        cycles = math.ceil((earliest - reference) / period - centre_phase)
        centre = reference + (cycles + centre_phase) * period
        current = size * charges[node] / (KICK_RISE + KICK_FLAT)
        kicks.append((node, index, size, centre - KICK_RISE - KICK_FLAT / 2, current))
        earliest = centre + (SKIP_PERIODS + CLEAN_PERIODS) * period
    return kicks


def drift_basis(times, first, last, spacing):
    """cubic B-splines on evenly spaced knots, near spacing apart, that end at first and last

    Knots that end exactly at the data keep every spline's share of the data
    large, where a spline that only grazes the last edges makes the fit singular.
    """
    from scipy.interpolate import BSpline

    count = max(1, round((last - first) / spacing))

    # linspace keeps the end knots exactly at first and last, so the last edge is never out of bounds
    inner = np.linspace(first, last, count + 1)
    step = inner[1] - inner[0]
    knots = np.concatenate([first - step * np.arange(3, 0, -1), inner, last + step * np.arange(1, 4)])
    return BSpline.design_matrix(np.asarray(times, float), knots, 3).toarray()


def kick_shifts(edges, starts, period, skip=SKIP_PERIODS, knot_periods=KNOT_PERIODS,
                type_knot_periods=TYPE_KNOT_PERIODS):
    """edge-time shift after each kick, later edges positive, and the rms residual of the fit

    edges: arrays of crossing times by edge type. starts: kick start times. The
    edges follow whole periods plus a common drift (a cubic spline with knots
    knot_periods apart, which also takes up any error of period), a slower
    drift of each edge type against the first (knots type_knot_periods apart)
    and a step at every kick. Edges within skip periods after a kick's start
    are left out, and every kick needs a clean edge after it and the first one
    a clean edge before it.
    """
    starts = np.asarray(starts, float)
    if starts.size == 0:
        raise NoiseError("no kicks")
    if np.any(np.diff(starts) <= 0):
        raise NoiseError("kick times must rise")
    types = [key for key in edges if np.asarray(edges[key]).size]
    if not types:
        raise NoiseError("no edges")
    first = min(float(np.min(edges[key])) for key in types)
    last = max(float(np.max(edges[key])) for key in types)
    kinds, counts, times = [], [], []
    for column, key in enumerate(types):
        series = np.sort(np.asarray(edges[key], float))
        steps = np.diff(series) / period
        if np.any(np.abs(steps - 1) > 0.25):
            raise NoiseError(f"{key}: an edge is missing or doubled (steps of {steps.min():.2f} to {steps.max():.2f} periods)")
        for count, t in enumerate(series):
            since = t - starts
            if np.any((since >= 0) & (since < skip * period)):
                continue
            kinds.append(column)
            counts.append(count)
            times.append(t)
    kinds, counts, times = np.array(kinds), np.array(counts), np.array(times)

    drift = drift_basis(times, first, last, knot_periods * period)
    slow = drift_basis(times, first, last, type_knot_periods * period)
    offsets = np.hstack([slow * (kinds == column)[:, None] for column in range(1, len(types))])
    steps = times[:, None] > starts[None, :]
    for index in range(starts.size):
        later = starts[index + 1] if index + 1 < starts.size else np.inf
        if not np.any((times > starts[index]) & (times < later)):
            raise NoiseError(f"kick {index} at {starts[index]:.4e} s has no clean edge after it")
    if not np.any(times < starts[0]):
        raise NoiseError("no clean edge before the first kick")
    matrix = np.hstack([offsets, drift, steps])
    target = times / period - counts
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError(f"kick fit of rank {rank}, wanted {matrix.shape[1]}")
    residual = (target - matrix @ solution) * period
    shifts = solution[-starts.size:] * period
    return shifts, float(np.sqrt(np.mean(residual ** 2)))


def kick_phase(centre, rises, period):
    """fraction of the period from the last rising edge of node a before the kick's centre"""
    before = rises[rises <= centre]
    if before.size == 0:
        raise NoiseError(f"no rising edge of node a before the kick at {centre:.4e} s")
    return float(((centre - before[-1]) / period) % 1.0)


def phase_gap(phases):
    """widest stretch of the cycle between neighbouring phases"""
    ordered = np.sort(np.asarray(phases, float) % 1.0)
    if ordered.size == 0:
        raise NoiseError("no phases")
    return float(np.max(np.diff(np.concatenate([ordered, [ordered[0] + 1.0]]))))


def periodic_interp(targets, phases, values):
    phases = np.asarray(phases, float)
    values = np.asarray(values, float)
    order = np.argsort(phases)
    return np.interp(targets, phases[order], values[order], period=1.0)


# noise

def fit_white_flicker(freq, psd):
    """white level and flicker coefficient of S(f) = white + flicker / f, fitted in relative error"""
    freq = np.asarray(freq, float)
    psd = np.asarray(psd, float)
    if freq.size < 3 or freq.shape != psd.shape:
        raise NoiseError("a spectrum needs three or more points")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("negative or undefined noise in a spectrum")
    if np.all(psd == 0):
        return 0.0, 0.0
    scale = np.where(psd > 0, psd, psd[psd > 0].min())
    basis = np.column_stack([np.ones_like(freq), 1.0 / freq]) / scale[:, None]
    (white, flicker), *_ = np.linalg.lstsq(basis, psd / scale, rcond=None)
    if white < 0:
        white, flicker = 0.0, float(np.sum(psd / freq / scale ** 2) / np.sum(1 / (freq * scale) ** 2))
    if flicker < 0:
        white, flicker = float(np.sum(psd / scale ** 2) / np.sum(1 / scale ** 2)), 0.0
    return float(white), float(flicker)


def read_noise(path, vectors):
    """frequency, total and each named vector of one noise run"""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    text = path.read_text().splitlines()
    if not text:
        raise NoiseError(f"empty {path}")
    header = text[0].split()
    wanted = ["frequency", "onoise_spectrum"] + list(vectors)
    if header != wanted:
        raise NoiseError(f"{path}: columns {header[:4]}... are not the vectors asked for")
    try:
        data = np.loadtxt(text[1:], ndmin=2)
    except ValueError as error:
        raise NoiseError(f"unreadable {path}: {error}") from error
    if data.shape[1] != len(wanted) or data.shape[0] < 3:
        raise NoiseError(f"{path}: {data.shape} values")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: undefined noise (nan or inf)")
    if np.any(data[:, 1:] < 0):
        raise NoiseError(f"{path}: negative noise")
    return data[:, 0], data[:, 1], data[:, 2:]


def check_parts(path):
    """every part of every device's noise in one run must be a number and not negative

    A fully-on switch can give negative thermal noise in some kits, which a
    device's total would hide.
    """
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise NoiseError(f"unreadable {path}: {error}") from error
    if data.shape[0] < 1 or data.shape[1] != len(header) or not any(h.endswith("_1overf") for h in header):
        raise NoiseError(f"{path}: no device parts")
    bad = [h for h, column in zip(header, data.T) if not np.all(np.isfinite(column)) or np.any(column < 0)]
    if bad:
        raise NoiseError(f"{path}: negative or undefined noise in {', '.join(bad[:5])}")
    return len(header)


def read_printed(path, names):
    """values of 'name = value' lines that ngspice printed to a file"""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"missing {path}")
    text = path.read_text()
    values = []
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({spice.NUMBER})", text, re.M | re.I)
        if len(hits) != 1:
            raise NoiseError(f"{path}: {len(hits)} values of {name}")
        values.append(float(hits[0]))
    return values


def window_charge_variance(white, flicker, window, start=TAP_BAND_START):
    """variance of the charge that S(f) = white + flicker / f puts on a node in a window of that length"""
    if window <= 0:
        raise NoiseError(f"window {window}")
    freq = np.logspace(math.log10(start), math.log10(1e4 / window), 4000)
    gain = (np.sin(np.pi * freq * window) / (np.pi * freq)) ** 2
    flicker_part = np.trapezoid(flicker / freq * gain, freq)
    return white * window / 2 + flicker_part


def tap_jitter(white, flicker, delay, current):
    """rms edge jitter of a tap: its noise charge over its own delay, against the current that slews it"""
    if not current > 0:
        raise NoiseError(f"tap current {current}")
    return math.sqrt(window_charge_variance(white, flicker, delay)) / current


def assign_nodes(at_band, total_at_band, share=SOURCE_SHARE, lost_share=LOST_SHARE):
    """node index of every device that is a source, and the share of the noise left out

    at_band: noise of each device into each node at each phase, total_at_band:
    each node's total. A device enters the node that takes most of its noise,
    and is a source when it reaches share of that node's noise at some phase.
    """
    at_band = np.asarray(at_band, float)
    total_at_band = np.asarray(total_at_band, float)
    if at_band.ndim != 3 or at_band.shape[1:] != total_at_band.shape or not np.all(total_at_band > 0):
        raise NoiseError("device noise and node totals do not match")
    home = {}
    kept = np.zeros_like(total_at_band)
    for device, spectra in enumerate(at_band):
        node = int(np.argmax(spectra.mean(axis=1)))
        if np.any(spectra[node] >= share * total_at_band[node]):
            home[device] = node
            kept[node] += spectra[node]
    lost = float(1 - kept.sum() / total_at_band.sum())
    if lost > lost_share:
        raise NoiseError(f"the sources leave {lost:.3f} of the noise out")
    return home, lost


def worst_tap(results):
    """largest jitter of the tap edges"""
    if not results:
        raise NoiseError("no tap edges")
    values = [item["jitter_s"] for item in results.values()]
    if not all(math.isfinite(v) and v >= 0 for v in values):
        raise NoiseError(f"tap jitter {values}")
    return max(values)


# runs

def _check_solver(log):
    if re.search(r"\bKLU\b", log) or not re.search(r"Using SPARSE", log):
        raise NoiseError("the noise runs did not use SPARSE")


def _run_kicks(corner, code, kicks, stop, start, folder):
    deck = kick_deck(corner, code, [(node, begin, current) for node, _, _, begin, current in kicks],
                     stop, start, "waves.dat")
    spice.run(deck, folder, name="kick")
    return _read_waves(Path(folder) / "waves.dat")


def _run_noise(corner, code, points, vectors, folder):
    _, log = spice.run(noise_deck(corner, code, points, vectors), folder, name="noise")
    _check_solver(log)
    return Path(folder)


def linearity(measured, rms):
    """each linearity kick against the unit kicks at its own phase, in parts of the node's rms sensitivity"""
    unit = measured["a", 1.0]
    phases = [phase for _, phase, _ in unit]
    values = [value for _, _, value in unit]
    found = {}
    for size in LINEARITY_SIZES:
        for index, phase, value in measured["a", size]:
            expected = float(periodic_interp([phase], phases, values)[0])
            found[f"{size:g}x_phase{index}"] = float((value - expected) / rms)
    return found


def measure(corner, coarse, fine, folder, jobs=1, phases=PHASES, seed=SEED):
    """impulse sensitivity and noise of every source of the ring at one code, saved as noise.json"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    code = dco_sweep.check_code((coarse, fine))
    cpu_start, wall_start = spice.child_cpu(), time.monotonic()
    vdd = corner.vdd
    log = {}

    # operating point from a run without kicks
    # The kick runs repeat this run up to its end, so their first kick can
    # follow the sampled period at once.
    guess = 1 / TARGET_HZ
    op_stop = (SETTLE_PERIODS + 2.5) * guess
    time_s, waves = _run_kicks(corner, code, [], op_stop, (SETTLE_PERIODS - 2) * guess, folder / "op")
    period, reference, volts = operating_point(time_s, waves, vdd, phases)
    if not 0.7 < period / guess < 1.4:
        raise NoiseError(f"ring at {1e-9 / period:.3f} GHz, far from the operating code's {TARGET_HZ / 1e9:g} GHz")
    taps = tap_crossings(time_s, waves, vdd, reference, period)
    grid = [k / phases for k in range(phases)]
    log.update(period_s=period, reference_s=reference, cpu_op_s=spice.child_cpu() - cpu_start)

    # device noise and node capacitance at each phase
    names = devices(corner.netlist)
    paths = sorted(names)
    vectors = [names[p] for p in paths]
    points = [(f"p{k}", volts[k], list(KICK_NODES), k % CAPACITANCE_EVERY == 0, k in PART_CHECKS)
              for k in range(phases)]
    points += [(label, tap_volts, [tap], False, True) for label, tap, _, tap_volts in taps]
    chunks = [points[k::jobs] for k in range(jobs)]
    with ThreadPoolExecutor(max_workers=spice.workers(jobs)) as pool:
        list(pool.map(_run_noise, [corner] * jobs, [code] * jobs, chunks, [vectors] * jobs,
                      [folder / f"noise{k}" for k in range(jobs)]))
    where = {label: folder / f"noise{k}" for k, chunk in enumerate(chunks) for label, *_ in chunk}
    for label, _, outputs, _, with_parts in points:
        for node in outputs if with_parts else ():
            check_parts(where[label] / f"parts_{label}_{node}.dat")

    capacitance = {}
    for node in KICK_NODES:
        values = [-read_printed(where[f"p{k}"] / f"cap_p{k}_{node}.txt", [f"imag(i(vh_{node}))"])[0]
                  / (2 * math.pi * CAPACITANCE_HZ) for k in range(0, phases, CAPACITANCE_EVERY)]
        if min(values) <= 0:
            raise NoiseError(f"node {node}: capacitance {min(values):.3g} F")
        capacitance[node] = float(np.mean(values))
    log["capacitance_f"] = capacitance

    # spectra: device by node by phase
    white = np.zeros((len(paths), len(KICK_NODES), phases))
    flicker = np.zeros_like(white)
    at_band = np.zeros_like(white)
    total_at_band = np.zeros((len(KICK_NODES), phases))
    for k in range(phases):
        for n, node in enumerate(KICK_NODES):
            freq, total, parts = read_noise(where[f"p{k}"] / f"noise_p{k}_{node}.dat", vectors)
            middle = int(np.argmin(np.abs(np.log(freq / SHARE_HZ))))
            listed = parts.sum(axis=1)
            if np.any(listed > total * (1 + 1e-3)) or listed[middle] < total[middle] * (1 - LOST_SHARE):
                raise NoiseError(f"phase {k}, node {node}: the devices of dco_core carry "
                                 f"{listed[middle] / total[middle]:.4f} of the noise")
            total_at_band[n, k] = total[middle]
            for d in range(len(paths)):
                white[d, n, k], flicker[d, n, k] = fit_white_flicker(freq, parts[:, d])
                at_band[d, n, k] = parts[middle, d]

    home, lost = assign_nodes(at_band, total_at_band)
    log["noise_left_out"] = lost

    # impulse sensitivity
    charges = {node: KICK_SHARE * vdd * capacitance[node] for node in KICK_NODES}
    log["cpu_noise_s"] = spice.child_cpu() - cpu_start - log["cpu_op_s"]
    first = reference + 2 * period
    order = kick_order(phases, KICK_NODES, seed)
    # each run takes whole node blocks, so that a node's phases share one run's drift
    blocks = list(dict.fromkeys(kick[0] for kick in order))
    shares = [[kick for kick in order if blocks.index(kick[0]) % jobs == k] for k in range(jobs)]
    halves = [place_kicks(share, reference, period, phases, charges, first) for share in shares if share]
    stops = [half[-1][3] + (SKIP_PERIODS + CLEAN_PERIODS + 1.5) * period for half in halves]
    with ThreadPoolExecutor(max_workers=spice.workers(jobs)) as pool:
        results = list(pool.map(_run_kicks, [corner] * jobs, [code] * jobs, halves, stops,
                                [first - LEAD_PERIODS * period] * jobs,
                                [folder / f"kick{k}" for k in range(jobs)]))
    measured = {}
    residuals = []
    log["kicks"] = []
    for run, (half, (kick_time, kick_waves)) in enumerate(zip(halves, results)):
        edges = ring_edges(kick_time, kick_waves, vdd)
        starts = [kick[3] for kick in half]
        shifts, residual = kick_shifts(edges, starts, period)
        residuals.append(residual)
        rises = edges["a", "rise"]
        for (node, index, size, begin, current), shift in zip(half, shifts):
            phase = kick_phase(begin + KICK_RISE + KICK_FLAT / 2, rises, period)
            charge = current * (KICK_RISE + KICK_FLAT)
            measured.setdefault((node, size), []).append((index, phase, shift / charge))
            log["kicks"].append({"run": run, "node": node, "phase_index": index, "size": size,
                                 "start_s": begin, "phase": phase, "charge_c": charge, "shift_s": float(shift)})
    log["fit_residual_s"] = max(residuals)
    typical = float(np.median([abs(kick["shift_s"]) for kick in log["kicks"]]))
    if max(residuals) > FIT_SHARE * typical:
        raise NoiseError(f"kick fit misses by {max(residuals):.3g} s rms against shifts near {typical:.3g} s")

    isf = {}
    for node in KICK_NODES:
        found = sorted(measured[node, 1.0])
        if [index for index, _, _ in found] != list(range(phases)):
            raise NoiseError(f"node {node}: kicks at phases {[i for i, _, _ in found]}")
        gap = phase_gap([p for _, p, _ in found])
        if gap > MAX_PHASE_GAP:
            raise NoiseError(f"node {node}: kicks leave {gap:.3f} of the period without a sample")
        log.setdefault("phase_gap", {})[node] = gap
        isf[node] = periodic_interp(grid, [p for _, p, _ in found], [v for _, _, v in found])
        log.setdefault("isf_rms_s_per_c", {})[node] = float(np.sqrt(np.mean(isf[node] ** 2)))
    log["linearity"] = linearity(measured, log["isf_rms_s_per_c"]["a"])
    log["kick_charge_c"] = charges

    # tap jitter: the worst tap edge
    tap_results = {}
    for label, tap, delay, _ in taps:
        freq, total, _ = read_noise(where[label] / f"noise_{label}_{tap}.dat", vectors)
        current = abs(read_printed(where[label] / f"op_{label}.txt", [f"i(vh_{tap})"])[0])
        tap_white, tap_flicker = fit_white_flicker(freq, total)
        tap_results[label] = {"delay_s": delay, "current_a": current, "white_a2_hz": tap_white,
                              "flicker_a2": tap_flicker,
                              "jitter_s": tap_jitter(tap_white, tap_flicker, delay, current)}
    log["taps"] = tap_results

    sources = []
    for d, path in enumerate(paths):
        if d not in home:
            continue
        n = home[d]
        node = KICK_NODES[n]
        sources.append(Source(name=path, group=group_of(path), node=node,
                              isf_s_per_c=[float(v) for v in isf[node]],
                              white_a2_hz=[float(v) for v in white[d, n]],
                              flicker_a2=[float(v) for v in flicker[d, n]]))

    data = NoiseData(corner=corner.name, coarse=code[0], fine=code[1], f0_hz=1 / period,
                     phases=grid, sources=sources,
                     tap_jitter_s=worst_tap(tap_results))
    save(data, folder / "noise.json")
    log["cpu_s"] = spice.child_cpu() - cpu_start
    log["wall_s"] = time.monotonic() - wall_start
    (folder / "measure.json").write_text(json.dumps(log, indent=1) + "\n")
    return data


def group_figures(data):
    """per group: noise at the rising and falling edges of node a, and the period jitter of its white part

    The period jitter is the square root of T / 2 times the mean over the cycle
    of the sum of isf^2 * white over the group's sources, for one-sided white
    levels.
    """
    period = 1 / data.f0_hz
    falling = int(np.argmin(np.abs(np.asarray(data.phases) - 0.5)))
    figures = {}
    for group in sorted({source.group for source in data.sources}):
        members = [source for source in data.sources if source.group == group]
        white = np.sum([source.white_a2_hz for source in members], axis=0)
        flicker = np.sum([source.flicker_a2 for source in members], axis=0)
        weighted = np.sum([np.asarray(source.isf_s_per_c) ** 2 * source.white_a2_hz for source in members], axis=0)
        for label, index in (("rise", 0), ("fall", falling)):
            figures[f"{group}_white_{label}_a2_hz"] = float(white[index])
            figures[f"{group}_flicker_{label}_a2"] = float(flicker[index])
            figures[f"{group}_corner_{label}_hz"] = float(flicker[index] / white[index]) if white[index] > 0 else math.inf
        figures[f"{group}_white_period_jitter_s"] = float(math.sqrt(period * np.mean(weighted) / 2))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="noise sources of the ring at one code")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--corner", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--code", type=int, nargs=2, required=True, metavar=("COARSE", "FINE"))
    parser.add_argument("--out", required=True)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    for path in (args.header, args.netlist):
        if not Path(path).is_file():
            raise spice.SimError(f"missing {path}")
    corner = spice.Corner(name=args.corner, process=args.corner, vdd=args.vdd, temp=args.temp,
                          header=Path(args.header).resolve(), netlist=Path(args.netlist).resolve(),
                          folder=Path(args.out))
    data = measure(corner, args.code[0], args.code[1], args.out, jobs=args.jobs)
    spice.figure("f0_ghz", data.f0_hz / 1e9)
    spice.figure("tap_jitter_fs", data.tap_jitter_s * 1e15)
    for name, value in group_figures(data).items():
        spice.figure(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
