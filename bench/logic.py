"""Self-checking bench, reset test and closed-loop cases of the control logic in Icarus, with a Verilator lint.

Started by signoff it works in SIGNOFF_DIR; by hand it works in build/logic/.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TESTS = ROOT / "tests" / "rtl"
PENDING = ROOT / "signoff" / "pending"
SIMULATION_ONLY = {"tileclk_cosim.sv"}
LISTED_PREFIX = "logic_case_"


class LogicError(RuntimeError):
    """a tool is missing, a run crashed or its log cannot be read"""


def parse_count(text, name):
    """the one non-negative integer printed as 'name = N'"""
    lines = [line for line in text.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if not lines:
        raise LogicError(f"no {name} line")
    if len(lines) > 1:
        raise LogicError(f"{name} printed {len(lines)} times")
    hit = re.fullmatch(rf"\s*{re.escape(name)}\s*=\s*(\d+)\s*", lines[0])
    if not hit:
        raise LogicError(f"unreadable line: {lines[0]!r}")
    return int(hit[1])


def parse_bench(text):
    """failed cases of the self-checking bench; it must have run some and finished"""
    if parse_count(text, "cases") == 0:
        raise LogicError("the bench ran no case")
    if "$finish" not in text:
        raise LogicError("the bench did not finish")
    return parse_count(text, "failures")


def parse_reset(text):
    """unknown output bits seen by the reset test; it must have checked and finished"""
    if parse_count(text, "checks") == 0:
        raise LogicError("the reset test checked nothing")
    if "$finish" not in text:
        raise LogicError("the reset test did not finish")
    return parse_count(text, "unknown_outputs")


def listed_cases(path=PENDING):
    """case names whose miss stands in the pending list, each with its reason"""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no pending list {path}")
    listed = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not key.startswith(LISTED_PREFIX):
            continue
        name = key[len(LISTED_PREFIX):]
        if not re.fullmatch(r"[a-z0-9_]+", name) or not reason.strip():
            raise LogicError(f"{path}:{number}: unreadable row {line!r}")
        if name in listed:
            raise LogicError(f"{path}:{number}: {key} listed twice")
        listed[name] = reason.strip()
    return listed


def tally(results, listed):
    """(failures, listed_misses, report lines) from {case: problems} and the listed cases

    An unlisted failure counts in failures and a listed one in listed_misses. A
    listed case that passes, or that no case bears, counts in failures, because
    its row must go.
    """
    failures = misses = 0
    lines = []
    for name, problems in results.items():
        if problems and name in listed:
            misses += 1
            lines.append(f"case {name} FAIL, listed: {'; '.join(problems)}")
        elif problems:
            failures += 1
            lines.append(f"case {name} FAIL: {'; '.join(problems)}")
        elif name in listed:
            failures += 1
            lines.append(f"case {name} PASS, but listed: remove {LISTED_PREFIX}{name} from the pending list")
        else:
            lines.append(f"case {name} PASS")
    for name in sorted(set(listed) - set(results)):
        failures += 1
        lines.append(f"no case {name}: remove {LISTED_PREFIX}{name} from the pending list")
    return failures, misses, lines


def closed_loop(folder):
    """every closed-loop case as {name: problems}, the notes of those that give one, and the
    worst fast cycle in % of those that measure one, all in one Icarus run"""
    from bench.logic_cases import cases
    from model.dco import ModelError
    from model.rtl_loop import run as run_loop

    try:
        built = cases()
        scenarios = {}
        for case in built:
            scenarios.setdefault(case.scenario.name, case.scenario)
        traces = run_loop(scenarios.values(), folder)
        results = {case.name: case.check(traces[case.scenario.name]) for case in built}
        notes = {case.name: case.note(traces[case.scenario.name]) for case in built if case.note}
        fast = {case.name: case.fast(traces[case.scenario.name]) for case in built if case.fast}
        return results, notes, fast
    except ModelError as error:
        raise LogicError(f"closed-loop cases: {error}") from None


def overclock_figure(fast):
    """(worst %, case) of the cases that measure a fast cycle"""
    from bench.logic_cases import overclock
    from model.dco import ModelError

    try:
        return overclock(fast)
    except ModelError as error:
        raise LogicError(f"overclock: {error}") from None


def tool(name):
    path = shutil.which(name)
    if not path:
        raise LogicError(f"{name} not found")
    return path


def run(command, folder, log_name):
    """run one tool with its output in a log; a non-zero exit is a crash"""
    proc = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / log_name).write_text(proc.stdout)
    if proc.returncode != 0:
        raise LogicError(f"{Path(command[0]).name} exit {proc.returncode}, see {folder / log_name}")
    return proc.stdout


def sources():
    files = sorted(path for path in RTL.glob("*.sv") if path.name not in SIMULATION_ONLY)
    if not any(path.name == "tileclk_ctrl.sv" for path in files):
        raise LogicError(f"no tileclk_ctrl.sv in {RTL}")
    return [str(path) for path in files]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    iverilog, vvp, verilator = tool("iverilog"), tool("vvp"), tool("verilator")
    rtl = sources()

    # fresh decode vectors from the model
    inputs = {name: folder / f"{name}.txt" for name in ("vectors", "errors", "samples")}
    run([sys.executable, str(TESTS / "make_decode_vectors.py"),
         *[f"--{name}={path}" for name, path in inputs.items()]], folder, "vectors.log")

    # lint failures count as one failed case, since the design still simulates
    lint = subprocess.run([verilator, "--lint-only", "-Wall", "--top-module", "tileclk_ctrl", *rtl],
                          cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "lint.log").write_text(lint.stdout)
    lint_failures = 0 if lint.returncode == 0 else 1
    if lint_failures:
        print(f"lint failed, see {folder / 'lint.log'}", file=sys.stderr)

    run([iverilog, "-g2012", "-o", "bench.vvp", "-s", "tileclk_ctrl_tb",
         *rtl, str(TESTS / "tileclk_ctrl_tb.sv")], folder, "bench_compile.log")
    bench = run([vvp, "-n", "bench.vvp", *[f"+{name}={path}" for name, path in inputs.items()]],
                folder, "bench.log")

    run([iverilog, "-g2012", "-o", "reset.vvp", "-s", "tileclk_reset_tb",
         *rtl, str(TESTS / "tileclk_reset_tb.sv")], folder, "reset_compile.log")
    reset = run([vvp, "-n", "reset.vvp"], folder, "reset.log")

    bench_failures = parse_bench(bench)
    unknown = parse_reset(reset)

    # closed-loop cases around the model
    listed = listed_cases()
    results, notes, fast = closed_loop(folder / "closed_loop")
    worst, worst_case = overclock_figure(fast)
    case_failures, misses, lines = tally(results, listed)
    for line in lines:
        print(line)
    for name, note in notes.items():
        print(f"note {name}: {note}")

    print(f"closed_loop_cases = {len(results)}")
    print(f"failures = {bench_failures + lint_failures + case_failures}")
    print(f"listed_misses = {misses}")
    print(f"unknown_outputs = {unknown}")
    print(f"overclock_pct = {worst:.4f}")
    print(f"overclock: worst case {worst_case} at {worst:+.4f}% over {len(fast)} cases", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        print(f"logic bench: {error}", file=sys.stderr)
        sys.exit(1)
