import importlib.util
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
specification = importlib.util.spec_from_file_location("skew_sweep", ROOT / "scripts" / "skew_sweep.py")
skew_sweep = importlib.util.module_from_spec(specification)
specification.loader.exec_module(skew_sweep)
import pattern  # noqa: E402

VDD = 1.2
STEP = 10e-12
RAMP = 50e-12
SKEWS = [-0.5, 0.5]
ACCESS_A = [1.7e-9, 1.9e-9]
ACCESS_B = [2.1e-9, 1.8e-9]
RELEASE_DELAY = 0.3e-9
WORDLINE_DELAY = 0.8e-9
ISOLATION_DELAY = 1.6e-9
DRIVE_DELAY = 1.0e-9
SAE_DELAY = 1.7e-9
COUPLED_DV = [0.100, 0.080]


def ramp(time, at, rising=True):
    level = np.clip((time - at) / RAMP, 0, 1)
    return VDD * (level if rising else 1 - level)


def pulse(time, start, stop):
    return ramp(time, start) - ramp(time, stop)


# SYNTHETIC WAVES
# Two skews, so six cycles: set-up write, aligned read of FF, then for each
# skew a same-row read and a write by A beside a read by B. Every ramp takes
# 50 ps, so each half-supply crossing sits 25 ps after its ramp starts.
def synthetic(b_sign=1, dout_a_wrong_way=False, swap_b_amplifier=False):
    table = skew_sweep.cycles(SKEWS)
    time = np.arange(0, pattern.cycle_start(len(table)) * 1e-9 + 2e-9, STEP)
    edges = {"a": [], "b": []}
    waves = {"time": time, "vdd": np.full_like(time, VDD)}
    for k, cycle in enumerate(table):
        start = pattern.cycle_start(k) * 1e-9
        edges["a"].append(start + cycle[2] * 1e-9)
        edges["b"].append(start + b_sign * cycle[3] * 1e-9)
    for p in "ab":
        waves[f"{p}_clk"] = sum(pulse(time, t, t + 10e-9) for t in edges[p])
    # DOUT: FF after the aligned read, 00 after the first skew, FF after the second
    rows = {}
    for p, access in (("a", ACCESS_A), ("b", ACCESS_B)):
        first, second = edges[p][2] + access[0], edges[p][4] + access[1]
        rows[p] = pulse(time, edges[p][1] + 1e-9, first) + ramp(time, second)
        if p == "a" and dout_a_wrong_way:
            rows[p] = ramp(time, first)
        for b in range(8):
            waves[f"{p}_dout{b}"] = rows[p]
    # Port B: precharge release, wordline and isolation line of half 1 in each read
    for r in range(16):
        waves[f"xdut.b_wl{r}"] = np.zeros_like(time)
    waves["xdut.xport_b.read_b1"] = np.full_like(time, VDD)
    waves["xdut.xport_b.precharge_b"] = np.zeros_like(time)
    for k, cycle in enumerate(table):
        if cycle[1][0] != "R":
            continue
        t = edges["b"][k]
        waves[f"xdut.b_wl{cycle[1][1] >> 1}"] += pulse(time, t + WORDLINE_DELAY, t + 2.5e-9)
        waves["xdut.xport_b.read_b1"] -= pulse(time, t + 0.5e-9, t + ISOLATION_DELAY)
        waves["xdut.xport_b.precharge_b"] += pulse(time, t + RELEASE_DELAY, t + 2.5e-9)
    waves["xdut.xport_b.sae"] = sum(pulse(time, t + SAE_DELAY, t + 2.5e-9) for t in edges["b"][1:])
    # B's amplifier: 00 read beside the first write, FF beside the second
    sign = np.where(time < edges["b"][4], -1, 1)
    dv = np.where(time < edges["b"][4], COUPLED_DV[0], COUPLED_DV[1])
    true, complement = VDD - 0.2 + sign * dv / 2, VDD - 0.2 - sign * dv / 2
    if swap_b_amplifier:
        true, complement = complement, true
    for b in range(8):
        waves[f"xdut.xport_b.sa_t{b}"], waves[f"xdut.xport_b.sa_c{b}"] = true, complement
    # Port A: the driven line of each written column falls and is restored
    for line in ("bl", "blb"):
        for c in range(16):
            waves[f"xdut.a_{line}{c}"] = np.full_like(time, VDD)
    for k, cycle in enumerate(table):
        op = cycle[0]
        if k == 0 or op[0] != "W":
            continue
        t = edges["a"][k]
        for b in range(8):
            line = "blb" if (op[2] >> b) & 1 else "bl"
            waves[f"xdut.a_{line}{2 * b + 1}"] -= pulse(time, t + DRIVE_DELAY, t + 3e-9)
    return waves


# CYCLES AND SKEWS

def test_cycles_map_to_their_skew():
    assert skew_sweep.skew_of_cycle(1) is None
    assert skew_sweep.skew_of_cycle(2) is None
    assert skew_sweep.skew_of_cycle(3) == -1.5
    assert skew_sweep.skew_of_cycle(4) == -1.5
    assert skew_sweep.skew_of_cycle(5) == -1.4
    assert skew_sweep.skew_of_cycle(64) == 1.5
    assert skew_sweep.skew_of_cycle(65) is None
    assert len(skew_sweep.cycles()) == 2 + 2 * 31


def test_sweep_runs_from_minus_to_plus_one_and_a_half_by_a_tenth():
    assert skew_sweep.SKEWS_NS[0] == -1.5 and skew_sweep.SKEWS_NS[-1] == 1.5
    assert np.allclose(np.diff(skew_sweep.SKEWS_NS), 0.1)
    assert 0.0 in skew_sweep.SKEWS_NS


def test_port_b_clock_lags_by_a_positive_skew_in_the_deck_inputs():
    table = skew_sweep.cycles()
    rises = {p: [t for t, level in pattern.port_inputs(p, table)["clk"] if level] for p in "ab"}
    for k in range(2, len(table)):
        assert rises["b"][k] - rises["a"][k] == pytest.approx(skew_sweep.skew_of_cycle(k + 1))


# TIMING

def test_timing_known_answer():
    rows = skew_sweep.timing(synthetic(), SKEWS)
    for skew, access_a, access_b in zip(SKEWS, ACCESS_A, ACCESS_B):
        assert rows[skew]["access_a_ns"] == pytest.approx(access_a * 1e9, abs=1e-3)
        assert rows[skew]["access_b_ns"] == pytest.approx(access_b * 1e9, abs=1e-3)
        assert rows[skew]["problems"] == []
    # B leads by 0.5 ns: its bitline floats from 0.2 ns before A's edge, its
    # wordline opens 0.3 ns after and its isolation closes at 1.1 ns
    assert rows[-0.5]["swing_after_release_ps"] == pytest.approx(1200, abs=1)
    assert rows[-0.5]["swing_after_open_ps"] == pytest.approx(700, abs=1)
    assert rows[-0.5]["swing_before_close_ps"] == pytest.approx(100, abs=1)
    assert skew_sweep.in_window(rows[-0.5])
    assert skew_sweep.in_window(rows[-0.5], "swing_after_release_ps")
    # B lags by 0.5 ns: the writer swings on the floating bitline 300 ps
    # before the wordline opens
    assert rows[0.5]["swing_after_release_ps"] == pytest.approx(200, abs=1)
    assert rows[0.5]["swing_after_open_ps"] == pytest.approx(-300, abs=1)
    assert rows[0.5]["swing_before_close_ps"] == pytest.approx(1100, abs=1)
    assert not skew_sweep.in_window(rows[0.5])
    assert skew_sweep.in_window(rows[0.5], "swing_after_release_ps")
    for skew, dv in zip(SKEWS, COUPLED_DV):
        assert rows[skew]["coupled_dv_b_mv"] == pytest.approx(dv * 1e3)


def test_swapped_amplifier_sides_read_negative():
    rows = skew_sweep.timing(synthetic(swap_b_amplifier=True), SKEWS)
    for skew, dv in zip(SKEWS, COUPLED_DV):
        assert rows[skew]["coupled_dv_b_mv"] == pytest.approx(-dv * 1e3)


def test_swapped_skew_sign_fails():
    with pytest.raises(skew_sweep.SweepError, match="B's clock is \\+0.500 ns from A's, the sweep plans -0.500"):
        skew_sweep.timing(synthetic(b_sign=-1), SKEWS)


def test_dout_moving_the_wrong_way_is_no_access_time():
    rows = skew_sweep.timing(synthetic(dout_a_wrong_way=True), SKEWS)
    assert rows[-0.5]["access_a_ns"] is None
    assert any("port A" in problem and "no DOUT edge" in problem for problem in rows[-0.5]["problems"])


def test_missing_node_fails():
    waves = synthetic()
    del waves["xdut.xport_b.read_b1"]
    with pytest.raises(skew_sweep.SweepError, match="missing xdut.xport_b.read_b1"):
        skew_sweep.timing(waves, SKEWS)


def test_missing_clock_edge_fails():
    waves = synthetic()
    waves["b_clk"] = np.where(waves["time"] > 150e-9, 0.0, waves["b_clk"])
    with pytest.raises(skew_sweep.SweepError, match="port B clock has"):
        skew_sweep.timing(waves, SKEWS)


# CHECKER OUTPUT

def test_tally_known_answer():
    out = ["error: port A cycle 4 read 1 bit 3 at 1.00 ns reads 1, expected 0",
           "error: port B cycle 1 has no wordline pulse or precharge edge",
           "error: port B cycle 64 read 31 bit 0 at 1.00 ns reads 0, expected 1",
           "errors = 3", "bits_checked = 10"]
    rows, setup, unattributed = skew_sweep.tally(out, [(3, "a", 0.2), (63, "b", 0.15)])
    assert rows[-1.5]["errors"] == 1 and rows[1.5]["errors"] == 1 and setup == 1 and unattributed == 0
    assert rows[-1.5]["dv_a_mv"] == pytest.approx(200)
    assert rows[1.5]["dv_b_mv"] == pytest.approx(150)
    assert rows[0.0]["dv_a_mv"] is None


def test_tally_counts_errors_it_cannot_place():
    _, _, unattributed = skew_sweep.tally(["errors = 2", "error: port A cycle 5 bit 1 has no DOUT edge"], [])
    assert unattributed == 1


def test_tally_without_an_error_count_fails():
    with pytest.raises(skew_sweep.SweepError, match="0 error counts"):
        skew_sweep.tally(["bits_checked = 10"], [])


def test_same_row_record_in_the_setup_fails():
    with pytest.raises(skew_sweep.SweepError, match="set-up cycle 2"):
        skew_sweep.tally(["errors = 0"], [(2, "a", 0.2)])


def test_garbled_waves_fail(tmp_path):
    table = tmp_path / "table.txt"
    table.write_text(pattern.table(skew_sweep.cycles(SKEWS)))
    waves = tmp_path / "waves.txt"
    waves.write_text("time v(vdd)\n0 1.2\n1e-12 oops\n")
    with pytest.raises(skew_sweep.SweepError, match="not a number"):
        skew_sweep.measure(table, waves, SKEWS)
    with pytest.raises(skew_sweep.SweepError, match="cannot read"):
        skew_sweep.measure(table, tmp_path / "absent.txt", SKEWS)


# EXTRACTED ARRAY

@pytest.fixture
def layout(tmp_path, monkeypatch):
    extracted, gds = tmp_path / "sq_array.spice", tmp_path / "sq_array.gds"
    monkeypatch.setattr(skew_sweep, "EXTRACTED", extracted)
    monkeypatch.setattr(skew_sweep, "LAYOUT", gds)
    monkeypatch.setattr(skew_sweep, "ROOT", tmp_path)
    return extracted, gds


def test_missing_extraction_fails(layout):
    extracted, gds = layout
    gds.write_bytes(b"gds")
    with pytest.raises(skew_sweep.SweepError, match="sq_array.spice is missing"):
        skew_sweep.extracted_netlist()


def test_extraction_older_than_layout_fails(layout):
    extracted, gds = layout
    extracted.write_text(".subckt sq_array vdd vss\n.ends\n")
    gds.write_bytes(b"gds")
    os.utime(extracted, (1000, 1000))
    with pytest.raises(skew_sweep.SweepError, match="older than"):
        skew_sweep.extracted_netlist()


def test_missing_layout_fails(layout):
    extracted, _ = layout
    extracted.write_text(".subckt sq_array vdd vss\n.ends\n")
    with pytest.raises(skew_sweep.SweepError, match="sq_array.gds is missing"):
        skew_sweep.extracted_netlist()


def test_extraction_without_the_array_fails(layout):
    extracted, gds = layout
    gds.write_bytes(b"gds")
    extracted.write_text("* garbled\n")
    with pytest.raises(skew_sweep.SweepError, match="no .subckt sq_array"):
        skew_sweep.extracted_netlist()


def test_deck_simulates_the_extracted_array(tmp_path):
    array = tmp_path / "sq_array.spice"
    text = skew_sweep.deck("ss_cold", SKEWS, array=array)
    assert f".include {array}\n" in text
    for name in skew_sweep.SCHEMATIC_ARRAY:
        assert f"circuit/{name}" not in text
    assert "circuit/sq_array_wires.sp" in text
    assert "xdut.xarray.xcell_0_0_q" in text and "xdut.xarray.xcell_0_0.q" not in text
    assert "mos_ss" in text and ".temp -40" in text and ".param vdd=0.9" in text


def test_deck_powers_up_as_the_pattern(tmp_path):
    text = skew_sweep.deck("ff_hot", SKEWS, array=tmp_path / "sq_array.spice")
    for p in "ab":
        assert f"v(xdut.xport_{p}.xctrl.xready.net2)=50m" in text
        assert f"v({p}_dout1)=50m" in text
        assert "xctrl.q1)" not in text
    assert "xthreshold_pass" in text and "xthreshold_tail" in text
    assert f"{pattern.SETTLE_NS:.1f}n {{vdd}}" in text


# REPORT

def test_skew_ranges_join_neighbours():
    assert skew_sweep.ranges(["-0.3", "-0.2", "-0.1", "+0.4", "+1.0", "+1.1"]) == "-0.3 to -0.1, +0.4, +1.0 to +1.1"
    assert skew_sweep.ranges([]) == "none"


def test_measuring_again_without_an_earlier_run_fails(tmp_path):
    corner, result, problem = skew_sweep.remeasure("tt", tmp_path)
    assert result is None and "no readable result.json" in problem
