import dataclasses
import itertools
import os
import re
import resource
import sys
import time

import numpy as np

from bench import carry, carry_step, dco_sweep
from bench import noise as noise_bench
from bench.loop import FINE_POINTS, GRID, bands_with_ends, bracket, ki_default
from bench.margins import MarginError, read_config
from bench.spice import NUMBER, Corner, SimError, child_cpu, figure
from model import figures, jitter, noise_sources
from model.dco import Dco, ModelError, fill_bands, sources, support
from model.loop import F_REF, preset_code
from model.phase_noise import FreeRunning
from model.rtl_loop import Scenario, run

LOW_N, HIGH_N = 8, 16
MID_FINE = 128
SUPPLY_RISE = 0.05
SUPPLY_STEP = 0.05
CODE_ERROR = 0.03

TARGETS = (LOW_N * F_REF, HIGH_N * F_REF)

# the bands first swept are those whose span, filled from the grid, comes within this share of
# the targets; it also keeps a band whose fit differs from the plan's clear of the presets
REACH = 0.1

COLD_CYCLES = 8000
MARGIN = 256
DWELL = 128
RISE_DWELL = 1024
EARLY_RISE_DWELL = 200
AFTER_STEP = 128
# the logic loads a requested N two cycles after the request
STEP_LATENCY = 2
DROOP_CYCLES = 25
DROOP_AFTER = 128
STEP_DROOP_DELAYS = (4, 12)
SECOND_DROOP_GAPS = (4, 9, 14)
STEP_UP_AFTER = 256
DRIFT_RAMP = 256
DRIFT_AFTER = 256

# runs kept out of the overclock figure: a supply step up or a slow rise makes the ring
# fast until the filter or a band step takes it back
NOT_OVERCLOCK = ("step_up", "drift_drop", "drift_rise")

GRID_FINES = (0, 128, 255)

# the band that the logic's search tries first, bit 5 of the coarse code
SEARCH_FIRST = 32

NOISE_CYCLES = 1 << 16
NOISE_SEED = 1
SAMPLE_SEED = 2

# simulations at once; a run on a shared machine may set fewer
JOBS = int(os.environ.get("TILECLK_JOBS", "4"))

# The noise and carry stage runs only at the corners of the jitter row, unless make jitter
# asks for every corner, because at the others it costs about 550 s of CPU for figures
# that only the datasheet shows.
NOISE = os.environ.get("TILECLK_NOISE", "row")
NOISE_FIGURE = "model.jitter_ps"


def raised_corner(corner, scale, folder):
    """the corner with its supply parameter scaled, through a copy of its header"""
    text = corner.header.read_text()
    pattern = re.compile(rf"^\.param\s+vdd\s*=\s*({NUMBER})\s*$", re.M | re.I)
    hits = pattern.findall(text)
    if len(hits) != 1:
        raise SimError(f"{corner.header}: {len(hits)} vdd parameters, wanted one")
    if not np.isclose(float(hits[0]), corner.vdd, rtol=1e-6):
        raise SimError(f"{corner.header}: vdd {hits[0]} differs from the corner's {corner.vdd}")
    vdd = corner.vdd * scale
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(pattern.sub(f".param vdd={vdd:.6g}", text))
    return dataclasses.replace(corner, vdd=vdd, header=header)


def grid_codes(bands):
    return {(coarse, fine) for coarse in bands for fine in GRID_FINES}


def estimated_bands(table):
    """the fit of every band, measured or filled"""
    return Dco(fill_bands({code: hz for code, hz in table.items() if code[0] in bands_with_ends(table)})).bands


def model_sweep(corner, folder, targets=TARGETS, jobs=JOBS):
    """the codes of the planned sweep, the grid codes left out of it, and the table of the
    codes swept first

    The plan is a coarse grid at three fine codes, and every band between the grid bands
    around each target at five. The band search tries band 32 first. When that band is below
    every target at its top fine code, the logic should never set a slower band, so the grid
    bands beyond it are left out (band 63 stays for the fill) unless a run sets a band filled
    from them. Of the bands between, only those whose span, filled from the grid, comes within
    REACH of the targets are swept here, and the rest where a preset or a run needs them.
    """
    near = [coarse for coarse in GRID if coarse <= SEARCH_FIRST or coarse == GRID[-1]]
    table = dco_sweep.sweep(corner, sorted(grid_codes(near)), folder / "grid", jobs)
    plan, far = grid_codes(near), grid_codes(set(GRID) - set(near))
    if table[SEARCH_FIRST, dco_sweep.FINE_TOP] >= min(targets):
        table.update(dco_sweep.sweep(corner, sorted(far), folder / "far", jobs))
        plan, far = plan | far, set()
    for target in targets:
        first, last = bracket(table, target)
        plan |= {(coarse, fine) for coarse in range(first, last + 1) for fine in FINE_POINTS}

    low, high = min(targets) / (1 + REACH), max(targets) * (1 + REACH)
    reached = {coarse for coarse, band in estimated_bands(table).items() if band.high >= low and band.low <= high}
    codes = {code for code in plan if code[0] in reached} - set(table)
    if codes:
        table.update(dco_sweep.sweep(corner, sorted(codes), folder / "bands", jobs))
    return plan, far, table


def planned(plan, bands):
    return {code for code in plan if code[0] in bands}


def preset_codes(plan, table, targets=TARGETS):
    """planned codes to sweep before a preset can be taken: a band whose fit still differs
    from the plan's must lie clear of every target by REACH, so that it holds a target in
    neither table"""
    wanted = set()
    for coarse, band in estimated_bands(table).items():
        if support(plan, coarse) == support(table, coarse):
            continue
        if any(band.low / (1 + REACH) <= target <= band.high * (1 + REACH) for target in targets):
            wanted.update(sources(plan, coarse))
    return planned(plan, wanted) - set(table)


def run_codes(plan, table, runs, far=frozenset()):
    """planned codes to sweep before the runs stand for those around the whole plan: those
    behind every code that the logic set, and behind the fit of the band of the cold lock

    A code set in a band filled from grid bands left out of the plan brings in all of them.
    """
    codes = runs.codes()
    left_out = set()
    if any(support(plan | far, *code) != support(plan, *code) for code in codes):
        plan, left_out = plan | far, set(far)
    wanted = set()
    for coarse, fine in codes:
        if support(plan, coarse, fine) != support(table, coarse, fine):
            wanted.update(sources(plan, coarse))
    locked = int(runs.cold.coarse[runs.locked])
    if support(plan, locked) != support(table, locked):
        wanted.update(sources(plan, locked))
    return (planned(plan, wanted) | left_out) - set(table)


def operating_bands(table, n_values=(LOW_N, HIGH_N)):
    """the measured band that holds each N fref farthest from its fine ends"""
    dco = Dco(table)
    bands = {}
    for n in n_values:
        coarse, _ = preset_code(dco, n, 0.0)
        if (coarse, MID_FINE) not in table:
            raise ModelError(f"band {coarse} has no measured mid fine code")
        bands[n] = coarse
    return bands


def supply_figures(corner, table, folder):
    """frequency change per % of supply at the mid fine code of the 2 and 4 GHz bands"""
    bands = operating_bands(table)
    codes = [(coarse, MID_FINE) for coarse in bands.values()]
    raised = dco_sweep.sweep(raised_corner(corner, 1 + SUPPLY_RISE, folder), codes, folder,
                             jobs=min(JOBS, len(codes)))
    return {n: figures.supply_sensitivity(table[coarse, MID_FINE], raised[coarse, MID_FINE], SUPPLY_RISE)
            for n, coarse in bands.items()}


def pulse(cycles, start, length, level, base=1.0):
    supply = np.full(cycles, base)
    supply[start:start + length] = level
    return supply


def ramp(cycles, start, length, level):
    supply = np.ones(cycles)
    supply[start:start + length] = 1 + (level - 1) * np.arange(1, length + 1) / length
    supply[start + length:] = level
    return supply


def dvfs_scenario(name, table, ready, code_error=0.0, rise=None, dwell=RISE_DWELL):
    """cold start, a step to N = 8 at ready, and back to N = 16 after a dwell there

    Stored codes off by code_error are made by scaling the DCO from the cycle
    that loads N = 16 on, by 1 + code_error against the calibration. The DCO is never
    scaled below its table for this, so codes 3% low calibrate at 1 / 0.97 and
    step at 1, and codes 3% high calibrate at 1 and step at 1.03. A supply rise
    comes at change, dwell cycles before the step back.
    """
    calibrated = max(1.0, 1 / (1 + code_error))
    down = ready
    change = down + DWELL
    up = change + (dwell if rise is not None else 0)
    cycles = up + AFTER_STEP
    loaded = up + STEP_LATENCY
    supply = pulse(cycles, loaded, cycles - loaded, calibrated * (1 + code_error), base=calibrated)
    if rise is not None:
        supply[change:] = rise
    scenario = Scenario(name, table, cycles, supply=supply, requests={down: LOW_N, up: HIGH_N})
    return scenario, {"down": down, "change": change, "up": up}


def scenarios(table, ready, rise, drop):
    """every run after the cold start, by name, with the cycles of its events"""
    if not table:
        raise ModelError("no DCO table")
    if ready < 1:
        raise ModelError(f"no lock cycle to start from ({ready})")
    runs = {
        "dvfs_exact": dvfs_scenario("dvfs_exact", table, ready),
        "dvfs_codes_low": dvfs_scenario("dvfs_codes_low", table, ready, -CODE_ERROR),
        "dvfs_codes_high": dvfs_scenario("dvfs_codes_high", table, ready, CODE_ERROR),
        "dvfs_supply_rise": dvfs_scenario("dvfs_supply_rise", table, ready, rise=rise),
        "dvfs_supply_rise_200": dvfs_scenario("dvfs_supply_rise_200", table, ready, rise=rise,
                                              dwell=EARLY_RISE_DWELL),
    }

    cycles = ready + DROOP_CYCLES + DROOP_AFTER
    runs["droop"] = (Scenario("droop", table, cycles, supply=pulse(cycles, ready, DROOP_CYCLES, drop)),
                     {"start": ready, "end": ready + DROOP_CYCLES})

    # droops while the loop relocks after a step up to 4 GHz
    for delay in STEP_DROOP_DELAYS:
        name = f"droop_after_step_{delay}"
        up = ready + DWELL
        start = up + delay
        cycles = start + DROOP_CYCLES + DROOP_AFTER
        runs[name] = (Scenario(name, table, cycles, supply=pulse(cycles, start, DROOP_CYCLES, drop),
                               requests={ready: LOW_N, up: HIGH_N}),
                      {"down": ready, "up": up, "start": start, "end": start + DROOP_CYCLES})

    # a second droop soon after the first has ended
    for gap in SECOND_DROOP_GAPS:
        name = f"second_droop_{gap}"
        second = ready + DROOP_CYCLES + gap
        cycles = second + DROOP_CYCLES + DROOP_AFTER
        supply = pulse(cycles, ready, DROOP_CYCLES, drop)
        supply[second:second + DROOP_CYCLES] = drop
        runs[name] = (Scenario(name, table, cycles, supply=supply),
                      {"start": ready, "second": second, "end": second + DROOP_CYCLES})

    cycles = ready + STEP_UP_AFTER
    runs["step_up"] = (Scenario("step_up", table, cycles, supply=pulse(cycles, ready, STEP_UP_AFTER, rise)),
                       {"start": ready})
    # a lasting change reached over about 1 us, slow enough that no droop hold starts
    cycles = ready + DRIFT_RAMP + DRIFT_AFTER
    for name, level in (("drift_drop", drop), ("drift_rise", rise)):
        runs[name] = (Scenario(name, table, cycles, supply=ramp(cycles, ready, DRIFT_RAMP, level)),
                      {"start": ready})
    return runs


def overclock_windows(planned):
    """the cycles of every run that the overclock figure judges, as (start, stop) pairs by name

    A DVFS run is judged from each step on, but not over its supply rise
    before the step back to N = 16.
    """
    windows = {}
    for name, (scenario, events) in planned.items():
        if name in NOT_OVERCLOCK:
            continue
        if "change" in events:
            spans = [(events["down"], events["change"]), (events["up"], scenario.cycles)]
        else:
            spans = [(events.get("down", events["start"]), scenario.cycles)]
        windows[name] = spans
    return windows


def overclock_cases(traces, windows):
    """the fastest cycle of each run over its windows against its target, in %, by name"""
    missing = sorted(set(windows) - set(traces))
    if missing:
        raise ModelError(f"no trace of {', '.join(missing)}")
    return {name: figures.overclock_pct(traces[name], spans) for name, spans in windows.items()}


def write_overclock(cases, worst, path):
    lines = [f"{name} {value:+.3f}" for name, value in sorted(cases.items(), key=lambda item: -item[1])]
    path.write_text("# fastest cycle above its target after each event, % (model bench)\n"
                    + "\n".join(lines) + f"\nworst {worst}\n")


def check_step(trace, request, n, name):
    """the step requested at cycle request loads N = n exactly STEP_LATENCY cycles later"""
    loaded = request + STEP_LATENCY
    if not (trace.n_target[loaded - 1] != n and trace.n_target[loaded] == n):
        raise ModelError(f"{name}: the step to N = {n} requested at cycle {request} did not load "
                         f"at cycle {loaded}, where its stale codes begin")


def check_locked(trace, cycle, n, name):
    if not (trace.lock[cycle - 1] and trace.n_target[cycle - 1] == n and trace.cal_done[cycle - 1]):
        raise ModelError(f"{name}: not locked at N = {n} before cycle {cycle}")


def band_steps(trace, start):
    return int(np.count_nonzero(np.diff(np.asarray(trace.coarse)[start:])))


def save(trace, path):
    columns = ["frequency", "coarse", "fine", "n_target", "lock", "lol", "fine_limit", "cal_done", "cal_fail",
               "clk_en"]
    np.savetxt(path, np.column_stack([np.asarray(getattr(trace, name), float) for name in columns]),
               header=" ".join(columns))


@dataclasses.dataclass
class ControllerRuns:
    cold: object
    locked: int
    ready: int
    planned: dict
    traces: dict
    folder: object = None

    def codes(self):
        """every code that the logic set in any run"""
        return {(int(coarse), int(fine)) for trace in [self.cold, *self.traces.values()]
                for coarse, fine in zip(trace.coarse, trace.fine)}


def controller_runs(table, sensitivity, folder):
    """the logic closed around the model's DCO from a cold start, then every run from its lock"""
    rise = figures.supply_multiplier(sensitivity, SUPPLY_STEP)
    drop = figures.supply_multiplier(sensitivity, -SUPPLY_STEP)

    # cold start
    cold = run([Scenario("cold", table, COLD_CYCLES)], folder / "cold")["cold"]
    save(cold, folder / "cold.txt")
    locked = figures.lock_cycle(cold, HIGH_N)

    # steps, droop and drift
    ready = locked + MARGIN
    planned = scenarios(table, ready, rise, drop)
    traces = run([scenario for scenario, _ in planned.values()], folder / "runs")
    for name in planned:
        save(traces[name], folder / f"{name}.txt")
    return ControllerRuns(cold, locked, ready, planned, traces, folder)


def controller_figures(table, runs):
    """figures of the logic closed around the model's DCO, from a cold start on"""
    dco = Dco(table)
    cold, locked, ready, planned, traces = runs.cold, runs.locked, runs.ready, runs.planned, runs.traces
    figure("cal_ns", figures.cal_ns(cold, HIGH_N))

    g = figures.loop_gain(ki_default(), dco.bands[int(cold.coarse[locked])].kfine)
    figure("loop_gain", g)
    figure("bandwidth_mhz", figures.closed_loop_bandwidth(g) / 1e6)

    for name in planned:
        check_locked(traces[name], ready, HIGH_N, name)
    figure("gated_ns", sum(figures.gated_ns(traces[name], ready) for name in planned))

    # the relock row keeps its four cases, and the early step after a rise is printed beside them
    relocks = {}
    for name in ("exact", "codes_low", "codes_high", "supply_rise", "supply_rise_200"):
        trace, events = traces["dvfs_" + name], planned["dvfs_" + name][1]
        check_locked(trace, events["change"], LOW_N, name)
        check_locked(trace, events["up"], LOW_N, name)
        check_step(trace, events["up"], HIGH_N, name)
        relocks[name] = figures.relock_ns(trace, events["up"], HIGH_N)
        figure(f"relock_{name}_ns", relocks[name])
    figure("relock_ns", max(value for name, value in relocks.items() if name != "supply_rise_200"))

    events = planned["droop"][1]
    figure("droop_recovery_fast_pct", figures.fast_pct(traces["droop"], events["end"]))
    for delay in STEP_DROOP_DELAYS:
        name = f"droop_after_step_{delay}"
        check_locked(traces[name], planned[name][1]["up"], LOW_N, name)
        check_step(traces[name], planned[name][1]["up"], HIGH_N, name)

    # fastest cycle after every step and droop
    cases = overclock_cases(traces, overclock_windows(planned))
    for name, value in cases.items():
        figure(f"overclock_{name}_pct", value)
    worst, value = figures.fastest_case(cases)
    figure("overclock_pct", value)
    print(f"overclock: worst case {worst} at {value:+.2f}%", file=sys.stderr)
    if runs.folder is not None:
        write_overclock(cases, worst, runs.folder / "overclock.txt")

    events = planned["step_up"][1]
    figure("step_up_fast_pct", figures.fast_pct(traces["step_up"], events["start"]))
    figure("step_up_settle_ns", figures.relock_ns(traces["step_up"], events["start"], HIGH_N))

    drifts = {}
    for name in ("drift_drop", "drift_rise"):
        start = planned[name][1]["start"]
        drifts[name] = figures.worst_pct(traces[name], start)
        figure(f"{name}_worst_pct", drifts[name])
        figure(f"{name}_band_steps", band_steps(traces[name], start))
    figure("drift_worst_pct", figures.signed_worst(drifts.values()))


def noise_figures(table, coarse, fine, ki, data, steps, folder):
    """phase noise of the free-running ring, and the jitter of the closed loop at 4 GHz with the
    code at the table's own point and on each carry"""
    spectrum = FreeRunning(data)
    f0 = HIGH_N * F_REF
    g = jitter.band_gain(table, coarse, ki)
    carries = jitter.carry_steps(steps)
    figure("pn_1mhz_dbc", float(spectrum.total.dbc(1e6)))
    figure("flicker_corner_mhz", spectrum.devices.flicker_corner / 1e6)
    for step in carries:
        figure(f"carry_step_up_{step.at - 1}_ps", step.up_s * 1e12)
        figure(f"carry_step_down_{step.at - 1}_ps", step.down_s * 1e12)

    # each group alone through the linear loop, as parts of the estimate
    for group, part in spectrum.groups.items():
        if part.white > 0 or part.flicker > 0:
            figure(f"jitter_{group}_ps", jitter.linear_jitter_s(part, g, f0) * 1e12)

    # the cycle model at the table's own code and with the code on each carry, every carry's
    # step in every run
    increments = jitter.excess_increments(spectrum.devices, f0, jitter.SETTLE + NOISE_CYCLES, NOISE_SEED)
    placements = {"table": 0.0}
    placements.update({f"carry_{step.at - 1}": jitter.carry_detune(table, coarse, HIGH_N, step.at)
                       for step in carries})
    noisy, quiet = {}, {}
    for name, detune in placements.items():
        run = jitter.phase_run(table, coarse, fine, HIGH_N, ki, NOISE_CYCLES, increments, data.tap_jitter_s,
                               carries, detune, seed=SAMPLE_SEED)
        still = jitter.phase_run(table, coarse, fine, HIGH_N, ki, NOISE_CYCLES, carry=carries, detune=detune)
        noisy[name] = jitter.jitter_s(run, spectrum.total)
        quiet[name] = jitter.jitter_s(still, jitter.Spectrum())
        figure(f"jitter_{name}_ps", noisy[name] * 1e12)
        figure(f"jitter_quantization_{name}_ps", quiet[name] * 1e12)
        figure(f"carry_crossings_{name}", run.crossings)
        frequency, level = jitter.closed_loop(run)
        np.savetxt(folder / f"closed_loop_{name}.txt", np.column_stack([frequency, level]),
                   header=f"offset_hz ssb_per_hz, cycle model with noise, code placed at the {name.replace('_', ' ')}")
    figure("jitter_quantization_ps", max(quiet.values()) * 1e12)

    # the count's share of the quantization, with the fine code set by the fraction bits too
    smooth = jitter.phase_run(table, coarse, fine, HIGH_N, ki, NOISE_CYCLES, carry=carries, smooth=True)
    figure("jitter_count_quantization_ps", jitter.jitter_s(smooth, jitter.Spectrum()) * 1e12)
    worst = max(noisy, key=noisy.get)
    print(f"jitter_ps from the {worst.replace('_', ' ')} placement", file=sys.stderr)
    figure("jitter_ps", noisy[worst] * 1e12)


def noise_corners(config=None):
    """corners of the rows on the jitter figure; every row without a corner list holds at all"""
    rows, _ = read_config() if config is None else read_config(config)
    if NOISE_FIGURE not in rows:
        raise ModelError(f"no row judges {NOISE_FIGURE}")
    corners = set()
    for row in rows[NOISE_FIGURE]:
        if not row.corners:
            return None
        corners |= set(row.corners)
    return corners


def noise_wanted(corner, choice=NOISE, config=None):
    if choice == "all":
        return True
    if choice != "row":
        raise ModelError(f"TILECLK_NOISE is {choice!r}, wanted row or all")
    corners = noise_corners(config)
    return corners is None or corner in corners


def cpu():
    own = resource.getrusage(resource.RUSAGE_SELF)
    return own.ru_utime + own.ru_stime, child_cpu()


def fill(table, folder):
    """the measured bands, and every band filled in between them, written as table.csv"""
    measured = {code: hz for code, hz in table.items() if code[0] in bands_with_ends(table)}
    filled = fill_bands(measured)
    rows = [f"{coarse},{fine},{hz:.6e}" for (coarse, fine), hz in sorted(filled.items())]
    (folder / "table.csv").write_text("coarse,fine,hz\n" + "\n".join(rows) + "\n")
    return measured, filled


def spent(stage, started, before):
    """print the cpu and wall time since the last stage, and start the next"""
    now = cpu()
    print(f"{stage}: cpu {now[0] - before[0]:.0f} s here and {now[1] - before[1]:.0f} s in simulators, "
          f"wall {time.time() - started:.0f} s", file=sys.stderr)
    return time.time(), now


def main():
    corner = Corner.from_env()
    noise = noise_wanted(corner.name)
    folder = corner.folder / "model"
    started, before = time.time(), cpu()

    # reduced table of the corner
    plan, far, table = model_sweep(corner, folder / "sweep")
    started, before = spent("sweep", started, before)

    # each round sweeps the planned codes that the presets or the runs still lack
    sensitivity = None
    for extra in itertools.count(1):
        more = preset_codes(plan, table)
        if not more:
            measured, filled = fill(table, folder)

            # supply sensitivity, whose bands a later round keeps because the presets hold
            if sensitivity is None:
                sensitivity = supply_figures(corner, measured, folder / "supply")
                started, before = spent("supply", started, before)

            # the supply moves every code alike in these runs, so the larger sensitivity of the two bands is taken
            runs = controller_runs(filled, max(sensitivity.values()), folder)
            started, before = spent("controller", started, before)
            more = run_codes(plan, table, runs, far)
            if not more:
                break
            if more & far:
                plan, far = plan | far, set()
        print(f"sweeping {len(more)} more planned codes, in bands {sorted({code[0] for code in more})}",
              file=sys.stderr)
        table.update(dco_sweep.sweep(corner, sorted(more), folder / "sweep" / f"more{extra}", JOBS))
        started, before = spent("sweep", started, before)
    print(f"{len(table)} of {len(plan)} planned codes swept", file=sys.stderr)

    for n, value in sensitivity.items():
        figure(f"supply_{n * F_REF / 1e9:.0f}ghz_pct_per_pct", value)
    figure("supply_pct_per_pct", max(sensitivity.values()))
    controller_figures(filled, runs)

    if not noise:
        print(f"noise and carry: not run at {corner.name}, where no row takes the jitter "
              "(TILECLK_NOISE=all runs it)", file=sys.stderr)
        return 0

    # noise and jitter at the 4 GHz code
    coarse, fine = preset_code(Dco(filled), HIGH_N, 0.0)
    data = noise_bench.measure(corner, coarse, fine, folder / "noise", jobs=JOBS)
    noise_sources.save(data, folder / "noise.json")
    phases = carry_step.measure(corner, coarse, Dco(filled), folder / "carry", jobs=JOBS)
    carry_step.report(phases)
    started, before = spent("noise and carry", started, before)
    steps = [result.model_step() for result in phases.values()]
    noise_figures(filled, coarse, fine, ki_default(), data, steps, folder)
    spent("cycle model", started, before)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, ModelError, dco_sweep.TableError, carry.CarryError, noise_sources.NoiseDataError,
            MarginError, OSError) as failure:
        print(f"model bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
