import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FAULTS = ROOT / "tests" / "faults"
RUN = Path("benches") / "logic" / "run.sh"
COPIED = ["model/sq_stats_pkg.sv", "model/sq_dpram32x8.sv", "rtl/sq_bist.sv",
          "benches/logic/sq_memory_faults.sv", "benches/logic/sq_bist_tb.sv",
          "benches/logic/run.sh"]
FIGURES = {"failures", "unknown_outputs", "run_cycles"}
CASES_MISSED = re.compile(r"^MISS (\w+), ", re.MULTILINE)

# Four backgrounds, each with March C- on both ports (10 cycles a word over
# 32 words) and the two-port element (10 cycles a row over 16 rows), and two
# cycles to the last compare.
RUN_CYCLES = 4 * (2 * 10 * 32 + 10 * 16) + 2


# HELPERS

def figures(text):
    values = {}
    for line in text.splitlines():
        name, equals, number = line.partition(" = ")
        if equals:
            values[name.strip()] = float(number)
    return values


def run_bench(root, tmp_path):
    for tool in ("iverilog", "vvp", "patch"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(["sh", str(root / RUN)], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=120)


def bench_figures(root, tmp_path):
    result = run_bench(root, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert set(values) == FIGURES, result.stdout
    return values


def missed_cases(root, tmp_path):
    result = run_bench(root, tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    values = figures(result.stdout)
    assert values["failures"] > 0, result.stdout
    return set(CASES_MISSED.findall(result.stdout))


def copy_tree(tmp_path, patch=None, leave_out=()):
    copy = tmp_path / "copy"
    for name in COPIED:
        if name in leave_out:
            continue
        target = copy / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, target)
    if patch is not None:
        subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, check=True,
                       capture_output=True, timeout=30)
    return copy


# REAL CONTROLLER

def test_real_controller_passes(tmp_path):
    values = bench_figures(ROOT, tmp_path)
    assert values["failures"] == 0
    assert values["unknown_outputs"] == 0
    assert values["run_cycles"] == RUN_CYCLES


# PLANTED BUGS

def test_ascending_march_lets_the_coupling_fault_escape(tmp_path):
    copy = copy_tree(tmp_path, FAULTS / "march_descending_ascending.patch")
    values = bench_figures(copy, tmp_path)
    assert values["failures"] > 0


def test_unreset_output_is_counted(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_fail_data_unreset.patch")
    values = bench_figures(copy, tmp_path)
    assert values["unknown_outputs"] > 0


def test_run_that_never_ends_is_a_failure(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_never_done.patch")
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "time-out" in result.stdout
    assert "run_cycles" not in figures(result.stdout)


def test_solid_backgrounds_miss_only_the_word_coupling(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_solid_backgrounds.patch")
    assert missed_cases(copy, tmp_path) == {"word_coupling_rise_one"}


def test_no_shared_read_misses_only_the_read_disturb(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_two_port_no_shared_read.patch")
    assert missed_cases(copy, tmp_path) == {"read_disturb_two_port"}


def test_write_of_the_read_data_misses_only_the_write_fault(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_two_port_same_data.patch")
    assert missed_cases(copy, tmp_path) == {"write_b_read_a"}


# BROKEN RUNS

def test_missing_controller_fails(tmp_path):
    copy = copy_tree(tmp_path, leave_out=("rtl/sq_bist.sv",))
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "failures" not in figures(result.stdout)


def test_missing_figure_fails(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_tb_no_unknown_figure.patch")
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "unknown_outputs" not in figures(result.stdout)


def test_missing_cycles_figure_fails(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_tb_no_cycles_figure.patch")
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "run_cycles" not in figures(result.stdout)


def test_garbled_cycles_figure_fails(tmp_path):
    copy = copy_tree(tmp_path, CASES / "sq_bist_tb_cycles_garbled.patch")
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0
    assert "run_cycles" not in figures(result.stdout)
