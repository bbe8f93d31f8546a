import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "plots.py"
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "plots_values.csv"
CURVES = CASES / "plots_butterfly.txt"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
PNGS = ["access_dv.png", "z_yield.png", "butterfly.png"]

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def run_main(capsys, *arguments):
    code = plots.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    return code, output.out, output.err


def write_without(tmp_path, *names):
    lines = VALUES.read_text().splitlines()
    path = tmp_path / "values.csv"
    path.write_text("\n".join(line for line in lines if line.split(",")[0] not in names) + "\n")
    return path


# KNOWN VALUES
# Each corner of read_z holds two samples of unequal value. The lower one comes
# first at some corners and second at others, and the reversed file swaps them.

EXPECTED = {
    "access": {"ss_cold": 6.25, "ss_hot": 7.5},
    "access_every_corner": {"tt": 3.5, "ss_cold": 6.25, "ss_hot": 7.5, "ff_cold": 2.25, "ff_hot": 2.75},
    "dv_sae": {"tt": 140.5, "ss_cold": 110.25, "ss_hot": 121.0, "ff_cold": 150.75, "ff_hot": 160.0},
    "read_z": {"tt": 7.25, "ss_cold": 5.5, "ss_hot": 6.0, "ff_cold": 8.0, "ff_hot": 7.0},
    "model_z": {"tt": 7.125, "ss_cold": 5.375, "ss_hot": 5.875, "ff_cold": 8.25, "ff_hot": 7.0},
    "model_p_fail": {"tt": 5.2e-13, "ss_cold": 3.8e-08, "ss_hot": 2.1e-09, "ff_cold": 7.8e-17, "ff_hot": 1.3e-12},
    "model_yield": {"tt": 0.9999999999, "ss_cold": 0.999990272, "ss_hot": 0.9999994624, "ff_cold": 1.0,
                    "ff_hot": 0.9999999997},
    "rsnm_mean": {"tt": 195.5, "ss_cold": 204.5},
}


@pytest.mark.parametrize("case", ["plots_values.csv", "plots_values_reversed.csv"])
def test_known_values(case):
    rows = plots.read_values(CASES / case, CORNERS)
    for name, expected in EXPECTED.items():
        assert {corner: rows[name].at(corner) for corner in CORNERS if rows[name].at(corner) is not None} == expected
    assert rows["read_z"].samples["tt"] in ([7.5, 7.25], [7.25, 7.5])
    assert rows["rsnm_mean"].netlists == {"tt": {"schematic"}, "ss_cold": {"schematic"}}
    assert rows["dv_sae"].missing(CORNERS) == []
    assert rows["access"].missing(CORNERS) == ["tt", "ff_cold", "ff_hot"]


def test_corners_from_configuration():
    assert plots.read_specification(plots.CONFIG).corners == CORNERS


# BAD VALUES

@pytest.mark.parametrize("case, message", [
    ("plots_values_garbled.csv", "plots_values_garbled.csv:12: the value '12l' of dv_sae is not a number"),
    ("plots_values_no_header.csv", "plots_values_no_header.csv:1: the header is not row,where,value,unit,netlist"),
    ("plots_values_missing.csv", "plots_values_missing.csv: cannot read the values"),
])
def test_bad_values_fail(tmp_path, capsys, case, message):
    code, _, error = run_main(capsys, CASES / case, CURVES, tmp_path)
    assert code != 0
    assert message in error
    assert list(tmp_path.iterdir()) == []


def test_cut_line_fails(tmp_path):
    path = tmp_path / "values.csv"
    lines = VALUES.read_text().splitlines()
    path.write_text("\n".join(lines[:5] + ["dv_sae,tt,140.5"] + lines[5:]) + "\n")
    with pytest.raises(plots.PlotError, match="values.csv:6: 3 fields where the header has 5"):
        plots.read_values(path, CORNERS)


def test_unknown_corner_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(VALUES.read_text() + "dv_sae,sf_hot,120,mV,configured\n")
    with pytest.raises(plots.PlotError, match="'sf_hot' names no corner"):
        plots.read_values(path, CORNERS)


def test_absent_row_fails_and_others_are_drawn(tmp_path, capsys):
    values = write_without(tmp_path, "read_z")
    written, failed = plots.draw(values, CURVES, tmp_path / "out")
    assert failed == ["z_yield.png: no row read_z at any corner"]
    assert sorted(path.name for path, _ in written) == ["access_dv.png", "butterfly.png"]
    code, output, error = run_main(capsys, values, CURVES, tmp_path / "out")
    assert code != 0
    assert "plots: z_yield.png: no row read_z at any corner" in error
    assert output.count("plots: wrote") == 2


def test_access_falls_back_and_lists_missing_corners(tmp_path):
    written, failed = plots.draw(write_without(tmp_path, "access_every_corner"), CURVES, tmp_path)
    assert failed == []
    notes = dict((path.name, note) for path, note in written)
    assert notes["access_dv.png"] == "; access has no value at tt, ff_cold, ff_hot"


# BUTTERFLY
# q forced: v(qb) holds 1.2 V up to v(q) = 0.4 V and falls linearly to 0 V at 0.8 V.
# qb forced: v(q) does the same between v(qb) = 0.5 V and 0.9 V. A square with its
# lower-left corner on the falling part of the second curve and its upper-right corner
# on the first gives side s <= 1.2 - y and 4s <= 8y - 5.7 in the q-low lobe, so
# 325 mV at y = 0.875 V. The q-high lobe is the same with q and qb swapped, 425 mV
# from (0.775, 0.075) to (1.2, 0.5).

def test_butterfly_known_margin():
    _, (low, high), _ = plots.read_butterfly(CURVES)
    assert 1000 * low == pytest.approx(325.0, abs=0.5)
    assert 1000 * high == pytest.approx(425.0, abs=0.5)


def test_butterfly_squares_sit_between_curves():
    _, _, rotated = plots.read_butterfly(CURVES)
    (low_corner, low_side), (high_corner, high_side) = plots.squares(rotated)
    assert low_corner == pytest.approx((0.075, 0.875), abs=1e-3)
    assert low_side == pytest.approx(0.325, abs=1e-3)
    assert high_corner == pytest.approx((0.775, 0.075), abs=1e-3)
    assert high_side == pytest.approx(0.425, abs=1e-3)


def test_butterfly_garbled_fails(tmp_path, capsys):
    with pytest.raises(plots.PlotError, match="plots_butterfly_garbled.txt:122: non-numeric field"):
        plots.read_butterfly(CASES / "plots_butterfly_garbled.txt")
    code, _, error = run_main(capsys, VALUES, CASES / "plots_butterfly_garbled.txt", tmp_path)
    assert code != 0
    assert "non-numeric field '0.6x0'" in error
    assert not (tmp_path / "butterfly.png").exists()


# PICTURES

def test_pictures_written_and_small(tmp_path):
    result = run_script(VALUES, CURVES, tmp_path)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == len(PNGS)
    for name, line in zip(PNGS, lines):
        path = tmp_path / name
        assert line.startswith(f"plots: wrote {path} (")
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert path.stat().st_size < 80_000
