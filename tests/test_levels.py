"""Tests of the static level arithmetic (model/levels.py): known answers, both orders, bad inputs."""
import math

import pytest

from model import levels

EVEN = [-0.12, -0.04, 0.04, 0.12]


def test_rlm_of_equal_spacing_is_one():
    assert levels.rlm(EVEN) == pytest.approx(1.0)
    assert levels.separation_ratios(EVEN) == pytest.approx((1 / 3, 1 / 3))


def test_rlm_known_answers():
    # ES1 = 1.2/3 = 0.4: 2 - 3 ES1 = 0.8
    assert levels.rlm([-3, -1.2, 1, 3]) == pytest.approx(0.8)
    # inner levels at half their place: ES = 1/6, 3 ES = 0.5 (a factor of 2 in the inner spacing)
    assert levels.rlm([-3, -0.5, 0.5, 3]) == pytest.approx(0.5)
    # inner levels pushed out: ES = 0.5, 2 - 3 ES = 0.5
    assert levels.rlm([-3, -1.5, 1.5, 3]) == pytest.approx(0.5)


def test_rlm_picks_the_worse_level_in_either_order():
    # level 2 the worse (ES2 = 0.8/3), then level 1 the worse (ES1 = 0.8/3)
    assert levels.rlm([-3, -1.1, 0.8, 3]) == pytest.approx(0.8)
    assert levels.rlm([-3, -0.8, 1.1, 3]) == pytest.approx(0.8)
    assert levels.rlm([-3, -1.0, 0.95, 3]) == pytest.approx(0.95)
    assert levels.rlm([-3, -0.95, 1.0, 3]) == pytest.approx(0.95)


def test_rlm_ignores_offset_and_scale_swing_does_not():
    shifted = [v + 0.05 for v in EVEN]
    doubled = [2 * v for v in [-3, -1.2, 1, 3]]
    assert levels.rlm(shifted) == pytest.approx(1.0)
    assert levels.rlm(doubled) == pytest.approx(0.8)
    assert levels.swing(EVEN) == pytest.approx(0.24)
    assert levels.swing([2 * v for v in EVEN]) == pytest.approx(0.48)


def test_swapped_pads_fail():
    with pytest.raises(levels.LevelError):
        levels.rlm(EVEN[::-1])
    with pytest.raises(levels.LevelError):
        levels.swing(EVEN[::-1])


@pytest.mark.parametrize("bad", [None, [], [0.1, 0.2, 0.3], [-0.1, math.nan, 0.05, 0.1],
                                 [-0.1, "x", 0.05, 0.1], [-0.1, -0.1, 0.05, 0.1], [-0.1, 0.0, 0.05, math.inf]])
def test_garbled_levels_fail(bad):
    with pytest.raises(levels.LevelError):
        levels.rlm(bad)


def test_differential_is_p_minus_n():
    p = [0.05, 0.09, 0.13, 0.17]
    n = p[::-1]
    assert levels.differential(p, n) == pytest.approx([-0.12, -0.04, 0.04, 0.12])
    with pytest.raises(levels.LevelError):
        levels.differential(p, n[:3])


def test_dv_di_known_resistor_and_sign():
    v_hi, v_lo = 0.134, 0.124
    assert levels.dv_di(v_hi, v_lo, v_hi / 50, v_lo / 50) == pytest.approx(50.0)
    # pull-up from 0.26 V through 50 Ohm: current into the pad is -(0.26 - v)/50, still rising with v
    assert levels.dv_di(v_hi, v_lo, -(0.26 - v_hi) / 50, -(0.26 - v_lo) / 50) == pytest.approx(50.0)
    assert levels.dv_di(v_hi, v_lo, v_hi / 25, v_lo / 25) == pytest.approx(25.0)
    with pytest.raises(levels.LevelError):
        levels.dv_di(v_hi, v_lo, v_lo / 50, v_hi / 50)          # current out of the pad: swapped sign
    with pytest.raises(levels.LevelError):
        levels.dv_di(v_lo, v_hi, v_lo / 50, v_hi / 50)          # points swapped
    with pytest.raises(levels.LevelError):
        levels.dv_di(v_hi, v_lo, math.nan, v_lo / 50)


def test_per_unit_and_agreement():
    assert levels.per_unit(0.0468, 0.0404, 8) == pytest.approx(0.0008)
    assert levels.per_unit(0.0340, 0.0404, 8) == pytest.approx(-0.0008)
    with pytest.raises(levels.LevelError):
        levels.per_unit(0.05, 0.04, 0)
    assert levels.agreement_pct(0.1005, 0.1) == pytest.approx(0.5)
    assert levels.agreement_pct(0.0995, 0.1) == pytest.approx(0.5)
    with pytest.raises(levels.LevelError):
        levels.agreement_pct(0.1, 0.0)


def test_trim_bits_twos_complement():
    assert levels.trim_bits(0) == [0, 0, 0, 0, 0]
    assert levels.trim_bits(8) == [0, 0, 0, 1, 0]
    assert levels.trim_bits(15) == [1, 1, 1, 1, 0]
    assert levels.trim_bits(-1) == [1, 1, 1, 1, 1]
    assert levels.trim_bits(-16) == [0, 0, 0, 0, 1]
    for bad in (16, -17, 1.5, "3", None):
        with pytest.raises(levels.LevelError):
            levels.trim_bits(bad)
