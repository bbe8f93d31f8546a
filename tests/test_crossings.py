import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

specification = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(specification)
specification.loader.exec_module(crossings)


def case(name):
    return (CASES / name).read_text()


# FIGURES

def test_write_log_figures():
    figures = crossings.read_run("write_column", case("crossings_write_log.txt"))
    assert figures["write_margin_ns"] == pytest.approx(0.994453, rel=0, abs=1e-9)
    assert figures["overlap_ratio"] == pytest.approx(1.02723, rel=0, abs=1e-9)
    assert figures["static_write_mv"] == pytest.approx(162.824, rel=0, abs=1e-9)
    assert figures["flip_ns"] == pytest.approx(0.391126, rel=0, abs=1e-9)
    assert "vsupply#branch" not in figures


def test_unflipped_write_keeps_its_negative_margin():
    figures = crossings.read_run("write_column", case("crossings_write_unflipped.txt"))
    assert figures["write_flipped"] == 0
    assert figures["write_margin_ns"] == pytest.approx(-6.2, rel=0, abs=1e-12)
    assert "flip_ns" not in figures
    assert "write_flipped 0 < 1" in crossings.judge("write_column", figures)
    assert "write_margin_ns -6.2 < 0" in crossings.judge("write_column", figures)


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not a number"):
        crossings.read_run("write_column", case("crossings_write_garbled.txt"))


def test_figure_printed_twice_fails():
    with pytest.raises(crossings.CrossingError, match="printed twice"):
        crossings.parse_figures(case("crossings_write_twice.txt"), {"write_flipped", "write_margin_ns"})


def test_missing_figures_fail_with_the_deck_message():
    with pytest.raises(crossings.CrossingError, match="missing write_flipped.*replica never tripped"):
        crossings.read_run("write_column", case("crossings_write_missing.txt"))


def test_empty_output_fails():
    with pytest.raises(crossings.CrossingError, match="missing"):
        crossings.read_run("read_column", "")


def test_non_finite_figure_fails():
    with pytest.raises(crossings.CrossingError, match="not finite"):
        crossings.parse_figures("dv_sa_mv = nan\n", {"dv_sa_mv"})


# STATISTICS
# Five samples 1, 2, 3, 4, 5 have mean 3 and sample sigma sqrt(2.5).

def samples(values, name="write_margin_ns", first_seed=1):
    return [(first_seed + index, {name: value}) for index, value in enumerate(values)]


def test_known_mean_and_sigma():
    result = crossings.statistics(samples([1.0, 2.0, 3.0, 4.0, 5.0]), "write_margin_ns")
    assert result["mean"] == pytest.approx(3.0, rel=0, abs=1e-12)
    assert result["sigma"] == pytest.approx(math.sqrt(2.5), rel=0, abs=1e-12)
    assert result["count"] == 5


def test_sigma_scales_with_the_spread():
    narrow = crossings.statistics(samples([2.0, 3.0, 4.0]), "write_margin_ns")
    wide = crossings.statistics(samples([1.0, 3.0, 5.0]), "write_margin_ns")
    assert wide["sigma"] == pytest.approx(2 * narrow["sigma"], rel=1e-12, abs=0)
    assert narrow["sigma"] == pytest.approx(1.0, rel=0, abs=1e-12)


def test_worst_is_the_lowest_in_both_orders():
    rising = crossings.statistics(samples([-0.2, 0.5, 0.9]), "write_margin_ns")
    falling = crossings.statistics(samples([0.9, 0.5, -0.2]), "write_margin_ns")
    assert (rising["worst"], rising["worst_seed"]) == (-0.2, 1)
    assert (falling["worst"], falling["worst_seed"]) == (-0.2, 3)


def test_samples_without_the_figure_are_left_out():
    mixed = samples([0.4, 0.6]) + [(3, {"overlap_ratio": 0.0})]
    result = crossings.statistics(mixed, "write_margin_ns")
    assert result["count"] == 2
    assert result["mean"] == pytest.approx(0.5, rel=0, abs=1e-12)


def test_too_few_samples_fail():
    with pytest.raises(crossings.CrossingError, match="1 samples"):
        crossings.statistics(samples([0.4]), "write_margin_ns")


# BUDGETS

def test_budget_sense_and_bound():
    assert crossings.judge("wordline_driver", {"wl_rise_ps": 149.0}) == []
    assert crossings.judge("wordline_driver", {"wl_rise_ps": 151.0}) == ["wl_rise_ps 151 > 150"]
    assert crossings.judge("read_column", {"dv_sa_mv": 91.0, "read_right": 1.0}) == []
    assert crossings.judge("read_column", {"dv_sa_mv": 89.0, "read_right": 0.0}) == \
        ["dv_sa_mv 89 < 90", "read_right 0 < 1"]


def test_missing_budget_figure_is_a_miss():
    figures = crossings.read_run("write_column", case("crossings_write_log.txt"))
    del figures["precharge_restore_ns"]
    assert crossings.judge("write_column", figures) == ["precharge_restore_ns missing"]


# DECKS

DECK = """Title
.lib cornerMOSlv.lib mos_tt
.include ../circuit/sq_cell8t.sp
.param vdd=1.2
.option method=gear reltol=1e-3 klu
.end
"""


def test_crossing_deck_lines():
    text = crossings.crossing_deck(DECK, "mos_sf", 0.9, -40, seed=7)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_sf_mismatch" in lines
    assert ".param vdd=0.9" in lines
    assert ".temp -40" in lines
    assert ".option seed=7" in lines
    assert f".include {ROOT / 'circuit'}/sq_cell8t.sp" in lines
    assert "mos_tt" not in text


def test_nominal_deck_has_no_seed_and_replaces_its_temperature():
    text = crossings.crossing_deck(DECK.replace(".param vdd=1.2", ".temp 27\n.param vdd=1.2"), "mos_ff", 0.9, 125)
    lines = text.splitlines()
    assert ".lib cornerMOSlv.lib mos_ff" in lines
    assert lines.count(".temp 125") == 1
    assert ".temp 27" not in lines
    assert "seed" not in text


@pytest.mark.parametrize("broken", [DECK.replace(".lib cornerMOSlv.lib mos_tt\n", ""),
                                    DECK.replace(".param vdd=1.2\n", ""),
                                    DECK + ".lib cornerMOSlv.lib mos_ss\n"])
def test_deck_without_one_corner_or_supply_line_fails(broken):
    with pytest.raises(crossings.CrossingError):
        crossings.crossing_deck(broken, "mos_sf", 0.9, -40)
