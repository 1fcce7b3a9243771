# ============================================================================
# test_offset_bench.py   trim weights, source resistance, run headers
# ============================================================================

from pathlib import Path

import pytest

from sutchoprfdet import calibration, offset_bench
from sutchoprfdet.model_bench import BlockFailed

CASES = Path(__file__).parent / "cases" / "offset_search"
GAIN = 31.667


def test_weights_are_each_bit_and_sign_over_the_gain():
    positive, negative = calibration.trim_weights_v(CASES / "weights.txt", GAIN)
    assert positive[0] == pytest.approx(-10e-6 / GAIN)
    assert positive[7] == pytest.approx(-1280e-6 / GAIN)
    assert negative[3] == pytest.approx(88e-6 / GAIN)


def test_step_and_range_from_the_weights():
    positive, negative = calibration.trim_weights_v(CASES / "weights.txt", GAIN)
    # full scales of 255 codes: 2550 uV and 2805 uV at the output
    assert calibration.trim_lsb_v(positive, negative) == pytest.approx(10.5e-6 / GAIN)
    assert calibration.trim_range_v(positive, negative) == pytest.approx(2550e-6 / GAIN)
    # the other sign the smaller: the range follows it
    assert calibration.trim_range_v([-w for w in negative], [-w for w in positive]) \
        == pytest.approx(2550e-6 / GAIN)


def test_a_sign_magnitude_code_takes_the_weights_of_its_sign():
    positive, negative = calibration.trim_weights_v(CASES / "weights.txt", GAIN)
    assert calibration.trim_value_v(5, positive, negative) == pytest.approx(-50e-6 / GAIN)
    assert calibration.trim_value_v(-5, positive, negative) == pytest.approx(55e-6 / GAIN)


def test_weights_refuse_a_moved_zero_or_a_garbled_line():
    with pytest.raises(ValueError, match="changed"):
        calibration.trim_weights_v(CASES / "weights_moved.txt", GAIN)
    with pytest.raises(ValueError, match="zero"):
        calibration.trim_weights_v(CASES / "weights_garbled.txt", GAIN)
    with pytest.raises(ValueError):
        calibration.trim_weights_v(CASES / "missing.txt", GAIN)


def test_source_resistance_is_both_nodes_and_refuses_a_negative_one():
    assert offset_bench.source_resistance_ohm(CASES / "source.txt") == pytest.approx(500e3)
    with pytest.raises(ValueError, match="positive"):
        offset_bench.source_resistance_ohm(CASES / "source_swapped.txt")


def test_header_gets_the_new_temperature_and_supply():
    header = "* run\n.option seed=7 reltol=1e-4\n.temp 27\n.param vdd=1.8\n"
    changed = offset_bench.header_at(header, temp_c=-40.0)
    assert ".temp -40\n" in changed and ".param vdd=1.8\n" in changed
    assert ".param vdd=1.62\n" in offset_bench.header_at(header, vdd=1.62)
    assert offset_bench.sample_seed(header) == 7
    with pytest.raises(BlockFailed):
        offset_bench.header_at("* run\n", temp_c=85.0)
    with pytest.raises(BlockFailed):
        offset_bench.sample_seed("* run\n")
