# ============================================================================
# test_drift.py   drift bench helpers
# ============================================================================

import math

import pytest

from sutchoprfdet import drift_bench
from sutchoprfdet.model_bench import BlockFailed


def test_the_header_gets_the_new_temperature():
    header = "* corner tt\n.temp 27\n.option seed=1\n"
    assert drift_bench.temperature_header(header, -40.0) == "* corner tt\n.temp -40\n.option seed=1\n"


def test_a_header_without_one_temperature_line_fails():
    with pytest.raises(BlockFailed):
        drift_bench.temperature_header("* corner tt\n", 85.0)
    with pytest.raises(BlockFailed):
        drift_bench.temperature_header(".temp 27\n.temp 70\n", 85.0)


def test_drift_is_the_ratio_to_the_reference_in_db():
    errors = drift_bench.drift_db({-40.0: 2000.0, 27.0: 1000.0, 85.0: 500.0}, 27.0)
    assert errors[27.0] == 0
    assert errors[-40.0] == pytest.approx(10 * math.log10(2))
    assert errors[85.0] == pytest.approx(-10 * math.log10(2))
