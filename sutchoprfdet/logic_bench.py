# ============================================================================
# logic_bench.py   Lint, testbench and synthesis of cal_logic
# ============================================================================

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sutchoprfdet import cal_cases

ROOT = Path(__file__).resolve().parent.parent
RTL = Path("rtl/cal_logic.sv")
TESTBENCH = Path("tests/logic/cal_logic_tb.sv")
TOP = "cal_logic"
TOOLS = ("iverilog", "vvp", "yosys", "verilator")

# the reset case of the testbench, ahead of the file's cases
BUILT_IN_CASES = 1

LATCH_CELL = re.compile(r"^\$(dlatch\w*|adlatch|dlatchsr|_DLATCH\w*|_SR_\w*)$")
UNDRIVEN = re.compile(r"^Warning: .*(has no driver|undriven)", re.I)
PROBLEMS = re.compile(r"Found and reported (\d+) problems")


class BenchFailed(Exception):
    pass


def run(command, folder, log_name):
    with open(folder / log_name, "w") as log:
        done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              text=True)
        log.write(done.stdout)
    if done.returncode != 0:
        tail = done.stdout.strip().splitlines()[-1:] or [""]
        raise BenchFailed(f"{command[0]} exited with {done.returncode}: {tail[0]} "
                          f"(see {folder / log_name})")
    return done.stdout


# chopper clock, which clocks the logic
CLOCK_KHZ = 50


def report_value(text, name):
    values = re.findall(rf"(?m)^{name} = (\d+)\s*$", text)
    if len(values) != 1:
        raise BenchFailed(f"expected one line '{name} = N' from the testbench, found {len(values)}")
    return int(values[0])


# ----------------------------------------------------------------------------
# Lint and testbench
# ----------------------------------------------------------------------------

def lint(root, folder):
    # an unwritten variable passes Yosys as a constant, but not Verilator
    run(["verilator", "--lint-only", "-Wall", str(root / RTL)], folder, "lint.log")


def simulate(root, folder):
    cases_path = folder / "cal_logic_cases.txt"
    cases_path.write_text(cal_cases.text())
    expected = len(cal_cases.cases()) + BUILT_IN_CASES

    # The testbench comes first so that the RTL takes its timescale.
    run(["iverilog", "-g2012", "-o", "cal_logic_tb.vvp", str(root / TESTBENCH), str(root / RTL)],
        folder, "compile.log")
    text = run(["vvp", "-n", "cal_logic_tb.vvp", f"+cases={cases_path}"], folder, "sim.log")
    if re.search(r"(?m)^(FATAL|ERROR|VVP error)", text):
        raise BenchFailed(f"the simulation stopped with an error (see {folder / 'sim.log'})")

    failures = report_value(text, "failures")
    cases = report_value(text, "cases")
    periods = report_value(text, "calibration_periods")
    if cases != expected:
        raise BenchFailed(f"the testbench ran {cases} cases, expected {expected}")
    return failures, cases, periods


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def synthesize(root, folder):
    script = "; ".join([
        f"read_slang {root / RTL}",
        f"synth -top {TOP}",
        "check",
        "tee -q -o stat.json stat -json",
        "write_json netlist.json",
    ])
    text = run(["yosys", "-p", script], folder, "yosys.log")

    problems = [int(n) for n in PROBLEMS.findall(text)]
    if not problems:
        raise BenchFailed("Yosys printed no check summary")
    undriven = [line.strip() for line in text.splitlines() if UNDRIVEN.search(line)]
    if undriven or any(problems):
        detail = undriven[0] if undriven else f"{max(problems)} problems"
        raise BenchFailed(f"Yosys check: {detail} (see {folder / 'yosys.log'})")

    try:
        stat = json.loads((folder / "stat.json").read_text())
        cells = stat["modules"][f"\\{TOP}"]["num_cells_by_type"]
        netlist = json.loads((folder / "netlist.json").read_text())
        ports = netlist["modules"][TOP]["ports"]
    except (OSError, ValueError, KeyError) as error:
        raise BenchFailed(f"unreadable Yosys report: {error!r}") from None

    # a port bit given as "0" or "1" is tied off
    tied = [name for name, port in ports.items()
            if port["direction"] == "output" and any(isinstance(bit, str) for bit in port["bits"])]
    if tied:
        raise BenchFailed(f"Yosys left constant outputs: {', '.join(tied)}")

    latches = sum(count for kind, count in cells.items() if LATCH_CELL.match(kind))
    flops = sum(count for kind, count in cells.items() if re.match(r"^\$_S?DFF", kind))
    return latches, sum(cells.values()), flops


def main(argv=None):
    parser = argparse.ArgumentParser(description="testbench and synthesis of cal_logic")
    parser.add_argument("folder", nargs="?", help="run folder (default $SIGNOFF_DIR, else "
                                                  "build/logic_bench)")
    parser.add_argument("--root", default=str(ROOT), help="project root holding the RTL")
    arguments = parser.parse_args(argv)

    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or "build/logic_bench")
    folder = folder.resolve()
    root = Path(arguments.root).resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise BenchFailed(f"missing tools: {', '.join(missing)}")
        folder.mkdir(parents=True, exist_ok=True)
        lint(root, folder)
        failures, cases, periods = simulate(root, folder)
        latches, cells, flops = synthesize(root, folder)
    except (BenchFailed, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"failures = {failures}")
    print(f"cases = {cases}")
    print(f"calibration_ms = {periods / CLOCK_KHZ:g}")
    print(f"latches = {latches}")
    print(f"cells = {cells}")
    print(f"flops = {flops}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
