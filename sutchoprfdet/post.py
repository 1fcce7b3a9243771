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
