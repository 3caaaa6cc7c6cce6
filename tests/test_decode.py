import pytest

from model.decode import (DecodeError, JOHNSON_STATE, MODULUS, RING_PHASE, decode, decode_fields,
                          frequency_error, signed_difference)

RING_CODE = {rho: code for code, rho in RING_PHASE.items()}
JOHNSON_CODE = {j: code for code, j in JOHNSON_STATE.items()}


def settled(phase):
    """codes sampled well away from every edge: early and late samples agree"""
    rho, period = phase % 6, phase // 6
    pre = JOHNSON_CODE[period % 4]
    counter = period // 4
    return RING_CODE[rho], pre, pre, counter, counter


def test_every_settled_count_decodes_to_itself():
    for phase in range(MODULUS):
        for previous in range(6):
            assert decode(*settled(phase), previous) == (phase, phase % 6)


def test_tables_cover_each_state_once():
    assert sorted(RING_PHASE.values()) == list(range(6))
    assert sorted(JOHNSON_STATE.values()) == list(range(4))
    assert 0b000 not in RING_PHASE and 0b111 not in RING_PHASE


def test_known_count():
    # rho 2 from 101, j 3 from 01, k 21: 6 * (4 * 21 + 3) + 2
    assert decode_fields(0b101, 0b01, 0b11, 21, 5, 0) == (2, 3, 21, 524)


def test_invalid_ring_code_keeps_the_previous_rho():
    pre, counter = JOHNSON_CODE[2], 9
    for code in (0b000, 0b111):
        assert decode(code, pre, pre, counter, counter, 4) == (6 * (4 * 9 + 2) + 4, 4)
        assert decode(code, pre, pre, counter, counter, 2) == (6 * (4 * 9 + 2) + 2, 2)


def test_prescaler_read_late_only_near_its_edge():
    early, late = JOHNSON_CODE[3], JOHNSON_CODE[0]
    # rho 0 and 1: the early sample may still hold the last state
    for rho in (0, 1):
        assert decode_fields(RING_CODE[rho], early, late, 7, 7, 0)[1] == 0
        assert decode_fields(RING_CODE[rho], late, early, 7, 7, 0)[1] == 3
    for rho in (2, 3, 4, 5):
        assert decode_fields(RING_CODE[rho], early, late, 7, 7, 0)[1] == 3
        assert decode_fields(RING_CODE[rho], late, early, 7, 7, 0)[1] == 0


def test_carry_read_mid_ripple_is_taken_late():
    # 01111 to 10000 caught after the two low bits have fallen
    ripple, after = 0b01100, 0b10000
    for rho in range(6):
        pre = JOHNSON_CODE[0]
        phase, _ = decode(RING_CODE[rho], pre, pre, ripple, after, 0)
        assert phase == 6 * 4 * 16 + rho


def test_counter_read_early_outside_the_carry_period():
    for j in (1, 2, 3):
        pre = JOHNSON_CODE[j]
        assert decode_fields(RING_CODE[3], pre, pre, 12, 13, 0)[2] == 12
        assert decode_fields(RING_CODE[3], pre, pre, 13, 12, 0)[2] == 13
    pre = JOHNSON_CODE[0]
    assert decode_fields(RING_CODE[3], pre, pre, 12, 13, 0)[2] == 13
    assert decode_fields(RING_CODE[3], pre, pre, 13, 12, 0)[2] == 12


def test_corrected_johnson_state_selects_the_counter_sample():
    # rho 0 just after the q1 edge: early prescaler still at j 3, late at j 0
    phase, _ = decode(RING_CODE[0], JOHNSON_CODE[3], JOHNSON_CODE[0], 31, 0, 0)
    assert phase == 0
    # rho 5 just before it: early prescaler j 3 with the old count
    phase, _ = decode(RING_CODE[5], JOHNSON_CODE[3], JOHNSON_CODE[0], 31, 0, 0)
    assert phase == MODULUS - 1


def test_frequency_error_sign_and_wrap():
    assert frequency_error(96, 0, 16) == 0
    assert frequency_error(100, 0, 16) == 4
    assert frequency_error(0, 100, 16) == -196
    assert frequency_error(10, 700, 13) == 0
    assert frequency_error(700, 10, 13) == -156
    assert frequency_error(40, 0, 8) == -8


def test_signed_difference_range():
    assert signed_difference(383, 0) == 383
    assert signed_difference(384, 0) == -384
    assert signed_difference(0, 1) == -1
    assert signed_difference(1, 0) == 1


@pytest.mark.parametrize("inputs", [
    (8, 0, 0, 0, 0, 0),
    (-1, 0, 0, 0, 0, 0),
    (6, 4, 0, 0, 0, 0),
    (6, 0, 4, 0, 0, 0),
    (6, 0, 0, 32, 0, 0),
    (6, 0, 0, 0, 32, 0),
    (0, 0, 0, 0, 0, 6),
    (None, 0, 0, 0, 0, 0),
    ("6", 0, 0, 0, 0, 0),
    (6.0, 0, 0, 0, 0, 0),
    (True, 0, 0, 0, 0, 0),
])
def test_garbled_codes_fail(inputs):
    with pytest.raises(DecodeError):
        decode(*inputs)


@pytest.mark.parametrize("inputs", [(768, 0, 16), (0, -1, 16), (0, 0, 0), (0, 0, 64), (0, 0, 8.0)])
def test_garbled_counts_fail(inputs):
    with pytest.raises(DecodeError):
        frequency_error(*inputs)
