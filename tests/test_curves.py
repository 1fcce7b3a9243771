# ============================================================================
# test_curves.py   Readers of the datasheet plot generator
# ============================================================================

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"

spec = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves)


def test_s11_of_50_and_100_ohm_loads():
    _, s11_db, worst_db = curves.s11_curve(CASES / "curves_s11", "tt")
    assert worst_db == pytest.approx(-9.542, abs=1e-3)
    assert s11_db == pytest.approx([-9.542] * 3, abs=1e-3)

    _, _, worst_db = curves.s11_curve(CASES / "curves_s11", "fast")
    assert worst_db < -100


def test_offset_reader_refuses_a_garbled_post_log_or_no_samples():
    with pytest.raises(ValueError, match="tt_sample_2.*offset_uv"):
        curves.offsets_uv(CASES / "curves_offset", "tt")
    with pytest.raises(ValueError, match="slow_sample_N"):
        curves.offsets_uv(CASES / "curves_offset", "slow")


def test_calibrated_reader_takes_the_command_log_and_refuses_a_missing_figure():
    assert curves.offsets_uv(CASES / "curves_calibrated", "tt").tolist() == [7.5, -2.5]
    with pytest.raises(ValueError, match="tt_sample_2.*offset_calibrated_uv"):
        curves.offsets_uv(CASES / "curves_calibrated", "tt", "offset_calibrated_uv")
