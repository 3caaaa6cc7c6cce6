"""runs resumed from ngspice snapshots"""

from pathlib import Path

import numpy as np

from bench import spice

# snload sets every device up at ngspice's default temperature and restores the snapshot's
# only for the circuit, so the devices of a resumed run are moved to it by dtemp
DEFAULT_TEMP = 27.0


class SnapshotError(ValueError):
    """a deck that cannot be resumed, or a resumed run that does not join its prefix"""


def device_temperature(text, corner):
    """the finished deck with every include but the corner header inlined and every device
    line moved by dtemp from ngspice's default temperature to the corner's"""
    title, *rest = [line for line, _ in spice.inline(text, {Path(corner.header).resolve()})]
    lines = [title]
    devices = 0
    for line in rest:
        if line[:1].lower() == "n":
            body, dollar, comment = line.partition("$")
            if "dtemp" in body.lower():
                raise SnapshotError(f"device line already has dtemp: {line}")
            line = f"{body.rstrip()} dtemp={corner.temp - DEFAULT_TEMP:g}" + (f" {dollar}{comment}" if dollar else "")
            devices += 1
        lines.append(line)
    if not devices:
        raise SnapshotError("no device line to set the temperature of")
    return "\n".join(lines) + "\n"


def snapshot_file(folder, number):
    return Path(folder) / f"snapshot{number}.bin"


def resume_deck(title, circuit, snapshot, tail):
    """a script deck that loads the circuit file with its snapshot and runs the lines of tail"""
    # snload takes a circuit only in place of a deck whose title names it a script
    return "\n".join([f"{title} script", ".control", f"snload {circuit} {snapshot}", *tail,
                      "quit", ".endc", ".end", ""])


def joined(prefix, resumed, start, ref_time):
    """the prefix up to the snapshot, then the resumed run; raises unless the snapshot lies
    after its start and before the reference source rises"""
    before, waves_before = prefix
    after, waves_after = resumed
    keep = before < after[0]
    if not np.any(keep) or not start < before[keep][-1] < ref_time:
        raise SnapshotError(f"the resumed run starts at {after[0]:.4e} s, not just after its "
                            f"snapshot at {start:.4e} s")
    if set(waves_before) != set(waves_after):
        raise SnapshotError("the prefix and the resumed run record different nets")
    time_axis = np.concatenate([before[keep], after])
    return time_axis, {net: np.concatenate([waves_before[net][keep], waves_after[net]]) for net in waves_after}
