"""count coherence around a full carry of the ripple counter"""

import argparse
import itertools
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import dco_sweep, snapshot, spice, waveform
from model.decode import MODULUS, STEPS_PER_PERIOD, decode, signed_difference

TARGET_HZ = 4.0e9
FINE_MIDDLE = 128
COARSE_PROBES = (0, 10, 20)
STEPS_PER_OFFSET_PERIOD = 48
OFFSET_PERIODS = 2
JOBS = int(os.environ.get("TILECLK_JOBS", "3"))

# The settling runs pick the code from the ring period, so they keep the finer step. The
# slice runs, here and in the mismatch bench, place edges against offsets 5.2 ps apart,
# for which 3 ps is enough.
MAX_STEP = 2e-12
SLICE_STEP = 3e-12

# reference driven like a clock tree leaf, codes like a kit BUFx2
REF_OHMS = 500.0
REF_EDGE = 20e-12
CODE_OHMS = dco_sweep.CODE_OHMS

# the ring runs alone until its banks and bias have settled, then the slice
# starts from that state two ta edges before the carry
SETTLE_TIME = 4e-9
SETTLE_PERIODS = 4
TAP_LOAD_F = dco_sweep.TAP_LOAD_F

# Every offset run is the pilot's slice until its own reference source starts to rise, so it
# resumes from a snapshot that one run without a reference edge takes this long before that.
SNAPSHOT_LEAD = 10e-12

# Tap edges of the pilot and of its resumed copy, read between time points that are not the
# same, lay up to 74 fs apart at tt without a trend. Devices left at ngspice's default
# temperature run the ring 0.12% slow at tt, about 1.3 ps by the pilot's reference edge.
RESUME_TOLERANCE = 0.3e-12

# Every flop of the 170 mismatch slices over four seeds at tt had settled 22 ps after its own
# clock edge, so a slice stops 100 ps after late_c, and its samples are still read over a
# last 50 ps that starts 28 ps after the slowest of them.
SLICE_TAIL = 100e-12

# A probe that only tells which side of the target its code lies on runs at twice the step,
# which moved periods by 0.5% at most at tt, ss and ff. A probe within PROBE_GUARD of the
# target is run again at the full step, and so is every code that an interpolation or the
# slice takes, so the search ends on the code that full-step runs alone would give.
PROBE_STEP = 4e-12
PROBE_GUARD = 0.01

# A clocked sample flop loads its net less than an open one and moves its edges by a few
# ps, so the pilot's reference edge comes after every instant that an offset samples.
PILOT_REF_PERIODS = 5
PILOT_STOP_PERIODS = 8

# a net is moving while it lies between its rails, 10% and 90% of vdd
RAIL = 0.1

FLOPS = ("sa", "sb", "sc", "pe0", "pe1", "pl0", "pl1",
         "ke0", "ke1", "ke2", "ke3", "ke4", "kl0", "kl1", "kl2", "kl3", "kl4")
TAPS = ("ta", "tb", "tc")
COUNTER = ("k0", "k1", "k2", "k3", "k4")
PROBES = TAPS + ("pre0", "pre1") + COUNTER + ("refb", "late_p", "late_c")
VECTORS = tuple(f"xs.{net}" for net in PROBES) + FLOPS

# flop, its clock and the net that it samples
SAMPLED = {"sa": ("refb", "ta"), "sb": ("refb", "tb"), "sc": ("refb", "tc"),
           "pe0": ("refb", "pre0"), "pe1": ("refb", "pre1"),
           "pl0": ("late_p", "pre0"), "pl1": ("late_p", "pre1"),
           **{f"ke{bit}": ("refb", f"k{bit}") for bit in range(5)},
           **{f"kl{bit}": ("late_c", f"k{bit}") for bit in range(5)}}
RING_FLOPS = ("sa", "sb", "sc")

# tap edges from the rising edge of ta that starts rho 0
SIXTH_EDGES = (("ta", "rise"), ("tb", "fall"), ("tc", "rise"),
               ("ta", "fall"), ("tb", "rise"), ("tc", "fall"))

# the slice is tileclk_analog without its clock buffer; the gates that the clock
# buffer puts on tc (its delay inverter and one input of its latch nor) load tc here,
# each with a capacitor for its next stage
SLICE = """
.subckt count_slice vdd vss en ref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7
+ sa sb sc pe0 pe1 pl0 pl1 ke0 ke1 ke2 ke3 ke4 kl0 kl1 kl2 kl3 kl4
Xcore vdd vss en c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 ta tb tc dco_core
Nnload tcload tc vss vss nmos_lvt L=20n nfin=1
Npload tcload tc vdd vdd pmos_lvt L=20n nfin=1
Cload tcload vss {0.5f*cap_scale}
Nnnor tcnor tc vss vss nmos_lvt L=20n nfin=1
Npnor tcnor tc vdd vdd pmos_lvt L=20n nfin=2
Cnor tcnor vss {0.4f*cap_scale}
Xpre vdd vss ta pre0 pre1 prescaler
Xcount vdd vss pre1 k0 k1 k2 k3 k4 ripple_counter
Xrefbuf ref vdd vss refb BUFx2_ASAP7_75t_L
Xdelay vdd vss refb late_p late_c delay_line
Xsa vdd vss refb ta sa sample_flop
Xsb vdd vss refb tb sb sample_flop
Xsc vdd vss refb tc sc sample_flop
Xpe0 vdd vss refb pre0 pe0 sample_flop
Xpe1 vdd vss refb pre1 pe1 sample_flop
Xke0 vdd vss refb k0 ke0 sample_flop
Xke1 vdd vss refb k1 ke1 sample_flop
Xke2 vdd vss refb k2 ke2 sample_flop
Xke3 vdd vss refb k3 ke3 sample_flop
Xke4 vdd vss refb k4 ke4 sample_flop
Xpl0 vdd vss late_p pre0 pl0 sample_flop
Xpl1 vdd vss late_p pre1 pl1 sample_flop
Xkl0 vdd vss late_c k0 kl0 sample_flop
Xkl1 vdd vss late_c k1 kl1 sample_flop
Xkl2 vdd vss late_c k2 kl2 sample_flop
Xkl3 vdd vss late_c k3 kl3 sample_flop
Xkl4 vdd vss late_c k4 kl4 sample_flop
""" + "".join(f"Cw_{net} {net} vss {{0.15f*cap_scale*wire_scale}}\n"
              for net in ("ta", "tb", "tc", "tcload", "tcnor", "pre0", "pre1") + COUNTER
              + ("refb", "late_p", "late_c")) + ".ends count_slice\n"


class CountError(ValueError):
    """waveforms or samples that the coherence check cannot use"""


@dataclass(frozen=True)
class Settled:
    period: float
    state: dict


@dataclass(frozen=True)
class Record:
    """the pilot's sampled nets up to its own reference edge, where each one moves, and
    its tap edges"""
    time_axis: np.ndarray
    waves: dict
    vdd: float
    spans: dict
    edges: list
    end: float


@dataclass(frozen=True)
class Timing:
    period: float
    carry: float
    ref_delay: float
    late_p: float
    late_c: float
    guards: dict = None
    record: Record = None


def initial_conditions(state):
    """ring as it ran alone, prescaler two ta edges before the carry, counter at 11111"""
    lines = []
    for name, value in sorted(state.items()):
        lines.append(f".ic v(xs.{name})={value:.6e}")

    # ta is low, q0 q1 = 00
    lines += [".ic v(xs.xpre.x0)=0 v(xs.xpre.y0)={vdd} v(xs.xpre.s0)={vdd} v(xs.pre0)=0",
              ".ic v(xs.xpre.x1)={vdd} v(xs.xpre.y1)={vdd} v(xs.xpre.s1)={vdd} v(xs.pre1)=0"]

    # every counter clock is low
    for bit in range(5):
        lines.append(f".ic v(xs.k{bit})={{vdd}} v(xs.xcount.sa{bit})=0 v(xs.xcount.qb{bit})=0 "
                     f"v(xs.xcount.ma{bit})=0 v(xs.xcount.mb{bit})={{vdd}} v(xs.xcount.mf{bit})=0 "
                     f"v(xs.xcount.cb{bit})={{vdd}}")

    # reference low, delay line at rest
    line = ".ic v(xs.refb)=0 v(xs.late_p)=0 v(xs.late_c)=0"
    for stage in range(7):
        line += f" v(xs.xdelay.d{stage})={'{vdd}' if stage % 2 == 0 else '0'}"
        if stage:
            line += f" v(xs.xdelay.e{stage})={'0' if stage % 2 == 0 else '{vdd}'}"
    lines.append(line)
    return lines


def sources(code):
    coarse, fine = code
    lines = ["Vdd vdd 0 {vdd}", "Ven en_drive 0 {vdd}", f"Ren en_drive en {CODE_OHMS:g}"]
    for bit in range(dco_sweep.COARSE_BITS):
        level = "{vdd}" if (coarse >> bit) & 1 else "0"
        lines += [f"Vc{bit} c{bit}_drive 0 {level}", f"Rc{bit} c{bit}_drive c{bit} {CODE_OHMS:g}"]
    for bit in range(dco_sweep.FINE_BITS):
        level = "{vdd}" if (fine >> bit) & 1 else "0"
        lines += [f"Vf{bit} f{bit}_drive 0 {level}", f"Rf{bit} f{bit}_drive f{bit} {CODE_OHMS:g}"]
    return lines


def settle(corner, code, folder, step=MAX_STEP):
    """dco_core alone at this code, run until it has settled, and its state at a falling ta"""
    pins = " ".join(f"c{bit}" for bit in range(dco_sweep.COARSE_BITS))
    pins += " " + " ".join(f"f{bit}" for bit in range(dco_sweep.FINE_BITS))
    lines = ["dco_core settling", corner.includes().rstrip(),
             f".include {spice.ROOT / 'spice' / 'dco_core.sp'}"]
    lines += sources(code)
    lines += [f"Xcore vdd 0 en {pins} ta tb tc dco_core"]
    lines += [f"Cload_{tap} {tap} 0 {TAP_LOAD_F:g}" for tap in TAPS]
    lines += [".ic v(xcore.a)={vdd} v(xcore.b)=0 v(xcore.c)={vdd}",
              ".control", "set wr_vecnames", "set wr_singlescale",
              f"tran {step:g} {SETTLE_TIME:g} {SETTLE_TIME / 2:g} {step:g} uic",
              "wrdata settle.dat all", ".endc", ".end", ""]
    spice.run(corner.finish("\n".join(lines)), folder, name="settle")
    return settled_state(Path(folder) / "settle.dat", corner.vdd)


def settled_state(path, vdd):
    path = Path(path)
    if not path.is_file():
        raise spice.SimError(f"missing {path}")
    with path.open() as file:
        names = file.readline().split()
        try:
            data = np.loadtxt(file, ndmin=2)
        except ValueError as error:
            raise CountError(f"unreadable {path}: {error}") from error
    if not names or names[0] != "time" or data.shape[1] != len(names) or data.shape[0] < 2:
        raise CountError(f"{path}: garbled settling data")
    columns = dict(zip(names, data.T))
    if "ta" not in columns:
        raise CountError(f"{path}: no ta")
    time_axis, tap = columns["time"], columns["ta"]

    # slow probe bands show fewer periods in the record
    rises = waveform.crossings(time_axis, tap, vdd / 2, "rise")
    if rises.size < 3:
        raise CountError(f"{path}: {rises.size} ta edges, the ring did not run")
    period = float(np.mean(np.diff(rises[-SETTLE_PERIODS - 1:])))

    # the slice starts with ta low, just after its last falling edge
    falls = waveform.crossings(time_axis, tap, vdd / 2, "fall")
    low = np.nonzero((time_axis > falls[-2]) & (tap < 0.1 * vdd))[0] if falls.size > 1 else []
    if len(low) == 0:
        raise CountError(f"{path}: ta never settles low")
    row = low[0]
    state = {}
    for name, values in columns.items():
        if name == "time" or "#" in name:
            continue
        if name in TAPS or name.startswith("xcore."):
            state[name] = float(values[row])
    if not {"xcore.a", "xcore.b", "xcore.c"} <= state.keys():
        raise CountError(f"{path}: no ring nodes")
    return Settled(period=period, state=state)


def deck(corner, code, ref_time, stop, state, step=MAX_STEP, run=None):
    """the slice deck; run replaces its transient and control lines"""
    lines = [f"count coherence, reference edge at {ref_time * 1e12:.2f} ps",
             corner.includes().rstrip(),
             f".include {spice.ROOT / 'spice' / 'dco_core.sp'}",
             SLICE]
    lines += sources(code)
    lines += [f"Vref ref_drive 0 pulse(0 {{vdd}} {ref_time:.4e} {REF_EDGE:g} {REF_EDGE:g} 10n 20n)",
              f"Rref ref_drive ref {REF_OHMS:g}",
              "Xs vdd 0 en ref c0 c1 c2 c3 c4 c5 f0 f1 f2 f3 f4 f5 f6 f7 " + " ".join(FLOPS)
              + " count_slice"]

    # the operating point of the dynamic prescaler nodes does not converge, so the
    # run starts from set states and every other node at 0 V
    lines += initial_conditions(state)
    vectors = " ".join(f"v({name})" for name in VECTORS)
    if run is None:
        run = [f".tran {step:g} {stop:.4e} 0 {step:g} uic",
               ".control", f"save {vectors}", "run", f"wrdata count.dat {vectors}", ".endc"]
    lines += list(run) + [".end", ""]
    return "\n".join(lines)


def simulate(corner, code, ref_time, stop, folder, state, step=MAX_STEP):
    spice.run(corner.finish(deck(corner, code, ref_time, stop, state, step)), folder, name="count")
    time_axis, values = spice.read_wrdata(Path(folder) / "count.dat", len(VECTORS))
    names = PROBES + FLOPS
    return time_axis, dict(zip(names, values))


def rising(time_axis, value, vdd):
    return waveform.crossings(time_axis, value, vdd / 2, "rise")


def tap_edges(time_axis, waves, vdd):
    """every tap crossing, sorted, as (time, tap, edge)"""
    edges = []
    for tap in TAPS:
        for edge in ("rise", "fall"):
            edges += [(t, tap, edge) for t in waveform.crossings(time_axis, waves[tap], vdd / 2, edge)]
    return sorted(edges)


def carry_edge(time_axis, waves, vdd):
    """time of the q1 edge that carries 11111 to 00000, checked on the counter itself"""
    edges = rising(time_axis, waves["pre1"], vdd)
    if edges.size == 0:
        raise CountError("q1 never rises")
    carry = edges[0]
    before = time_axis < carry
    if not np.any(before):
        raise CountError("q1 rises at the start")
    after = time_axis < edges[1] if edges.size > 1 else np.ones_like(before)
    for bit in COUNTER:
        value = waves[bit]
        if value[before][-1] < 0.8 * vdd or value[after][-1] > 0.2 * vdd:
            raise CountError(f"counter bit {bit} is not 1 before the carry and 0 after it")
    return carry


def true_count(edges, carry, sample):
    """count at the sampling instant, 0 from the ta edge that clocked the carry"""
    if not edges:
        raise CountError("no tap edges")
    # edges before the first rising ta belong to the start of the run
    labels = [edge[1:] for edge in edges]
    first = next((k for k, label in enumerate(labels) if label == SIXTH_EDGES[0]), None)
    if first is None:
        raise CountError("ta never rises")
    times = np.array([edge[0] for edge in edges[first:]])
    labels = labels[first:]
    starts = [k for k, (t, label) in enumerate(zip(times, labels))
              if t <= carry and label == SIXTH_EDGES[0]]
    if not starts:
        raise CountError("no rising ta edge before the carry")
    origin = starts[-1]

    # tap edges must follow the ring order, one edge a sixth
    for k, label in enumerate(labels):
        if label != SIXTH_EDGES[(k - origin) % len(SIXTH_EDGES)]:
            raise CountError(f"tap edge {label} at {times[k]:.4e} s is out of ring order")
    if not times[0] < sample < times[-1]:
        raise CountError(f"sampling instant {sample:.4e} s lies outside the tap edges")
    last = int(np.searchsorted(times, sample, side="right")) - 1
    return (last - origin) % MODULUS


def sample_bits(waves, time_axis, vdd, settle=50e-12):
    """every flop output at the end of the run, 0 or 1"""
    late = time_axis >= time_axis[-1] - settle
    if time_axis[-1] - time_axis[0] < settle or np.count_nonzero(late) < 2:
        raise CountError("run too short to read the samples")
    bits = {}
    for flop in FLOPS:
        value = waves[flop][late]
        if np.all(value > 0.8 * vdd):
            bits[flop] = 1
        elif np.all(value < 0.2 * vdd):
            bits[flop] = 0
        else:
            raise CountError(f"sample {flop} is undecided at the end of the run")
    return bits


def codes_of(bits):
    """ring, pre_early, pre_late, cnt_early, cnt_late from the flop bits"""
    def word(*names):
        return sum(bits[name] << k for k, name in enumerate(reversed(names)))

    return (word("sa", "sb", "sc"), word("pe1", "pe0"), word("pl1", "pl0"),
            word("ke4", "ke3", "ke2", "ke1", "ke0"), word("kl4", "kl3", "kl2", "kl1", "kl0"))


def sample_codes(waves, time_axis, vdd, settle=50e-12):
    """ring, pre_early, pre_late, cnt_early, cnt_late from the flop outputs at the end"""
    return codes_of(sample_bits(waves, time_axis, vdd, settle))


def count_error(codes, true):
    """decoded minus true count, the worst over every previous rho"""
    errors = [signed_difference(decode(*codes, previous)[0], true)
              for previous in range(STEPS_PER_PERIOD)]
    return max(errors, key=abs)


def glitches(errors):
    if len(errors) == 0:
        raise CountError("no offsets")
    return sum(1 for error in errors if abs(error) > 1)


def moving_spans(time_axis, value, vdd):
    """(start, end) of every stretch where the value lies between its rails, each
    widened to the time points on either side"""
    time_axis = np.asarray(time_axis, float)
    value = np.asarray(value, float)
    if time_axis.shape != value.shape or time_axis.size < 2:
        raise CountError("time and value must be equal vectors of two or more points")
    if not np.all(np.isfinite(value)) or not np.all(np.diff(time_axis) > 0):
        raise CountError("waveform has gaps or time does not advance")
    off = (value > RAIL * vdd) & (value < (1 - RAIL) * vdd)
    change = np.diff(off.astype(np.int8))
    starts = list(np.nonzero(change == 1)[0])
    ends = list(np.nonzero(change == -1)[0] + 1)
    if off[0]:
        starts.insert(0, 0)
    if off[-1]:
        ends.append(time_axis.size - 1)
    return [(float(time_axis[a]), float(time_axis[b])) for a, b in zip(starts, ends)]


def edge_time(time_axis, value, vdd):
    """10% to 90% time of the first rising edge"""
    low = waveform.crossings(time_axis, value, RAIL * vdd, "rise")
    high = waveform.crossings(time_axis, value, (1 - RAIL) * vdd, "rise")
    if low.size == 0 or high.size == 0 or high[0] < low[0]:
        raise CountError("no whole rising edge")
    return float(high[0] - low[0])


def pilot(corner, code, state, period, folder, step=MAX_STEP):
    ref_time = PILOT_REF_PERIODS * period
    time_axis, waves = simulate(corner, code, ref_time, PILOT_STOP_PERIODS * period, folder, state, step)
    return pilot_timing(time_axis, waves, corner.vdd, ref_time)


def pilot_timing(time_axis, waves, vdd, ref_time):
    """period and carry, the reference delays, and where each sampled net moves"""
    carry = carry_edge(time_axis, waves, vdd)
    starts = rising(time_axis, waves["ta"], vdd)
    periods = np.diff(starts[starts < carry])
    if periods.size < 1:
        raise CountError("no ring period before the carry")
    refb = rising(time_axis, waves["refb"], vdd)
    if refb.size != 1:
        raise CountError(f"pilot reference edge seen {refb.size} times at refb")
    late = {}
    for tap in ("late_p", "late_c"):
        edges = rising(time_axis, waves[tap], vdd)
        edges = edges[edges > refb[0]]
        if edges.size != 1:
            raise CountError(f"pilot reference edge seen {edges.size} times at {tap}")
        late[tap] = float(edges[0] - refb[0])

    # a flop can catch its net mid-change while its own clock edge is still moving
    guards = {clock: edge_time(time_axis, waves[clock], vdd) for clock in ("refb", "late_p", "late_c")}
    nets = TAPS + ("pre0", "pre1") + COUNTER
    end = [start for start, stop in moving_spans(time_axis, waves["refb"], vdd) if start <= refb[0] <= stop]
    record = Record(time_axis=time_axis, waves={net: waves[net] for net in nets}, vdd=vdd,
                    spans={net: moving_spans(time_axis, waves[net], vdd) for net in nets},
                    edges=tap_edges(time_axis, waves, vdd),
                    end=end[0])
    return Timing(period=float(periods[-1]), carry=float(carry),
                  ref_delay=float(refb[0] - ref_time), guards=guards, record=record, **late)


def reference_time(timing, index):
    return timing.carry - timing.period + index * timing.period / STEPS_PER_OFFSET_PERIOD


def sample_state(timing, reference):
    """each flop's bit as the pilot predicts it for a reference edge at the flops at this
    time, or None where its net is moving within the guard of its clock edge"""
    record = timing.record
    delays = {"refb": 0.0, "late_p": timing.late_p, "late_c": timing.late_c}
    state = {}
    for flop in FLOPS:
        clock, net = SAMPLED[flop]
        instant = reference + delays[clock]
        guard = timing.guards[clock]
        if not record.time_axis[0] + guard < instant < record.end - guard:
            raise CountError(f"{flop} samples at {instant:.4e} s, outside the pilot "
                             "before its reference edge")
        if any(start - guard <= instant <= end + guard for start, end in record.spans[net]):
            state[flop] = None
        else:
            state[flop] = int(np.interp(instant, record.time_axis, record.waves[net]) > record.vdd / 2)
    return state


def moving_stretches(states, flop):
    """runs of consecutive offsets at which the flop's net moves"""
    stretches = []
    for index, state in enumerate(states):
        if state[flop] is None:
            if stretches and stretches[-1][-1] == index - 1:
                stretches[-1].append(index)
            else:
                stretches.append([index])
    return stretches


def simulated_offsets(timing, count=OFFSET_PERIODS * STEPS_PER_OFFSET_PERIOD, every_moving=False):
    """offsets run on transistors: those that the pilot cannot clear, and the settled offset
    either side of each stretch where a prescaler or counter sample moves and of one stretch
    of each kind of tap edge, where every flop must read as the pilot predicts"""
    if timing.record is None:
        raise CountError("no pilot record to clear offsets from")
    states = [sample_state(timing, reference_time(timing, index)) for index in range(count)]
    chosen = {index for index in range(count) if abs(predicted_error(timing, index)[-1]) > 1}
    for flop in FLOPS:
        stretches = moving_stretches(states, flop)
        if flop in RING_FLOPS:
            whole = [stretch for stretch in stretches if stretch[0] > 0 and stretch[-1] < count - 1]
            kinds = []
            for level in (0, 1):
                kind = [stretch for stretch in whole if states[stretch[0] - 1][flop] == level]
                if not kind:
                    raise CountError(f"{flop} sees no whole {'rising' if level == 0 else 'falling'} edge")
                kinds.append(kind[0])
            stretches = kinds
        elif every_moving:
            chosen.update(index for stretch in stretches for index in stretch)
        for stretch in stretches:
            chosen.update(index for index in (stretch[0] - 1, stretch[-1] + 1) if 0 <= index < count)
    return sorted(chosen)


def predicted_error(timing, index):
    """decoded minus true count from the pilot's settled bits, the worst over both values of
    every flop whose net moves"""
    record = timing.record
    reference = reference_time(timing, index)
    state = sample_state(timing, reference)
    true = true_count(record.edges, timing.carry, reference)
    moving = [flop for flop in FLOPS if state[flop] is None]
    errors = []
    for values in itertools.product((0, 1), repeat=len(moving)):
        bits = dict(state, **dict(zip(moving, values)))
        errors.append(count_error(codes_of(bits), true))
    return index, reference - timing.carry, true, None, max(errors, key=abs)


def offset_results(timing, runs, count=OFFSET_PERIODS * STEPS_PER_OFFSET_PERIOD, every_moving=False):
    """every offset's result, from its transistor run where it has one and else from the pilot"""
    missing = sorted(set(simulated_offsets(timing, count, every_moving)) - set(runs))
    if missing:
        raise CountError(f"offsets {' '.join(map(str, missing))} have no transistor run")
    if any(index not in range(count) for index in runs):
        raise CountError("a transistor run lies outside the offsets")
    return [runs[index] if index in runs else predicted_error(timing, index) for index in range(count)]


def check_settled(timing, index, reference, bits):
    """every flop whose net the pilot has settled at its sampling instant must read that value"""
    for flop, value in sample_state(timing, reference).items():
        if value is not None and bits[flop] != value:
            raise CountError(f"offset {index}: {flop} read {bits[flop]} where the pilot has "
                             f"{SAMPLED[flop][1]} settled at {value}")


def vector_list():
    return " ".join(f"v({name})" for name in VECTORS)


def wave_record(path):
    time_axis, values = spice.read_wrdata(path, len(VECTORS))
    return time_axis, dict(zip(PROBES + FLOPS, values))


def snapshot_starts(timing, indices):
    """time of each offset's snapshot, before its reference source starts to rise"""
    return {index: reference_time(timing, index) - timing.ref_delay - SNAPSHOT_LEAD for index in indices}


def prefix_run(corner, code, state, period, starts, folder, step=SLICE_STEP):
    """the pilot's slice up to the last start, paused after each start for a snapshot
    (snapshot_file(folder, k) in start order); returns the recorded nets"""
    ref_time = PILOT_REF_PERIODS * period
    starts = list(starts)
    if not starts or starts[0] <= 0 or starts[-1] >= ref_time - SNAPSHOT_LEAD:
        raise CountError("snapshot starts must lie between 0 and the pilot's reference edge")

    # a pause lands on the first time point past its start, so the next start must lie beyond it
    if np.any(np.diff(starts) <= step):
        raise CountError("snapshot starts must rise by more than one time step")
    run = [".control", f"stop when time > {starts[0]:.6e}",
           f"tran {step:g} {PILOT_STOP_PERIODS * period:.4e} 0 {step:g} uic",
           f"snsave {snapshot.snapshot_file('.', 0).name}"]
    for number, start in enumerate(starts[1:], 1):
        run += ["delete all", f"stop when time > {start:.6e}", "resume",
                f"snsave {snapshot.snapshot_file('.', number).name}"]
    run += [f"wrdata prefix.dat {vector_list()}", ".endc"]
    spice.run(corner.finish(deck(corner, code, ref_time, None, state, step, run)), folder, name="prefix")
    for number in range(len(starts)):
        if not snapshot.snapshot_file(folder, number).is_file():
            raise spice.SimError(f"missing snapshot {number} in {folder}")
    return wave_record(Path(folder) / "prefix.dat")


def slice_stop(timing, index):
    """end of one offset's slice run, SLICE_TAIL after late_c reaches its flops"""
    return reference_time(timing, index) + timing.late_c + SLICE_TAIL


def resumed_slice(corner, code, state, ref_time, stop, saved, folder, title):
    """the slice whose reference source rises at ref_time, resumed from a snapshot up to stop"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    circuit = corner.finish(deck(corner, code, ref_time, None, state, run=[]))
    (folder / "slice.sp").write_text(snapshot.device_temperature(circuit, corner))
    # ngspice folds the case of control lines, so the snapshot is named from the run folder
    relative = Path(os.path.relpath(Path(saved).resolve(), folder.resolve()))
    if str(relative) != str(relative).lower():
        raise CountError(f"snapshot {relative} has upper-case letters, which ngspice would fold")
    script = snapshot.resume_deck(title, "slice.sp", relative,
                                  [f"stop when time > {stop:.6e}", "resume", f"wrdata count.dat {vector_list()}"])
    spice.run(script, folder, name="resume")
    return wave_record(folder / "count.dat")


def resumed_run(corner, code, state, timing, index, start, saved, prefix, folder):
    """one offset's slice run from its snapshot, joined to the prefix before it, and its result"""
    ref_time = reference_time(timing, index) - timing.ref_delay
    stop = slice_stop(timing, index)
    resumed = resumed_slice(corner, code, state, ref_time, stop, saved, folder, f"offset {index} from a snapshot")
    time_axis, waves = snapshot.joined(prefix, resumed, start, ref_time)
    if time_axis[-1] < stop:
        raise CountError(f"offset {index}: the resumed run ends at {time_axis[-1]:.4e} s, before {stop:.4e} s")
    return offset_result(timing, index, time_axis, waves, corner.vdd)


def resume_check(corner, code, state, period, saved, record, folder, step=SLICE_STEP):
    """the pilot's slice resumed from a snapshot up to its reference edge, and how far its tap
    edges lie from the pilot's, which ran unbroken"""
    ref_time = PILOT_REF_PERIODS * period
    time_axis, waves = resumed_slice(corner, code, state, ref_time, ref_time, saved, folder, "pilot from a snapshot")
    return edge_drift(record.edges, tap_edges(time_axis, waves, corner.vdd), time_axis[0] + step, ref_time)


def edge_drift(unbroken, resumed, start, stop, tolerance=RESUME_TOLERANCE):
    """worst difference between the tap edges of two runs from start to stop; raises unless
    both make the same edges within the tolerance"""
    edges = [[edge for edge in run if start < edge[0] < stop] for run in (unbroken, resumed)]
    if len(edges[0]) < 2 or [edge[1:] for edge in edges[0]] != [edge[1:] for edge in edges[1]]:
        raise CountError(f"resumed ring made {len(edges[1])} edges against {len(edges[0])} unbroken, "
                         "or in another order")
    worst = max(abs(a[0] - b[0]) for a, b in zip(*edges))
    if worst > tolerance:
        raise CountError(f"resumed ring edges {worst * 1e12:.3f} ps off the unbroken run")
    return float(worst)


def offset_result(timing, index, time_axis, waves, vdd):
    """the sampled codes of one offset's run and its count error"""
    refb = rising(time_axis, waves["refb"], vdd)
    if refb.size != 1:
        raise CountError(f"offset {index}: {refb.size} reference edges at the flops")
    carry = carry_edge(time_axis, waves, vdd)
    edges = tap_edges(time_axis, waves, vdd)
    true = true_count(edges, carry, refb[0])
    bits = sample_bits(waves, time_axis, vdd)
    if timing.record is not None:
        check_settled(timing, index, refb[0], bits)
    codes = codes_of(bits)
    return index, refb[0] - carry, true, codes, count_error(codes, true)


def find_code(corner, folder, jobs):
    """a settled code near the target: the slowest band that reaches it, then its fine code"""
    top = 2 ** dco_sweep.COARSE_BITS - 1
    target = 1.0 / TARGET_HZ
    runs = {}
    probes = {}

    def run_all(codes, store, name, **options):
        codes = [code for code in sorted(set(codes)) if code not in store]
        if not codes:
            return
        with ThreadPoolExecutor(max_workers=spice.workers(max(1, min(jobs, len(codes))))) as pool:
            results = pool.map(lambda code: settle(corner, code, Path(folder) / name.format(*code), **options),
                               codes)
            store.update(zip(codes, results))

    def measure(codes):
        run_all(codes, runs, "code_{}_{}")

    def probe(codes):
        run_all([code for code in codes if code not in runs], probes, "probe_{}_{}", step=PROBE_STEP)
        measure([code for code in codes if code not in runs
                 and abs(probes[code].period / target - 1) < PROBE_GUARD])

    def period(code):
        return runs[code].period if code in runs else probes[code].period

    def between(low, high, axis):
        """code on a line between two runs whose period is the target's, by linear interpolation"""
        fraction = (target - period(low)) / (period(high) - period(low))
        return low[axis] + fraction * (high[axis] - low[axis])

    # coarse steps are near even in period, so one bracket predicts the band
    first = [(c, FINE_MIDDLE) for c in COARSE_PROBES]
    probe(first)
    fast = [code for code in first if period(code) <= target]
    slow = [code for code in first if period(code) > target]
    if not fast:
        raise CountError(f"no probed band reaches {TARGET_HZ / 1e9:g} GHz")
    guess = max(fast)[0] if not slow else between(max(fast), min(slow), 0)
    nearest = int(round(guess))
    probe([(min(top, max(0, nearest + k)), FINE_MIDDLE) for k in (-1, 0, 1)])
    coarse = max(c for c, fine in {*runs, *probes} if fine == FINE_MIDDLE and period((c, fine)) <= target)
    while coarse < top:
        probe([(coarse + 1, FINE_MIDDLE)])
        if period((coarse + 1, FINE_MIDDLE)) > target:
            break
        coarse += 1

    # fine code up raises the frequency, so the target lies below the middle code of
    # this band or above that of the next slower one
    measure([(coarse, 0)])
    if period((coarse, 0)) > target:
        measure([(coarse, FINE_MIDDLE)])
        fine = int(np.ceil(between((coarse, 0), (coarse, FINE_MIDDLE), 1)))
        measure([(coarse, fine)])
        return (coarse, fine), runs[(coarse, fine)]
    if coarse < top:
        probe([(coarse + 1, dco_sweep.FINE_TOP)])
        if period((coarse + 1, dco_sweep.FINE_TOP)) <= target:
            measure([(coarse + 1, FINE_MIDDLE), (coarse + 1, dco_sweep.FINE_TOP)])
            fine = int(np.ceil(between((coarse + 1, FINE_MIDDLE), (coarse + 1, dco_sweep.FINE_TOP), 1)))
            measure([(coarse + 1, fine)])
            return (coarse + 1, fine), runs[(coarse + 1, fine)]
    return (coarse, 0), runs[(coarse, 0)]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                        help="DCO code instead of the search for 4 GHz")
    parser.add_argument("--jobs", type=int, default=JOBS)
    parser.add_argument("--every-moving-sample", action="store_true",
                        help="also run every offset where a prescaler or counter sample moves")
    args = parser.parse_args(argv)
    started = time.time()

    corner = spice.Corner.from_env()
    folder = corner.folder
    if args.code:
        code = dco_sweep.check_code(tuple(args.code))
        settled = settle(corner, code, folder / "code")
    else:
        code, settled = find_code(corner, folder / "code", args.jobs)
    print(f"code {code}, settled period {settled.period * 1e12:.2f} ps", file=sys.stderr)

    timing = pilot(corner, code, settled.state, settled.period, folder / "pilot", SLICE_STEP)
    print(f"period {timing.period * 1e12:.2f} ps before the carry at {timing.carry * 1e12:.1f} ps, "
          f"late_p {timing.late_p * 1e12:.1f} ps, late_c {timing.late_c * 1e12:.1f} ps", file=sys.stderr)

    indices = range(OFFSET_PERIODS * STEPS_PER_OFFSET_PERIOD)
    simulated = simulated_offsets(timing, every_moving=args.every_moving_sample)
    print(f"{len(simulated)} of {len(indices)} offsets on transistors: "
          f"{' '.join(str(index) for index in simulated)}", file=sys.stderr)

    # one run up to the last chosen offset, then each offset from its snapshot
    starts = snapshot_starts(timing, simulated)
    prefix = prefix_run(corner, code, settled.state, settled.period, [starts[k] for k in simulated],
                        folder / "prefix")
    drift = resume_check(corner, code, settled.state, settled.period,
                         snapshot.snapshot_file(folder / "prefix", 0), timing.record, folder / "resume")
    print(f"the pilot resumed from a snapshot keeps its ring edges within {drift * 1e15:.1f} fs", file=sys.stderr)

    def resumed(index):
        saved = snapshot.snapshot_file(folder / "prefix", simulated.index(index))
        result = resumed_run(corner, code, settled.state, timing, index, starts[index], saved, prefix,
                             folder / f"offset{index:02d}")
        saved.unlink()
        return result

    with ThreadPoolExecutor(max_workers=spice.workers(args.jobs)) as pool:
        runs = dict(zip(simulated, pool.map(resumed, simulated)))
    results = offset_results(timing, runs, len(indices), args.every_moving_sample)

    print("offset  from carry ps  true  ring pre_e pre_l cnt_e cnt_l  error", file=sys.stderr)
    for index, delay, true, codes, error in results:
        if codes is None:
            print(f"{index:6d} {delay * 1e12:14.1f} {true:5d}  from the pilot              {error:6d}",
                  file=sys.stderr)
        else:
            print(f"{index:6d} {delay * 1e12:14.1f} {true:5d}  {codes[0]:03b}  {codes[1]:02b}    "
                  f"{codes[2]:02b}    {codes[3]:05b} {codes[4]:05b} {error:6d}", file=sys.stderr)
    print(f"ngspice cpu {spice.child_cpu():.0f} s, wall {time.time() - started:.0f} s",
          file=sys.stderr)

    spice.figure("glitches", glitches([result[-1] for result in results]))
    spice.figure("offsets", len(results))
    spice.figure("simulated", len(simulated))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, ValueError) as error:
        print(f"count: {error}", file=sys.stderr)
        sys.exit(1)
