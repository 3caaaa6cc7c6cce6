"""closed loop on transistors: tileclk_analog with tileclk_ctrl in d_cosim, and the loop model"""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from bench import dco_sweep
from bench.spice import ROOT, Corner, SimError, figure, read_wrdata, run
from bench.waveform import crossings, frequency, frequency_per_window
from model import loop as model_loop
from model.calibration import relock
from model.dco import Dco, ModelError, fill_bands

F_REF = 250e6
T_REF = 1 / F_REF
N_TARGET = 16
PRESET_OFFSET = -0.02
STORED_CODE_ERROR = -0.03
RESET_CYCLES = 2
SYNC_CYCLES = 2
START_EDGE = RESET_CYCLES + SYNC_CYCLES
FIRST, LAST = 32, 40
STEP_CYCLE = LAST + 2
STEP_DELAY = 0.75e-9
AFTER_CYCLES = 24
STEP = 4e-12
REF_DELAY = 1e-9
REF_EDGE = 20e-12
REF_SOURCE_OHMS = 500
CODE_LINES = ["en", "clk_en"] + [f"c{bit}" for bit in range(5, -1, -1)] + [f"f{bit}" for bit in range(7, -1, -1)]
SAMPLES = ["sa", "sb", "sc", "pe1", "pe0", "pl1", "pl0", "0",
           "ke4", "ke3", "ke2", "ke1", "ke0", "kl4", "kl3", "kl2", "kl1", "kl0"]


def ki_default(source=ROOT / "rtl" / "tileclk_ctrl.sv"):
    """the reset value of the Ki register, in fine codes per sixth"""
    hits = re.findall(r"KI_DEFAULT\s*=\s*8'h([0-9a-fA-F]{1,2})\b", Path(source).read_text())
    if len(hits) != 1:
        raise SimError(f"{source}: {len(hits)} KI_DEFAULT values, wanted one")
    return int(hits[0], 16) / 16


def ref_edge(k):
    """time of the reference's k-th rising edge at mid swing; edges from the phase step on are late"""
    return REF_DELAY + REF_EDGE / 2 + k * T_REF + (STEP_DELAY if k >= START_EDGE + STEP_CYCLE else 0.0)


def chunked(items, size):
    return [items[k:k + size] for k in range(0, len(items), size)]


def ref_source(edges):
    """piecewise-linear reference with a phase step, as (time, level) pairs in vdd"""
    points = [(0.0, 0)]
    for k in range(edges):
        rise = ref_edge(k) - REF_EDGE / 2
        points += [(rise, 0), (rise + REF_EDGE, 1), (rise + T_REF / 2, 1), (rise + T_REF / 2 + REF_EDGE, 0)]
    return points


def compile_logic(folder, coarse, fine, n):
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted(str(path) for path in (ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise SimError("no rtl sources")
    target = folder / "ctrl.vvp"
    command = ["iverilog", "-g2012", "-s", "tileclk_cosim", "-o", str(target),
               f"-Ptileclk_cosim.PRESET_COARSE={coarse}", f"-Ptileclk_cosim.PRESET_FINE={fine}",
               f"-Ptileclk_cosim.PRESET_N={n}"] + sources
    result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if result.returncode != 0:
        raise SimError("iverilog: " + result.stdout.strip())
    return target


def deck(corner, vvp, cycles):
    stop = ref_edge(START_EDGE + cycles + 1) + 0.5e-9
    pwl = "\n+ ".join(" ".join(f"{time:.6e} {'{vdd}' if level else 0}" for time, level in chunk)
                      for chunk in chunked(ref_source(START_EDGE + cycles + 2), 4))
    window = (ref_edge(START_EDGE + FIRST), ref_edge(START_EDGE + LAST + 1))
    digital = " ".join("d" + name for name in ["rst", "ref"] + SAMPLES)
    analog = " ".join(["rst", "ref"] + SAMPLES)
    codes = " ".join("q" + name for name in CODE_LINES)
    levels = " ".join("v" + name for name in CODE_LINES)
    buffers = "\n".join(f"xbuf_{name} v{name} vdig 0 {name} BUFx2_ASAP7_75t_L\n"
                        f"cw_{name} {name} 0 {{0.15f*cap_scale*wire_scale}}" for name in CODE_LINES)
    lines = " ".join([f"c{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(8)])
    ports = " ".join(["sa", "sb", "sc", "pe0", "pe1", "pl0", "pl1"]
                     + [f"ke{bit}" for bit in range(5)] + [f"kl{bit}" for bit in range(5)])
    return f"""tileclk closed loop
{corner.includes()}.include {ROOT}/spice/dco_core.sp
.include {ROOT}/spice/tileclk_analog.sp

* supplies: analog blocks and clock buffer on vdd, code-line buffers on vdig
vdd vdd 0 {{vdd}}
vdig vdig 0 {{vdd}}

* reference through a source impedance, late by {STEP_DELAY * 1e9:g} ns from cycle {STEP_CYCLE}; reset released after {RESET_CYCLES} cycles
vrefsrc refsrc 0 pwl({pwl})
rref refsrc ref {REF_SOURCE_OHMS}
vrst rst 0 pwl(0 0 {ref_edge(RESET_CYCLES) - T_REF / 2} 0 {ref_edge(RESET_CYCLES) - T_REF / 2 + REF_EDGE} {{vdd}})

xanalog vdd 0 en clk_en ref {lines} clk_out {ports} tileclk_analog
cload clk_out 0 200f
cw_ref ref 0 {{0.15f*cap_scale*wire_scale}}

* logic
abridge_in [{analog}] [{digital}] sample_bridge
.model sample_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
actrl [{digital}] [{codes}] null ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["{vvp}"] delay=10e-12
abridge_out [{codes}] [{levels}] code_bridge
.model code_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=10p t_fall=10p input_load=1f
{buffers}

* the operating point of a ring with the logic bridges does not converge, so the run starts from .ic;
* a 5 ps step collapses 0.7 ns after the bias turns on at the fast corner, and 4 ps does not
.ic v(xanalog.xcore.a)=0 v(xanalog.xcore.b)={{vdd}} v(xanalog.xcore.c)=0
.options method=trap
.save v(ref) v(clk_out) i(vdd) {" ".join(f"v({name})" for name in CODE_LINES)}
.control
tran {STEP} {stop} 0 {STEP} uic
meas tran supply_current avg i(vdd) from={window[0]} to={window[1]}
print supply_current
wrdata loop.txt v(ref) v(clk_out) v(en) {" ".join(f"v({name})" for name in CODE_LINES[1:])}
rusage totaltime
.endc
.end
"""


GRID = sorted(set(range(0, 64, 8)) | {63})
FINE_POINTS = (0, 64, 128, 192, 255)


def bracket(scan, target):
    """the grid codes just above and just below target at mid fine code"""
    above = [coarse for coarse in GRID if scan[coarse, 128] >= target]
    below = [coarse for coarse in GRID if scan[coarse, 128] < target]
    if not above or not below:
        raise SimError(f"no coarse code brackets {target / 1e9:.2f} GHz at mid fine code")
    return max(above), min(below)


def reduced_sweep(corner, targets, folder, grid_fines=(128,), jobs=2):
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


def code_at(levels, vdd):
    """binary code, MSB first, from line levels"""
    bits = (np.asarray(levels) > vdd / 2).astype(int)
    return sum(bit << (len(bits) - 1 - k) for k, bit in enumerate(bits))


def cycle_frequencies(time, ref, out, enable, vdd, cycles):
    """DCO frequency in each reference cycle, counted from the cycle in which the bias turns on"""
    ref_edges = crossings(time, ref, vdd / 2, "rise")
    bias_on = crossings(time, enable, vdd / 2, "rise")
    if bias_on.size != 1:
        raise SimError(f"bias enable rose {bias_on.size} times")
    start = np.searchsorted(ref_edges, bias_on[0]) - 1
    if start != START_EDGE:
        raise SimError(f"bias turned on after reference edge {start}, expected {START_EDGE}")
    if start + cycles >= ref_edges.size:
        raise SimError("run too short for the cycles asked")
    bounds = ref_edges[start:start + cycles + 1]
    return bounds, frequency_per_window(crossings(time, out, vdd / 2, "rise"), bounds)


def lock_figures(bounds, per_cycle, edges, target, first=FIRST, last=LAST):
    """error_pct over cycles first..last (one mean) and the worst single cycle there"""
    if last + 1 >= bounds.size:
        raise SimError("window past the end of the run")
    mean = frequency(edges, bounds[first], bounds[last + 1])
    window = per_cycle[first:last + 1]
    worst = window[np.argmax(np.abs(window - target))]
    return (mean / target - 1) * 100, abs(worst / target - 1) * 100


def model_stage(corner):
    """the model at this corner, fitted to a reduced sweep that holds the 2.0 and 4.0 GHz bands"""
    table = reduced_sweep(corner, [8 * F_REF, N_TARGET * F_REF], corner.folder / "sweep",
                          grid_fines=(0, 255))
    ki = ki_default()
    filled = fill_bands({code: hz for code, hz in table.items() if code[0] in bands_with_ends(table)})
    exact = relock(filled, ki, start_n=8, stop_n=N_TARGET)
    off = relock(filled, ki, start_n=8, stop_n=N_TARGET, code_error=STORED_CODE_ERROR)
    figure("relock_ns", max(exact.ns, off.ns))
    figure("relock_exact_ns", exact.ns)
    figure("relock_codes_off_ns", off.ns)
    dco = Dco(filled)
    coarse, _ = model_loop.preset_code(dco, N_TARGET, PRESET_OFFSET)
    g, bandwidth = model_loop.loop_gain(dco.bands[coarse].kfine, ki)
    figure("loop_gain", g)
    figure("bandwidth_mhz", bandwidth / 1e6)


def loop_stage(corner):
    """the transistor loop from a preset 2% off 4.0 GHz, and the model from the same code"""
    target = N_TARGET * F_REF
    table = reduced_sweep(corner, [target], corner.folder / "sweep")
    table = {code: hz for code, hz in table.items() if code[0] in bands_with_ends(table)}
    dco = Dco(table)
    coarse, fine = model_loop.preset_code(dco, N_TARGET, PRESET_OFFSET)
    figure("preset_coarse", coarse)
    figure("preset_fine", fine)
    figure("kfine_mhz", dco.bands[coarse].kfine / 1e6)

    ki = ki_default()
    cycles = STEP_CYCLE + AFTER_CYCLES
    tau_model = model_loop.phase_step_tau(table, coarse, fine, N_TARGET, ki, STEP_CYCLE, STEP_DELAY, cycles)

    folder = corner.folder / "loop"
    vvp = compile_logic(folder, coarse, fine, N_TARGET)
    values, _ = run(deck(corner, vvp, cycles), folder, "loop", ["supply_current"])
    time, (ref, out, enable, *lines) = read_wrdata(folder / "loop.txt", 3 + len(CODE_LINES) - 1)
    bounds, per_cycle = cycle_frequencies(time, ref, out, enable, corner.vdd, cycles)
    edges = crossings(time, out, corner.vdd / 2, "rise")
    error_pct, hold_pct = lock_figures(bounds, per_cycle, edges, target)
    model_trace = model_loop.phase_step_run(table, coarse, fine, N_TARGET, ki, STEP_CYCLE, STEP_DELAY,
                                            per_cycle.size)
    np.savetxt(folder / "cycles.txt",
               np.column_stack([np.arange(per_cycle.size), per_cycle, model_trace.frequency]),
               header="cycle transistors_hz model_hz")

    figure("error_pct", error_pct)
    figure("hold_error_pct", hold_pct)
    figure("power_mw", -values["supply_current"] * corner.vdd * 1e3)
    figure("tau_model_ns", tau_model)

    # settling after the reference phase step; a trace that settles too unevenly for a time constant leaves agreement_pct
    # unprinted, so its row fails, and the lock figures above still stand
    try:
        after = per_cycle[STEP_CYCLE + 2:]
        tau = model_loop.step_tau_from_trace(np.arange(after.size) * T_REF, after, target) * 1e9
    except ModelError as failure:
        print(f"loop bench: no settling time constant from the transistor trace: {failure}", file=sys.stderr)
        return
    figure("tau_ns", tau)
    figure("agreement_pct", model_loop.agreement(tau, tau_model))


STAGES = {"model": model_stage, "loop": loop_stage}


def main(argv):
    if len(argv) != 1 or argv[0] not in STAGES:
        raise SystemExit(f"usage: python3 -m bench.loop {{{'|'.join(STAGES)}}}")
    STAGES[argv[0]](Corner.from_env())
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (SimError, ModelError, ValueError) as failure:
        print(f"loop bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
