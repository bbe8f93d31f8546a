import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import zscore_bench  # noqa: E402
import zscore_deck  # noqa: E402


# NOMINAL COPIES

def test_nominal_copies_turn_every_draw_off_and_rename():
    text = zscore_deck.nominal_copies([(CASES / "zscore_bench_cells.sp").read_text()], ["sq_pair"])
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt sq_pair_nominal a b vdd vss",
        "xinv_a b a vdd vss test_inv_nominal",
        "xinv_b a b vdd vss test_inv_nominal",
        ".ends sq_pair_nominal",
        ".subckt test_inv_nominal y a vdd vss",
        "xn y a vss vss sg13_lv_nmos w=0.74u l=0.13u mm_ok=0",
        "xp y a vdd vdd sg13_lv_pmos w=1.12u l=0.13u mm_ok=0",
        ".ends",
    ]


def test_nominal_copies_keep_the_first_definition():
    first = ".subckt test_inv y a vdd vss\nxn y a vss vss sg13_lv_nmos w=2u l=0.13u\n.ends\n"
    text = zscore_deck.nominal_copies([first, (CASES / "zscore_bench_cells.sp").read_text()], ["sq_pair"])
    assert "xn y a vss vss sg13_lv_nmos w=2u l=0.13u mm_ok=0" in text
    assert "w=0.74u" not in text


def test_nominal_copies_of_a_missing_cell_fail():
    with pytest.raises(zscore_deck.DeckError, match="test_nand"):
        zscore_deck.nominal_copies([(CASES / "zscore_bench_cells_missing.sp").read_text()], ["sq_pair"])
    with pytest.raises(zscore_deck.DeckError, match="sq_absent"):
        zscore_deck.nominal_copies([(CASES / "zscore_bench_cells.sp").read_text()], ["sq_absent"])


def test_nominal_netlist_copies_the_product_line_by_line():
    # Every MOS device of the read column's product cells appears once per
    # cell, with mm_ok=0 and otherwise as written in circuit/.
    text = zscore_deck.nominal_netlist()
    for cell in ("sq_cell8t", "sq_sense", "sq_wldrv", "sq_colmux", "sq_precharge"):
        source = [line for line in (ROOT / "circuit" / f"{cell}.sp").read_text().splitlines()
                  if "sg13_lv_" in line and not line.startswith("*")]
        assert source
        for line in source:
            assert f"{line} mm_ok=0" in text
    devices = [line for line in text.splitlines() if "sg13_lv_" in line and not line.startswith("*")]
    assert devices and all(line.endswith("mm_ok=0") for line in devices)


def test_read_column_is_nominal_and_window_copies_are_not():
    deck = zscore_deck.column_deck()
    column = deck[deck.index(".subckt zscore_column_path"):deck.index(".ends zscore_column_copy")]
    deck = zscore_deck.window_deck(2)
    window = deck[deck.index(".subckt zscore_window_path"):deck.index(".ends zscore_window_copy")]
    for line in column.splitlines():
        words = line.split()
        if words and words[0].startswith("x"):
            model = zscore_deck.instance_model(words)
            assert model.endswith("_nominal") or model.startswith("zscore_") or line.endswith("mm_ok=0"), line
    assert "_nominal" not in window and "mm_ok" not in window


# MONTE CARLO FILE

def test_merge_known_records():
    text = zscore_bench.merge(CASES / "zscore_bench_column.txt", CASES / "zscore_bench_window.txt",
                              CASES / "zscore_bench_offset.txt")
    lines = text.splitlines()
    assert lines[0] == "squent-zscore-mc 3"
    assert lines[1:7] == ["cbl_a_f 6e-14", "cbl_b_f 5e-14", "lag_a_s 1.7e-10", "lag_b_s 1.8e-10",
                          "column_dv_a_v 0.23", "column_dv_b_v 0.24"]
    assert lines[7] == "copies 3"
    assert lines[8] == "1 7.5e-05 7.7e-05 3.5e-10 3.4e-10 0.002 -0.001"
    assert lines[9] == "2 8e-05 7.2e-05 3.6e-10 3.3e-10 -0.003 0.004"
    assert lines[10] == "3 7e-05 8.1e-05 3.4e-10 3.5e-10 0.001 0"
    assert len(lines) == 11


@pytest.mark.parametrize("column, window, offset, message", [
    ("column", "window_garbled", "offset", "line 4: '8.0e-0x' is not a number"),
    ("column", "window_short", "offset", "2 records for 3 copies"),
    ("column", "window", "offset_four", "3 records for 4 copies"),
    ("column", "window", "offset_index", "record index '4', expected 3"),
    ("column_order", "window", "offset", "line 4: expected 'lag_a_s VALUE'"),
    ("column", "offset", "offset", "expected 'squent-zscore-window 2'"),
    ("column", "window", "window", "expected 'squent-zscore-offset 1'"),
    ("window", "window", "offset", "expected 'squent-zscore-column 1'"),
    ("column", "window", "absent", "no such file"),
])
def test_merge_garbled_or_missing_fails(column, window, offset, message):
    with pytest.raises(zscore_bench.BenchError, match=message):
        zscore_bench.merge(*(CASES / f"zscore_bench_{name}.txt" for name in (column, window, offset)))


def test_merge_incomplete_run_fails(tmp_path):
    column = tmp_path / "zscore_column.txt"
    column.write_text("incomplete run\n")
    with pytest.raises(zscore_bench.BenchError, match="line 1"):
        zscore_bench.merge(column, CASES / "zscore_bench_window.txt", CASES / "zscore_bench_offset.txt")


def test_merge_column_with_records_fails(tmp_path):
    column = tmp_path / "zscore_column.txt"
    column.write_text((CASES / "zscore_bench_column.txt").read_text() + "1 2 3\n")
    with pytest.raises(zscore_bench.BenchError, match="line 8: unexpected '1 2 3'"):
        zscore_bench.merge(column, CASES / "zscore_bench_window.txt", CASES / "zscore_bench_offset.txt")


# CORNER

HEADER = [".lib /kit/cornerMOSlv.lib mos_ss_mismatch", ".lib /kit/cornerMOShv.lib mos_ss_mismatch",
          ".option seed=2", ".temp -40", ".param vdd=0.85"]


def test_corner_comes_from_the_header():
    assert zscore_bench.check_corner(HEADER, "ss", "0.85", "-40") == ("ss", 0.85, -40.0)
    assert zscore_bench.has_mismatch(HEADER)


@pytest.mark.parametrize("process, vdd, temp", [("ff", "0.85", "-40"), ("ss", "0.9", "-40"), ("ss", "0.85", "40")])
def test_corner_unlike_the_environment_fails(process, vdd, temp):
    with pytest.raises(zscore_bench.BenchError, match="the header gives"):
        zscore_bench.check_corner(HEADER, process, vdd, temp)


def test_header_without_supply_fails():
    with pytest.raises(zscore_bench.BenchError, match="lacks"):
        zscore_bench.check_corner([line for line in HEADER if "vdd" not in line], "ss", "0.85", "-40")


def test_mismatch_is_added_to_the_mos_line_only():
    plain = [".lib /kit/cornerMOSlv.lib mos_ff", ".lib /kit/cornerMOShv.lib mos_ff", ".temp 125"]
    assert not zscore_bench.has_mismatch(plain)
    lines = zscore_bench.with_mismatch(plain)
    assert lines[0] == ".lib /kit/cornerMOSlv.lib mos_ff_mismatch"
    assert lines[1] == ".lib /kit/cornerMOShv.lib mos_ff"
    with pytest.raises(zscore_bench.BenchError, match="no MOS model line"):
        zscore_bench.with_mismatch([".temp 27"])


def test_corner_deck_takes_the_header_and_the_netlist(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sq_sense sa_t sa_c sae sa_precharge_b vdd vss\n.ends\n"
                       ".subckt sq_cell8t a b c d e f vdd vss\n.ends\n")
    deck = ("title\n.lib cornerMOSlv.lib mos_tt_mismatch\n.include sg13g2_stdcell.spice\n"
            ".include ../circuit/sq_cell8t.sp\n.include ../circuit/sq_repcol.sp\n.include ../circuit/sq_sense.sp\n"
            ".param vdd=1.2\n.option method=gear\n.end\n")
    lines = zscore_bench.corner_deck(deck, HEADER, netlist).splitlines()
    assert lines[:6] == ["title"] + HEADER
    assert lines.count(f".include {netlist}") == 1
    assert f".include {ROOT}/circuit/sq_repcol.sp" in lines
    assert not any("sq_cell8t.sp" in line or "sq_sense.sp" in line or "mos_tt" in line for line in lines)
    assert ".param vdd=1.2" not in lines and ".option method=gear" in lines


def test_bench_without_signoff_environment_fails():
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zscore_bench.py")],
                            capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"}, timeout=60)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_bench_without_mismatch_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("\n".join(line.replace("_mismatch", "") for line in HEADER) + "\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* none\n")
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "0.85",
                   "SIGNOFF_TEMP": "-40"}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "zscore_bench.py")],
                            capture_output=True, text=True, env=environment, timeout=60)
    assert result.returncode != 0
    assert "no mismatch models" in result.stderr


# WINDOW PATH FROM THE CONTROL BLOCK

def test_window_path_takes_the_control_lines_with_their_ties():
    path = CASES / "zscore_bench_ctrl.sp"
    assert zscore_deck.control_lines("ISOLATION", path).splitlines() == [
        "xrd0 read_on0 vdd vdd trip_b vdd vss sg13g2_and3_2",
        "xrd0_drv read_b read_on0 vdd vss sg13g2_inv_4",
    ]
    assert zscore_deck.control_lines("SENSE ENABLE", path).splitlines() == [
        "xsae_inv sae_b read_b vdd vss sg13g2_inv_2",
        "xsae_drv sae sae_b vdd vss sg13g2_inv_8",
    ]
    assert zscore_deck.control_lines("REPLICA TRIP", path).splitlines() == [
        "xtrip trip rbl vdd vss sg13g2_inv_1",
        "xtrip_b trip_b trip vdd vss sg13g2_inv_1",
    ]


def test_window_path_without_a_control_section_fails():
    with pytest.raises(zscore_deck.DeckError, match="no section BUSY"):
        zscore_deck.control_lines("BUSY", CASES / "zscore_bench_ctrl.sp")


def test_window_path_holds_the_product_control_lines():
    deck = zscore_deck.window_deck(2)
    window = deck[deck.index(".subckt zscore_window_path"):deck.index(".ends zscore_window_path")]
    for section in ("REPLICA WORDLINE", "REPLICA TRIP", "ISOLATION", "SENSE ENABLE"):
        for line in zscore_deck.control_lines(section).splitlines():
            assert line in window


# AMPLIFIER NODE LOADS

def test_amplifier_loads_take_bit_zero_without_its_holding_inverter():
    assert zscore_deck.amplifier_loads(CASES / "zscore_bench_latch.sp").splitlines() == [
        "xfall0 sa_t_fall sa_t vdd vss sg13g2_inv_2",
        "xq0 dout sa_c vdd sa_t_fall vdd vss sg13g2_a21oi_2",
    ]


def test_amplifier_loads_of_the_product_load_both_nodes_alike():
    loads = [line.split() for line in zscore_deck.amplifier_loads().splitlines()]
    inputs = [net for words in loads for net in zscore_deck.instance_nets(words)[1:]]
    assert inputs.count("sa_t") == 2 and inputs.count("sa_c") == 2
    cells = {node: sorted(words[-1] for words in loads if node in zscore_deck.instance_nets(words)[1:])
             for node in ("sa_t", "sa_c")}
    assert cells["sa_t"] == cells["sa_c"] == ["sg13g2_a21oi_2", "sg13g2_inv_1"]
    assert "qb0" not in " ".join(" ".join(words) for words in loads)
    for deck in (zscore_deck.offset_deck(2), zscore_deck.column_deck()):
        assert "nand2" not in deck
        assert "xq0 dout sa_c vdd sa_t_fall" in deck


def test_amplifier_loads_without_a_gate_on_one_node_fail():
    with pytest.raises(zscore_deck.DeckError, match="takes sa_t as input"):
        zscore_deck.amplifier_loads(CASES / "zscore_bench_latch_one_side.sp")


def test_amplifier_loads_of_an_old_latch_fail():
    with pytest.raises(zscore_deck.DeckError, match="takes sa_t or sa_c as input"):
        zscore_deck.amplifier_loads(CASES / "zscore_bench_ctrl.sp")


def test_control_instance_renames_every_net():
    path = CASES / "zscore_bench_latch.sp"
    assert zscore_deck.control_instance("xsae_drv", {"sae": "sae1", "sae_b": "sae_in"}, path) == \
        "xsae_drv sae1 sae_in vdd vss sg13g2_inv_2\n"


def test_control_instance_with_an_undriven_net_or_missing_fails():
    path = CASES / "zscore_bench_latch.sp"
    with pytest.raises(zscore_deck.DeckError, match="connects sae_b"):
        zscore_deck.control_instance("xsae_drv", {"sae": "sae"}, path)
    with pytest.raises(zscore_deck.DeckError, match="no instance xsae_buf"):
        zscore_deck.control_instance("xsae_buf", {"sae": "sae"}, path)


def test_offset_driver_senses_on_a_falling_input():
    deck = zscore_deck.offset_deck(2)
    assert "xsae_drv sae sae_b vdd vss sg13g2_inv_2" in deck
    assert "vsense_b sense_b 0 pwl 0 {vdd} 200p {vdd} 250p 0" in deck
    assert "alter @vsense_b[pwl] = [ 0 0 $&c0 0 $&c1 $&vdd_cs $&sense_time $&vdd_cs $&c7 0 ]" in deck
