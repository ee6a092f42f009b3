# =============================================================================
# test_trim.py - the successive-approximation trim search
# =============================================================================
"""Tests of the successive-approximation trim search (model/trim.py)."""

import math

import pytest

from model.trim import FULL_SCALE, DeadBias, sar_trim

LSB = 64e-6
GAIN = 1e4


def chip(vos, lsb=LSB, dnl=None):
    """A sign source: input offset vos, DAC moving the offset down by lsb per
    code (with an optional extra step at given codes), healthy bias."""
    dnl = dnl or {}

    def offset(code):
        return vos - lsb * (code - 63.5) - sum(e for c, e in dnl.items() if code >= c)

    def read(code):
        return GAIN * offset(code), 10e-6

    return read, offset


def last_positive_code(offset):
    codes = [c for c in range(FULL_SCALE + 1) if offset(c) > 0]
    return max(codes) if codes else 0


@pytest.mark.parametrize("vos", [1.234e-3, -2.71e-3, 0.5e-3, -0.011e-3, 3.9e-3, -3.9e-3])
def test_lands_on_last_positive_code(vos):
    read, offset = chip(vos)
    code, trail = sar_trim(read, ibias_min=5e-6)
    assert code == last_positive_code(offset)
    residual = offset(code)
    assert 0 <= residual < LSB
    assert len(trail) == 7 and trail[0][0] == 64


def test_both_signs_give_different_codes():
    up, _ = chip(+1e-3)
    down, _ = chip(-1e-3)
    cu, _ = sar_trim(up, 5e-6)
    cd, _ = sar_trim(down, 5e-6)
    # a positive offset needs more code (moves the output down)
    assert cu > 64 > cd
    assert cu - cd == pytest.approx(2e-3 / LSB, abs=1)


def test_out_of_range_ends_at_the_rails():
    assert sar_trim(chip(+10e-3)[0], 5e-6)[0] == FULL_SCALE
    assert sar_trim(chip(-10e-3)[0], 5e-6)[0] == 0


def test_carry_error_moves_the_residual_by_the_dnl():
    # a mid-scale carry 0.4 LSB too large: an offset just above the carry
    read, offset = chip(0.2 * LSB, dnl={64: 0.4 * LSB})
    code, _ = sar_trim(read, 5e-6)
    assert code == last_positive_code(offset)
    assert offset(code) > 0


def test_dead_bias_raises():
    def dead(code):
        return 1.0, 1e-9

    with pytest.raises(DeadBias):
        sar_trim(dead, ibias_min=5e-6)


def test_dead_bias_at_a_later_trial_raises():
    read, _ = chip(1e-3)
    calls = []

    def flaky(code):
        calls.append(code)
        v, i = read(code)
        return v, (i if len(calls) < 4 else 0.0)

    with pytest.raises(DeadBias):
        sar_trim(flaky, ibias_min=5e-6)
    assert len(calls) == 4


def test_nan_readings_fail():
    with pytest.raises(DeadBias):
        sar_trim(lambda c: (1.0, math.nan), 5e-6)
    with pytest.raises(ValueError):
        sar_trim(lambda c: (math.nan, 10e-6), 5e-6)
