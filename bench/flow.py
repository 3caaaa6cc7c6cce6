"""Control logic through the stock OpenROAD flow, with slack and routing violations as figures."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from bench import spice

ROOT = Path(__file__).resolve().parent.parent
FLOW_FILES = ["config.mk", "constraint.sdc", "post_cts.tcl", "report.tcl"]
SIMULATION_ONLY = {"tileclk_cosim.sv"}
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# every bench of a whole run starts at once, so the router takes no more than this
MAX_THREADS = 4

# OpenSTA prints an unconstrained slack as about 1e30
UNDECIDED_PS = 1e9


class FlowError(RuntimeError):
    """the flow or one of its reports failed"""


def parse_slacks(text):
    """worst slack in ps for each check and corner from the lines that report.tcl prints"""
    slacks = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        hit = re.fullmatch(rf"slack (\w+) (\w+) ({NUMBER})\s*", line)
        if not hit or hit[1] not in CHECKS or hit[2] not in CORNERS:
            raise FlowError(f"unreadable slack line: {line!r}")
        key = (hit[1], hit[2])
        if key in slacks:
            raise FlowError(f"{hit[1]} slack at {hit[2]} reported twice")
        value = float(hit[3])
        if not math.isfinite(value) or abs(value) >= UNDECIDED_PS:
            raise FlowError(f"{hit[1]} slack at {hit[2]} is {hit[3]}: no constrained path")
        slacks[key] = value
    missing = [f"{check} at {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return slacks


def worst_slack_ns(slacks, check):
    """the worse corner of one check, in ns"""
    return min(slacks[(check, corner)] for corner in CORNERS) / 1000.0


def parse_violations(text):
    """violations left by the last iteration of detailed route, from its log"""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", text, re.M)
    if not counts:
        raise FlowError("detailed route log has no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, re.M):
        raise FlowError("detailed route did not complete")
    return int(counts[-1])


def parse_antenna_nets(text):
    """nets that break the antenna rule in the last check after detailed route"""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, re.M)
    if not counts:
        raise FlowError("detailed route log has no antenna check")
    return int(counts[-1])


def thread_count():
    """threads for the flow from the cores this run may use, at most MAX_THREADS"""
    return spice.workers(MAX_THREADS)


def tool(name):
    path = shutil.which(name)
    if not path:
        raise FlowError(f"{name} not found")
    return path


def prepare(folder):
    """fresh flow/, rtl/ and work/ in the run folder, with the synthesisable sources only"""
    for name in ("flow", "rtl", "work"):
        if (folder / name).exists():
            shutil.rmtree(folder / name)
    (folder / "flow").mkdir(parents=True)
    (folder / "rtl").mkdir()
    for name in FLOW_FILES:
        shutil.copy2(ROOT / "flow" / name, folder / "flow" / name)
    sources = [path for path in sorted((ROOT / "rtl").glob("*.sv")) if path.name not in SIMULATION_ONLY]
    if not sources:
        raise FlowError(f"no SystemVerilog in {ROOT / 'rtl'}")
    for path in sources:
        shutil.copy2(path, folder / "rtl" / path.name)


def make(folder, target, log_name, *extra):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold the flow's Makefile")
    env = dict(os.environ)

    # abc hangs under a long TMPDIR
    env["TMPDIR"] = "/tmp"

    command = ["make", "-f", str(Path(flow_home) / "Makefile"),
               f"DESIGN_CONFIG={folder / 'flow' / 'config.mk'}", f"NUM_CORES={thread_count()}",
               f"WORK_HOME={folder / 'work'}",
               f"OPENROAD_EXE={tool('openroad')}", f"OPENSTA_EXE={tool('sta')}",
               f"YOSYS_EXE={tool('yosys')}", target, *extra]
    log = folder / log_name
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=folder, env=env, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FlowError(f"make {target} exit {result.returncode}, see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "flow"
    folder = folder.resolve()
    prepare(folder)

    make(folder, "route", "flow.log")
    route_log = folder / "work" / "logs" / "asap7" / "tileclk_ctrl" / "base" / "5_2_route.log"
    if not route_log.is_file():
        raise FlowError(f"missing {route_log}")
    route_text = route_log.read_text(errors="replace")
    violations = parse_violations(route_text)
    antenna_nets = parse_antenna_nets(route_text)

    report = make(folder, "run", "report.log", f"RUN_SCRIPT={folder / 'flow' / 'report.tcl'}")
    slacks = parse_slacks(report)

    print(f"setup_slack_ns = {worst_slack_ns(slacks, 'setup'):.6g}")
    print(f"hold_slack_ns = {worst_slack_ns(slacks, 'hold'):.6g}")
    print(f"violations = {violations}")
    print(f"antenna_violations = {antenna_nets}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        sys.exit(1)
