# ============================================================================
# test_post.py   Command line as signoff runs it
# ============================================================================

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
DRIFT = ROOT / "tests" / "cases" / "drift"


def post(*arguments, signoff_dir=None):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    if signoff_dir:
        environment["SIGNOFF_DIR"] = signoff_dir
    return subprocess.run([sys.executable, "-m", "sutchoprfdet.post", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figure(result):
    assert result.returncode == 0, result.stderr
    name, value = result.stdout.strip().split(" = ")
    return name, float(value)


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_s11_of_rc_port():
    name, value = figure(post("s11", "tests/cases/rc_port.dat"))
    assert name == "s11_db"
    assert value == pytest.approx(-5.1507, abs=1e-3)


def test_s11_read_from_run_folder():
    name, value = figure(post("s11", "rc_port.dat", signoff_dir=str(ROOT / "tests" / "cases")))
    assert name == "s11_db"
    assert value == pytest.approx(-5.1507, abs=1e-3)


def test_offset_of_square():
    result = post("offset", "tests/cases/square_uneven.dat",
                  "--period-us", "20", "--settle-us", "10", "--gain", "10")
    assert figure(result) == ("offset_uv", pytest.approx(100, rel=1e-5))


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


# the shifted square is 0.5 mV lower, 50 uV at a gain of 10
def test_cascode_step_of_two_squares():
    values = figures(post("cascode_step", "tests/cases/square_uneven.dat",
                          "tests/cases/square_shifted.dat", "--step", "tests/cases/step_1mv.txt",
                          "--period-us", "20", "--settle-us", "10", "--gain", "10"))
    assert values["unstepped_offset_uv"] == pytest.approx(100, rel=1e-5)
    assert values["stepped_offset_uv"] == pytest.approx(50, rel=1e-5)
    assert values["cascode_step_uv"] == pytest.approx(-50, rel=1e-5)


def test_sensitivity_and_its_swapped_sign():
    # 0.2 mV over 0.1 uW, with a last step of 1 uV halving: 1 uV still to come
    values = figures(post("sensitivity", "tests/cases/sensitivity_windows.txt", "--p-dbm", "-40"))
    assert values["sensitivity_v_per_w"] == pytest.approx(2000, rel=1e-5)
    assert values["sensitivity_unsettled_pct"] == pytest.approx(100 * 1e-6 / 201e-6, rel=1e-5)
    values = figures(post("sensitivity", "tests/cases/sensitivity_swapped.txt", "--p-dbm", "-40"))
    assert values["sensitivity_v_per_w"] == pytest.approx(-2000, rel=1e-5)


# 0.3 V over 1 uW
def test_responsivity_of_channel():
    result = post("responsivity", "tests/cases/channel.txt", "--p-dbm", "-30")
    assert figure(result) == ("responsivity_v_per_w", pytest.approx(3e5, rel=1e-5))


# 2500, 2000 and 1600 V/W once the halving tails are added
def test_drift_transient_over_three_temperatures():
    values = figures(post("drift_transient", "detected_-40.txt", "detected_27.txt",
                          "detected_85.txt", "--p-dbm", "-40", signoff_dir=str(DRIFT)))
    assert values["sensitivity_m40c_v_per_w"] == pytest.approx(2500, rel=1e-5)
    assert values["sensitivity_27c_v_per_w"] == pytest.approx(2000, rel=1e-5)
    assert values["sensitivity_85c_v_per_w"] == pytest.approx(1600, rel=1e-5)
    assert values["sensitivity_85c_unsettled_pct"] == pytest.approx(100 * 1e-6 / 160e-6, rel=1e-5)
    assert values["error_m40c_db"] == pytest.approx(0.96910, abs=1e-5)
    assert values["error_85c_db"] == pytest.approx(-0.96910, abs=1e-5)
    assert values["drift_transient_db"] == pytest.approx(0.96910, abs=1e-5)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments, message", [
    (["s11", "tests/cases/truncated_row.dat"],            "truncated_row.dat:5: expected 3 columns"),
    (["s11", "tests/cases/nan_value.dat"],                "found 'nan'"),
    (["s11", "tests/cases/empty.dat"],                    "found an empty file"),
    (["s11", "tests/cases/absent.dat"],                   "found none"),
    (["offset", "tests/cases/rc_port.dat", "--period-us", "20", "--settle-us", "10", "--gain", "10"],
     "expected 2 columns, found 3"),
    (["cascode_step", "tests/cases/square_uneven.dat", "tests/cases/square_uneven.dat", "--step",
      "tests/cases/step_none.txt", "--period-us", "20", "--settle-us", "10", "--gain", "10"],
     "expected a threshold step"),
    (["sensitivity", "tests/cases/sensitivity_no_number.txt", "--p-dbm", "-40"], "for 'v_on'"),
    (["sensitivity", "tests/cases/sensitivity_missing.txt", "--p-dbm", "-40"],   "found no v_on"),
])
def test_garbled_input_exits_non_zero(arguments, message):
    result = post(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


@pytest.mark.parametrize("files, message", [
    (["detected_-40.txt", "detected_27.txt", "detected_85_absent.txt"], "found none"),
    (["detected_-40.txt", "detected_27.txt", "detected_85_no_number.txt"], "for 'v_on'"),
    (["detected_-40.txt", "detected_27.txt", "detected_85_no_temperature.txt"], "found no temp_c"),
    (["detected_-40.txt", "detected_27.txt", "detected_85_no_tail.txt"], "expected a settling tail"),
    (["detected_-40.txt", "detected_27.txt", "detected_85_swapped.txt"], "of one sign"),
    (["detected_-40.txt", "detected_85.txt"], "expected 27 C and another temperature"),
    (["detected_27.txt"], "expected 27 C and another temperature"),
    (["detected_-40.txt", "detected_27.txt", "detected_27.txt"], "found a second"),
])
def test_drift_transient_without_every_figure_exits_non_zero(files, message):
    result = post("drift_transient", *files, "--p-dbm", "-40", signoff_dir=str(DRIFT))
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_relative_path_outside_run_folder_is_not_found():
    result = post("s11", "tests/cases/rc_port.dat", signoff_dir="/nonexistent")
    assert result.returncode != 0
    assert "/nonexistent/tests/cases/rc_port.dat" in result.stderr
