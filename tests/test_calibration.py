# ============================================================================
# test_calibration.py   Known answers of the reference offset search
# ============================================================================

import math

import numpy as np
import pytest

from sutchoprfdet import calibration


def linear(offset):
    # noiseless channel: the output is positive while the code is below the offset
    return lambda code, index, periods: offset - code > 0


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset, code", [(37.3, 36), (-37.3, -36), (83.6, 84), (-83.6, -84),
                                          (-0.5, -4)])
def test_noiseless_search_known_codes(offset, code):
    result = calibration.search(linear(offset))
    assert result.code == code
    assert not result.fail


ONE_CODE_MISS = pytest.mark.xfail(strict=True, reason="without decision noise the walk settles "
                                  "into a cycle between two codes eight apart, whose mean can be up "
                                  "to four codes from the null")


@pytest.mark.parametrize("offset", [pytest.param(37.3, marks=ONE_CODE_MISS),
                                    pytest.param(-37.3, marks=ONE_CODE_MISS), 83.6, -83.6])
def test_noiseless_search_ends_within_one_code(offset):
    assert abs(calibration.search(linear(offset)).code - offset) <= 1


def test_first_trials_follow_the_sign():
    assert calibration.search(linear(37.3)).trial_codes[:5] == (0, 128, 64, 32, 48)
    assert calibration.search(linear(-37.3)).trial_codes[:5] == (0, -128, -64, -32, -48)


def test_noiseless_search_within_half_a_walk_step_everywhere():
    offsets = np.arange(-245.0, 245.0, 0.1)
    errors = [calibration.search(linear(offset)).code - offset for offset in offsets]
    assert max(abs(error) for error in errors) <= calibration.WALK_STEP / 2


@ONE_CODE_MISS
def test_noiseless_search_within_one_code_everywhere():
    offsets = np.arange(-245.0, 245.0, 0.1)
    errors = [calibration.search(linear(offset)).code - offset for offset in offsets]
    assert max(abs(error) for error in errors) <= 1


@pytest.mark.parametrize("level", [True, False])
def test_stuck_decisions_fail_with_code_zero(level):
    result = calibration.search(lambda code, index, periods: level)
    assert result.fail
    assert result.code == 0
    assert result.trial_codes[-1] == (255 if level else -255)


# Up to the end code, then one down in every 8 or 32 decisions: the mean of
# the walk rounds to 254 in the first and to the end code in the second.
def test_end_code_found_by_rounding():
    kept = calibration.search(lambda code, index, periods: index % 8 != 7)
    failed = calibration.search(lambda code, index, periods: index % 32 != 31)
    assert (kept.code, kept.fail) == (254, False)
    assert (failed.code, failed.fail) == (0, True)


# ----------------------------------------------------------------------------
# Timing and noise
# ----------------------------------------------------------------------------

def test_calibration_periods():
    assert calibration.calibration_periods() == 488
    assert calibration.calibration_time_s() == pytest.approx(9.76e-3)


def test_decision_sigma():
    assert calibration.decision_sigma_v(70e-9, 8) == pytest.approx(70e-9 / math.sqrt(2 * 160e-6),
                                                                   rel=1e-12)
