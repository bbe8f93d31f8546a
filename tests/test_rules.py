import pathlib
import subprocess
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
RULES = ROOT / "scripts" / "rules.py"
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "Metal3": (30, 0), "TopMetal2": (134, 0)}


def draw(path, shapes, tie=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    if tie:
        # A tie beside a small N+ area, so every case has active area
        shapes = shapes + [("Activ", -30, -30, -29, -29), ("Activ", -27, -30, -26, -29),
                           ("pSD", -27.1, -30.1, -25.9, -28.9), ("Cont", -26.6, -29.6, -26.4, -29.4)]
    for name, x1, y1, x2, y2 in shapes:
        layer = layout.layer(*LAYERS[name])
        top.shapes(layer).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run(path):
    result = subprocess.run([sys.executable, str(RULES), str(path)], capture_output=True, text=True)
    return result


def tie_at(distance):
    # N+ area from x = 0 to 1 um, tie starting 'distance' from its far edge
    return [("Activ", 0, 0, 1, 1), ("Activ", distance, 0, distance + 1, 1),
            ("pSD", distance - 0.1, -0.1, distance + 1.1, 1.1), ("Cont", distance + 0.4, 0.4, distance + 0.6, 0.6)]


def test_tie_at_19_um_passes(tmp_path):
    result = run(draw(tmp_path / "a.gds", tie_at(19.0)))
    assert result.returncode == 0, result.stdout
    assert "0 violations" in result.stdout


def test_tie_at_21_um_fails(tmp_path):
    result = run(draw(tmp_path / "a.gds", tie_at(21.0)))
    assert result.returncode == 1
    assert "LU.b" in result.stdout
    assert "(0.000, 0.000)" in result.stdout


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [s for s in tie_at(5.0) if s[0] != "Cont"]
    result = run(draw(tmp_path / "a.gds", shapes))
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_nplus_inside_nwell_needs_no_tie(tmp_path):
    shapes = [("Activ", 0, 0, 1, 1), ("NWell", -1, -1, 2, 2)]
    result = run(draw(tmp_path / "a.gds", shapes))
    assert result.returncode == 0, result.stdout


def pair(layer, width, gap, run, wide_length=None):
    # A wide line from y = 0 and a 0.2 um neighbour 'gap' to its right, facing it over 'run'
    length = wide_length or run + 2
    return [(layer, 0, 0, width, length), (layer, width + gap, 0, width + gap + 0.2, run)]


@pytest.mark.parametrize("layer, width, gap, run, fails", [
    ("Metal1", 0.5, 0.21, 1.5, True),
    ("Metal1", 0.5, 0.23, 1.5, False),
    ("Metal1", 0.5, 0.21, 0.9, False),
    ("Metal1", 0.5, 0.21, 1.1, True),
    ("Metal1", 0.30, 0.21, 1.5, False),
    ("Metal1", 0.31, 0.21, 1.5, True),
    ("Metal2", 0.5, 0.23, 1.5, True),
    ("Metal2", 0.5, 0.25, 1.5, False),
    ("Metal2", 0.39, 0.23, 1.5, False),
    ("Metal3", 12.0, 0.55, 12.0, True),
    ("Metal3", 12.0, 0.65, 12.0, False),
    ("Metal3", 12.0, 0.55, 9.0, False),
])
def test_wide_line_space(tmp_path, layer, width, gap, run, fails):
    result = run_case(tmp_path, pair(layer, width, gap, run))
    assert (result.returncode == 1) == fails, result.stdout
    assert ("wide-line space:" in result.stdout) == fails


def test_top_metal_wide_line(tmp_path):
    assert run_case(tmp_path, pair("TopMetal2", 6.0, 4.9, 60.0)).returncode == 1
    assert run_case(tmp_path, pair("TopMetal2", 6.0, 5.1, 60.0)).returncode == 0
    assert run_case(tmp_path, pair("TopMetal2", 6.0, 4.9, 45.0)).returncode == 0


def test_violation_names_its_place_and_rule(tmp_path):
    result = run_case(tmp_path, pair("Metal2", 0.5, 0.23, 1.5))
    assert "needs 0.24 um" in result.stdout
    assert "0.230 um" in result.stdout


def run_case(tmp_path, shapes):
    return run(draw(tmp_path / "case.gds", shapes))


def test_missing_gds_fails(tmp_path):
    result = run(tmp_path / "none.gds")
    assert result.returncode == 2
    assert "cannot read" in result.stderr


def test_unreadable_gds_fails(tmp_path):
    path = tmp_path / "bad.gds"
    path.write_bytes(b"not a layout at all\n")
    result = run(path)
    assert result.returncode == 2


def test_gds_without_active_area_fails(tmp_path):
    result = run(draw(tmp_path / "a.gds", [("Metal1", 0, 0, 1, 1)], tie=False))
    assert result.returncode == 2
