# ============================================================================
# test_sensor_bench.py   Threshold bracket of the sensor's decision
# ============================================================================

import shutil
from pathlib import Path

import pytest

from sutchoprfdet import calibration, sensor_bench
from sutchoprfdet.sensor_bench import Decision

CASES = Path(__file__).parent / "cases" / "sensor_decision"
GAIN = sensor_bench.GAIN


def sensor(threshold_v, start_v=400e-6, slope=-95.0, trip_v=0.0, stuck_high=None):
    """A linear sensor at the filter: DEC is high above the threshold, the
    held integrator crosses trip_v there. stuck_high=(low, high) holds DEC
    high over that span of mean, as a latch that loses its low decisions."""
    calls = []

    def decide(dc_v):
        mean_v = dc_v + start_v
        high = mean_v > threshold_v
        if stuck_high and stuck_high[0] < mean_v < stuck_high[1]:
            high = True
        held_v = trip_v + slope * (mean_v - threshold_v)
        calls.append(dc_v)
        return Decision(dc_v, mean_v, high, held_v, 0.0, 0.0, 0.1)
    return decide, calls


@pytest.mark.parametrize("threshold_uv", [0.4, -0.4, 12.0, -25.0])
def test_bracket_holds_the_threshold_of_either_sign(threshold_uv):
    threshold_v = threshold_uv * 1e-6 * GAIN
    decide, calls = sensor(threshold_v)
    bracket = sensor_bench.find_threshold(decide)
    assert bracket.low.mean_v <= threshold_v < bracket.high.mean_v
    assert bracket.width_v <= sensor_bench.tolerance_v(threshold_v)
    assert bracket.threshold_v / GAIN * 1e6 == pytest.approx(threshold_uv, abs=0.1)
    # the integrator's zero guides it, so a linear sensor needs few runs
    assert len(calls) <= 5


@pytest.mark.parametrize("trip_v", [0.7e-3, -0.7e-3])
def test_a_comparator_trip_off_the_integrator_zero_costs_one_more_run(trip_v):
    decide, calls = sensor(3e-6 * GAIN, trip_v=trip_v)
    bracket = sensor_bench.find_threshold(decide)
    assert bracket.threshold_v / GAIN * 1e6 == pytest.approx(3.0, abs=0.1)
    assert len(calls) <= 4


def test_a_comparator_trip_far_off_the_integrator_zero_is_still_bracketed():
    decide, _ = sensor(3e-6 * GAIN, trip_v=0.02)
    bracket = sensor_bench.find_threshold(decide)
    assert bracket.threshold_v / GAIN * 1e6 == pytest.approx(3.0, abs=0.1)


def test_a_latch_that_loses_low_decisions_moves_the_bracket_to_its_flip():
    # DEC reads 1 down to -80 uV although the integrator crosses zero at 0
    decide, _ = sensor(0.0, stuck_high=(-80e-6 * GAIN, 40e-6 * GAIN))
    bracket = sensor_bench.find_threshold(decide)
    assert bracket.threshold_v / GAIN * 1e6 == pytest.approx(-80.0, abs=2.0)


def test_a_decision_that_never_changes_fails():
    def always_high(dc_v):
        return Decision(dc_v, dc_v, True, -95 * dc_v, 0.0, 0.0, 0.1)
    with pytest.raises(ValueError, match="no bracket"):
        sensor_bench.find_threshold(always_high)


def test_a_mean_that_does_not_follow_the_dc_fails():
    def drifting(dc_v):
        mean_v = 2 * dc_v + 1e-4
        return Decision(dc_v, mean_v, mean_v > 0, -95 * mean_v, 0.0, 0.0, 0.1)
    with pytest.raises(ValueError, match="start transient"):
        sensor_bench.find_threshold(drifting)


class FolderRunner:
    # stands in for the ngspice runner: each run's folder holds one case file
    def __init__(self, root, case):
        self.root = Path(root)
        self.case = case
        self.overrides = []

    def run(self, name, deck):
        folder = self.root / name
        folder.mkdir()
        shutil.copy(CASES / self.case, folder / "decision.txt")
        return folder


def test_decision_file_reads_its_level_and_refuses_a_midway_or_garbled_one(tmp_path):
    decision = sensor_bench.run_decision(FolderRunner(tmp_path, "decision.txt"), "a", 1e-3)
    assert decision.high and decision.dc_v == 1e-3
    assert decision.mean_v == pytest.approx(421.492e-6)
    with pytest.raises(ValueError, match="logic level"):
        sensor_bench.run_decision(FolderRunner(tmp_path, "decision_midway.txt"), "b", 0.0)
    with pytest.raises(ValueError):
        sensor_bench.run_decision(FolderRunner(tmp_path, "decision_garbled.txt"), "c", 0.0)


def test_search_against_a_threshold_nulls_the_channel_there():
    # 1 uV a code, no noise: the walk ends about the threshold, not at zero
    positive = [-1e-6 * 2 ** bit for bit in range(8)]
    negative = [1e-6 * 2 ** bit for bit in range(8)]
    for threshold_v in (-20e-6, 20e-6):
        _, residual_v = calibration.calibrated_residual(30e-6, positive, negative, 1e-12, 1,
                                                        threshold_v=threshold_v)
        assert residual_v == pytest.approx(threshold_v, abs=5e-6)
