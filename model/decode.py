"""count decode: sampled ring, prescaler and counter bits to a phase count in sixths of a DCO period"""

import operator

MODULUS = 768
STEPS_PER_PERIOD = 6

# ring code {sa, sb, sc} to rho. The taps are inverted copies of ring nodes a,
# b and c, and rho 0 begins at the rising edge of ta that clocks the prescaler.
# Codes 000 and 111 are absent and keep the previous rho.
RING_PHASE = {
    0b110: 0,
    0b100: 1,
    0b101: 2,
    0b001: 3,
    0b011: 4,
    0b010: 5,
}

# prescaler code {q1, q0} to the Johnson state j. State 0 is entered on the
# rising edge of q1, which also clocks the counter.
JOHNSON_STATE = {
    0b11: 0,
    0b10: 1,
    0b00: 2,
    0b01: 3,
}

# rho values whose prescaler sample is taken at late_p
LATE_PRESCALER_PHASES = frozenset({0, 1})

# j whose counter sample is taken at late_c
CARRY_STATE = 0


class DecodeError(ValueError):
    """a sampled code or count outside its range"""


def _code(value, limit, name):
    try:
        number = operator.index(value)
    except TypeError:
        raise DecodeError(f"{name} must be an integer, not {value!r}") from None
    if isinstance(value, bool) or not 0 <= number < limit:
        raise DecodeError(f"{name} = {value!r} is outside 0..{limit - 1}")
    return number


def ring_phase(ring, rho_previous):
    ring = _code(ring, 8, "ring")
    rho_previous = _code(rho_previous, STEPS_PER_PERIOD, "rho_previous")
    return RING_PHASE.get(ring, rho_previous)


def johnson_state(rho, pre_early, pre_late):
    rho = _code(rho, STEPS_PER_PERIOD, "rho")
    pre_early = _code(pre_early, 4, "pre_early")
    pre_late = _code(pre_late, 4, "pre_late")
    return JOHNSON_STATE[pre_late if rho in LATE_PRESCALER_PHASES else pre_early]


def counter_value(johnson, cnt_early, cnt_late):
    johnson = _code(johnson, 4, "johnson")
    cnt_early = _code(cnt_early, 32, "cnt_early")
    cnt_late = _code(cnt_late, 32, "cnt_late")
    return cnt_late if johnson == CARRY_STATE else cnt_early


def decode_fields(ring, pre_early, pre_late, cnt_early, cnt_late, rho_previous):
    """(rho, j, k, P) for one set of sampled codes"""
    rho = ring_phase(ring, rho_previous)
    johnson = johnson_state(rho, pre_early, pre_late)
    counter = counter_value(johnson, cnt_early, cnt_late)
    phase = (STEPS_PER_PERIOD * (4 * counter + johnson) + rho) % MODULUS
    return rho, johnson, counter, phase


def decode(ring, pre_early, pre_late, cnt_early, cnt_late, rho_previous):
    """(P, rho): the phase count and the rho to pass to the next decode"""
    rho, _, _, phase = decode_fields(ring, pre_early, pre_late, cnt_early, cnt_late,
                                     rho_previous)
    return phase, rho


def signed_difference(phase, phase_previous):
    """phase - phase_previous modulo 768, in -384..383"""
    phase = _code(phase, MODULUS, "phase")
    phase_previous = _code(phase_previous, MODULUS, "phase_previous")
    return (phase - phase_previous + MODULUS // 2) % MODULUS - MODULUS // 2


def frequency_error(phase, phase_previous, n):
    """count increment over one reference period minus its target 6N"""
    n = _code(n, MODULUS // (2 * STEPS_PER_PERIOD), "n")
    if n == 0:
        raise DecodeError("n must be positive")
    return signed_difference(phase, phase_previous) - STEPS_PER_PERIOD * n
