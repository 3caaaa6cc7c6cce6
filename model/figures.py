"""the model's figures at one corner, from that corner's DCO table"""

from model.calibration import calibrate, relock
from model.dco import Dco, ModelError
from model.loop import F_REF, hold_error, lock_error, lock_run, loop_gain, step_tau


def loop_figures(table, ki, n=16, offset=-0.02, f_ref=F_REF):
    """lock, gain and relock figures of the loop at one corner

    The gain is taken in the band that the band search keeps for n, and the
    relock is the DVFS step from N = 8 to n with the stored codes.
    """
    dco = table if isinstance(table, Dco) else Dco(table)
    codes = calibrate(dco, ki, f_ref)
    if codes[n].cal_fail:
        raise ModelError(f"band search failed for N = {n}")
    failed = [point for point, code in codes.items() if code.cal_fail]

    g, bandwidth = loop_gain(dco.bands[codes[n].coarse].kfine, ki, f_ref)
    trace = lock_run(dco, n, ki, offset, cycles=41, f_ref=f_ref)
    return {
        "loop_gain": g,
        "bandwidth_mhz": bandwidth / 1e6,
        "error_pct": lock_error(trace),
        "hold_error_pct": hold_error(trace),
        "tau_ns": step_tau(dco, n, ki, offset, f_ref=f_ref),
        "relock_ns": relock(dco, ki, codes, 8, n, f_ref=f_ref).ns,
        "cal_fail_points": len(failed),
    }
