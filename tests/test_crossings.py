import importlib.util
import json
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


def test_worst_flip_time_is_the_longest_in_both_orders():
    rising = crossings.statistics(samples([0.2, 0.3, 0.7], "flip_ns"), "flip_ns", "max")
    falling = crossings.statistics(samples([0.7, 0.3, 0.2], "flip_ns"), "flip_ns", "max")
    assert (rising["worst"], rising["worst_seed"]) == (0.7, 3)
    assert (falling["worst"], falling["worst_seed"]) == (0.7, 1)


def test_every_mismatch_figure_has_its_sense():
    senses = {name: sense for name, sense, _ in crossings.MISMATCH_FIGURES}
    assert senses == {"write_margin_ns": "min", "static_write_mv": "min", "overlap_ratio": "min",
                      "flip_ns": "max", "wl_pulse_ns": "min"}


def test_five_sigma_value_moves_toward_the_worse_side():
    low = crossings.statistics(samples([1.0, 2.0, 3.0, 4.0, 5.0]), "write_margin_ns", "min")
    high = crossings.statistics(samples([1.0, 2.0, 3.0, 4.0, 5.0]), "write_margin_ns", "max")
    assert low["extrapolated"] == pytest.approx(3.0 - 5 * math.sqrt(2.5), rel=0, abs=1e-12)
    assert high["extrapolated"] == pytest.approx(3.0 + 5 * math.sqrt(2.5), rel=0, abs=1e-12)


def test_unknown_sense_fails():
    with pytest.raises(crossings.CrossingError, match="unknown sense"):
        crossings.statistics(samples([1.0, 2.0]), "write_margin_ns", "lowest")


def test_samples_without_the_figure_are_left_out_and_named():
    mixed = samples([0.4, 0.6]) + [(3, {"overlap_ratio": 0.0})]
    result = crossings.statistics(mixed, "write_margin_ns")
    assert result["count"] == 2
    assert result["mean"] == pytest.approx(0.5, rel=0, abs=1e-12)
    assert result["missing"] == [3]
    assert crossings.extrapolation_misses(result, "min", None) == ["no figure in seeds 3"]


def test_too_few_samples_fail():
    with pytest.raises(crossings.CrossingError, match="1 samples"):
        crossings.statistics(samples([0.4]), "write_margin_ns")


def test_five_sigma_value_below_its_bound_is_a_miss():
    result = crossings.statistics(samples([1.0, 1.2, 1.4], "overlap_ratio"), "overlap_ratio", "min")
    assert result["extrapolated"] == pytest.approx(0.2, rel=0, abs=1e-12)
    assert crossings.extrapolation_misses(result, "min", 1.0) == ["0.2 < 1"]
    assert crossings.extrapolation_misses(result, "min", 0.1) == []
    longest = crossings.statistics(samples([0.2, 0.3, 0.4], "flip_ns"), "flip_ns", "max")
    assert crossings.extrapolation_misses(longest, "max", 0.7) == ["0.8 > 0.7"]


# RECORDED RESULTS
# Four write seeds at sf_cold, the fourth without a static trip, a fifth
# that failed, one wordline run above its budget, and two offset runs with
# mismatch, one beside a read run and one without.

def test_recorded_results_summary():
    text = crossings.summary(crossings.load_results(CASES / "crossings_results.json"))
    lines = text.splitlines()
    assert "| ss_cold | 151 | 140 | 900 | 2.0 | wl_rise_ps 151 > 150 |" in lines
    assert "| sf_cold | overlap_ratio | 4 | 1.5 | 0.2582 | 1.2 | 1 | 0.209 | 1 | 0.209 < 1 |" in lines
    assert "| sf_cold | flip_ns | 4 | 0.25 | 0.1291 | 0.4 | 1 | 0.8955 | - | none |" in lines
    assert "| sf_cold | static_write_mv | 3 | 160 | 10 | 150 | 1 | 110 | 0 | no figure in seeds 4 |" in lines
    assert "| sf_cold | 5 | 1 5 (ngspice exit status 1) | 0  | 1 4 | 0  | 8.2 |" in lines
    assert "| ss_cold | 1 | 1 | 17 | 0 | 300 | 200 | 8.5 | vos_sigma_mv 17 > 0.08 x 200 |" in lines
    assert "| sf_hot | 1 | -1 | 9 | 1 | 240 | - | - | no read_column run |" in lines


def test_offset_sigma_against_the_read_dv():
    read = {"dv_sa_mv": 200.0}
    assert crossings.offset_misses({"vos_sigma_mv": 16.0, "vos_outside": 0.0}, read) == []
    assert crossings.offset_misses({"vos_sigma_mv": 16.5, "vos_outside": 0.0}, read) == \
        ["vos_sigma_mv 16.5 > 0.08 x 200"]
    assert crossings.offset_misses({"vos_sigma_mv": 1.0, "vos_outside": 2.0}, read) == \
        ["2 copies beyond the bisection range"]
    assert crossings.offset_misses({"vos_sigma_mv": 1.0, "vos_outside": 0.0}, {"dv_sa_mv": -5.0}) == \
        ["dv_sa_mv -5 <= 0"]


def test_summary_command_fails_on_a_failed_run(capsys):
    assert crossings.main(["summary", "--results", str(CASES / "crossings_results.json")]) == 1
    assert "## Write margin with mismatch" in capsys.readouterr().out


def test_summary_command_fails_on_a_missing_file(tmp_path, capsys):
    assert crossings.main(["summary", "--results", str(tmp_path / "results_all.json")]) == 1
    assert "not read" in capsys.readouterr().err


def test_missing_results_file_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="not read"):
        crossings.load_results(tmp_path / "results_all.json")


def test_garbled_results_file_fails(tmp_path):
    path = tmp_path / "results_all.json"
    path.write_text(case("crossings_results.json")[:-40])
    with pytest.raises(crossings.CrossingError, match="not JSON"):
        crossings.load_results(path)


@pytest.mark.parametrize("change, message", [
    (lambda records: records[1].pop("status"), "lacks one of"),
    (lambda records: records[1].update(bench="write"), "unknown bench"),
    (lambda records: records[1]["figures"].update(overlap_ratio="1.2x"), "not a number"),
    (lambda records: records[1]["figures"].pop("wl_pulse_ns"), "missing wl_pulse_ns"),
    (lambda records: records.clear(), "no runs"),
])
def test_broken_results_record_fails(tmp_path, change, message):
    records = json.loads(case("crossings_results.json"))
    change(records)
    path = tmp_path / "results_all.json"
    path.write_text(json.dumps(records))
    with pytest.raises(crossings.CrossingError, match=message):
        crossings.load_results(path)


def test_offset_runs_are_listed_for_every_crossing():
    listed = [job for job in crossings.jobs("offsets")]
    assert [job["crossing"] for job in listed] == list(crossings.CROSSINGS)
    assert {(job["bench"], job["seed"]) for job in listed} == {("sense_offset", crossings.OFFSET_SEED)}
    assert all(job in crossings.jobs("all") for job in listed)


# BUDGETS

def test_budget_sense_and_bound():
    assert crossings.judge("wordline_driver", {"wl_rise_ps": 149.0}) == []
    assert crossings.judge("wordline_driver", {"wl_rise_ps": 151.0}) == ["wl_rise_ps 151 > 150"]
    assert crossings.judge("read_column", {"dv_sa_mv": 91.0, "read_right": 1.0, "wl_rise_ps": 150.0}) == []
    assert crossings.judge("read_column", {"dv_sa_mv": 89.0, "read_right": 0.0, "wl_rise_ps": 150.1}) == \
        ["dv_sa_mv 89 < 90", "read_right 0 < 1", "wl_rise_ps 150.1 > 150"]


def test_missing_budget_figure_is_a_miss():
    figures = crossings.read_run("write_column", case("crossings_write_log.txt"))
    del figures["precharge_restore_ns"]
    assert crossings.judge("write_column", figures) == ["precharge_restore_ns missing", "wl_rise_ps 164.8 > 150"]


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


# FIVE SIGMA WRITE
# The typed cell has the sizes of sq_cell8t, with xb_t given in metres, and
# the typed library has the kit's coefficients of 3.9 and 2.2 mV um.

def typed_cell(name="crossings_five_sigma_cell.txt"):
    return crossings.read_cell(case(name))


def test_sigma_from_the_coefficient_and_size():
    assert crossings.device_sigma(0.0039, 0.30, 0.13) == pytest.approx(0.019748, rel=0, abs=1e-6)
    assert crossings.device_sigma(0.0022, 0.15, 0.20) == pytest.approx(0.012702, rel=0, abs=1e-6)
    assert crossings.device_sigma(0.0039, 0.30, 0.13) == pytest.approx(0.0039 / math.sqrt(0.30 * 0.13),
                                                                       rel=1e-12, abs=0)


def test_sigmas_of_the_typed_cell():
    _, devices = typed_cell()
    coefficients = crossings.read_coefficients(CASES / "crossings_five_sigma_mismatch.txt")
    assert coefficients == {"sg13_lv_nmos": 0.0039, "sg13_lv_pmos": 0.0022}
    sigmas = crossings.device_sigmas(devices, coefficients)
    assert set(sigmas) == set(crossings.SHIFTED_DEVICES)
    for name in ("xa_t", "xa_c", "xb_t", "xb_c"):
        assert sigmas[name] == pytest.approx(0.019748, rel=0, abs=1e-6)
    for name in ("xpu_t", "xpu_c"):
        assert sigmas[name] == pytest.approx(0.012702, rel=0, abs=1e-6)


@pytest.mark.parametrize("field, size", [("0.30u", 0.30), ("3e-7", 0.30), ("0.13U", 0.13), (".2u", 0.2)])
def test_device_sizes(field, size):
    assert crossings.size_um(field) == pytest.approx(size, rel=1e-12, abs=0)


def test_garbled_size_fails():
    with pytest.raises(crossings.CrossingError, match="not read"):
        crossings.size_um("0.30x")


def source_and_device(text, name):
    lines = {line.split()[0]: line.split() for line in text.splitlines()}
    return lines.get(f"vshift_{name}"), lines[name]


# A source 'v plus minus value' holds plus at minus + value, so a weaker
# NMOS needs its gate on plus and a negative value, a weaker PMOS a positive one.
def test_shifted_cell_sources():
    ports, devices = typed_cell()
    shifts = {**dict.fromkeys(crossings.SHIFTED_DEVICES, 0.0), "xa_t": 0.02, "xpu_t": 0.01}
    text = crossings.shifted_cell(ports, devices, shifts)
    assert text.splitlines()[0] == ".subckt sq_cell8t_shift a_bl a_blb b_bl b_blb a_wl b_wl vdd vss"
    source, device = source_and_device(text, "xa_t")
    assert source[1:3] == [device[2], "a_wl"]
    assert float(source[3]) == pytest.approx(-0.02, rel=0, abs=1e-9)
    assert device[1] == "a_bl" and device[3:] == ["q", "vss", "sg13_lv_nmos", "w=0.30u", "l=0.13u"]
    source, device = source_and_device(text, "xpu_t")
    assert source[1:3] == [device[2], "qb"]
    assert float(source[3]) == pytest.approx(0.01, rel=0, abs=1e-9)
    source, device = source_and_device(text, "xb_c")
    assert source[1:3] == [device[2], "b_wl"]
    assert float(source[3]) == 0
    source, device = source_and_device(text, "xpd_t")
    assert source is None
    assert device == ["xpd_t", "q", "qb", "vss", "vss", "sg13_lv_nmos", "w=0.90u", "l=0.13u"]


def test_shifted_deck_replaces_only_the_written_cell():
    ports, devices = typed_cell()
    deck = (f".include {ROOT}/circuit/sq_cell8t.sp\n"
            "xcell0 a_bl a_blb b_bl b_blb a_wl0 b_wl0 vdd 0 sq_cell8t\n"
            "xcell1 a_bl a_blb b_bl b_blb a_wl1 0 vdd 0 sq_cell8t\n.end\n")
    lines = crossings.shifted_deck(deck, ports, devices, dict.fromkeys(crossings.SHIFTED_DEVICES, 0.0)).splitlines()
    assert lines[1] == ".subckt sq_cell8t_shift a_bl a_blb b_bl b_blb a_wl b_wl vdd vss"
    assert "xcell0 a_bl a_blb b_bl b_blb a_wl0 b_wl0 vdd 0 sq_cell8t_shift" in lines
    assert "xcell1 a_bl a_blb b_bl b_blb a_wl1 0 vdd 0 sq_cell8t" in lines
    with pytest.raises(crossings.CrossingError, match="0 xcell0 lines"):
        crossings.shifted_deck(deck.replace("xcell0", "xcell9"), ports, devices, {})


# Gradients 3 and -4 have the norm 5, so 5 sigma in total puts 3 sigma on
# the first device and -4 sigma (stronger) on the second.
@pytest.mark.parametrize("gradient, expected", [({"xa_t": 3.0, "xpu_t": -4.0}, {"xa_t": 0.06, "xpu_t": -0.04}),
                                                ({"xa_t": -4.0, "xpu_t": 3.0}, {"xa_t": -0.08, "xpu_t": 0.03})])
def test_shift_along_the_gradient(gradient, expected):
    sigmas = {"xa_t": 0.02, "xpu_t": 0.01}
    shifts = crossings.shift_vector(gradient, sigmas, 5.0)
    assert shifts == pytest.approx(expected, rel=0, abs=1e-12)
    assert math.sqrt(sum((shifts[name] / sigmas[name]) ** 2 for name in shifts)) == pytest.approx(5.0, rel=1e-12)


def test_zero_gradient_fails():
    with pytest.raises(crossings.CrossingError, match="zero"):
        crossings.shift_vector({"xa_t": 0.0, "xpu_t": 0.0}, {"xa_t": 0.02, "xpu_t": 0.01}, 5.0)


def test_missing_mismatch_library_fails(tmp_path):
    with pytest.raises(crossings.CrossingError, match="mismatch library not read"):
        crossings.read_coefficients(tmp_path / "sg13g2_moslv_mismatch.lib")


def test_missing_mismatch_parameter_fails():
    with pytest.raises(crossings.CrossingError, match="0 lines set sg13g2_lv_pmos_delvto_mm"):
        crossings.read_coefficients(CASES / "crossings_five_sigma_mismatch_missing.txt")


def test_garbled_cell_line_fails():
    with pytest.raises(crossings.CrossingError, match="cell line 12: not a device"):
        typed_cell("crossings_five_sigma_cell_garbled.txt")


def test_cell_without_a_shifted_device_fails():
    text = "\n".join(line for line in case("crossings_five_sigma_cell.txt").splitlines()
                     if not line.startswith("xpu_c"))
    with pytest.raises(crossings.CrossingError, match="xpu_c"):
        crossings.read_cell(text)


def test_missing_mismatch_library_fails_the_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "MISMATCH_LIBRARY", tmp_path / "sg13g2_moslv_mismatch.lib")
    records = crossings.five_sigma_runs(None)
    assert [record["status"] for record in records] == ["failed"]
    assert "mismatch library not read" in records[0]["reason"]


def test_gradient_without_a_flip_time_fails():
    records = json.loads(case("crossings_five_sigma_results.json"))
    assert crossings.flip_gradient(records)["xa_t"] == pytest.approx(30.0, rel=0, abs=1e-9)
    records[3]["figures"].pop("flip_ns")
    with pytest.raises(crossings.CrossingError, match="xpu_t weaker has no flip_ns"):
        crossings.flip_gradient(records)


# Nominal flip 0.3 ns, the six devices one sigma weaker, then 3 to 6 sigma
# along the gradient, with an overlap below 1 at 5 sigma and no flip at 6.
def test_five_sigma_summary():
    lines = crossings.summary(crossings.load_results(CASES / "crossings_five_sigma_results.json")).splitlines()
    assert "## Block crossings, nominal" not in lines
    assert "| xa_t | port A access, written side | 19.75 | 0.33 | +30.0 | +0.794 |" in lines
    assert "| xpu_t | pull-up of the written node | 12.70 | 0.295 | -5.0 | -0.132 |" in lines
    assert "| 0 | 0.3 | 3 | 200 | yes | none |" in lines
    assert "| 4 | 0.55 | 1.6 | 140 | yes | none |" in lines
    assert "| 5 | 0.8 | 0.9 | 130 | yes | overlap_ratio 0.9 < 1 |" in lines
    assert "| 6 | - | 0 | 120 | no | - |" in lines


def test_unwritten_sample_is_not_a_failed_run(capsys):
    assert crossings.main(["summary", "--results", str(CASES / "crossings_five_sigma_results.json")]) == 0
    assert "| 6 | - | 0 | 120 | no | - |" in capsys.readouterr().out
