# ============================================================================
# post.py   Figures from a bench's output files
# ============================================================================

import argparse
import math
import os
import sys
from pathlib import Path

from sutchoprfdet import measure
from sutchoprfdet.spice_output import read_figures, read_wrdata, require


def run_file(name):
    path = Path(name)
    run_dir = os.environ.get("SIGNOFF_DIR")
    if run_dir and not path.is_absolute():
        path = Path(run_dir) / path
    return path


def print_figure(name, value):
    # a non-finite figure would pass for a measured one, so it ends the run
    if not math.isfinite(value):
        raise ValueError(f"expected a finite {name}, found {value}")
    print(f"{name} = {value:.6g}")


# ----------------------------------------------------------------------------
# Subcommands
# ----------------------------------------------------------------------------

def s11(arguments):
    data = read_wrdata(run_file(arguments.file), columns=3)
    freq_hz = data[:, 0]
    z_ohm = data[:, 1] + 1j * data[:, 2]
    print_figure("s11_db", measure.worst_s11_db(freq_hz, z_ohm))


def offset(arguments):
    data = read_wrdata(run_file(arguments.file), columns=2)
    offset_uv = measure.offset_uv(data[:, 0], data[:, 1], arguments.period_us * 1e-6,
                                  arguments.settle_us * 1e-6, arguments.gain)
    print_figure("offset_uv", offset_uv)


def cascode_step(arguments):
    offsets_uv = []
    for name in (arguments.unstepped, arguments.stepped):
        data = read_wrdata(run_file(name), columns=2)
        offsets_uv.append(measure.offset_uv(data[:, 0], data[:, 1], arguments.period_us * 1e-6,
                                            arguments.settle_us * 1e-6, arguments.gain))
    (step_mv,) = require(read_figures(run_file(arguments.step), known=["step_mv"]), ["step_mv"])
    unstepped_uv, stepped_uv = offsets_uv
    per_step_uv = measure.offset_per_step(unstepped_uv, stepped_uv, step_mv)
    print_figure("unstepped_offset_uv", unstepped_uv)
    print_figure("stepped_offset_uv", stepped_uv)
    print_figure("cascode_step_uv", per_step_uv)


def detected_over_power(arguments, name):
    figures = read_figures(run_file(arguments.file), known=("v_on", "v_off"))
    v_on, v_off = require(figures, ["v_on", "v_off"])
    print_figure(name, measure.sensitivity_v_per_w(v_on, v_off, arguments.p_dbm))


def sensitivity(arguments):
    # the figure is the last window's; the rest of its tail is stated beside it
    names = ["v_early", "v_prev", "v_on", "v_off"]
    v_early, v_prev, v_on, v_off = require(read_figures(run_file(arguments.file), known=names), names)
    unsettled_pct = measure.settled(v_early, v_prev, v_on, v_off)[1]
    print_figure("sensitivity_v_per_w", measure.sensitivity_v_per_w(v_on, v_off, arguments.p_dbm))
    print_figure("sensitivity_unsettled_pct", unsettled_pct)


def responsivity(arguments):
    detected_over_power(arguments, "responsivity_v_per_w")


def temperature_label(temp_c):
    sign = "m" if temp_c < 0 else ""
    return f"{sign}{abs(temp_c):g}c"


def transient_drift(paths, p_dbm, reference_c=27.0):
    # settled sensitivity and unsettled share at each temperature, errors against reference_c
    names = ["temp_c", "v_early", "v_prev", "v_on", "v_off"]
    sensitivities = {}
    for path in paths:
        temp_c, v_early, v_prev, v_on, v_off = require(read_figures(path, known=names), names)
        if temp_c in sensitivities:
            raise ValueError(f"{path}: expected one file for {temp_c:g} C, found a second")
        v_settled, unsettled_pct = measure.settled(v_early, v_prev, v_on, v_off)
        sensitivities[temp_c] = (measure.sensitivity_v_per_w(v_settled, v_off, p_dbm),
                                 unsettled_pct)

    if reference_c not in sensitivities or len(sensitivities) < 2:
        raise ValueError(f"expected {reference_c:g} C and another temperature, found "
                         f"{sorted(sensitivities) or 'none'}")

    reference = sensitivities[reference_c][0]
    errors = {}
    for temp_c in sorted(sensitivities):
        ratio = sensitivities[temp_c][0] / reference
        if not ratio > 0:
            raise ValueError(f"expected sensitivities of one sign, found {ratio:.6g} of the "
                             f"{reference_c:g} C figure at {temp_c:g} C")
        if temp_c != reference_c:
            errors[temp_c] = 10 * math.log10(ratio)
    return sensitivities, errors


def print_transient_drift(sensitivities, errors):
    for temp_c in sorted(sensitivities):
        label = temperature_label(temp_c)
        print_figure(f"sensitivity_{label}_v_per_w", sensitivities[temp_c][0])
        print_figure(f"sensitivity_{label}_unsettled_pct", sensitivities[temp_c][1])
    for temp_c, error in errors.items():
        print_figure(f"error_{temperature_label(temp_c)}_db", error)
    print_figure("drift_transient_db", max(abs(error) for error in errors.values()))


def drift_transient(arguments):
    sensitivities, errors = transient_drift([run_file(name) for name in arguments.files],
                                            arguments.p_dbm, arguments.reference_c)
    print_transient_drift(sensitivities, errors)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def parser():
    top = argparse.ArgumentParser(prog="python3 -m sutchoprfdet.post")
    commands = top.add_subparsers(dest="command", required=True)

    command = commands.add_parser("s11", help="worst S11 in the band from wrdata of zin")
    command.add_argument("file")
    command.set_defaults(handler=s11)

    command = commands.add_parser("offset", help="input-referred offset from wrdata of v(outp)-v(outn)")
    command.add_argument("file")
    command.add_argument("--period-us", type=float, required=True)
    command.add_argument("--settle-us", type=float, required=True)
    command.add_argument("--gain", type=float, required=True, help="channel gain in V/V")
    command.set_defaults(handler=offset)

    command = commands.add_parser("cascode_step",
                                  help="offset per mV of one cascode's threshold, from two runs")
    command.add_argument("unstepped")
    command.add_argument("stepped")
    command.add_argument("--step", required=True, help="file that prints step_mv")
    command.add_argument("--period-us", type=float, required=True)
    command.add_argument("--settle-us", type=float, required=True)
    command.add_argument("--gain", type=float, required=True, help="channel gain in V/V")
    command.set_defaults(handler=cascode_step)

    for name, handler in (("sensitivity", sensitivity), ("responsivity", responsivity)):
        command = commands.add_parser(name, help="v_on less v_off over available power")
        command.add_argument("file")
        command.add_argument("--p-dbm", type=float, required=True)
        command.set_defaults(handler=handler)

    command = commands.add_parser("drift_transient",
                                  help="settled sensitivity at each temperature and its error in dB")
    command.add_argument("files", nargs="+", help="detected_T.txt of each temperature")
    command.add_argument("--p-dbm", type=float, required=True)
    command.add_argument("--reference-c", type=float, default=27)
    command.set_defaults(handler=drift_transient)

    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        arguments.handler(arguments)
    except (ValueError, OSError) as error:
        print(f"post {arguments.command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
