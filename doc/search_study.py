# ============================================================================
# search_study.py   Calibrated error of the offset search, Monte Carlo
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from sutchoprfdet import calibration

PERIOD_S = 1 / calibration.F_CHOP_HZ


def linear_study(density_v_rthz, lsb_v, count, seed):
    # the reference search on a linear trim, one seeded error a decision
    rng = np.random.default_rng(seed)
    offsets_v = rng.normal(0.0, 8e-6, count)
    positive = [-lsb_v * (1 << bit) for bit in range(8)]
    negative = [lsb_v * (1 << bit) for bit in range(8)]
    return np.asarray([calibration.calibrated_residual(offset_v, positive, negative,
                                                       density_v_rthz, seed * 100000 + number)[1]
                       for number, offset_v in enumerate(offsets_v)])


def filtered_study(density_v_rthz, lsb_v, count, seed, tau_s, step_s=0.5e-6):
    # The same search on a channel seen through a first-order filter, with
    # white noise of the given density, integrated over each window.
    rng = np.random.default_rng(seed)
    offsets_v = rng.normal(0.0, 8e-6, count)
    code = np.zeros(count)
    level = offsets_v.copy()
    alpha = step_s / tau_s
    sample_sigma = density_v_rthz / np.sqrt(2 * step_s)
    steps_a_period = round(PERIOD_S / step_s)

    def periods(n, integrate):
        nonlocal level
        total = np.zeros(count)
        for _ in range(n * steps_a_period):
            value = offsets_v - code * lsb_v + rng.normal(0.0, sample_sigma, count)
            level = level + alpha * (value - level)
            if integrate:
                total += level
        return total

    for step in calibration.COARSE_STEPS:
        periods(1, False)
        code = code + np.where(periods(calibration.COARSE_PERIODS, True) > 0, step, -step)
    walk_total = np.zeros(count)
    for _ in range(calibration.WALK_DECISIONS):
        periods(1, False)
        up = periods(calibration.WALK_PERIODS, True) > 0
        step = calibration.WALK_STEP
        code = np.clip(code + np.where(up, step, -step), -calibration.CODE_END,
                       calibration.CODE_END)
        walk_total += code
    final = np.floor((walk_total + calibration.WALK_DECISIONS // 2) / calibration.WALK_DECISIONS)
    final[np.abs(final) >= calibration.CODE_END] = 0
    return offsets_v - final * lsb_v


def summary(residuals_v):
    mean, sigma = residuals_v.mean(), residuals_v.std(ddof=1)
    return f"mean {1e6 * mean:+.3f} uV  sigma {1e6 * sigma:.3f} uV  |mean| + 3 sigma " \
           f"{1e6 * (abs(mean) + 3 * sigma):.3f} uV"


def main(argv=None):
    parser = argparse.ArgumentParser(description="calibrated error of the offset search")
    parser.add_argument("--count", type=int, default=2000)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args(argv)

    for density in (70e-9, 88e-9):
        for lsb in (0.31e-6, 0.45e-6, 0.86e-6):
            residuals = linear_study(density, lsb, arguments.count, arguments.seed)
            print(f"linear    e_n {1e9 * density:.0f} nV/rtHz  LSB {1e6 * lsb:.2f} uV  "
                  f"{summary(residuals)}")
    for tau in (160e-6,):
        residuals = filtered_study(73e-9, 0.32e-6, arguments.count, arguments.seed, tau)
        print(f"filtered  e_n 73 nV/rtHz  LSB 0.32 uV  tau {1e6 * tau:.0f} us  "
              f"{summary(residuals)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
