"""closed-loop cases of the control logic, run through model/rtl_loop.py at each corner's DCO table"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench.loop import ki_default
from model.dco import COARSE_CODES, FINE_CODES, ModelError, load_table
from model.figures import supply_multiplier
from model.loop import F_REF, preset_code
from model.rtl_loop import Scenario

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "tests" / "cases"
CORNERS = ("tt", "ss", "ff")
N_VALUES = range(8, 17)
TOP = FINE_CODES - 1
KI = ki_default()

# each N gets 512 cycles: six four-cycle trials and three settles of up to
# 128 cycles (its band and both neighbours), with room to spare
SEARCH_CYCLES = 512 * len(N_VALUES)
SLOT = 160
START = SEARCH_CYCLES + SLOT
READ_VALID, READ_FAILED = START - 8, START - 6
ADDR_CALIBRATE, ADDR_CAL_VALID, ADDR_CAL_FAILED = 0x6, 0x7, 0x8

# a count taken at edge m moves the code after edge m+2
LATENCY = 2

RELOCK_CYCLES = 50
TOLERANCE = 0.01
ACK_CYCLES = 4
STEP_CYCLES = 4
STARTUP_CYCLES = 16

# The tables hold no supply sensitivity, so every corner takes the ring's typical
# 2% of frequency per 1% of supply, which makes a 5% droop or rise a 10% change.
SUPPLY_SENSITIVITY = 2.0
SUPPLY_STEP = 0.05
DROOP = supply_multiplier(SUPPLY_SENSITIVITY, -SUPPLY_STEP)
RISE = supply_multiplier(SUPPLY_SENSITIVITY, SUPPLY_STEP)
DROOP_CYCLES = 40
LOCKED_BY = 100
LASTING_CYCLES = 600
SETTLED_CYCLES = 100
STALE = 1.03
HIGH = 1.03
LOSS = 0.80
RERUN_CYCLES = 2400

# overclock cases
RISE_DWELLS = (1024, 200)
SHORT_DROOP_CYCLES = 25
DROOP_AFTER_STEP = (4, 12)
SECOND_DROOP_GAPS = (4, 9, 14)


class CaseError(ModelError):
    """a case or its table cannot be built"""


@dataclass(frozen=True)
class Case:
    name: str
    scenario: Scenario
    check: object
    note: object = None
    fast: object = None


def table_path(corner):
    return TABLES / f"dco_table_{corner}.csv"


def corner_table(corner):
    return load_table(table_path(corner))


def band_range(table, coarse):
    return table[coarse, 0], table[coarse, TOP]


def scaled(table, factor, bands=None):
    bands = range(COARSE_CODES) if bands is None else bands
    return {key: value * factor if key[0] in bands else value for key, value in table.items()}


def coverage(table, hz, guard=0.0):
    """bands that reach hz with a fine code at least guard of the range from either end"""
    bands = []
    for coarse in range(COARSE_CODES):
        low, high = band_range(table, coarse)
        position = (hz - low) / (high - low)
        if guard <= position <= 1 - guard:
            bands.append(coarse)
    return bands


def check_reachable(table, skip, margin=0.02):
    """every N but those in skip lies inside some band, margin of its range from either end"""
    for n in N_VALUES:
        if n not in skip and not coverage(table, n * F_REF, margin):
            raise CaseError(f"the edited table leaves N = {n} without a band")


# table edits

def without_n(table, n, margin=0.02):
    """every band that reaches within margin of N f_ref scaled out of that window"""
    target = n * F_REF
    edited = dict(table)
    for coarse in range(COARSE_CODES):
        low, high = band_range(table, coarse)
        if high < target * (1 - margin) or low > target * (1 + margin):
            continue
        if (low + high) / 2 < target:
            factor = target * (1 - margin) / high
        else:
            factor = target * (1 + margin) / low
        edited = scaled(edited, factor, {coarse})
    if coverage(edited, target):
        raise CaseError(f"bands {coverage(edited, target)} still reach N = {n}")
    check_reachable(edited, {n})
    return edited


def shifted(table, first):
    """band first as band 0 and the slower ones after it, with the bands left over at the
    slow end each a band step slower than the one before"""
    last = COARSE_CODES - 1
    step = table[last, 0] / table[last - 1, 0]
    edited = {}
    for coarse in range(COARSE_CODES):
        source = min(first + coarse, last)
        factor = step ** max(0, first + coarse - last)
        for fine in (0, TOP):
            edited[coarse, fine] = table[source, fine] * factor
    return edited


def top_short(table, n=16, ceiling=0.97):
    """the bands that reach N f_ref left out, and the new top band scaled to end below
    ceiling times N f_ref"""
    target = n * F_REF
    first = min(coarse for coarse in range(COARSE_CODES) if table[coarse, TOP] < target)
    edited = shifted(table, first)
    if edited[0, TOP] >= ceiling * target:
        edited = scaled(edited, 0.999 * ceiling * target / edited[0, TOP], {0})
    check_reachable(edited, {n})
    return edited


def top_just_reaching(table, n=16, position=0.95):
    """the band that reaches N f_ref nearest below position of its fine range made band 0, and
    scaled to put N f_ref at that position, with the slower bands ending below it"""
    target = n * F_REF
    bands = [coarse for coarse in coverage(table, target)
             if (target - table[coarse, 0]) / (table[coarse, TOP] - table[coarse, 0]) <= position]
    if not bands:
        raise CaseError(f"no band reaches N = {n} below {position:.0%} of its range")
    edited = shifted(table, max(bands))
    low, high = band_range(edited, 0)
    edited = scaled(edited, target / (low + position * (high - low)), {0})
    for coarse in range(1, COARSE_CODES):
        if edited[coarse, TOP] > target * (1 - TOLERANCE):
            edited = scaled(edited, target * (1 - TOLERANCE) / edited[coarse, TOP], {coarse})
    if max(edited.values()) != edited[0, TOP] or coverage(edited, target) != [0]:
        raise CaseError(f"band 0 is not the only band that reaches N = {n}")
    check_reachable(edited, {n})
    return edited


def dead_zone(table, n=12, upper=0.92, lower=0.04):
    """N f_ref at upper of one band's fine range and at lower of the next faster band's,
    with every other band clear of it; returns the table and the band to keep"""
    target = n * F_REF
    bands = coverage(table, target)
    if not bands:
        raise CaseError(f"no band reaches N = {n}")
    kept = max(bands)
    if kept == 0:
        raise CaseError(f"N = {n} lies in band 0, which has no faster neighbour")
    edited = dict(table)
    for coarse, position in ((kept, upper), (kept - 1, lower)):
        low, high = band_range(table, coarse)
        edited = scaled(edited, target / (low + position * (high - low)), {coarse})

    # the slower bands end below the target and the faster ones start above it
    for coarse in range(COARSE_CODES):
        low, high = band_range(edited, coarse)
        if coarse > kept and high > target * (1 - TOLERANCE):
            edited = scaled(edited, target * (1 - TOLERANCE) / high, {coarse})
        if coarse < kept - 1 and low < target * (1 + TOLERANCE):
            edited = scaled(edited, target * (1 + TOLERANCE) / low, {coarse})
    check_reachable(edited, {n})
    return edited, kept


# measurements on a trace

def first(flags, start=0):
    """first cycle at or after start where flags is true, or None"""
    hits = np.nonzero(np.asarray(flags)[start:])[0]
    return int(hits[0]) + start if hits.size else None


def outside(trace, begin, end, target_hz=None, tolerance=TOLERANCE):
    """cycles in begin..end-1 whose frequency is more than tolerance from the target"""
    if not 0 <= begin < end <= trace.frequency.size:
        raise CaseError(f"cycles {begin} to {end} not in a trace of {trace.frequency.size}")
    target = trace.target[begin:end] if target_hz is None else np.full(end - begin, target_hz)
    deviation = np.abs(trace.frequency[begin:end] / target - 1)
    return [begin + int(k) for k in np.nonzero(~(deviation <= tolerance))[0]]


def fast_pct(trace, begin, end=None):
    """the cycle of begin..end-1 farthest above its target, in %"""
    end = trace.frequency.size if end is None else end
    if not 0 <= begin < end <= trace.frequency.size:
        raise CaseError(f"cycles {begin} to {end} not in a trace of {trace.frequency.size}")
    target = trace.target[begin:end]
    if not np.all(target > 0):
        raise CaseError(f"no target in some cycle of {begin} to {end}")
    excess = trace.frequency[begin:end] / target - 1
    if not np.all(np.isfinite(excess)):
        raise CaseError(f"a frequency of cycles {begin} to {end} is not a number")
    return float(excess.max() * 100)


def overclock(fast):
    """(worst %, case) over {case: worst fast cycle in %}"""
    if not isinstance(fast, dict) or not fast:
        raise CaseError("no overclock case measured")
    for name, value in fast.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise CaseError(f"overclock of {name} is {value!r}, not a number")
    name = max(fast, key=lambda key: fast[key])
    return float(fast[name]), name


def fast_case(scenario, check, begin, note=None):
    """a case whose worst fast cycle from begin on goes into the overclock figure"""
    if note is None:
        def note(trace):
            return f"worst fast cycle {fast_pct(trace, begin):+.2f}%"
    return Case(scenario.name, scenario, check, note, lambda trace: fast_pct(trace, begin))


def not_fast(trace, begin, problems, label):
    worst = fast_pct(trace, begin)
    if worst > TOLERANCE * 100:
        fast = np.nonzero(trace.frequency[begin:] > trace.target[begin:] * (1 + TOLERANCE))[0]
        problems.append(f"{label}: worst cycle {worst:+.2f}% against its target, {fast.size} cycles "
                        f"more than 1% fast, first {fast[0]} cycles after it")


def relocked(trace, request, end, n, problems, label):
    """an accepted step: ack, target, lock cleared, within 1% in 200 ns and locked by end"""
    ack = first(trace.dvfs_ack[request:request + ACK_CYCLES + 1])
    if ack is None:
        problems.append(f"{label}: no dvfs_ack within {ACK_CYCLES} cycles")
        return
    ack += request
    if trace.dvfs_refused[ack + 1:end].any():
        problems.append(f"{label}: dvfs_refused set after an accepted step")
    if not np.all(trace.n_target[ack + 1:end] == n):
        problems.append(f"{label}: N_TARGET is not {n} after the ack")
    if trace.lock[ack + 1]:
        problems.append(f"{label}: lock not cleared by the step")

    # the new codes land on the slow side, so no cycle after the load may run fast
    fast = np.nonzero(trace.frequency[ack + 1:end] > n * F_REF * (1 + TOLERANCE))[0]
    if fast.size:
        problems.append(f"{label}: {fast.size} cycles more than 1% fast after the load, first at "
                        f"{ack + 1 + fast[0] - request} cycles")
    late = outside(trace, request + RELOCK_CYCLES, end, n * F_REF)
    if late:
        problems.append(f"{label}: {len(late)} cycles more than 1% off from 200 ns on, "
                        f"first at {late[0] - request} cycles")
    if not trace.lock[end - 1]:
        problems.append(f"{label}: not locked {end - request} cycles after the request")


def relock_ns(trace, request, end, n):
    """time from the request until the frequency stays within 1% of N f_ref, in ns"""
    late = outside(trace, request, end, n * F_REF)
    return (late[-1] + 1 - request if late else 0) / F_REF * 1e9


def refused(trace, request, end, problems, label):
    """a refused step: flagged until the next request, no ack, the loop stays where it was"""
    before = int(trace.n_target[request])
    flag = first(trace.dvfs_refused, request)
    if flag is None or flag > request + ACK_CYCLES:
        problems.append(f"{label}: dvfs_refused not set within {ACK_CYCLES} cycles")
    elif not trace.dvfs_refused[flag:end].all():
        problems.append(f"{label}: dvfs_refused dropped before the next request")
    if trace.dvfs_ack[request:end].any():
        problems.append(f"{label}: dvfs_ack pulsed for a refused step")
    if not np.all(trace.n_target[request:end] == before):
        problems.append(f"{label}: N_TARGET moved")
    late = outside(trace, request, end, before * F_REF)
    if late:
        problems.append(f"{label}: the loop left {before * F_REF / 1e9:.2f} GHz at cycle {late[0]}")


def n_mask(values):
    return sum(1 << (n - N_VALUES[0]) for n in values)


def cold(name, table, cycles, **options):
    """a cold start that reads CAL_VALID and CAL_FAILED once the search must have ended"""
    reads = {READ_VALID: ADDR_CAL_VALID, READ_FAILED: ADDR_CAL_FAILED}
    return Scenario(name, table, cycles, reads=reads, **options)


def searched(trace, problems, failed=frozenset()):
    """cold start: bias on, clk_en low through the search, cal_done in time, the stored
    entries valid or failed, and the target loaded"""
    if not trace.bias_en[1:START].all():
        problems.append("bias_en not on from reset release")
    done = first(trace.cal_done)
    if done is None or done >= SEARCH_CYCLES:
        problems.append(f"cal_done not set within {SEARCH_CYCLES} cycles")
        return None
    if trace.clk_en[:done].any():
        problems.append(f"clk_en high during the search, first at cycle {first(trace.clk_en)}")
    valid = trace.reads[READ_VALID] & n_mask(N_VALUES)
    marked = trace.reads[READ_FAILED] & n_mask(N_VALUES)
    if valid != n_mask(set(N_VALUES) - set(failed)) or marked != n_mask(failed):
        problems.append(f"CAL_VALID {valid:#05x} and CAL_FAILED {marked:#05x}, expected "
                        f"{n_mask(set(N_VALUES) - set(failed)):#05x} and {n_mask(failed):#05x}")
    if 16 in failed:
        if not trace.cal_fail[done + 1:START].all():
            problems.append("cal_fail not set for a target N that failed")
        return done
    if trace.cal_fail[done + 1 if failed else 0:START].any():
        problems.append(f"cal_fail set at cycle {first(trace.cal_fail)}")
    if not trace.clk_en[done + 1:START].all():
        problems.append("clk_en not high after the search")
    if not np.all(trace.n_target[done + 1:START] == 16):
        problems.append("N_TARGET is not 16 after the search")
    late = outside(trace, done + RELOCK_CYCLES, START, 16 * F_REF)
    if late:
        problems.append(f"{len(late)} cycles more than 1% off 4 GHz after the search, first at {late[0]}")
    if not trace.lock[START - 1]:
        problems.append("not locked at 16 after the search")
    return done


# cases

def steps(order):
    return {START + k * SLOT: n for k, n in enumerate(order)}


def every_n_cases(corner, table):
    order = (8, 16, 9, 10, 11, 12, 13, 14, 15)
    scenario = cold(f"every_n_{corner}", table, START + len(order) * SLOT, requests=steps(order))

    def cold_start(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        for request, n in scenario.requests.items():
            relocked(trace, request, request + SLOT, n, problems, f"step to {n}")
        if not trace.clk_en[START:].all():
            problems.append("clk_en low after the search")
        if trace.cal_fail.any():
            problems.append("cal_fail set")
        return problems

    def calibrated_step(trace):
        problems = []
        request = START + SLOT
        relocked(trace, request, request + SLOT, 16, problems, "step from 8 to 16")
        return problems

    def relock_time(trace):
        request = START + SLOT
        return f"relock from 8 to 16 in {relock_ns(trace, request, request + SLOT, 16):.0f} ns"

    return [Case(f"cold_start_every_n_{corner}", scenario, cold_start),
            Case(f"calibrated_step_{corner}", scenario, calibrated_step, relock_time)]


def dead_dco_case(corner, table):
    scenario = Scenario(f"dead_dco_{corner}", table, 64, dead=True)
    # the count of cycle 15 reaches the logic two edges later, and the flag is registered
    deadline = STARTUP_CYCLES + LATENCY + 1

    def check(trace):
        problems = []
        flagged = first(trace.cal_fail)
        if flagged is None or flagged > deadline:
            problems.append(f"cal_fail not set by cycle {deadline}")
        elif not trace.cal_fail[flagged:].all():
            problems.append("cal_fail dropped")
        if trace.clk_en.any():
            problems.append("clk_en rose with a dead DCO")
        return problems

    return [Case(scenario.name, scenario, check)]


def unreachable_cases(corner, table):
    middle = cold(f"unreachable_n12_{corner}", without_n(table, 12), START + 3 * SLOT,
                      requests=steps((12, 11, 13)))

    def check_middle(trace):
        problems = []
        if searched(trace, problems, {12}) is None:
            return problems
        refused(trace, START, START + SLOT, problems, "step to 12")
        for request, n in list(middle.requests.items())[1:]:
            relocked(trace, request, request + SLOT, n, problems, f"step to {n}")
        if trace.cal_fail[START:].any():
            problems.append(f"cal_fail set at cycle {first(trace.cal_fail, START)} with N = 12 never the target")
        return problems

    top = cold(f"unreachable_n16_{corner}", top_short(table), START + 3 * SLOT,
                   requests=steps((15, 16, 14)))

    def check_top(trace):
        problems = []
        if searched(trace, problems, {16}) is None:
            return problems
        relocked(trace, START, START + SLOT, 15, problems, "step to 15")
        refused(trace, START + SLOT, START + 2 * SLOT, problems, "step to 16")
        relocked(trace, START + 2 * SLOT, START + 3 * SLOT, 14, problems, "step to 14")
        if trace.cal_fail[START + RELOCK_CYCLES:].any():
            problems.append("cal_fail set with a calibrated target")
        return problems

    return [Case(middle.name, middle, check_middle), Case(top.name, top, check_top)]


def dead_zone_case(corner, table):
    edited, kept = dead_zone(table)
    scenario = cold(f"dead_zone_{corner}", edited, START + SLOT, requests={START: 12})

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        relocked(trace, START, START + SLOT, 12, problems, "step to 12")
        if trace.coarse[START + SLOT - 1] != kept:
            problems.append(f"band {trace.coarse[START + SLOT - 1]} kept, expected {kept}, "
                            f"whose code lies farther from an end")
        return problems

    return [Case(scenario.name, scenario, check)]


def top_band_case(corner, table):
    scenario = cold(f"top_band_{corner}", top_just_reaching(table), START + 2 * SLOT,
                        requests=steps((8, 16)))

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        for request, n in scenario.requests.items():
            relocked(trace, request, request + SLOT, n, problems, f"step to {n}")
        if trace.coarse[START - 1] != 0 or trace.coarse[-1] != 0:
            problems.append("4 GHz not held in band 0, the only band that reaches it")
        return problems

    return [Case(scenario.name, scenario, check)]


def preset(table, n=16, offset=-0.02):
    coarse, fine = preset_code(table, n, offset)
    return coarse, fine, n


def ki_zero_case(corner, table):
    scenario = Scenario(f"ki_zero_{corner}", table, 300, preset=preset(table), ki=0.0)

    def check(trace):
        problems = []
        if trace.lock.any():
            problems.append(f"lock set at cycle {first(trace.lock)} with Ki = 0, 2% off")
        if np.any(trace.fine != trace.fine[0]):
            problems.append("the code moved with Ki = 0")
        return problems

    return [Case(scenario.name, scenario, check)]


def droop_cases(corner, table):
    begin = LOCKED_BY + 20
    supply = np.ones(begin + DROOP_CYCLES + SLOT)
    supply[begin:begin + DROOP_CYCLES] = DROOP
    droop = Scenario(f"droop_hold_{corner}", table, supply.size, supply=supply, preset=preset(table))

    def check_droop(trace):
        problems = []
        if not trace.lock[begin - 1]:
            return [f"not locked before the droop at cycle {begin}"]
        held = slice(begin + LATENCY, begin + DROOP_CYCLES + LATENCY + 1)
        if np.any(trace.fine[held] != trace.fine[begin + LATENCY]) or np.any(trace.coarse[held] != trace.coarse[begin]):
            moved = first((trace.fine[held] != trace.fine[begin + LATENCY]) | (trace.coarse[held] != trace.coarse[begin]))
            problems.append(f"the code moved {moved + LATENCY} cycles into a {DROOP_CYCLES}-cycle droop")
        late = outside(trace, begin + DROOP_CYCLES, supply.size)
        if late:
            problems.append(f"{len(late)} cycles more than 1% off after the droop, first "
                            f"{late[0] - begin - DROOP_CYCLES} cycles after it")
        if not trace.lock[-1]:
            problems.append("not locked again after the droop")
        return problems

    rise = np.ones(LOCKED_BY + 20 + SLOT)
    rise[begin:] = RISE
    step_up = Scenario(f"supply_step_up_{corner}", table, rise.size, supply=rise, preset=preset(table),
                       ki=KI)

    def check_step_up(trace):
        if not trace.lock[begin - 1]:
            return [f"not locked before the step at cycle {begin}"]
        # the first fast count reaches the filter LATENCY + 1 edges after the step
        moved = begin + LATENCY + 1
        expected = KI * 6 * 16 * (RISE - 1)
        kick = int(trace.fine[moved]) - int(trace.fine[moved - 1])
        problems = []
        if kick > -expected / 2:
            problems.append(f"the code moved {kick:+d} at the first fast count, expected about "
                            f"{-expected:.0f}")
        for cycle in range(moved + 1, moved + 4):
            if trace.fine[cycle] >= trace.fine[cycle - 1] and trace.fine[cycle] != 0:
                problems.append(f"the code stopped falling at cycle {cycle} while the clock ran fast")
                break
        return problems

    return [Case(droop.name, droop, check_droop), Case(step_up.name, step_up, check_step_up)]


def band_steps(trace, begin, end, direction, problems, label):
    """band moves toward the error only, and one after every arrival of the fine code at the end
    that the error drives it to"""
    moves = np.diff(trace.coarse[begin - 1:end].astype(int))
    if np.any(moves * direction < 0):
        problems.append(f"{label}: band moved away from the error at cycle {begin + first(moves * direction < 0)}")
    end_code = TOP if direction < 0 else 0
    at_end = trace.fine[begin - 1:end] == end_code
    for arrival in np.nonzero(at_end[1:] & ~at_end[:-1])[0] + begin:
        after = trace.coarse[arrival:arrival + STEP_CYCLES + 1].astype(int)
        if np.all(after == after[0]) and arrival + STEP_CYCLES < end:
            problems.append(f"{label}: no band step within {STEP_CYCLES} cycles of the fine code "
                            f"reaching {end_code} at cycle {arrival}")
            break
    return int(np.count_nonzero(moves))


def lasting_case(corner, table):
    # a drop and a rise each way around nominal, so that the fine code must reach one of its
    # ends wherever the search left it, as long as the fine range spans less than both
    coarse = preset_code(table, 16, 0.0)[0]
    span = (table[coarse, TOP] - table[coarse, 0]) / (16 * F_REF)
    if span >= 2 * (1 - DROOP):
        raise CaseError(f"the 4 GHz band spans {span:.0%}, so no lasting step needs a band step")
    levels = ((DROOP, -1), (1.0, 1), (RISE, 1), (1.0, -1))
    begin = START + 100
    supply = np.ones(begin + len(levels) * LASTING_CYCLES)
    phases = []
    for k, (level, direction) in enumerate(levels):
        first_cycle = begin + k * LASTING_CYCLES
        supply[first_cycle:first_cycle + LASTING_CYCLES] = level
        phases.append((f"supply x{level:.2f}", first_cycle, first_cycle + LASTING_CYCLES, direction))
    scenario = cold(f"lasting_drop_and_rise_{corner}", table, supply.size, supply=supply)

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        if not trace.clk_en[START:].all():
            problems.append(f"clk_en fell at cycle {first(~trace.clk_en, START)}, a search in place of band steps")
        steps_made = 0
        for label, phase_begin, phase_end, direction in phases:
            steps_made += band_steps(trace, phase_begin, phase_end, direction, problems, label)
            late = outside(trace, phase_end - SETTLED_CYCLES, phase_end)
            if late:
                problems.append(f"{label}: {len(late)} cycles more than 1% off in its last {SETTLED_CYCLES}")
            if not trace.lock[phase_end - 1]:
                problems.append(f"{label}: not locked at its end")
        if steps_made == 0:
            problems.append("no band step made")
        if trace.cal_fail.any():
            problems.append("cal_fail set")
        return problems

    return [Case(scenario.name, scenario, check)]


def preset_band_step_case(corner, table):
    begin = LOCKED_BY + 20
    supply = np.ones(begin + 3 * SLOT)
    supply[begin:] = DROOP
    start = preset(table)
    scenario = Scenario(f"preset_band_step_{corner}", table, supply.size, supply=supply, preset=start)

    def check(trace):
        problems = []
        searching = first(~trace.clk_en, begin)
        end = supply.size if searching is None else searching
        if np.any(trace.coarse[:end] != start[0]):
            problems.append(f"band step at cycle {first(trace.coarse[:end] != start[0])} with no spacing stored")
        top = first(trace.fine[:end] == TOP, begin)
        if top is None:
            return problems + ["the fine code never reached its end"]
        if np.any(trace.fine[top:end] != TOP):
            problems.append(f"the fine code left its end at cycle {first(trace.fine[top:end] != TOP) + top}")
        at_end = trace.fine[top:end] == TOP
        settled = at_end[1:] & at_end[:-1]
        if not trace.fine_limit[top + 1:end][settled].all():
            problems.append("fine_limit not set while the code sits at its end")
        return problems

    return [Case(scenario.name, scenario, check)]


def preset_refused_case(corner, table):
    scenario = Scenario(f"preset_refused_step_{corner}", table, 100 + 2 * SLOT, preset=preset(table),
                        requests={100: 8, 100 + SLOT: 16}, reads={50: ADDR_CAL_VALID})

    def check(trace):
        problems = []
        valid = trace.reads[50] & n_mask(N_VALUES)
        if valid != n_mask({16}):
            problems.append(f"CAL_VALID {valid:#05x} after a preset start at 16, expected {n_mask({16}):#05x}")
        if not trace.lock[99]:
            problems.append("not locked from the preset before the request")
        refused(trace, 100, 100 + SLOT, problems, "step to uncalibrated 8")
        relocked(trace, 100 + SLOT, 100 + 2 * SLOT, 16, problems, "step to the preset N")
        if trace.dvfs_refused[100 + SLOT + ACK_CYCLES:].any():
            problems.append("dvfs_refused not cleared by the next request")
        return problems

    return [Case(scenario.name, scenario, check)]


def calibrate_register_case(corner, table):
    write = 100
    request = write + SEARCH_CYCLES + SLOT
    scenario = Scenario(f"calibrate_register_{corner}", table, request + SLOT, preset=preset(table),
                        writes={write: (ADDR_CALIBRATE, 1)}, requests={request: 8},
                        reads={50: ADDR_CAL_VALID, request - 8: ADDR_CAL_VALID})

    def check(trace):
        problems = []
        if trace.reads[50] & n_mask(N_VALUES) != n_mask({16}):
            problems.append(f"CAL_VALID {trace.reads[50]:#05x} after a preset start at 16")
        stopped = first(~trace.clk_en, write)
        if stopped is None or stopped > write + ACK_CYCLES:
            return problems + [f"clk_en still high {ACK_CYCLES} cycles after the CALIBRATE write"]
        resumed = first(trace.clk_en, stopped)
        if resumed is None or resumed > stopped + SEARCH_CYCLES:
            return problems + [f"the search did not end within {SEARCH_CYCLES} cycles"]
        valid = trace.reads[request - 8] & n_mask(N_VALUES)
        if valid != n_mask(N_VALUES):
            problems.append(f"CAL_VALID {valid:#05x} after the search, expected 0x1ff")
        if not np.all(trace.n_target[resumed:request] == 16):
            problems.append("N_TARGET is not 16 after the search")
        if trace.cal_fail.any():
            problems.append(f"cal_fail set at cycle {first(trace.cal_fail)}")
        relocked(trace, request, request + SLOT, 8, problems, "step to 8")
        return problems

    return [Case(scenario.name, scenario, check)]


def stale_case(corner, table):
    order = (8, 16)
    supply = np.ones(START + (1 + len(order)) * SLOT)
    supply[:START] = STALE
    requests = {START + SLOT + k * SLOT: n for k, n in enumerate(order)}
    scenario = cold(f"stale_codes_{corner}", table, supply.size, supply=supply, requests=requests)

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        if not trace.lock[START + SLOT - 1]:
            problems.append("not locked at 16 after the supply moved")
        for request, n in requests.items():
            relocked(trace, request, request + SLOT, n, problems, f"step to {n}")
        return problems

    def relock_times(trace):
        return ", ".join(f"relock to {n} in {relock_ns(trace, request, request + SLOT, n):.0f} ns"
                         for request, n in requests.items())

    return [Case(scenario.name, scenario, check, relock_times)]


def codes_high_case(corner, table):
    """a step from 8 to 16 whose stored codes are 3% high, the ring 3% faster from the load on"""
    up = START + SLOT
    loaded = up + LATENCY
    supply = np.ones(up + SLOT)
    supply[loaded:] = HIGH
    scenario = cold(f"codes_high_{corner}", table, supply.size, supply=supply, requests={START: 8, up: 16})

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        if not (trace.n_target[loaded - 1] == 8 and trace.n_target[loaded] == 16):
            problems.append(f"the step to 16 did not load at cycle {loaded}, where the ring speeds up")
        not_fast(trace, up, problems, "step to 16")
        relocked(trace, up, supply.size, 16, problems, "step to 16")
        return problems

    def note(trace):
        return (f"worst fast cycle {fast_pct(trace, up):+.2f}%, "
                f"relock to 16 in {relock_ns(trace, up, supply.size, 16):.0f} ns")

    return [fast_case(scenario, check, up, note)]


def second_loss_case(corner, table):
    begin = START + SLOT
    supply = np.ones(begin + RERUN_CYCLES)
    supply[begin:] = LOSS
    scenario = cold(f"second_loss_{corner}", table, supply.size, supply=supply,
                        requests={START: 12})

    def check(trace):
        problems = []
        if searched(trace, problems) is None:
            return problems
        relocked(trace, START, begin, 12, problems, "step to 12")
        rerun = first(~trace.clk_en, begin)
        if rerun is None:
            problems.append("no search with clk_en low after the loss")
        elif not trace.clk_en[-SETTLED_CYCLES:].all():
            problems.append("clk_en not high again after the search")
        if not np.all(trace.n_target[begin:] == 12):
            problems.append("N_TARGET moved")
        late = outside(trace, supply.size - SETTLED_CYCLES, supply.size)
        if late:
            problems.append(f"{len(late)} cycles more than 1% off in the last {SETTLED_CYCLES}")
        if not trace.lock[-1]:
            problems.append("not locked at the end")
        if trace.cal_fail.any():
            problems.append(f"cal_fail set at cycle {first(trace.cal_fail)}")
        return problems

    return [Case(scenario.name, scenario, check)]


def drift_cases(corner, table):
    """calibrated at nominal supply, a 5% supply rise at N = 8, then a step to 16"""
    built = []
    for dwell in RISE_DWELLS:
        rise = START + SLOT
        up = rise + dwell
        supply = np.ones(up + SLOT)
        supply[rise:] = RISE
        scenario = cold(f"dvfs_rise_{dwell}_{corner}", table, supply.size, supply=supply,
                        requests={START: 8, up: 16})

        def check(trace, rise=rise, up=up, end=supply.size, written=dwell > 256 + RELOCK_CYCLES):
            problems = []
            if searched(trace, problems) is None:
                return problems
            if not (trace.lock[rise - 1] and trace.n_target[rise - 1] == 8):
                problems.append("not locked at 8 before the supply rise")
            if trace.n_target[up - 1] != 8:
                problems.append("N_TARGET is not 8 before the step")
            elif written and not trace.lock[up - 1]:
                problems.append("not locked at 8 before the step")
            not_fast(trace, up, problems, "step to 16")
            relocked(trace, up, end, 16, problems, "step to 16")
            return problems

        def note(trace, up=up):
            landed = trace.coarse[min(up + ACK_CYCLES, trace.coarse.size - 1)]
            return (f"worst fast cycle {fast_pct(trace, up):+.2f}%, landed in band {landed}, "
                    f"calibrated in band {trace.coarse[START - 1]}")

        built.append(fast_case(scenario, check, up, note))
    return built


def droop_after_step_cases(corner, table):
    """a 5% droop of 25 cycles soon after a step up from 8 to 16"""
    built = []
    for after in DROOP_AFTER_STEP:
        up = START + SLOT
        begin = up + after
        supply = np.ones(up + 2 * SLOT)
        supply[begin:begin + SHORT_DROOP_CYCLES] = DROOP
        scenario = cold(f"droop_{after}_after_step_{corner}", table, supply.size, supply=supply,
                        requests={START: 8, up: 16})

        def check(trace, up=up, begin=begin):
            problems = []
            if searched(trace, problems) is None:
                return problems
            if not (trace.lock[up - 1] and trace.n_target[up - 1] == 8):
                problems.append("not locked at 8 before the step")
            not_fast(trace, begin, problems, "droop")
            if not (trace.lock[-1] and trace.n_target[-1] == 16):
                problems.append("not locked at 16 at the end")
            return problems

        built.append(fast_case(scenario, check, begin))
    return built


def second_droop_cases(corner, table):
    """a second 5% droop of 25 cycles soon after the end of a first, from lock at 16"""
    built = []
    for gap in SECOND_DROOP_GAPS:
        begin = LOCKED_BY + 20
        second = begin + SHORT_DROOP_CYCLES + gap
        supply = np.ones(second + SHORT_DROOP_CYCLES + SLOT)
        supply[begin:begin + SHORT_DROOP_CYCLES] = DROOP
        supply[second:second + SHORT_DROOP_CYCLES] = DROOP
        scenario = Scenario(f"second_droop_{gap}_{corner}", table, supply.size, supply=supply,
                            preset=preset(table))

        def check(trace, begin=begin):
            problems = []
            if not trace.lock[begin - 1]:
                return [f"not locked before the first droop at cycle {begin}"]
            not_fast(trace, begin, problems, "droops")
            if not trace.lock[-1]:
                problems.append("not locked at the end")
            return problems

        built.append(fast_case(scenario, check, begin))
    return built


BUILDERS = (every_n_cases, dead_dco_case, unreachable_cases, dead_zone_case, top_band_case,
            ki_zero_case, droop_cases, lasting_case, preset_band_step_case, preset_refused_case,
            calibrate_register_case, stale_case, codes_high_case, second_loss_case, drift_cases,
            droop_after_step_cases, second_droop_cases)


def cases(corners=CORNERS):
    built = []
    for corner in corners:
        table = corner_table(corner)
        for builder in BUILDERS:
            built += builder(corner, table)
    names = [case.name for case in built]
    if len(set(names)) != len(names):
        raise CaseError("case names must be unique")
    return built
