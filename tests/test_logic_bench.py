import os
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
    assert set(values) == {"failures", "unknown_outputs"}, result.stdout
    return values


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
    values = bench_figures(copy, tmp_path)
    assert values["failures"] > 0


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
