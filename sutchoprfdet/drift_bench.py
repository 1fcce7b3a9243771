# ============================================================================
# drift_bench.py   Detector drift over temperature from block runs
# ============================================================================

import argparse
import math
import re
import sys

from sutchoprfdet import model
from sutchoprfdet.model_bench import DECKS, FULL_SWEEP, BlockFailed, detector_block, environment_runner
from sutchoprfdet.post import print_figure, print_transient_drift, temperature_label, transient_drift

TEMPS_C = (-40.0, 0.0, 27.0, 70.0, 85.0)
REFERENCE_C = 27.0
POWERS_DBM = (-40.0, -25.0)
TRANSIENT_TEMPS_C = (-40.0, 27.0, 85.0)
TRANSIENT_DBM = -40.0

# The mismatch row takes the ends of the range and a coarser sweep, which
# holds the swing at -25 dBm and costs a fifth of the full one.
MISMATCH_TEMPS_C = (-40.0, 27.0, 85.0)
MISMATCH_SWEEP = (0.15, 2e-3)


def temperature_header(header, temp_c):
    text, count = re.subn(r"(?m)^\.temp[ \t]+\S+[ \t]*$", f".temp {temp_c:g}", header)
    if count != 1:
        raise BlockFailed(f"expected one .temp line in the header, found {count}")
    return text


def gamma_v_per_w(detector, p_dbm):
    # detected voltage over power at p_dbm, from the model's law
    p_w = float(model.dbm_to_w(p_dbm))
    return float(model.detected(p_w, detector["excited"], detector["twin"], detector["net"])) / p_w


def drift_db(gammas, reference):
    return {temp: 10 * math.log10(gamma / gammas[reference]) for temp, gamma in gammas.items()}


def detector_at(runner, header, temp_c, sweep=FULL_SWEEP):
    runner.header = temperature_header(header, temp_c)
    runner.out_dir = runner.root_out / f"temp_{temp_c:g}"
    return detector_block(runner, temp_c, sweep)


def run_drift(runner, temps_c=TEMPS_C, sweep=FULL_SWEEP):
    header = runner.header
    gammas = {p: {} for p in POWERS_DBM}
    for temp_c in temps_c:
        detector = detector_at(runner, header, temp_c, sweep)
        for p_dbm in POWERS_DBM:
            gammas[p_dbm][temp_c] = gamma_v_per_w(detector, p_dbm)
        tag = f"{temp_c:g}".replace("-", "m")
        print_figure(f"rv_kohm_{tag}c", detector["r_video"] / 1e3)
        print_figure(f"shunt_gate_{tag}c_mv", 1e3 * detector["vsh"])
        print_figure(f"attenuation_{tag}c", detector["attenuation"])
        print_figure(f"sensitivity_{tag}c_v_per_w", gammas[-40.0][temp_c])

    worst = 0.0
    for p_dbm in POWERS_DBM:
        errors = drift_db(gammas[p_dbm], REFERENCE_C)
        for temp_c, error in errors.items():
            tag = f"{temp_c:g}".replace("-", "m")
            print_figure(f"error_{abs(p_dbm):g}dbm_{tag}c_db", error)
        level = max(abs(e) for e in errors.values())
        print_figure(f"drift_{abs(p_dbm):g}dbm_db", level)
        worst = max(worst, level)
    print_figure("drift_db", worst)


def run_transient(runner, p_dbm=TRANSIENT_DBM):
    # the sensitivity bench's transient at three temperatures, against the model's law
    header = runner.header
    folder = runner.run("transient", DECKS / "drift_transient.sp",
                        preamble=[f".param prf_dbm={p_dbm:g}"])
    paths = [folder / f"detected_{temp_c:g}.txt" for temp_c in TRANSIENT_TEMPS_C]
    sensitivities, errors = transient_drift(paths, p_dbm, REFERENCE_C)

    gammas = {temp_c: gamma_v_per_w(detector_at(runner, header, temp_c), p_dbm)
              for temp_c in TRANSIENT_TEMPS_C}
    model_errors = drift_db(gammas, REFERENCE_C)

    print_transient_drift(sensitivities, errors)
    differences = []
    for temp_c, error in errors.items():
        label = temperature_label(temp_c)
        print_figure(f"model_error_{label}_db", model_errors[temp_c])
        differences.append(abs(model_errors[temp_c] - error))
    print_figure("model_difference_db", max(differences))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sutchoprfdet.drift_bench")
    parser.add_argument("mode", nargs="?", default="model", choices=["model", "mismatch", "transient"],
                        help="the model's drift at five temperatures, the same at the range's "
                             "ends with a coarser sweep, or the RF transient at three against "
                             "the model")
    parser.add_argument("--coil-tc", type=float, default=0.0,
                        help="the match coil's loss coefficient per kelvin from 27 C "
                             "(0 for the fixed-Q coil, 0.002 for a copper coil)")
    parser.add_argument("--p-dbm", type=float, default=TRANSIENT_DBM,
                        help="available power of the transient mode (dBm)")
    arguments = parser.parse_args(argv)
    try:
        runner = environment_runner()
        runner.root_out = runner.out_dir
        runner.overrides = [f".param coil_tc={arguments.coil_tc:g}"]
        if arguments.mode == "transient":
            run_transient(runner, arguments.p_dbm)
        elif arguments.mode == "mismatch":
            run_drift(runner, MISMATCH_TEMPS_C, MISMATCH_SWEEP)
        else:
            run_drift(runner)
    except (BlockFailed, ValueError, OSError) as error:
        print(f"drift bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
