# ============================================================================
# offset_bench.py   Residual offset, trim search and calibrated residual
# ============================================================================

import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from sutchoprfdet import calibration, drift_bench, measure, model
from sutchoprfdet.model_bench import BlockFailed, environment_runner
from sutchoprfdet.post import print_figure
from sutchoprfdet.spice_output import read_figures, read_wrdata, require

PERIOD_S = 20e-6
SETTLE_S = 30e-6
GAIN = 31.667
TEST_CURRENT_A = 1e-9

# calibration at 27 C and 1.8 V, then the code held at these
HELD = (("m40c", {"temp": -40.0}), ("85c", {"temp": 85.0}),
        ("1v62", {"vdd": 1.62}), ("1v98", {"vdd": 1.98}))

DECKS = Path("benches")


# ----------------------------------------------------------------------------
# Run files
# ----------------------------------------------------------------------------

def window_offset_v(folder):
    data = read_wrdata(folder / "offset.dat", columns=2)
    return measure.offset_uv(data[:, 0], data[:, 1], PERIOD_S, SETTLE_S, GAIN) * 1e-6


def source_resistance_ohm(path):
    # each node's DC resistance to its surroundings, from a 1 nA test current
    table = calibration.read_keyed(path, {"zero": 2, "vdet": 1, "vref": 1})
    r_det = (table["vdet"][0] - table["zero"][0]) / TEST_CURRENT_A
    r_ref = (table["vref"][0] - table["zero"][1]) / TEST_CURRENT_A
    if not (r_det > 0 and r_ref > 0):
        raise ValueError(f"{path}: expected positive node resistances, found {r_det:.6g} and "
                         f"{r_ref:.6g} ohm")
    return r_det + r_ref


# ----------------------------------------------------------------------------
# Quantities
# ----------------------------------------------------------------------------

def decision_density(amplifier_v_rthz, r_source_ohm, temp_c):
    return math.hypot(amplifier_v_rthz, model.detector_density(temp_c, r_source_ohm))


def sample_seed(header):
    # the mismatch seed of the run, which a nominal run carries as well
    seeds = re.findall(r"(?m)^\.option seed=(\d+)", header)
    if len(seeds) != 1:
        raise BlockFailed(f"expected one seed option in the header, found {len(seeds)}")
    return int(seeds[0])


def header_at(header, temp_c=None, vdd=None):
    if temp_c is not None:
        header = drift_bench.temperature_header(header, temp_c)
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param vdd=\S+[ \t]*$", f".param vdd={vdd:g}", header)
        if count != 1:
            raise BlockFailed(f"expected one .param vdd line in the header, found {count}")
    return header


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def calibrated_window(runner, name, code, header):
    runner.header = header
    runner.overrides = [f".param trim_code={code}"]
    try:
        folder = runner.run(name, DECKS / "offset_period.sp")
    finally:
        runner.overrides = []
    return window_offset_v(folder)


def amplifier_density(runner):
    noise = runner.run("noise", DECKS / "decision_noise.sp")
    (density,) = require(read_figures(noise / "noise.txt", known=["amplifier_v_rthz"]),
                         ["amplifier_v_rthz"])
    return density


@dataclass(frozen=True)
class Calibrated:
    offset_v: float
    positive_v: list
    negative_v: list
    r_source_ohm: float
    density_v_rthz: float
    result: calibration.Result
    expected_v: float
    calibrated_v: float


def calibrate_sample(runner, temp_c, threshold_v=0.0):
    """Untrimmed window, trim weights and decision noise of the run's
    sample, the seeded search against the sensor's threshold, and the
    window again at the code found."""
    folder = runner.run("search", DECKS / "offset_search.sp")
    offset_v = window_offset_v(folder)
    positive_v, negative_v = calibration.trim_weights_v(folder / "weights.txt", GAIN)
    r_source = source_resistance_ohm(folder / "source.txt")

    density = decision_density(amplifier_density(runner), r_source, temp_c)

    seed = calibration.DECISION_NOISE_SEED_BASE + sample_seed(runner.header)
    result, expected_v = calibration.calibrated_residual(offset_v, positive_v, negative_v, density,
                                                         seed, threshold_v)
    calibrated_v = calibrated_window(runner, "calibrated", result.code, runner.header)
    return Calibrated(offset_v, positive_v, negative_v, r_source, density, result, expected_v,
                      calibrated_v)


def print_calibrated(sample):
    print_figure("offset_uv", 1e6 * sample.offset_v)
    print_figure("offset_calibrated_uv", 1e6 * sample.calibrated_v)
    print_figure("trim_code", sample.result.code)
    print_figure("calibration_fail", int(sample.result.fail))
    print_figure("trim_expected_uv", 1e6 * sample.expected_v)


def run_offset(runner, temp_c, held):
    header = runner.header
    sample = calibrate_sample(runner, temp_c)
    positive_v, negative_v = sample.positive_v, sample.negative_v

    print_calibrated(sample)
    print_figure("trim_lsb_uv", 1e6 * calibration.trim_lsb_v(positive_v, negative_v))
    print_figure("trim_range_uv", 1e6 * calibration.trim_range_v(positive_v, negative_v))
    print_figure("source_kohm", sample.r_source_ohm / 1e3)
    print_figure("decision_noise_nv_rthz", 1e9 * sample.density_v_rthz)
    print_figure("final_decision_sigma_uv",
                 1e6 * calibration.decision_sigma_v(sample.density_v_rthz,
                                                    calibration.WALK_PERIODS))

    if held:
        for tag, change in HELD:
            changed = header_at(header, change.get("temp"), change.get("vdd"))
            held_v = calibrated_window(runner, f"held_{tag}", sample.result.code, changed)
            print_figure(f"offset_held_{tag}_uv", 1e6 * held_v)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sutchoprfdet.offset_bench")
    parser.add_argument("--held-corner", metavar="NAME",
                        help="at this corner, rerun the calibrated window with the code held "
                             "at -40 and 85 C and at 1.62 and 1.98 V")
    arguments = parser.parse_args(argv)

    try:
        runner = environment_runner(["SIGNOFF_TEMP", "SIGNOFF_CORNER"])
        # The held windows calibrate at 27 C and 1.8 V, so a run of the corner
        # at another temperature or supply prints none.
        held = (arguments.held_corner == os.environ["SIGNOFF_CORNER"]
                and float(os.environ["SIGNOFF_TEMP"]) == 27.0
                and re.search(r"(?m)^\.param vdd=1\.8\s*$", runner.header) is not None)
        run_offset(runner, float(os.environ["SIGNOFF_TEMP"]), held)
    except (BlockFailed, ValueError, OSError) as error:
        print(f"offset bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
