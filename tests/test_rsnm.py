import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "rsnm_post.py"
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("rsnm_post", POST)
rsnm_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rsnm_post)


def run_post(*arguments, environment=None):
    return subprocess.run([sys.executable, str(POST), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def lobes_mv(case):
    path = CASES / case
    low, high = rsnm_post.lobes(rsnm_post.read_curves(path), path)
    return 1000 * low, 1000 * high


# KNOWN ANSWERS
# The cases are ideal piecewise-linear inverters sampled every 5 mV at 1.2 V.
# Inverter P holds 1.2 V up to 0.4 V in and falls linearly to 0 V at 0.8 V.
# Inverter S does the same between 0.6 V and 1.0 V.
# Inverter T falls from 1.2 V to 0 V between 0.1 V and 0.2 V.
# Inverter D falls from 1.2 V to 0.3 V between 0.5 V and 0.6 V, a read-disturbed low level.

def test_symmetric_pair():
    # P against P: the square runs from (0, 0.8) to (0.4, 1.2) in each lobe
    low, high = lobes_mv("rsnm_symmetric.txt")
    assert low == pytest.approx(400.0, abs=0.5)
    assert high == pytest.approx(400.0, abs=0.5)


def test_unequal_lobes():
    # P on q, S on qb: squares from (0.15, 0.95) to (0.4, 1.2) and from (0.75, 0.15) to (1.2, 0.6)
    low, high = lobes_mv("rsnm_unequal.txt")
    assert low == pytest.approx(250.0, abs=0.5)
    assert high == pytest.approx(450.0, abs=0.5)


def test_unequal_lobes_swapped():
    low, high = lobes_mv("rsnm_unequal_swapped.txt")
    assert low == pytest.approx(450.0, abs=0.5)
    assert high == pytest.approx(250.0, abs=0.5)


def test_monostable_reads_negative():
    # T on q, D on qb: no state with q low. Closest approach in that lobe is at u = -0.3/sqrt(2),
    # T at q = 2.1/13 V and D at q = 0.3 V, so the closed lobe is 2.1/13 - 0.3 = -1.8/13 V.
    # The open lobe runs from (0.2, 0) to (0.75, 0.55).
    low, high = lobes_mv("rsnm_monostable.txt")
    assert low == pytest.approx(-1800.0 / 13, abs=0.5)
    assert high == pytest.approx(550.0, abs=0.5)


def test_monostable_swapped():
    low, high = lobes_mv("rsnm_monostable_swapped.txt")
    assert low == pytest.approx(550.0, abs=0.5)
    assert high == pytest.approx(-1800.0 / 13, abs=0.5)


@pytest.mark.parametrize("case, expected", [
    ("rsnm_symmetric.txt", 400.0),
    ("rsnm_unequal.txt", 250.0),
    ("rsnm_unequal_swapped.txt", 250.0),
    ("rsnm_monostable.txt", -1800.0 / 13),
    ("rsnm_monostable_swapped.txt", -1800.0 / 13),
])
def test_printed_margin_is_smaller_lobe(case, expected):
    result = run_post(CASES / case)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert set(values) == {"snm_mv", "snm_lobe_low_mv", "snm_lobe_high_mv"}
    assert values["snm_mv"] == pytest.approx(expected, abs=0.5)
    assert values["snm_mv"] == min(values["snm_lobe_low_mv"], values["snm_lobe_high_mv"])


def test_default_path_from_signoff_dir(tmp_path):
    (tmp_path / rsnm_post.CURVE_FILE).write_text((CASES / "rsnm_unequal.txt").read_text())
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post(environment=environment)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["snm_mv"] == pytest.approx(250.0, abs=0.5)


# BAD INPUT

@pytest.mark.parametrize("case, message", [
    ("rsnm_garbled.txt", "rsnm_garbled.txt:101: non-numeric field"),
    ("rsnm_short.txt", "rsnm_short.txt:121: forced_q ends at 0.5950 V, short of the supply"),
    ("rsnm_nonmonotonic.txt", "rsnm_nonmonotonic.txt:61: forced_qb is not increasing"),
    ("rsnm_empty.txt", "rsnm_empty.txt: empty curve file"),
    ("rsnm_missing.txt", "rsnm_missing.txt: cannot read"),
])
def test_bad_file_fails(case, message):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert message in result.stderr
    assert "snm_mv" not in result.stdout


def write_variant(tmp_path, edit):
    lines = (CASES / "rsnm_unequal.txt").read_text().splitlines()
    path = tmp_path / "curves.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


def test_missing_column_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: [lines[0].replace("response_q ", "response ")] + lines[1:])
    result = run_post(path)
    assert result.returncode != 0
    assert "curves.txt:1: header lacks column response_q" in result.stderr


def test_cut_line_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:50] + [" ".join(lines[50].split()[:3])] + lines[51:])
    result = run_post(path)
    assert result.returncode != 0
    assert "curves.txt:51: 3 fields where the header has 6" in result.stderr


def test_not_a_number_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:30] + [lines[30].replace("1.20000000e+00", "nan", 1)] + lines[31:])
    result = run_post(path)
    assert result.returncode != 0
    assert "curves.txt:31: non-finite field 'nan'" in result.stderr


def test_coarse_sweep_fails(tmp_path):
    path = write_variant(tmp_path, lambda lines: lines[:1] + lines[1::2])
    result = run_post(path)
    assert result.returncode != 0
    assert "steps by 10.0 mV" in result.stderr


def test_rising_response_fails(tmp_path):
    def rise(lines):
        fields = lines[150].split()
        fields[2] = "1.0"
        return lines[:150] + ["  ".join(fields)] + lines[151:]
    result = run_post(write_variant(tmp_path, rise))
    assert result.returncode != 0
    assert "curves.txt:151: the curve with forced_q forced does not fall" in result.stderr


def test_binary_file_fails(tmp_path):
    path = tmp_path / "curves.txt"
    path.write_bytes(bytes(range(256)) * 4)
    result = run_post(path)
    assert result.returncode != 0
    assert "curves.txt: the curve file is not text" in result.stderr


def test_no_file_and_no_signoff_dir_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post(environment=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
