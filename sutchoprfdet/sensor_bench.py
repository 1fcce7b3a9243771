# ============================================================================
# sensor_bench.py   Sensor threshold from its latched decision
# ============================================================================

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from sutchoprfdet import calibration, offset_bench
from sutchoprfdet.model_bench import BlockFailed, environment_runner
from sutchoprfdet.post import print_figure

GAIN = 31.667

# Bracket of the threshold, at the channel input: 0.2 uV, or 2 % of a
# threshold so far out that the sensor has failed anyway.
RESOLUTION_V = 0.2e-6
RELATIVE_RESOLUTION = 0.02
MAX_DECISIONS = 20

# held integrator per volt of mean input at the filter, near the corners'
# own values, for the first estimate only
NOMINAL_SLOPE = -95.0

DECKS = Path("benches")
DECISION_KEYS = ("mean_v", "dec", "held_v", "storage_drift_v", "q_span", "swing_v", "o1_span_v")


@dataclass(frozen=True)
class Decision:
    dc_v: float          # DC difference at the filter's input
    mean_v: float        # window mean of the unloaded filter copy
    high: bool           # latched DEC at the sampling edge
    held_v: float        # integrator at the compare, less its auto-zero value
    storage_drift_v: float
    q_span: float
    swing_v: float


@dataclass(frozen=True)
class Bracket:
    low: Decision
    high: Decision
    decisions: tuple

    @property
    def threshold_v(self):
        # at the filter, VOP - VON
        return (self.low.mean_v + self.high.mean_v) / 2

    @property
    def width_v(self):
        return self.high.mean_v - self.low.mean_v


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def tolerance_v(estimate_v, gain=GAIN):
    # at the filter
    return max(RESOLUTION_V * gain, RELATIVE_RESOLUTION * abs(estimate_v))


def held_zero_v(decisions):
    """Mean input at which the held integrator crosses zero, a line through
    the two decisions nearest it; one decision takes the nominal slope."""
    ordered = sorted(decisions, key=lambda d: abs(d.held_v))
    first = ordered[0]
    slope = NOMINAL_SLOPE
    for other in ordered[1:]:
        if abs(other.mean_v - first.mean_v) > 1e-9:
            slope = (other.held_v - first.held_v) / (other.mean_v - first.mean_v)
            break
    if slope == 0 or not math.isfinite(slope):
        return None
    return first.mean_v - first.held_v / slope


def find_threshold(decide, gain=GAIN, max_decisions=MAX_DECISIONS):
    """Bracket the input at which the latched decision changes. decide(dc_v)
    returns a Decision. The window mean is the DC plus whatever start
    transient the filter has, the same in every run, so the probes are
    placed in mean and commanded in DC. The held integrator's zero guides
    the probes. Where the decisions disagree with it, the probes step out
    from the bracket's end nearest it and then bisect, so a sensor whose
    decision disagrees with its integrator is still bracketed by its own
    decisions."""
    decisions = [decide(0.0)]
    start_v = decisions[0].mean_v - decisions[0].dc_v

    while True:
        lows = [d for d in decisions if not d.high]
        highs = [d for d in decisions if d.high]
        low = max(lows, key=lambda d: d.mean_v) if lows else None
        high = min(highs, key=lambda d: d.mean_v) if highs else None
        guide = held_zero_v(decisions)

        if low and high:
            if high.mean_v <= low.mean_v:
                raise ValueError(f"decision not monotonic: DEC 1 at {high.mean_v:.6g} V and "
                                 f"DEC 0 at {low.mean_v:.6g} V")
            tolerance = tolerance_v((low.mean_v + high.mean_v) / 2, gain)
            if high.mean_v - low.mean_v <= tolerance:
                return Bracket(low, high, tuple(decisions))
            middle = (low.mean_v + high.mean_v) / 2
            if guide is None or len(decisions) > max_decisions // 2:
                target = middle
            elif low.mean_v < guide < high.mean_v:
                # a probe just beyond the guide on the wider side
                side = 1 if guide - low.mean_v < high.mean_v - guide else -1
                target = guide + side * 0.45 * tolerance
            else:
                # The comparator trips off the integrator's zero, so the flip
                # lies near the end of the bracket nearest the guide: steps
                # from that end, doubling.
                near = low if guide <= low.mean_v else high
                side = 1 if near is low else -1
                past = [d for d in decisions
                        if (d.mean_v - guide) * side > 0 and d.high == near.high]
                target = near.mean_v + side * 0.9 * tolerance * 2 ** (len(past) - 1)
            if not low.mean_v < target < high.mean_v:
                target = middle
        else:
            # One side still open: just past the guide where it lies ahead,
            # otherwise a step that doubles with each decision on that side.
            known = low or high
            side = 1 if low else -1
            tolerance = tolerance_v(known.mean_v, gain)
            steps = len([d for d in decisions[1:] if d.high == known.high]) or 1
            target = known.mean_v + side * 0.9 * tolerance * 2 ** (steps - 1)
            if guide is not None:
                beyond = guide + side * 0.45 * tolerance_v(guide, gain)
                if (beyond - known.mean_v) * side > 0.1 * tolerance:
                    target = beyond

        if len(decisions) >= max_decisions:
            raise ValueError(f"no bracket of the threshold within {max_decisions} decisions "
                             f"(low {low.mean_v if low else None}, "
                             f"high {high.mean_v if high else None})")
        decision = decide(target - start_v)
        moved = decision.mean_v - decision.dc_v - start_v
        if abs(moved) > 0.05 * tolerance_v(0.0, gain):
            raise ValueError(f"window mean moved {moved:.6g} V against the DC, expected the same "
                             f"start transient in every run")
        decisions.append(decision)


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_decision(runner, name, dc_v):
    runner.overrides = [f".param dc={dc_v:.12g}"]
    try:
        folder = runner.run(name, DECKS / "sensor_decision.sp")
    finally:
        runner.overrides = []
    table = calibration.read_keyed(folder / "decision.txt", {key: 1 for key in DECISION_KEYS})
    value = {key: table[key][0] for key in DECISION_KEYS}
    if not (value["dec"] < 0.1 or value["dec"] > 0.9):
        raise ValueError(f"{name}: expected DEC at a logic level, found {value['dec']:.3g} of "
                         f"the supply")
    return Decision(dc_v, value["mean_v"], value["dec"] > 0.5, value["held_v"],
                    value["storage_drift_v"], value["q_span"], value["swing_v"])


def run_sensor(runner, temp_c):
    count = iter(range(1, MAX_DECISIONS + 1))
    bracket = find_threshold(lambda dc_v: run_decision(runner, f"decision_{next(count):02d}",
                                                       dc_v))
    threshold_v = bracket.threshold_v / GAIN

    print_figure("threshold_uv", 1e6 * threshold_v)
    print_figure("bracket_uv", 1e6 * bracket.width_v / GAIN)
    print_figure("decisions", len(bracket.decisions))
    print_figure("storage_drift_mv",
                 1e3 * max(abs(bracket.low.storage_drift_v), abs(bracket.high.storage_drift_v)))
    print_figure("latch_span", max(d.q_span for d in bracket.decisions))
    print_figure("swing_mv", 1e3 * max(d.swing_v for d in bracket.decisions))

    # the offset bench's search on the same sample, against this threshold
    offset_bench.print_calibrated(offset_bench.calibrate_sample(runner, temp_c, threshold_v))


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m sutchoprfdet.sensor_bench").parse_args(argv)

    try:
        runner = environment_runner(["SIGNOFF_TEMP"])
        run_sensor(runner, float(os.environ["SIGNOFF_TEMP"]))
    except (BlockFailed, ValueError, OSError) as error:
        print(f"sensor bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
