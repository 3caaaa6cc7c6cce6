"""signoff bench droop: period stretch of dco_core after a 5% supply step with a 1 ns edge"""

import sys

import numpy as np

from bench import carry, dco_sweep, spice, waveform

TARGET_HZ = 4.0e9
DROOP = 0.05
EDGE_START = 3e-9
EDGE = 1e-9
AFTER = 2.5e-9
STEP = 4e-12
PERIODS_BEFORE = 4


def deck(corner, code):
    coarse, fine = code
    pins = [f"c{k}" for k in range(dco_sweep.COARSE_BITS)] + [f"f{k}" for k in range(dco_sweep.FINE_BITS)]
    levels = [(coarse >> k) & 1 for k in range(dco_sweep.COARSE_BITS)]
    levels += [(fine >> k) & 1 for k in range(dco_sweep.FINE_BITS)]
    low = corner.vdd * (1 - DROOP)
    stop = EDGE_START + EDGE + AFTER
    lines = ["dco droop", corner.includes().rstrip(),
             f".include {spice.ROOT / 'spice' / 'dco_core.sp'}", "",
             f"vdd vdd 0 pwl(0 {{vdd}} {EDGE_START:g} {{vdd}} {EDGE_START + EDGE:g} {low:.6g})"]

    # code lines come from buffers on the same tile supply, so a high bit droops with it
    lines.append(f"ren vdd en {dco_sweep.CODE_OHMS:g}")
    for pin, level in zip(pins, levels):
        lines.append(f"r{pin} {'vdd' if level else '0'} {pin} {dco_sweep.CODE_OHMS:g}")
    lines.append("xcore vdd 0 en " + " ".join(pins) + " ta tb tc dco_core")
    for tap in ("ta", "tb", "tc"):
        lines.append(f"cload_{tap} {tap} 0 {dco_sweep.TAP_LOAD_F:g}")
    lines.append(".ic v(xcore.a)=0 v(xcore.b)={vdd} v(xcore.c)=0")
    lines += ["", ".control", f"tran {STEP:g} {stop:g} 0 {STEP:g} uic", "wrdata droop.dat v(ta)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def stretch_pct(edges, edge_start, edge_stop, periods_before=PERIODS_BEFORE):
    """first full period that starts after the supply edge, against the mean period before it"""
    edges = np.asarray(edges, float)
    before = edges[edges <= edge_start]
    after = edges[edges >= edge_stop]
    if before.size < periods_before + 1 or after.size < 2:
        raise waveform.WaveformError(f"{before.size} edges before and {after.size} after the supply edge")
    reference = np.mean(np.diff(before[-(periods_before + 1):]))
    return 100.0 * ((after[1] - after[0]) / reference - 1.0)


def main():
    corner = spice.Corner.from_env()
    folder = corner.folder / "droop"
    code = carry.find_code(corner, folder, 3)
    spice.run(deck(corner, code), folder / "step", name="droop")
    time, (tap,) = spice.read_wrdata(folder / "step" / "droop.dat", 1)
    edges = waveform.crossings(time, tap, corner.vdd * (1 - DROOP / 2) / 2, "rise")
    spice.figure("stretch_pct", stretch_pct(edges, EDGE_START, EDGE_START + EDGE))
    spice.figure("coarse", code[0])
    spice.figure("fine", code[1])


if __name__ == "__main__":
    try:
        main()
    except (spice.SimError, dco_sweep.TableError, OSError, ValueError) as error:
        print(f"droop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
