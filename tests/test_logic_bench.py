# ============================================================================
# test_logic_bench.py   Command bench of cal_logic, clean and faulted
# ============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from sutchoprfdet import cal_cases, logic_bench

ROOT = Path(__file__).parent.parent
FAULT = ROOT / "tests" / "faults" / "cal_logic_no_fail_return.patch"


def bench(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "sutchoprfdet.logic_bench", *arguments], cwd=ROOT,
                          env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.strip().splitlines())}


def copy_project(folder):
    for part in ("rtl", "tests/logic"):
        shutil.copytree(ROOT / part, folder / part)
    return folder


# ----------------------------------------------------------------------------
# Whole runs
# ----------------------------------------------------------------------------

def test_clean_design_passes(tmp_path):
    values = figures(bench(str(tmp_path / "run")))
    assert values["failures"] == 0
    assert values["cases"] == len(cal_cases.cases()) + logic_bench.BUILT_IN_CASES
    assert values["latches"] == 0
    assert values["flops"] == 45
    assert values["calibration_ms"] == pytest.approx(488 / 50)


def test_run_folder_from_signoff(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(bench(env=environment))["failures"] == 0
    assert (tmp_path / "sim.log").exists()


def test_planted_fault_is_counted(tmp_path):
    root = copy_project(tmp_path / "copy")
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(FAULT)], cwd=root,
                   check=True, capture_output=True)
    values = figures(bench(str(tmp_path / "run"), "--root", str(root)))
    assert values["failures"] == 5
    assert values["latches"] == 0


def test_missing_tool_fails(tmp_path):
    environment = dict(os.environ, PATH=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sutchoprfdet.logic_bench", str(tmp_path)],
                            cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing tools" in result.stderr
    assert "failures" not in result.stdout


def test_missing_testbench_fails(tmp_path):
    root = tmp_path / "copy"
    shutil.copytree(ROOT / "rtl", root / "rtl")
    result = bench(str(tmp_path / "run"), "--root", str(root))
    assert result.returncode != 0
    assert "failures" not in result.stdout


def test_truncated_case_file_fails(tmp_path, monkeypatch):
    text = cal_cases.text()
    monkeypatch.setattr(cal_cases, "text", lambda: text[: len(text) // 2])
    assert logic_bench.main([str(tmp_path)]) != 0


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def test_report_value():
    assert logic_bench.report_value("pass a\nfailures = 3\ncases = 9\n", "failures") == 3


@pytest.mark.parametrize("text", ["", "failures = \n", "failures = x\n",
                                  "failures = 1\nfailures = 0\n", "failures: 0\n"])
def test_garbled_report_fails(text):
    with pytest.raises(logic_bench.BenchFailed):
        logic_bench.report_value(text, "failures")


def test_short_case_count_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(logic_bench, "BUILT_IN_CASES", 2)
    with pytest.raises(logic_bench.BenchFailed, match="cases"):
        logic_bench.simulate(ROOT, tmp_path)


def test_missing_summary_fails(tmp_path, monkeypatch):
    real_run = logic_bench.run

    def cut(command, folder, log_name):
        text = real_run(command, folder, log_name)
        return text.replace("cases = ", "cases: ") if command[0] == "vvp" else text

    monkeypatch.setattr(logic_bench, "run", cut)
    with pytest.raises(logic_bench.BenchFailed, match="cases"):
        logic_bench.simulate(ROOT, tmp_path)


# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

def rtl(folder, text):
    (folder / "rtl").mkdir(parents=True)
    (folder / "rtl" / "cal_logic.sv").write_text(text)
    return folder


def test_latch_is_counted(tmp_path):
    root = rtl(tmp_path, "module cal_logic (input logic e, input logic d, output logic q);\n"
                         "    always_latch if (e) q = d;\nendmodule\n")
    latches, cells, flops = logic_bench.synthesize(root, tmp_path)
    assert (latches, flops) == (1, 0)


def test_undriven_net_fails(tmp_path):
    root = rtl(tmp_path, "module cal_logic (input logic c, input logic d, output logic q);\n"
                         "    wire open_end;\n"
                         "    always_ff @(posedge c) q <= d & open_end;\nendmodule\n")
    with pytest.raises(logic_bench.BenchFailed, match="no driver"):
        logic_bench.synthesize(root, tmp_path)


def test_constant_output_fails(tmp_path):
    root = rtl(tmp_path, "module cal_logic (input logic c, input logic d, output logic q,\n"
                         "                  output logic r);\n"
                         "    always_ff @(posedge c) q <= d;\n    assign r = 1'b0;\nendmodule\n")
    with pytest.raises(logic_bench.BenchFailed, match="constant outputs: r"):
        logic_bench.synthesize(root, tmp_path)
