import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import column_deck  # noqa: E402
import zscore_deck  # noqa: E402


def test_section_names_in_order():
    assert zscore_deck.section_names(CASES / "column_deck_ctrl.sp") == [
        "ADDRESS AND MODE REGISTERS", "BUSY AND WORDLINE ENABLE", "REPLICA TRIP", "DOUT LATCHES",
        "BITLINE PRECHARGE"]


def test_control_cells_leave_the_registers_and_latches_and_take_the_replica_nets():
    assert column_deck.control_cells(CASES / "column_deck_ctrl.sp") == [
        "xbusy busy clk en busy_reset_b vdd 0 sg13g2_dfrbpq_1",
        "xenable wl_enable busy vdd 0 sg13g2_buf_4",
        "xtrip trip a_rbl vdd 0 sg13g2_inv_1",
        "xpre_gate precharge_off busy a_rwl vdd 0 sg13g2_or2_1",
    ]


def test_latch_cells_take_bit_zero_only():
    assert column_deck.latch_cells(CASES / "column_deck_ctrl.sp") == [
        "xfall0 fall0 sa_t vdd 0 sg13g2_inv_2",
        "xq0 dout0 sa_c qb0 fall0 vdd 0 sg13g2_a21oi_2",
        "xqb0 qb0 dout0 vdd 0 sg13g2_inv_1",
    ]


def test_latch_on_one_amplifier_node_fails():
    with pytest.raises(zscore_deck.DeckError, match="does not take both amplifier nodes"):
        column_deck.latch_cells(CASES / "zscore_bench_ctrl.sp")


def test_control_without_a_latch_section_fails():
    with pytest.raises(zscore_deck.DeckError, match="no section DOUT LATCHES"):
        column_deck.latch_cells(CASES / "zscore_bench_cells.sp")


def test_decks_hold_the_product_control():
    for mode in ("write", "read"):
        deck = column_deck.deck(mode)
        for line in column_deck.control_cells() + column_deck.latch_cells():
            assert line in deck.splitlines()
        for gone in ("xdelay", "xsae_and", "sg13g2_nand2_1", "xout0"):
            assert gone not in deck
