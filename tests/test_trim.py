"""Threshold trim procedure"""

import pytest

from gerstrip.trim import DESIGNED_STEP_FC, MIN_SLOPE_FC, TARGET_FC, TrimError, choose_code, ideal_code

CODES = [0, 8, 15]


def thresholds(offset, slope):
    return [offset + slope * code for code in CODES]


def test_ideal_code_of_a_known_line():
    # 0.04 fC per code, 0.28 fC below the target at code 0: the target is exactly code 7
    assert ideal_code(CODES, thresholds(TARGET_FC - 0.28, 0.04)) == pytest.approx(7.0, abs=1e-9)
    assert choose_code(CODES, thresholds(TARGET_FC - 0.28, 0.04)) == 7


def test_rounding_goes_to_the_nearest_code():
    assert choose_code(CODES, thresholds(TARGET_FC - 0.28 - 0.01, 0.04)) == 7
    assert choose_code(CODES, thresholds(TARGET_FC - 0.28 - 0.03, 0.04)) == 8


def test_codes_are_clipped_to_the_dac_range():
    assert ideal_code(CODES, thresholds(TARGET_FC + 0.2, 0.04)) == pytest.approx(-5.0)
    assert choose_code(CODES, thresholds(TARGET_FC + 0.2, 0.04)) == 0
    assert choose_code(CODES, thresholds(TARGET_FC - 0.8, 0.04)) == 15


def test_falling_or_flat_threshold_fails():
    with pytest.raises(TrimError):
        ideal_code(CODES, thresholds(1.3, -0.04))
    with pytest.raises(TrimError):
        ideal_code(CODES, thresholds(1.0, 0.0))
    # numerically flat fits land either side of zero
    with pytest.raises(TrimError):
        ideal_code(CODES, thresholds(1.0, 8.0e-19))


def test_slope_floor_is_a_quarter_of_the_trim_step():
    assert MIN_SLOPE_FC == pytest.approx(DESIGNED_STEP_FC / 4)
    with pytest.raises(TrimError):
        ideal_code(CODES, thresholds(TARGET_FC - 0.1, 0.9 * MIN_SLOPE_FC))
    assert ideal_code(CODES, thresholds(TARGET_FC - 0.1, 1.1 * MIN_SLOPE_FC)) == pytest.approx(0.1 / (1.1 * MIN_SLOPE_FC))


def test_bad_inputs_fail():
    with pytest.raises(TrimError):
        ideal_code([8], [1.0])
    with pytest.raises(TrimError):
        ideal_code(CODES, [0.7, float("nan"), 1.3])
    with pytest.raises(TrimError):
        ideal_code([8, 8, 8], [1.0, 1.0, 1.0])


def test_signed_trim_about_code_8():
    # Code 8 adds nothing, so the line passes the target plus the channel's offset there
    step = 0.068
    for offset in (-0.2, 0.0, 0.15):
        edges = [TARGET_FC + offset + step * (code - 8) for code in CODES]
        assert ideal_code(CODES, edges) == pytest.approx(8 - offset / step)
    assert choose_code(CODES, [TARGET_FC + step * (code - 8) for code in CODES]) == 8
    assert choose_code(CODES, [TARGET_FC - 8.5 * step + step * (code - 8) for code in CODES]) == 15
