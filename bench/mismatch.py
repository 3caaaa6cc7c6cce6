"""signoff bench mismatch: band overlap, fine gain spread and count coherence under threshold mismatch"""

import argparse
import dataclasses
import hashlib
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from bench import count, dco_sweep, snapshot, spice, waveform

SEEDS = (1, 2, 3, 4)
SIGMA_V = 0.010
JOBS = int(os.environ.get("TILECLK_JOBS", "4"))

# Bands 7 to 31 meet 2.0 to 4.0 GHz in the dco bench's typical table. Each seed starts from
# the bands inside them and adds bands at either end until a spare band there misses the window.
CORE_BANDS = range(8, 31)
FINE_ENDS = (0, dco_sweep.FINE_TOP)

# Half the dco bench's steps lower every frequency by 0.05 to 0.15%, 0.04% more at fine 255
# than at fine 0, and moves overlap and spread by less than 0.15 points at the four seeds.
STEPS_PER_SLOW_PERIOD = dco_sweep.STEPS_PER_SLOW_PERIOD // 2

# a resumed run must follow an unbroken one this closely
RESUME_TOLERANCE = 0.01e-12

DECK = spice.ROOT / "bench" / "mismatch.sp"
KNOWN_ANSWER_DECK = spice.ROOT / "bench" / "delvtrand.sp"


class MismatchError(ValueError):
    """a netlist that cannot be rewritten, or figures that cannot be formed"""


def draw(seed, key, sigma=SIGMA_V):
    """threshold offset in volts of one device, fixed by the seed and its hierarchical name"""
    digest = hashlib.sha256(f"{int(seed)}:{key.lower()}".encode()).digest()
    return float(sigma * np.random.default_rng(int.from_bytes(digest[:8], "little")).standard_normal())


def _subckt_name(words):
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise MismatchError(f"garbled instance line: {' '.join(words)}")
    return names[-1].lower()


class Deck:
    """a deck split into its top-level lines and the subcircuits that it defines"""

    def __init__(self, text, keep=()):
        lines = spice.inline(text, {Path(path).resolve() for path in keep}, "deck")
        if not lines:
            raise MismatchError("empty deck")
        self.title = lines[0][0]
        self.top = []
        self.subckts = {}
        current = None
        control = False
        for line, origin in lines[1:]:
            words = line.split()
            keyword = words[0].lower() if words else ""
            if control:
                self._add(current, line)
                control = keyword != ".endc"
            elif keyword == ".control":
                control = True
                self._add(current, line)
            elif keyword == ".subckt":
                if current is not None:
                    raise MismatchError(f"subcircuit {words[1] if len(words) > 1 else ''} inside {current['name']}")
                if len(words) < 2:
                    raise MismatchError("subcircuit without a name")
                name = words[1].lower()
                if name in self.subckts:
                    raise MismatchError(f"subcircuit {name} defined twice")
                current = {"name": name, "head": line, "body": [], "origin": origin}
            elif keyword == ".ends":
                if current is None:
                    raise MismatchError(".ends outside a subcircuit")
                self.subckts[current["name"]] = current
                current = None
            else:
                self._add(current, line)
        if current is not None:
            raise MismatchError(f"subcircuit {current['name']} has no .ends")
        if control:
            raise MismatchError(".control without .endc")

    def _add(self, current, line):
        (self.top if current is None else current["body"]).append(line)


def _device_line(line, offset):
    body, dollar, comment = line.partition("$")
    words = body.split()
    if len(words) < 6:
        raise MismatchError(f"garbled device line: {line}")
    if "delvtrand" in body.lower():
        raise MismatchError(f"device line already has delvtrand: {line}")
    text = f"{body.rstrip()} delvtrand={offset:.6e}"
    return text + (f" {dollar}{comment}" if dollar else "")


def rewrite(text, seed, sigma=SIGMA_V, keep=()):
    """the deck with its includes outside `keep` inlined, one copy of each subcircuit for
    every instance, and a delvtrand drawn on every device line; returns the deck and the
    draws by key

    The key of a device is its hierarchical name without the instances of subcircuits
    defined in the deck itself, so a block draws the same offsets in every bench.
    """
    deck = Deck(text, keep)
    draws = {}
    copies = []

    def device(line, key_path):
        name = line.split()[0].lower()
        key = ".".join(key_path + [name])
        if key in draws:
            raise MismatchError(f"two devices with the key {key}")
        draws[key] = draw(seed, key, sigma)
        return _device_line(line, draws[key])

    def lines_of(body, path, key_path, stack):
        result = []
        for line in body:
            words = line.split()
            first = words[0][0].lower() if words else ""
            if first == "m":
                raise MismatchError(f"device {words[0]} is named with M and binds no OSDI model")
            if first == "n":
                result.append(device(line, key_path))
            elif first == "x":
                result.append(instance(line, path, key_path, stack))
            else:
                result.append(line)
        return result

    def instance(line, path, key_path, stack):
        words = line.split()
        target = _subckt_name(words)
        if target not in deck.subckts:
            raise MismatchError(f"unknown subcircuit {target} in {line}")
        if target in stack:
            raise MismatchError(f"subcircuit {target} instantiates itself")
        subckt = deck.subckts[target]
        name = words[0].lower()
        inner = path + [name]
        inner_key = key_path + ([] if subckt["origin"] == "deck" else [name])
        copy = f"{target}__{'__'.join(inner)}"
        head = subckt["head"].split()
        body = lines_of(subckt["body"], inner, inner_key, stack + [target])
        copies.append([" ".join([head[0], copy] + head[2:])] + body + [f".ends {copy}"])
        position = max(index for index, word in enumerate(words) if word.lower() == target)
        return " ".join(words[:position] + [copy] + words[position + 1:])

    top = lines_of(deck.top, [], [], [])
    if not draws:
        raise MismatchError("no device line to draw for")
    end = [index for index, line in enumerate(top) if line.strip().lower() == ".end"]
    stop = end[-1] if end else len(top)
    out = [deck.title] + top[:stop] + [line for copy in copies for line in copy] + top[stop:]
    return "\n".join(out) + "\n", draws


def summary(draws):
    """count of devices and sample sigma of their offsets in volts"""
    values = np.array(list(draws.values()), float)
    if values.size < 2:
        raise MismatchError("fewer than two draws")
    return int(values.size), float(np.std(values, ddof=1))


def seeded(corner, seed, sigma, log):
    """the corner whose decks run under the draws of this seed"""
    keep = {corner.header}
    seen = {}

    def apply(deck):
        text, draws = rewrite(deck, seed, sigma, keep)
        devices, spread = summary(draws)
        if devices not in seen:
            seen[devices] = spread
            log(f"seed {seed}: {devices} devices, sample sigma {spread * 1e3:.2f} mV")
        return text

    return dataclasses.replace(corner, rewrite=apply), seen


def fill_deck(text, corner, code, run):
    """the deck at this corner and code, with the control lines of `run` in place of its tran line"""
    coarse, fine = dco_sweep.check_code(code)
    block = re.compile(r"^\* typical corner\n.*?\n\n", re.S | re.M)
    if len(block.findall(text)) != 1:
        raise MismatchError("the deck has no single typical-corner block")
    text = block.sub(lambda _: corner.includes() + "\n", text)
    text = text.replace("../spice/", f"{spice.ROOT / 'spice'}/")
    replacements = ((r"^\.param coarse=.*$", f".param coarse={coarse} fine={fine}"),
                    (r"^tran .*$", "\n".join(run)))
    for pattern, line in replacements:
        text, hits = re.subn(pattern, lambda _: line, text, flags=re.M)
        if hits != 1:
            raise MismatchError(f"the deck has {hits} lines matching {pattern}")
    return text


def code_run(corner, code, folder, steps=STEPS_PER_SLOW_PERIOD, max_step=10e-12):
    """frequency of dco_core at one code over the dco bench's periods, the run paused once
    it has made them"""
    slowest = dco_sweep.lowest_hz(code[0])
    step = min(max_step, 1.0 / (steps * slowest))
    stop = (dco_sweep.SETTLE_PERIODS + dco_sweep.MEASURE_PERIODS + 1.5) / slowest
    run = dco_sweep.counted_run(step, stop, dco_sweep.SETTLE_PERIODS / (4 * slowest), corner.vdd / 2)
    deck = fill_deck(DECK.read_text(), corner, code, run)
    spice.run(corner.finish(deck), folder, name="code")
    return dco_sweep.tap_frequency(Path(folder) / "code.dat", corner.vdd)


def band_codes(bands):
    return [(coarse, fine) for coarse in bands for fine in FINE_ENDS]


def next_bands(table):
    """the band beyond each end of the table whose end band still meets the window"""
    counted = dco_sweep.bands(table)
    low, high = min(table)[0], max(table)[0]
    return [band for band, inner in ((low - 1, low), (high + 1, high))
            if band in range(2 ** dco_sweep.COARSE_BITS) and inner in counted]


def check_window(table):
    """raises unless the counted bands cover the window and a spare band, or the end of the
    coarse range, lies beyond each end of them"""
    gap = dco_sweep.coverage_gap_hz(table)
    if gap > 0:
        raise MismatchError(f"{gap / 1e6:.1f} MHz of the window is met by no band")
    if next_bands(table):
        raise MismatchError(f"bands {' '.join(map(str, next_bands(table)))} meet the window and are not swept")


def sweep(run, seeds, map_=map):
    """each seed's table: the core bands, then a band beyond each end while the end band meets
    the window; run takes (seed, code) and gives Hz, map_ runs a list of them"""
    tables = {seed: {} for seed in seeds}
    wanted = {seed: list(CORE_BANDS) for seed in seeds}
    while any(wanted.values()):
        tasks = [(seed, code) for seed in seeds for code in band_codes(wanted[seed])
                 if code not in tables[seed]]
        for (seed, code), hz in zip(tasks, map_(run, tasks)):
            tables[seed][code] = hz
        wanted = {seed: next_bands(tables[seed]) for seed in seeds}
    return tables


def count_start(corner, table, folder, code=None):
    """code nearest 4 GHz in this seed's table, its settled ring and the pilot timing"""
    if code is None:
        code = dco_sweep.preset_code(table, count.TARGET_HZ)
    settled = count.settle(corner, code, Path(folder) / "code")
    timing = count.pilot(corner, code, settled.state, settled.period, Path(folder) / "pilot", count.SLICE_STEP)
    return code, settled, timing


def resume_check(corner, folder, code=(8, 128), pause=0.5e-9, stop=1.5e-9, step=count.SLICE_STEP):
    """a dco_core run resumed from a snapshot must follow the same run resumed in place;
    raises otherwise"""
    pins = " ".join(f"c{bit}" for bit in range(dco_sweep.COARSE_BITS))
    pins += " " + " ".join(f"f{bit}" for bit in range(dco_sweep.FINE_BITS))
    lines = ["dco_core resumed", corner.includes().rstrip(), f".include {spice.ROOT / 'spice' / 'dco_core.sp'}"]
    lines += count.sources(code)
    lines += [f"Xcore vdd 0 en {pins} ta tb tc dco_core", ".ic v(xcore.a)={vdd} v(xcore.b)=0 v(xcore.c)={vdd}"]
    circuit = corner.finish("\n".join(lines + [".end", ""]))
    if circuit.count("\n.end\n") != 1:
        raise MismatchError("the resume check deck has no single .end")
    run = [".control", f"stop when time > {pause:.6e}", f"tran {step:g} {stop:.4e} 0 {step:g} uic",
           "snsave snapshot.bin", "delete all", "resume", "wrdata whole.dat v(ta)", ".endc"]
    folder = Path(folder)
    spice.run(circuit.replace("\n.end\n", "\n" + "\n".join(run) + "\n.end\n"), folder, name="whole")
    (folder / "slice.sp").write_text(snapshot.device_temperature(circuit, corner))
    spice.run(snapshot.resume_deck("dco_core from a snapshot", "slice.sp", "snapshot.bin",
                                   ["resume", "wrdata resumed.dat v(ta)"]), folder, name="resumed")
    edges = []
    for name in ("whole", "resumed"):
        time_axis, (tap,) = spice.read_wrdata(folder / f"{name}.dat", 1)
        late = time_axis > pause + step
        edges.append(np.concatenate([waveform.crossings(time_axis[late], tap[late], corner.vdd / 2, edge)
                                     for edge in ("rise", "fall")]))
    if edges[0].size < 2 or edges[0].size != edges[1].size:
        raise MismatchError(f"resumed ring made {edges[1].size} edges against {edges[0].size}")
    worst = float(np.max(np.abs(edges[1] - edges[0])))
    if worst > RESUME_TOLERANCE:
        raise MismatchError(f"resumed ring edges {worst * 1e12:.3f} ps off the run resumed in place")
    return worst


def known_answer(corner, folder, seed=SEEDS[0], sigma=SIGMA_V):
    """delvtrand must lower the threshold of an n device, and of a p device its magnitude,
    by the value drawn; raises otherwise"""
    text = KNOWN_ANSWER_DECK.read_text()
    block = re.compile(r"^\* typical corner\n.*?\n\n", re.S | re.M)
    if len(block.findall(text)) != 1:
        raise MismatchError("the known-answer deck has no single typical-corner block")
    text = block.sub(lambda _: f".include {corner.header}\n\n", text)
    deck, draws = rewrite(text, seed, sigma, {corner.header})
    names = ["nnref", "nntest", "npref", "nptest"]
    values, _ = spice.run(deck, folder, name="delvtrand",
                          values=[f"@{name}[vth]" for name in names] + [f"@{name}[ids]" for name in names])
    vth = {name: values[f"@{name}[vth]"] for name in names}
    ids = {name: abs(values[f"@{name}[ids]"]) for name in names}
    for kind, sign in (("n", -1.0), ("p", 1.0)):
        test, reference = f"n{kind}test", f"n{kind}ref"
        shift = vth[test] - vth[reference]
        wanted = sign * (draws[test] - draws[reference])
        if abs(shift - wanted) > 1e-5:
            raise MismatchError(f"{kind} device: threshold moved {shift * 1e3:.3f} mV for {wanted * 1e3:.3f} mV drawn")
        if (ids[test] - ids[reference]) * (draws[test] - draws[reference]) <= 0:
            raise MismatchError(f"{kind} device: a larger delvtrand did not carry more current")
    return draws


def tally(results, offsets=count.OFFSET_PERIODS * count.STEPS_PER_OFFSET_PERIOD):
    """offsets run on transistors and offsets cleared from the pilot; raises unless every
    offset has exactly one result"""
    if [result[0] for result in results] != list(range(offsets)):
        raise MismatchError(f"{len(results)} results for {offsets} offsets, or out of order")
    simulated = sum(1 for result in results if result[3] is not None)
    return simulated, offsets - simulated


def worst(per_seed, name, pick):
    """(value, seed) of the worst seed; pick is min or max"""
    if not per_seed:
        raise MismatchError(f"no seed has {name}")
    values = {}
    for seed, figures in per_seed.items():
        value = figures.get(name)
        if value is None or not np.isfinite(value):
            raise MismatchError(f"seed {seed} has no {name}")
        values[seed] = float(value)
    seed = pick(sorted(values), key=lambda k: values[k])
    return values[seed], seed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--seeds", type=int, nargs="+", default=list(SEEDS))
    parser.add_argument("--sigma-mv", type=float, default=SIGMA_V * 1e3)
    parser.add_argument("--jobs", type=int, default=JOBS)
    parts = parser.add_mutually_exclusive_group()
    parts.add_argument("--dco-only", action="store_true", help="leave out the count runs")
    parts.add_argument("--count-code", type=int, nargs=2, metavar=("COARSE", "FINE"),
                       help="only the count runs, at this code in place of each seed's 4 GHz code")
    parser.add_argument("--every-moving-sample", action="store_true",
                        help="also run every count offset where a prescaler or counter sample moves")
    args = parser.parse_args(argv)
    started = time.time()

    corner = spice.Corner.from_env()
    if corner.name != "tt":
        raise MismatchError(f"the reduced sweep takes the typical bands, not those of {corner.name}")
    sigma = args.sigma_mv * 1e-3

    def log(text):
        print(text, file=sys.stderr, flush=True)

    known_answer(corner, corner.folder / "delvtrand")
    seeds = sorted(set(args.seeds))
    corners, seen = {}, {}
    for seed in seeds:
        corners[seed], seen[seed] = seeded(corner, seed, sigma, log)
    folders = {seed: corner.folder / f"seed{seed}" for seed in seeds}
    per_seed = {seed: {} for seed in seeds}
    with ThreadPoolExecutor(max_workers=spice.workers(max(1, args.jobs))) as pool:

        # sweeps, every code of every seed in one queue
        tables = {seed: {} for seed in seeds}
        if not args.count_code:
            tables = sweep(lambda task: code_run(corners[task[0]], task[1],
                                                 folders[task[0]] / "dco" / "code_{}_{}".format(*task[1])),
                           seeds, pool.map)
            for seed in seeds:
                table = tables[seed]
                rows = [f"{coarse},{fine},{hz:.6e}" for (coarse, fine), hz in sorted(table.items())]
                (folders[seed] / "table.csv").write_text("coarse,fine,hz\n" + "\n".join(rows) + "\n")
                try:
                    check_window(table)
                except MismatchError as error:
                    raise MismatchError(f"seed {seed}: {error}") from error
                per_seed[seed]["overlap_pct"] = dco_sweep.overlap_pct(table)
                per_seed[seed]["gain_spread_pct"] = dco_sweep.gain_spread_pct(table)
                per_seed[seed]["codes"] = len(table)
                log(f"seed {seed}: bands {dco_sweep.bands(table)} of {min(table)[0]} to {max(table)[0]}, "
                    f"overlap {per_seed[seed]['overlap_pct']:.2f}%, "
                    f"gain spread {per_seed[seed]['gain_spread_pct']:.2f}%")
            log(f"sweeps: {sum(map(len, tables.values()))} codes, ngspice cpu {spice.child_cpu():.0f} s, "
                f"wall {time.time() - started:.0f} s")

        # count coherence, the transistor offsets of every seed in one queue and the rest
        # from each seed's own pilot
        if not args.dco_only:
            count_cpu, count_started = spice.child_cpu(), time.time()
            drift = resume_check(corners[seeds[0]], corner.folder / "resume")
            log(f"a ring resumed from a snapshot keeps its edges within {drift * 1e15:.2f} fs")
            code = dco_sweep.check_code(tuple(args.count_code)) if args.count_code else None
            starts = dict(zip(seeds, pool.map(
                lambda seed: count_start(corners[seed], tables[seed], folders[seed] / "count", code), seeds)))
            chosen = {seed: count.simulated_offsets(starts[seed][2], every_moving=args.every_moving_sample)
                      for seed in seeds}

            # one run a seed up to its last chosen offset, then each offset from its snapshot
            snapshots = {seed: count.snapshot_starts(starts[seed][2], chosen[seed]) for seed in seeds}
            prefixes = dict(zip(seeds, pool.map(lambda seed: count.prefix_run(
                corners[seed], starts[seed][0], starts[seed][1].state, starts[seed][1].period,
                [snapshots[seed][index] for index in chosen[seed]], folders[seed] / "count" / "prefix"), seeds)))

            def resumed(task):
                seed, index = task
                saved = snapshot.snapshot_file(folders[seed] / "count" / "prefix", chosen[seed].index(index))
                result = count.resumed_run(corners[seed], starts[seed][0], starts[seed][1].state, starts[seed][2],
                                           index, snapshots[seed][index], saved, prefixes[seed],
                                           folders[seed] / "count" / f"offset{index:02d}")
                saved.unlink()
                return result

            tasks = [(seed, index) for seed in seeds for index in chosen[seed]]
            results = list(pool.map(resumed, tasks))
            for seed in seeds:
                code, settled, timing = starts[seed]
                runs = {index: result for (owner, index), result in zip(tasks, results) if owner == seed}
                offsets = count.offset_results(timing, runs, every_moving=args.every_moving_sample)
                errors = [result[-1] for result in offsets]
                simulated, cleared = tally(offsets)
                per_seed[seed]["glitches"] = count.glitches(errors)
                per_seed[seed]["simulated"] = simulated
                log(f"seed {seed}: count at code {code}, period {settled.period * 1e12:.2f} ps, "
                    f"carry at {timing.carry * 1e12:.1f} ps, {simulated} offsets on transistors "
                    f"({' '.join(map(str, sorted(runs)))}), {cleared} cleared from the pilot, "
                    f"errors {' '.join(str(error) for error in errors)}")
            log(f"count: {len(tasks)} offsets on transistors, ngspice cpu {spice.child_cpu() - count_cpu:.0f} s, "
                f"wall {time.time() - count_started:.0f} s")

    for seed in seeds:
        devices = max(seen[seed])
        per_seed[seed]["devices"] = devices
        per_seed[seed]["sigma_mv"] = 1e3 * seen[seed][devices]

    for seed in seeds:
        for name, value in per_seed[seed].items():
            spice.figure(f"{name}_seed{seed}", value)
    picks = [] if args.count_code else [("overlap_pct", min), ("gain_spread_pct", max)]
    if not args.dco_only:
        picks.append(("glitches", max))
    for name, pick in picks:
        value, seed = worst(per_seed, name, pick)
        spice.figure(name, value)
        spice.figure(f"{name}_worst_seed", seed)
    log(f"ngspice cpu {spice.child_cpu():.0f} s, wall {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimError, dco_sweep.TableError, OSError, ValueError) as error:
        print(f"mismatch bench failed: {error}", file=sys.stderr)
        sys.exit(1)
