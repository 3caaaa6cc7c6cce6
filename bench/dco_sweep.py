"""DCO tuning tables: ngspice sweeps of dco_core and the figures taken from them"""

from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import spice, waveform

COARSE_BITS = 6
FINE_BITS = 8
FINE_TOP = 2 ** FINE_BITS - 1
WINDOW_HZ = (2.0e9, 4.0e9)

# code lines are driven through about the output resistance of a kit BUFx2
CODE_OHMS = 1000.0

# each tap sees about two kit INVx2 inputs and their wire
TAP_LOAD_F = 2e-15

SETTLE_PERIODS = 12
MEASURE_PERIODS = 8

# time steps in the slowest period a band can have, which leaves over 50 in its fastest
STEPS_PER_SLOW_PERIOD = 240

# fewest time steps a period may get where the step follows the code's own period; trap
# integration needs about 50 for a frequency
LEAST_STEPS_PER_PERIOD = 50

# rounds of the edge count before the run is given up as too slow
STOP_ROUNDS = 12


class TableError(ValueError):
    """a tuning table that is empty, garbled or too sparse for the figure asked"""


def lowest_hz(coarse):
    """a frequency below that of every fine code of the band at the slow corner"""
    return 2.5e9 / (1.0 + 0.08 * coarse)


def _bits(value, count, vdd):
    return [vdd if (value >> k) & 1 else 0.0 for k in range(count)]


def own_step(hz, steps):
    """time step that gives a period at hz the given number of steps"""
    try:
        hz = float(hz)
    except (TypeError, ValueError) as error:
        raise TableError(f"expected frequency {hz!r} is not a number") from error
    if not np.isfinite(hz) or hz <= 0:
        raise TableError(f"expected frequency {hz} is not a positive number")
    if isinstance(steps, bool) or not isinstance(steps, (int, np.integer)) or steps < LEAST_STEPS_PER_PERIOD:
        raise TableError(f"{steps!r} steps a period, at least {LEAST_STEPS_PER_PERIOD} are needed")
    return 1.0 / (steps * hz)


def _deck(corner, codes, step, own=None):
    pins = [f"c{k}" for k in range(COARSE_BITS)] + [f"f{k}" for k in range(FINE_BITS)]
    lines = ["dco sweep", corner.includes().rstrip(),
             f".include {spice.ROOT / 'spice' / 'dco_core.sp'}", "",
             "vdd vdd 0 {vdd}", f"ven en_drive 0 {{vdd}}", f"ren en_drive en {CODE_OHMS:g}"]
    for pin in pins:
        lines += [f"v{pin} {pin}_drive 0 0", f"r{pin} {pin}_drive {pin} {CODE_OHMS:g}"]
    lines.append("xcore vdd 0 en " + " ".join(pins) + " ta tb tc dco_core")
    for tap in ("ta", "tb", "tc"):
        lines.append(f"cload_{tap} {tap} 0 {TAP_LOAD_F:g}")

    # the ring is started from a fixed state, so every code sees the same start-up
    lines.append(".ic v(xcore.a)=0 v(xcore.b)={vdd} v(xcore.c)=0")
    lines += ["", ".control"]
    own = own or [None] * len(codes)
    for index, ((coarse, fine), own_limit) in enumerate(zip(codes, own)):
        levels = _bits(coarse, COARSE_BITS, corner.vdd) + _bits(fine, FINE_BITS, corner.vdd)
        lines += [f"alter v{pin} dc = {level:g}" for pin, level in zip(pins, levels)]
        slowest = lowest_hz(coarse)
        stop = (SETTLE_PERIODS + MEASURE_PERIODS + 1.5) / slowest

        # An own step is never finer than the slow-period step, which already leaves the
        # fast end of a band near 50 steps at ff.
        slow_step = 1.0 / (STEPS_PER_SLOW_PERIOD * slowest)
        limit = min(step, slow_step if own_limit is None else max(own_limit, slow_step))
        lines += counted_run(limit, stop, SETTLE_PERIODS / (4 * slowest), corner.vdd / 2)
        lines.append(f"wrdata code{index}.dat v(ta)")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def counted_run(limit, stop, first, level):
    """control lines of one transient that pauses once the tap has made the rising edges that the
    measurement needs; stop bounds the run for the slowest band"""
    wanted = SETTLE_PERIODS + MEASURE_PERIODS + 1

    # The previous code's run is left paused, so ngspice warns that the first breakpoint of the
    # next run lies in the past. It keeps it all the same: every run of a six-code sweep paused
    # at its own count (ngspice 45).
    return [
        "delete all",
        f"let check = {first:.4g}",
        "stop when time > $&check",
        f"tran {limit:.4g} {stop:.4g} 0 {limit:.4g} uic",
        "let rounds = 0",
        f"while rounds lt {STOP_ROUNDS}",
        f"let high = v(ta) ge {level:.6g}",
        "let last = length(high) - 1",
        "let reached = time[last]",
        "let edges = mean(high[1,last] gt high[0,last - 1]) * last",
        f"if edges ge {wanted}",
        "break",
        "end",
        f"if reached ge {stop * (1 - 1e-6):.6g}",
        "break",
        "end",

        # the next pause is aimed from the mean period so far, which start-up makes long
        f"let check = reached + ({wanted} - edges + 1) * reached / (edges + 1)",
        "delete all",
        "stop when time > $&check",
        "resume",
        "let rounds = rounds + 1",
        "end",
        "delete all",
    ]


def tap_frequency(path, vdd):
    time, (tap,) = spice.read_wrdata(path, 1)
    edges = waveform.crossings(time, tap, vdd / 2, "rise")
    wanted = SETTLE_PERIODS + MEASURE_PERIODS + 1
    if edges.size < wanted:
        raise spice.SimError(f"{path}: {edges.size} rising edges, the ring did not run long enough")
    return waveform.frequency(edges[SETTLE_PERIODS:wanted])


def _run_chunk(corner, codes, folder, step, foreground, own=None):
    spice.run(_deck(corner, codes, step, own), folder, name="sweep", foreground=foreground)
    return [tap_frequency(Path(folder) / f"code{index}.dat", corner.vdd) for index in range(len(codes))]


def sweep(corner, codes, folder, jobs=3, step=10e-12, foreground=False, expected=None, steps=None):
    """frequency in Hz of dco_core at each (coarse, fine) code, keyed by the code

    step is the largest time step; slow bands take it, fast ones a finer one. With steps, each
    code's step gives its expected frequency (Hz, keyed by the code) that many steps a period,
    but never less than the step set by its band's slowest period.
    """
    codes = [check_code(code) for code in codes]
    if not codes:
        raise TableError("no codes to sweep")
    own = None
    if steps is not None:
        expected = expected or {}
        missing = [code for code in codes if code not in expected]
        if missing:
            raise TableError(f"no expected frequency for codes {missing}")
        own = {code: own_step(expected[code], steps) for code in codes}
    jobs = max(1, min(jobs, len(codes)))

    # interleave, so that every process gets fast and slow bands alike
    chunks = [codes[k::jobs] for k in range(jobs)]
    folders = [Path(folder) / f"sweep{k}" for k in range(jobs)]
    with ThreadPoolExecutor(max_workers=spice.workers(jobs)) as pool:
        limits = [own and [own[code] for code in chunk] for chunk in chunks]
        results = list(pool.map(_run_chunk, [corner] * jobs, chunks, folders, [step] * jobs, [foreground] * jobs, limits))
    table = {}
    for chunk, freqs in zip(chunks, results):
        table.update(zip(chunk, freqs))
    return table


def band_ends(bands):
    return [(coarse, fine) for coarse in sorted(bands) for fine in (0, FINE_TOP)]


def _measured_bands(table):
    return {coarse for coarse, fine in table if fine == 0 and (coarse, FINE_TOP) in table}


def _end_periods(table, coarse):
    measured = sorted(_measured_bands(table))
    if len(measured) < 2:
        raise TableError(f"{len(measured)} bands with both fine ends, at least two are needed")
    return {fine: np.interp(coarse, measured, [1.0 / table[band, fine] for band in measured])
            for fine in (0, FINE_TOP)}


def predicted_hz(table, codes):
    """frequency of each fine end in codes, its period taken as linear in the coarse code
    between the nearest measured bands"""
    codes = [check_code(code) for code in codes]
    wrong = [code for code in codes if code[1] not in (0, FINE_TOP)]
    if wrong:
        raise TableError(f"codes {wrong} are not fine ends")
    periods = _end_periods(table, [coarse for coarse, _ in codes])
    return {code: float(1.0 / periods[code[1]][k]) for k, code in enumerate(codes)}


def predicted_bands(table, window=WINDOW_HZ):
    """bands whose fine range should meet window, with the period of each fine end taken as
    linear in the coarse code between the measured bands"""
    measured = sorted(_measured_bands(table))
    if len(measured) < 2:
        raise TableError(f"{len(measured)} bands with both fine ends, at least two are needed")
    coarse = np.arange(measured[0], measured[-1] + 1)
    ends = [1.0 / np.interp(coarse, measured, [1.0 / table[band, fine] for band in measured])
            for fine in (0, FINE_TOP)]
    low, high = window
    return [int(band) for band, slow, fast in zip(coarse, *ends) if fast >= low and slow <= high]


def missing_bands(table, window=WINDOW_HZ):
    """bands still to sweep so that the bands meeting window run without a hole, with one band
    beyond them on each side that lies outside it"""
    measured = _measured_bands(table)
    inside = bands({code: hz for code, hz in table.items() if code[0] in measured}, window)
    if not inside:
        return []
    wanted = range(max(0, inside[0] - 1), min(2 ** COARSE_BITS - 1, inside[-1] + 1) + 1)
    return [coarse for coarse in wanted if coarse not in measured]


def window_sweep(corner, folder, jobs=3, window=WINDOW_HZ, steps=None):
    """both fine ends of the first and last band, of every band that meets window and of one
    band beyond it on each side

    The window is found from the outer bands first and then widened until the bands beyond
    it on both sides have been measured outside it. With steps, both ends of every band after
    the outer two take that many steps in the period that the bands measured so far predict
    for its fast end.
    """
    last = 2 ** COARSE_BITS - 1
    folder = Path(folder)
    table = sweep(corner, band_ends([0, last]), folder / "ends", jobs)
    todo = [coarse for coarse in predicted_bands(table, window) if coarse not in (0, last)]
    for widening in range(2 ** COARSE_BITS):
        if not todo:
            break
        codes = band_ends(todo)
        expected = None
        if steps is not None:
            predicted = predicted_hz(table, codes)
            expected = {(coarse, fine): max(predicted[coarse, 0], predicted[coarse, FINE_TOP])
                        for coarse, fine in codes}
        table.update(sweep(corner, codes, folder / f"bands{widening}", jobs, expected=expected, steps=steps))
        todo = missing_bands(table, window)
    check_window_margin(table, window)
    return table


def check_window_margin(table, window=WINDOW_HZ):
    """raise unless the bands that meet window are all measured and flanked by measured bands
    outside it, or by the ends of the coarse range"""
    missing = missing_bands(table, window)
    if missing:
        raise TableError(f"bands {missing} next to the {window[0] / 1e9:g} to {window[1] / 1e9:g} GHz "
                         "window were not measured")


def check_code(code):
    try:
        coarse, fine = code
    except (TypeError, ValueError) as error:
        raise TableError(f"code {code!r} is not a (coarse, fine) pair") from error
    for value, bits in ((coarse, COARSE_BITS), (fine, FINE_BITS)):
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or not 0 <= value < 2 ** bits:
            raise TableError(f"code {code!r} out of range")
    return int(coarse), int(fine)


def _by_band(table):
    if not isinstance(table, dict) or not table:
        raise TableError("empty tuning table")
    bands = {}
    for code, hz in table.items():
        coarse, fine = check_code(code)
        try:
            hz = float(hz)
        except (TypeError, ValueError) as error:
            raise TableError(f"frequency {hz!r} at {code} is not a number") from error
        if not np.isfinite(hz) or hz <= 0:
            raise TableError(f"frequency {hz} at {code} is not a positive number")
        bands.setdefault(coarse, {})[fine] = hz
    for coarse, fines in bands.items():
        if len(fines) < 2:
            raise TableError(f"band {coarse} has {len(fines)} fine code, at least two are needed")
    return {coarse: dict(sorted(fines.items())) for coarse, fines in sorted(bands.items())}


def _span(fines):
    values = list(fines.values())
    return min(values), max(values)


def bands(table, window=WINDOW_HZ):
    """coarse codes whose fine range meets the window"""
    low, high = window
    return [coarse for coarse, fines in _by_band(table).items()
            if _span(fines)[1] >= low and _span(fines)[0] <= high]


def fine_gain(table):
    """Hz per fine code of each band, the least-squares slope over its fine codes"""
    gains = {}
    for coarse, fines in _by_band(table).items():
        codes = np.array(list(fines), float)
        hz = np.array(list(fines.values()))
        gains[coarse] = float(np.polyfit(codes, hz, 1)[0])
    return gains


def _counted(table, window):
    counted = bands(table, window)
    if not counted:
        raise TableError("no band meets the window")
    return counted


def coverage_gap_hz(table, window=WINDOW_HZ):
    """widest stretch of the window that no band's fine range reaches, 0 when covered"""
    low, high = window
    spans = sorted(_span(fines) for fines in _by_band(table).values())
    reached = low
    widest = 0.0
    for start, stop in spans:
        if start > reached:
            widest = max(widest, min(start, high) - reached)
        reached = max(reached, stop)
        if reached >= high:
            break
    return max(widest, high - reached)


def overlap_pct(table, window=WINDOW_HZ):
    """least overlap of adjacent counted bands, in percent of the wider fine range"""
    grouped = _by_band(table)
    counted = _counted(table, window)
    pairs = [(n, n + 1) for n in counted if n + 1 in counted]
    if not pairs:
        raise TableError("no two adjacent bands meet the window")
    worst = None
    for first, second in pairs:
        low1, high1 = _span(grouped[first])
        low2, high2 = _span(grouped[second])
        wider = max(high1 - low1, high2 - low2)
        if wider <= 0:
            raise TableError(f"bands {first} and {second} have no fine range")
        share = 100.0 * (min(high1, high2) - max(low1, low2)) / wider
        worst = share if worst is None else min(worst, share)
    return worst


def gain_spread_pct(table, window=WINDOW_HZ):
    """largest deviation of a counted band's fine gain from their mean, in percent"""
    gains = fine_gain(table)
    values = np.array([gains[n] for n in _counted(table, window)])
    mean = values.mean()
    if mean <= 0:
        raise TableError("the mean fine gain is not positive")
    return float(100.0 * np.max(np.abs(values / mean - 1.0)))


def preset_code(table, target_hz, margin=0.1):
    """(coarse, fine) for target_hz, in the band where the fine code lies farthest from its ends"""
    if not np.isfinite(target_hz) or target_hz <= 0:
        raise TableError(f"target {target_hz} is not a positive frequency")
    best = None
    for coarse, fines in _by_band(table).items():
        codes = np.array(list(fines), float)
        hz = np.array(list(fines.values()))
        if np.any(np.diff(hz) <= 0):
            continue
        if not hz[0] <= target_hz <= hz[-1]:
            continue
        fine = float(np.interp(target_hz, hz, codes))
        distance = min(fine, FINE_TOP - fine)
        if best is None or distance > best[0]:
            best = (distance, coarse, int(round(fine)))
    if best is None or best[0] < margin * FINE_TOP:
        raise TableError(f"no band reaches {target_hz / 1e9:.3f} GHz away from the ends of its fine range")
    return best[1], best[2]
