"""bits that the sampling flops latch at a reference edge, from the DCO phase"""

import math
from dataclasses import dataclass

from model.dco import ModelError

# codes as the decode reads them, indexed by rho and by the Johnson state j
RING_CODES = (0b110, 0b100, 0b101, 0b001, 0b011, 0b010)
JOHNSON_CODES = (0b11, 0b10, 0b00, 0b01)


@dataclass(frozen=True)
class Timing:
    """sampling delays and the settling of prescaler and counter after their clock edges, in s"""
    late_p: float = 100e-12
    late_c: float = 400e-12
    prescaler: float = 45e-12
    counter: float = 130e-12


def sample_bits(phase, frequency, timing=Timing()):
    """ring, pre_early, pre_late, cnt_early and cnt_late for a DCO at phase (in periods)

    The prescaler changes its state a settling time after the ring's rho = 0
    edge, and the counter a further settling time after the q1 edge (j = 0),
    so the early samples lag the ring. The phase around the edge is taken to
    advance at one frequency.
    """
    if not (math.isfinite(phase) and frequency > 0):
        raise ModelError(f"cannot sample phase {phase!r} at {frequency!r} Hz")

    def johnson(at):
        return JOHNSON_CODES[math.floor(at) % 4]

    def counter(at):
        return math.floor(at / 4) % 32

    prescaler = frequency * timing.prescaler
    ripple = prescaler + frequency * timing.counter
    rho = math.floor(6 * phase) % 6
    return (RING_CODES[rho],
            johnson(phase - prescaler),
            johnson(phase + frequency * timing.late_p - prescaler),
            counter(phase - ripple),
            counter(phase + frequency * timing.late_c - ripple))
