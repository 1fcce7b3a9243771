# ============================================================================
# cal_cases.py   Known answers for the cal_logic testbench
# ============================================================================

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sutchoprfdet import calibration

HEADER = "# cal_logic cases, written by python3 -m sutchoprfdet.cal_cases"
DEFAULT_PATH = Path("tests/cases/cal_logic.txt")

DECISIONS = len(calibration.decision_periods())

# Flows of the testbench. The stuck flows hold DEC at one level whatever the
# sensor integrates; the others answer from the offset and the error sequence.
FLOWS = ("normal", "stuck_high", "stuck_low", "restart", "reset", "stop", "stop_reset")

# a forced decision, far beyond any code
FORCE = 1000.0


@dataclass(frozen=True)
class Case:
    name: str
    flow: str
    offset: float                  # code units
    errors: tuple = (0.0,) * DECISIONS


def decide_for(case):
    if case.flow == "stuck_high":
        return lambda code, index, periods: True
    if case.flow == "stuck_low":
        return lambda code, index, periods: False
    # the same sum and comparison as the testbench's sensor model
    return lambda code, index, periods: case.offset + case.errors[index] - code > 0


def forced(coarse, walk):
    decisions = [*coarse, *walk]
    assert len(decisions) == DECISIONS
    return tuple(FORCE if up else -FORCE for up in decisions)


def noise(seed, sigma):
    return tuple(float(x) for x in np.random.default_rng(seed).normal(0.0, sigma, DECISIONS))


def step_at(index, size):
    return tuple(0.0 if k < index else size for k in range(DECISIONS))


# ----------------------------------------------------------------------------
# Cases
# ----------------------------------------------------------------------------

def cases():
    walk_ups_first = [1] * 40 + [0] * 24
    walk_downs_first = [0] * 24 + [1] * 40
    return [
        Case("offset_plus", "normal", 37.3),
        Case("offset_minus", "normal", -37.3),
        Case("small_plus_noisy", "normal", 5.4, noise(11, 2.0)),
        Case("small_minus_noisy", "normal", -5.4, noise(11, 2.0)),
        Case("half_code", "normal", -0.5),
        Case("inside_high_end", "normal", 245.7),
        Case("inside_low_end", "normal", -245.7),
        Case("end_high", "normal", 1000.0),
        Case("end_low", "normal", -1000.0),
        Case("order_ups_first", "normal", 0.0, forced([1, 0, 1, 0], walk_ups_first)),
        Case("order_downs_first", "normal", 0.0, forced([1, 0, 1, 0], walk_downs_first)),
        Case("coarse_order_a", "normal", 0.0, forced([1, 1, 0, 0], [1, 0] * 32)),
        Case("coarse_order_b", "normal", 0.0, forced([0, 0, 1, 1], [1, 0] * 32)),
        Case("stuck_high", "stuck_high", 0.0),
        Case("stuck_low", "stuck_low", 0.0),
        Case("rf_present", "normal", 400.0),
        Case("rf_rises_mid_search", "normal", 12.6, step_at(40, 400.0)),
        Case("cal_during_search", "restart", 21.7),
        Case("reset_during_search", "reset", -44.1),
        Case("clock_stops", "stop", -63.2),
        Case("reset_while_stopped", "stop_reset", 63.2),
    ]


def line(case):
    result = calibration.search(decide_for(case))
    numbers = [repr(case.offset), str(result.code), str(int(result.fail)),
               *map(repr, case.errors), *map(str, result.trial_codes)]
    return " ".join([case.name, case.flow, *numbers])


def text(chosen=None):
    chosen = cases() if chosen is None else chosen
    if len({case.name for case in chosen}) != len(chosen):
        raise ValueError("case names must differ")
    if any(case.flow not in FLOWS or len(case.errors) != DECISIONS for case in chosen):
        raise ValueError("each case needs a known flow and one error a decision")
    return "\n".join([HEADER, *map(line, chosen)]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the cal_logic case file")
    parser.add_argument("path", nargs="?", default=str(DEFAULT_PATH))
    arguments = parser.parse_args(argv)
    Path(arguments.path).write_text(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
