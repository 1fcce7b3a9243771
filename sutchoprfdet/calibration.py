# ============================================================================
# calibration.py   Start-up offset search, reference of cal_logic
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from sutchoprfdet.spice_output import read_lines

CODE_END = 255                     # sign and eight bits

# coarse binary steps, code units, each over eight chopper periods
COARSE_STEPS = (128, 64, 32, 16)
COARSE_PERIODS = 8

# up-down walk, averaged, each decision over six chopper periods
WALK_DECISIONS = 64
WALK_STEP = 8
WALK_PERIODS = 6

# one warm-up period, one reset-and-compare period ahead of each decision's
# integration, one after the last, and the two-stage CAL synchroniser
WARMUP_PERIODS = 1
SYNC_PERIODS = 2

F_CHOP_HZ = 50e3

# The decision errors of mismatch sample N are drawn with seed N plus this,
# apart from every mismatch seed that the rows and the model use.
DECISION_NOISE_SEED_BASE = 50000

# held-phase weight runs: code zero, each bit of either sign, code zero again
WEIGHT_KEYS = ("first", *(f"+{bit}" for bit in range(8)), *(f"-{bit}" for bit in range(8)),
               "zero")


def decision_periods():
    return [COARSE_PERIODS] * len(COARSE_STEPS) + [WALK_PERIODS] * WALK_DECISIONS


def calibration_periods():
    # CAL rising to CAL_DONE rising
    decisions = decision_periods()
    return SYNC_PERIODS + WARMUP_PERIODS + sum(n + 1 for n in decisions) + 1


def calibration_time_s():
    return calibration_periods() / F_CHOP_HZ


def decision_sigma_v(density_v_rthz, periods, f_chop_hz=F_CHOP_HZ):
    # input-referred noise of the mean over whole periods, e_n / sqrt(2 T)
    return density_v_rthz / math.sqrt(2 * periods / f_chop_hz)


def clamp(code):
    return max(-CODE_END, min(CODE_END, code))


@dataclass(frozen=True)
class Result:
    code: int
    fail: bool
    trial_codes: tuple     # code applied during each decision


def search(decide):
    """Run the search. decide(code, index, periods) returns True where the
    channel's mean output at that code is positive. A positive code lowers
    the output."""
    code = 0
    trials = []
    index = 0
    for step in COARSE_STEPS:
        trials.append(code)
        code += step if decide(code, index, COARSE_PERIODS) else -step
        index += 1

    total = 0
    for _ in range(WALK_DECISIONS):
        trials.append(code)
        code = clamp(code + (WALK_STEP if decide(code, index, WALK_PERIODS) else -WALK_STEP))
        total += code
        index += 1

    # round half up, as the logic's add and arithmetic shift do
    final = (total + WALK_DECISIONS // 2) // WALK_DECISIONS
    if abs(final) >= CODE_END:
        return Result(0, True, tuple(trials))
    return Result(final, False, tuple(trials))


def trim_value_v(code, positive_weights_v, negative_weights_v):
    # input-referred trim of a sign-magnitude code from each bit's own weight
    weights = positive_weights_v if code >= 0 else negative_weights_v
    magnitude = abs(code)
    return sum(w for bit, w in enumerate(weights) if magnitude >> bit & 1)


def trim_lsb_v(positive_weights_v, negative_weights_v):
    # mean step over both full scales
    return (sum(negative_weights_v) - sum(positive_weights_v)) / (2 * CODE_END)


def trim_range_v(positive_weights_v, negative_weights_v):
    # the smaller full scale, either sign
    return min(-sum(positive_weights_v), sum(negative_weights_v))


def seeded_search(offset_v, positive_weights_v, negative_weights_v, density_v_rthz, seed,
                  threshold_v=0.0):
    """Search on a linear channel, offset plus trim, each decision with a
    seeded Gaussian error of its own noise sigma, against the sensor's
    threshold referred to the channel input."""
    rng = np.random.default_rng(seed)

    def decide(code, index, periods):
        sigma = decision_sigma_v(density_v_rthz, periods)
        level = offset_v + trim_value_v(code, positive_weights_v, negative_weights_v)
        return level + rng.normal(0.0, sigma) > threshold_v

    return search(decide)


def calibrated_residual(offset_v, positive_weights_v, negative_weights_v, density_v_rthz, seed,
                        threshold_v=0.0):
    """The seeded search's result and the linear channel's residual at it."""
    result = seeded_search(offset_v, positive_weights_v, negative_weights_v, density_v_rthz,
                           seed, threshold_v)
    residual_v = offset_v + trim_value_v(result.code, positive_weights_v, negative_weights_v)
    return result, residual_v


# ----------------------------------------------------------------------------
# Trim weights from a run
# ----------------------------------------------------------------------------

def read_keyed(path, columns):
    """Lines of a key and its numbers, each key once; columns maps each
    expected key to its count of numbers."""
    path, lines = read_lines(path)
    table = {}
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        key = fields[0]
        values = [measure_number(field) for field in fields[1:]]
        if key in table:
            raise ValueError(f"{path}:{number}: expected '{key}' once, found it again")
        if key not in columns or len(values) != columns[key] or None in values:
            raise ValueError(f"{path}:{number}: expected one of {sorted(columns)} with its "
                             f"numbers, found '{line.strip()}'")
        table[key] = values
    missing = [key for key in columns if key not in table]
    if missing:
        raise ValueError(f"{path}: expected lines {', '.join(missing)}")
    return table


def measure_number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def trim_weights_v(path, gain, tolerance_v=1e-9):
    """Input-referred trim of each bit, each sign, from held-phase outputs
    at single-bit codes of either sign."""
    table = read_keyed(path, {key: 1 for key in WEIGHT_KEYS})
    zero_v = table["zero"][0]
    if abs(zero_v - table["first"][0]) > tolerance_v:
        raise ValueError(f"{path}: code zero read {table['first'][0]:.9g} V first and "
                         f"{zero_v:.9g} V after the bit steps, so the circuit changed")
    positive = [(table[f"+{bit}"][0] - zero_v) / gain for bit in range(8)]
    negative = [(table[f"-{bit}"][0] - zero_v) / gain for bit in range(8)]
    return positive, negative
