#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
from netlist import ARRAY_HEIGHT, ARRAY_WIDTH, WIRE_FF_PER_UM  # noqa: E402
from zscore_deck import DeckError, instance_nets, section_instances, section_names  # noqa: E402
from extracted_loads import (ARRAY_COUPLING, ARRAY_GROUND, ARRAY_SUPPLY,  # noqa: E402
                             BITLINE_STUB, WORDLINE_STUB)

ROWS = 16
COLUMNS = 16
BITS = 8

# WIRE LOADS
# Column 0 and row 0 of the extracted sq_array, as scripts/extracted_loads.py
# holds them, with the stubs of sq_array_wires outside the array. The deck
# keeps the couplings within a pair, across the ports, between the two
# wordlines and between each replica bitline and its wordline. Supply
# capacitance and the other couplings go to ground.
KEPT = {("a_bl", "a_blb"), ("b_bl", "b_blb"), ("a_blb", "b_bl"), ("a_wl", "b_wl"), ("a_rbl", "a_rwl")}


def ground_ff(net):
    stub = WORDLINE_STUB if "wl" in net else BITLINE_STUB
    dropped = sum(value for pair, value in ARRAY_COUPLING.items() if net in pair and pair not in KEPT)
    return f"{ARRAY_GROUND[net] + ARRAY_SUPPLY[net] + dropped + stub:.2f}f"


def coupling_ff(first, second):
    return f"{ARRAY_COUPLING.get((first, second), 0.0):.2f}f"


BITLINE_GROUND = {line: ground_ff(line) for line in ("a_bl", "a_blb", "b_bl", "b_blb")}
PAIR_COUPLING = {"a": coupling_ff("a_bl", "a_blb"), "b": coupling_ff("b_bl", "b_blb")}
CROSS_PORT_COUPLING = coupling_ff("a_blb", "b_bl")
WORDLINE_GROUND = {"a_wl0": ground_ff("a_wl"), "b_wl0": ground_ff("b_wl")}
WORDLINE_COUPLING = coupling_ff("a_wl", "b_wl")
REPLICA_GROUND = {"a_rbl": ground_ff("a_rbl"), "a_rwl": ground_ff("a_rwl"), "b_rbl": ground_ff("b_rbl")}
REPLICA_COUPLING = coupling_ff("a_rbl", "a_rwl")

# Control lines across the columns and predecode lines along the rows, as
# sq_port carries them
CONTROL_WIRE = f"{WIRE_FF_PER_UM * ARRAY_WIDTH:.2f}f"
PREDECODE_WIRE = f"{WIRE_FF_PER_UM * ARRAY_HEIGHT:.2f}f"
AMPLIFIER_NODE_WIRE = "3f"

# GATE LOADS
# The deck holds one column of each port, so the other columns' gates on a
# shared control line are lumped into one device of their total width, as
# sq_repcol does for its wordline.
OTHER_PRECHARGE_WIDTH = (COLUMNS - 1) * (0.80 + 0.80 + 0.40)
OTHER_READ_PASS_WIDTH = (BITS - 1) * 2 * 1.00
OTHER_WRITE_PASS_WIDTH = (BITS - 1) * 2 * 1.00
OTHER_DRIVER_ENABLE_P = (BITS - 1) * 2 * 0.80
OTHER_DRIVER_ENABLE_N = (BITS - 1) * 2 * 2.00
OTHER_TAIL_WIDTH = (BITS - 1) * 0.70
OTHER_AMPLIFIER_PRECHARGE_WIDTH = (BITS - 1) * 3 * 0.50

BLOCKS = ("sq_cell8t", "sq_cellrep", "sq_repcol", "sq_predec", "sq_wldrv", "sq_rwldrv", "sq_precharge",
          "sq_colmux", "sq_sense", "sq_wdrv")

# PORT A CONTROL
# Every section of circuit/sq_ctrl.sp but the registers, whose outputs are
# bench drivers here, and bit 0 of the DOUT latches.
REGISTER_SECTIONS = ("ADDRESS AND MODE REGISTERS", "DATA REGISTERS")
LATCH_SECTION = "DOUT LATCHES"
CONTROL_TIES = {"rbl": "a_rbl", "rwl": "a_rwl", "vss": "0", "sa_t0": "sa_t", "sa_c0": "sa_c"}


def renamed(words):
    return " ".join([words[0]] + [CONTROL_TIES.get(word, word) for word in words[1:]])


def control_cells(path=ROOT / "circuit" / "sq_ctrl.sp"):
    sections = [name for name in section_names(path) if name not in REGISTER_SECTIONS + (LATCH_SECTION,)]
    return [renamed(words) for name in sections for words in section_instances(name, path)]


def latch_cells(path=ROOT / "circuit" / "sq_ctrl.sp"):
    """The DOUT latch of bit 0: every instance whose numbered nets all end in 0."""
    lines = []
    for words in section_instances(LATCH_SECTION, path):
        numbered = [net for net in instance_nets(words) if net[-1].isdigit()]
        if numbered and all(net.endswith("0") and not net[-2:-1].isdigit() for net in numbered):
            lines.append(renamed(words))
    if not any("sa_t" in line.split() for line in lines) or not any("sa_c" in line.split() for line in lines):
        raise DeckError(f"{path}: the DOUT latch of bit 0 does not take both amplifier nodes")
    return lines


# BENCH TIMING, ns
CLOCK_EDGE = 1.0
PORT_B_RELEASE = 0.8
PORT_B_OPEN = 1.0
EDGE = 0.1
STOP = {"write": 10.0, "read": 8.0}


def driver(name, net, points, supply="vdd_bench"):
    values = " ".join(f"{time:.3f}n {level}" for time, level in points)
    return [f"v{name} {net}_src 0 pwl {values}",
            f"x{name} {net} {net}_src {supply} 0 sg13g2_buf_2"]


def step(level_before, level_after, time):
    return [(0.0, level_before), (time, level_before), (time + EDGE, level_after)]


def steady(level):
    return [(0.0, level)]


def gate_load(name, net, kind, width):
    if kind == "n":
        return f"x{name} 0 {net} 0 0 sg13_lv_nmos w={width:.2f}u l=0.13u"
    return f"x{name} vdd {net} vdd vdd sg13_lv_pmos w={width:.2f}u l=0.13u"


def deck(mode):
    write = mode == "write"
    # The written cell first holds the opposite value, q high, and the read
    # cell holds q low. Unselected cells hold the complement of cell 0.
    cell_q_low = not write
    lines = []
    add = lines.extend

    if write:
        lines.append("One-column write of sq_cell8t with the other port holding the row open")
    else:
        lines.append("One-column read of sq_cell8t with the other port holding the row open")
    lines.append("* Generated by scripts/column_deck.py. Edit the script, not this file.")
    lines.append("")
    lines.append(".lib cornerMOSlv.lib mos_tt")
    lines.append(".include sg13g2_stdcell.spice")
    for block in BLOCKS:
        lines.append(f".include ../circuit/{block}.sp")
    lines.append(".param vdd=1.2")
    if write:
        lines.append(".csparam top={vdd}")
    lines.append(".option method=gear reltol=1e-3 klu")
    lines.append("")

    lines.append("* SUPPLIES")
    lines.append("vsupply vdd 0 {vdd}")
    lines.append("vbench vdd_bench 0 {vdd}")
    lines.append("")

    lines.append("* BENCH DRIVERS")
    lines.append("* PWL with 100 ps edges through sg13g2_buf_2 from the bench supply. Mode,")
    lines.append("* select, address and data are register outputs in sq_ctrl and stand still")
    lines.append("* through the cycle, so they are set before the clock.")
    add(driver("clk", "clk", step(0, "{vdd}", CLOCK_EDGE)))
    add(driver("en", "en", steady("{vdd}")))
    add(driver("write_mode", "write_mode", steady("{vdd}" if write else 0)))
    add(driver("read_mode", "read_mode", steady(0 if write else "{vdd}")))
    add(driver("select0", "select0", steady("{vdd}")))
    add(driver("select1", "select1", steady(0)))
    for name in ("row_a0", "row_a1", "row_b0", "row_b1"):
        add(driver(name, name, steady(0)))
        add(driver(f"{name}_b", f"{name}_b", steady("{vdd}")))
    add(driver("data0", "data0", steady(0)))
    add(driver("b_precharge", "b_precharge_b", step(0, "{vdd}", PORT_B_RELEASE)))
    add(driver("b_sa_precharge", "b_sa_precharge_b", step(0, "{vdd}", PORT_B_RELEASE)))
    add(driver("b_select", "b_select_b", step("{vdd}", 0, PORT_B_OPEN)))
    lines.append("")

    lines.append("* PORT A CONTROL")
    lines.append("* sq_ctrl's sections from circuit/sq_ctrl.sp, the registers aside, from the")
    lines.append("* busy flop through the replica trip that resets it to the write pass.")
    add(control_cells())
    lines.append("")

    lines.append("* PORT A DOUT LATCH, bit 0")
    add(latch_cells())
    add([
        "xload0 load0 dout0 vdd_bench 0 sg13g2_buf_1",
        "cload0 dout0 0 5f",
    ])
    lines.append("")

    lines.append("* PORT A ROW DECODE")
    lines.append("* Row 0 and the six rows that share one of its predecode lines have their")
    lines.append("* own drivers. The other rows' wordlines sit on vss.")
    add([
        "xpredec_a row_a0 row_a0_b row_a1 row_a1_b wl_enable pa0_b pa1_b pa2_b pa3_b vdd 0 sq_predec",
        "xpredec_b row_b0 row_b0_b row_b1 row_b1_b wl_enable pb0_b pb1_b pb2_b pb3_b vdd 0 sq_predec",
    ])
    for net in ("pa0_b", "pa1_b", "pa2_b", "pa3_b", "pb0_b", "pb1_b", "pb2_b", "pb3_b"):
        lines.append(f"cw_{net} {net} 0 {PREDECODE_WIRE}")
    driven_rows = {0: ("pa0_b", "pb0_b"), 1: ("pa1_b", "pb0_b"), 2: ("pa2_b", "pb0_b"),
                   3: ("pa3_b", "pb0_b"), 4: ("pa0_b", "pb1_b"), 8: ("pa0_b", "pb2_b"),
                   12: ("pa0_b", "pb3_b")}
    for row, (first, second) in driven_rows.items():
        lines.append(f"xrow{row} {first} {second} a_wl{row} vdd 0 sq_wldrv")
    lines.append("")

    lines.append("* PORT A REPLICA")
    add([
        "xrow_replica replica_select_b 0 a_rwl vdd 0 sq_rwldrv",
        f"cw_replica_select_b replica_select_b 0 {PREDECODE_WIRE}",
        "xreplica a_rbl b_rbl a_rwl 0 vdd 0 sq_repcol",
        f"cw_a_rbl a_rbl 0 {REPLICA_GROUND['a_rbl']}",
        f"cw_a_rwl a_rwl 0 {REPLICA_GROUND['a_rwl']}",
        f"cp_a_replica a_rbl a_rwl {REPLICA_COUPLING}",
        "xprecharge_replica a_rbl a_rbl_pair precharge_b vdd sq_precharge",
        "xmux_replica a_rbl vdd replica_sa vdd 0 vdd vdd 0 vdd 0 sq_colmux",
        "xmux_replica_off vdd vdd replica_sa vdd vdd vdd vdd 0 vdd 0 sq_colmux",
        "xsense_replica replica_sa vdd 0 vdd vdd 0 sq_sense",
    ])
    lines.append("")

    lines.append("* PORT A COLUMN PERIPHERY")
    lines.append("* Column 1, the other half of the mux, is precharged and idle.")
    add([
        "xprecharge_a a_bl a_blb precharge_b vdd sq_precharge",
        "xmux0 a_bl a_blb sa_t sa_c read_b0 write_bl write_blb write0 vdd 0 sq_colmux",
        "xmux1 vdd vdd sa_t sa_c read_b1 write_bl write_blb write1 vdd 0 sq_colmux",
        "xsense sa_t sa_c sae sa_precharge_b vdd 0 sq_sense",
        f"cw_sa_t sa_t 0 {AMPLIFIER_NODE_WIRE}",
        f"cw_sa_c sa_c 0 {AMPLIFIER_NODE_WIRE}",
        "xwrite0 data0 write_enable write_bl write_blb vdd 0 sq_wdrv",
    ])
    lines.append("")

    lines.append("* OTHER COLUMNS ON THE CONTROL LINES")
    add([
        gate_load("load_precharge", "precharge_b", "p", OTHER_PRECHARGE_WIDTH),
        gate_load("load_read0", "read_b0", "p", OTHER_READ_PASS_WIDTH),
        gate_load("load_read1", "read_b1", "p", OTHER_READ_PASS_WIDTH),
        gate_load("load_write0", "write0", "n", OTHER_WRITE_PASS_WIDTH),
        gate_load("load_write1", "write1", "n", OTHER_WRITE_PASS_WIDTH),
        gate_load("load_enable_p", "write_enable", "p", OTHER_DRIVER_ENABLE_P),
        gate_load("load_enable_n", "write_enable", "n", OTHER_DRIVER_ENABLE_N),
        gate_load("load_sae", "sae", "n", OTHER_TAIL_WIDTH),
        gate_load("load_sa_precharge", "sa_precharge_b", "p", OTHER_AMPLIFIER_PRECHARGE_WIDTH),
    ])
    for net in ("precharge_b", "read_b0", "read_b1", "write0", "write1", "write_enable", "sae",
                "sa_precharge_b"):
        lines.append(f"cw_{net} {net} 0 {CONTROL_WIRE}")
    lines.append("")

    lines.append("* PORT B")
    lines.append("* Port B reads row 0 through its open read pass on floating, released")
    lines.append("* bitlines. Its replica wordline stays low, so port A's replica runs alone")
    lines.append("* while the row carries both ports' access devices, the shortest pulse.")
    add([
        "xrow_b b_select_b 0 b_wl0 vdd 0 sq_wldrv",
        "xprecharge_b b_bl b_blb b_precharge_b vdd sq_precharge",
        "xmux_b b_bl b_blb b_sa_t b_sa_c 0 vdd vdd 0 vdd 0 sq_colmux",
        "xsense_b b_sa_t b_sa_c 0 b_sa_precharge_b vdd 0 sq_sense",
        f"cw_b_sa_t b_sa_t 0 {AMPLIFIER_NODE_WIRE}",
        f"cw_b_sa_c b_sa_c 0 {AMPLIFIER_NODE_WIRE}",
        "xb_replica_precharge b_rbl b_rbl b_precharge_b vdd sq_precharge",
        f"cw_b_rbl b_rbl 0 {REPLICA_GROUND['b_rbl']}",
    ])
    lines.append("")

    lines.append("* COLUMN 0, 16 CELLS")
    for row in range(ROWS):
        a_wl = f"a_wl{row}" if row in driven_rows else "0"
        b_wl = "b_wl0" if row == 0 else "0"
        lines.append(f"xcell{row} a_bl a_blb b_bl b_blb {a_wl} {b_wl} vdd 0 sq_cell8t")
    lines.append("")

    lines.append("* COLUMN AND ROW WIRES")
    add([
        *(f"cw_{line} {line} 0 {value}" for line, value in BITLINE_GROUND.items()),
        f"cp_a a_bl a_blb {PAIR_COUPLING['a']}",
        f"cp_b b_bl b_blb {PAIR_COUPLING['b']}",
        f"cx_port a_blb b_bl {CROSS_PORT_COUPLING}",
        *(f"cw_{line} {line} 0 {value}" for line, value in WORDLINE_GROUND.items()),
        f"cp_wl0 a_wl0 b_wl0 {WORDLINE_COUPLING}",
    ])
    lines.append("")

    lines.append("* ROW 0 IN THE OTHER COLUMNS")
    lines.append("* Real cells on precharged lines load both wordlines. A lumped gate of")
    lines.append("* the same width made the rise about 20% slower, since an access device")
    lines.append("* between two high nodes forms no channel.")
    for column in range(1, COLUMNS):
        lines.append(f"xrow_cell{column} vdd vdd vdd vdd a_wl0 b_wl0 vdd 0 sq_cell8t")
    lines.append("")

    if write:
        add(static_forcing())
    add(initial_state(cell_q_low))
    lines.append("")
    add(control(mode))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def static_forcing():
    return [
        "* STATIC WRITE FORCING",
        "* The DC sweep before the transient forces both wordlines to vdd and the",
        "* two port A lines from one swept source, each through its own resistor,",
        "* which the control block alters from 1 Tohm (open) to 1 mohm. Over the",
        "* first tenth of the sweep the complement line rises from 0 V with the",
        "* true line at vdd, which writes q high whatever state the operating point",
        "* found. Over the rest the true line falls from vdd to 0 V.",
        "vforce_wl force_wl 0 {vdd}",
        "rforce_a_wl force_wl a_wl0 1e12",
        "rforce_b_wl force_wl b_wl0 1e12",
        "vsweep sweep 0 0",
        "bforce_blb force_blb 0 v=min(10*v(sweep), {vdd})",
        "bforce_bl force_bl 0 v=min({vdd}, 1.1*{vdd} - v(sweep))",
        "rforce_blb force_blb a_blb 1e12",
        "rforce_bl force_bl a_bl 1e12",
        "",
    ]


def initial_state(cell_q_low):
    low_node = "q" if cell_q_low else "qb"
    other_node = "qb" if cell_q_low else "q"
    lines = ["* CELL STATES"]
    settings = [f"v(xcell0.{low_node})=0"]
    settings += [f"v(xcell{row}.{other_node})=0" for row in range(1, ROWS)]
    settings += ["v(qb0)=0"]
    settings += [f"v(xrow_cell{column}.{'q' if column % 2 else 'qb'})=0" for column in range(1, COLUMNS)]
    for keyword in (".ic", ".nodeset"):
        for start in range(0, len(settings), 6):
            lines.append(f"{keyword} " + " ".join(settings[start:start + 6]))
    return lines


def control(mode):
    write = mode == "write"
    stop = STOP[mode]
    lines = [
        ".control",
        "set num_threads=1",
        "save v(clk) v(busy) v(wl_enable) v(a_wl0) v(b_wl0) v(a_rwl) v(a_rbl) v(trip)",
        "save v(a_bl) v(a_blb) v(b_bl) v(b_blb) v(sa_t) v(sa_c) v(read_b0) v(sae)",
        "save v(write0) v(write_enable) v(precharge_b) v(xcell0.q) v(xcell0.qb) v(vdd) v(dout0)",
        "save v(force_bl)",
    ]
    if write:
        lines += static_measures()
    lines += [
        f"tran 50p {stop}n",
        "let finish = time[length(time)-1]",
        "let supply = v(vdd)[0]",
        "let half = supply/2",
        "let low = 0.1*supply",
        "let high = 0.9*supply",
        "let failed = 0",
        f"if finish lt {stop - 0.001}e-9",
        "  echo column: transient stopped early at $&finish",
        "  let failed = 1",
        "end",
        "",
        "* CYCLE EDGES",
        "* Each measure starts at -1 and keeps it when it fails, so a missing",
        "* edge is counted below and never voids the run.",
        "let t_clock = -1",
        "meas tran t_clock when v(clk)=$&half rise=1 > /dev/null",
        "let busy_start = v(busy)[0]",
        "let t_wl_rise = -1",
        "meas tran t_wl_rise when v(a_wl0)=$&half rise=1 > /dev/null",
        "let t_wl_fall = -1",
        "meas tran t_wl_fall when v(a_wl0)=$&half fall=1 > /dev/null",
        "let t_wl_low = -1",
        "meas tran t_wl_low when v(a_wl0)=$&low rise=1 > /dev/null",
        "let t_wl_high = -1",
        "meas tran t_wl_high when v(a_wl0)=$&high rise=1 > /dev/null",
        "let t_rwl_rise = -1",
        "meas tran t_rwl_rise when v(a_rwl)=$&half rise=1 > /dev/null",
        "let t_trip = -1",
        "meas tran t_trip when v(trip)=$&half rise=1 > /dev/null",
        "let missed = 0",
        "if busy_start gt $&half",
        "  echo column: busy starts high",
        "  let missed = missed + 1",
        "end",
        "if t_clock lt 0 or t_wl_rise lt 0 or t_wl_fall lt 0 or t_wl_low lt 0 or t_wl_high lt 0",
        "  echo column: a wordline or clock edge is missing",
        "  let missed = missed + 1",
        "end",
        "if t_rwl_rise lt 0 or t_trip lt 0",
        "  echo column: the replica never tripped",
        "  let missed = missed + 1",
        "end",
        "let wl_rise_ps = (t_wl_high - t_wl_low)*1e12",
        "let wl_pulse_ns = (t_wl_fall - t_wl_rise)*1e9",
        "let replica_ns = (t_trip - t_rwl_rise)*1e9",
        "let clock_to_wl_ns = (t_wl_rise - t_clock)*1e9",
        "",
    ]
    if write:
        lines += write_measures()
    else:
        lines += read_measures()
    lines += [".endc"]
    return lines


def static_measures():
    return [
        "* STATIC WRITE TRIP",
        "* Both wordlines at vdd and port B's lines held at vdd by its precharge.",
        "* The trip is the true line voltage at which q falls through qb. The",
        "* sweep runs first and keeps its result in a variable, because vectors",
        "* stay behind in their own plot.",
        "alter rforce_a_wl = 1m",
        "alter rforce_b_wl = 1m",
        "alter rforce_blb = 1m",
        "alter rforce_bl = 1m",
        "let sweep_end = 1.1*top",
        "dc vsweep 0 $&sweep_end 0.005",
        "let static_split = v(xcell0.q) - v(xcell0.qb)",
        "let supply_static = v(vdd)[0]",
        "let middle = floor(length(static_split)/11) + 1",
        "let trip_bl = -1",
        "meas dc trip_bl find v(force_bl) when static_split=0 fall=1 > /dev/null",
        "set static_state = 1",
        "set static_flipped = 1",
        "if static_split[middle] lt supply_static/2",
        "  echo column: the static sweep does not reach the true line's fall with q high",
        "  set static_state = 0",
        "end",
        "if static_split[length(static_split)-1] gt 0",
        "  set static_flipped = 0",
        "else",
        "  if trip_bl lt 0",
        "    echo column: the static trip was not found",
        "    set static_state = 0",
        "  end",
        "end",
        "let trip_mv = trip_bl*1000",
        "set static_write_mv = \"$&trip_mv\"",
        "alter rforce_a_wl = 1e12",
        "alter rforce_b_wl = 1e12",
        "alter rforce_blb = 1e12",
        "alter rforce_bl = 1e12",
        "",
    ]


def write_measures():
    return [
        "* WRITE",
        "* The overlap runs from the later of the wordline rising and the true",
        "* line falling to the earlier of the wordline falling and the write pass",
        "* turning off. The flip time runs from the start of the overlap to the",
        "* crossing of q and qb.",
        "let t_bl_fall = -1",
        "meas tran t_bl_fall when v(a_bl)=$&half fall=1 > /dev/null",
        "let t_pass_fall = -1",
        "meas tran t_pass_fall when v(write0)=$&half fall=1 > /dev/null",
        "let split = v(xcell0.q) - v(xcell0.qb)",
        "let split_start = split[0]",
        "let split_end = split[length(split)-1]",
        "let t_flip = -1",
        "meas tran t_flip when split=0 fall=1 > /dev/null",
        "if t_bl_fall lt 0 or t_pass_fall lt 0",
        "  echo column: the write drive never reached the bitline",
        "  let missed = missed + 1",
        "end",
        "if split_start lt $&half",
        "  echo column: cell 0 does not start with q high",
        "  let missed = missed + 1",
        "end",
        "let flipped = 1",
        "if t_flip lt 0 or split_end gt 0",
        "  let flipped = 0",
        "end",
        "let overlap_start = t_wl_rise",
        "if t_bl_fall gt overlap_start",
        "  let overlap_start = t_bl_fall",
        "end",
        "let overlap_end = t_wl_fall",
        "if t_pass_fall lt overlap_end",
        "  let overlap_end = t_pass_fall",
        "end",
        "let overlap_ns = (overlap_end - overlap_start)*1e9",
        "",
        "* PRECHARGE",
        "* From precharge_b falling after the write to the written line within",
        "* 10 mV of vdd.",
        "let restored_level = supply - 0.01",
        "let t_precharge = -1",
        "meas tran t_precharge when v(precharge_b)=$&half fall=1 > /dev/null",
        "let t_restored = -1",
        "if t_precharge gt 0",
        "  meas tran t_restored when v(a_bl)=$&restored_level rise=1 from=$&t_precharge > /dev/null",
        "end",
        "let bl_end = v(a_bl)[length(v(a_bl))-1]",
        "let bl_end_mv = bl_end*1000",
        "",
        "* FIGURES",
        "if failed eq 0 and missed eq 0",
        "  echo write_flipped = $&flipped",
        "  if flipped eq 1",
        "    let margin_ns = (t_wl_fall - t_flip)*1e9",
        "    let flip_ns = (t_flip - overlap_start)*1e9",
        "    let overlap_ratio = overlap_ns/(3*flip_ns)",
        "    echo write_margin_ns = $&margin_ns",
        "    echo flip_ns = $&flip_ns",
        "    echo overlap_ratio = $&overlap_ratio",
        "  else",
        "    let margin_ns = (t_wl_fall - finish)*1e9",
        "    echo write_margin_ns = $&margin_ns",
        "    echo overlap_ratio = 0",
        "  end",
        "  echo overlap_ns = $&overlap_ns",
        "  echo wl_pulse_ns = $&wl_pulse_ns",
        "  echo replica_ns = $&replica_ns",
        "  echo clock_to_wl_ns = $&clock_to_wl_ns",
        "  echo wl_rise_ps = $&wl_rise_ps",
        "  if t_restored gt 0",
        "    let restore_ns = (t_restored - t_precharge)*1e9",
        "    echo precharge_restore_ns = $&restore_ns",
        "  else",
        "    echo precharge_restored = 0",
        "    echo bitline_end_mv = $&bl_end_mv",
        "  end",
        "  if $static_state eq 1",
        "    echo static_flipped = $static_flipped",
        "    if $static_flipped eq 1",
        "      echo static_write_mv = $static_write_mv",
        "    end",
        "  end",
        "else",
        "  echo column: write figures not measured, $&failed runs stopped early and $&missed checks missed",
        "end",
    ]


def read_measures():
    return [
        "* READ",
        "* Differentials at isolation, when the selected read pass line rises",
        "* through half supply. The read cell holds q low, so a_bl and sa_t fall.",
        "let t_isolation = -1",
        "meas tran t_isolation when v(read_b0)=$&half rise=1 > /dev/null",
        "let t_sae = -1",
        "meas tran t_sae when v(sae)=$&half rise=1 > /dev/null",
        "if t_isolation lt 0 or t_sae lt 0",
        "  echo column: isolation or SAE never rose",
        "  let missed = missed + 1",
        "end",
        "* Levels start at -99 V, since a node that has fallen can read just",
        "* below 0 V.",
        "let bl_t = -99",
        "let bl_c = -99",
        "let sa_t_level = -99",
        "let sa_c_level = -99",
        "if t_isolation gt 0",
        "  meas tran bl_t find v(a_bl) at=$&t_isolation > /dev/null",
        "  meas tran bl_c find v(a_blb) at=$&t_isolation > /dev/null",
        "  meas tran sa_t_level find v(sa_t) at=$&t_isolation > /dev/null",
        "  meas tran sa_c_level find v(sa_c) at=$&t_isolation > /dev/null",
        "end",
        "if bl_t lt -90 or bl_c lt -90 or sa_t_level lt -90 or sa_c_level lt -90",
        "  echo column: a level at isolation is missing",
        "  let missed = missed + 1",
        "end",
        "",
        "* DECISION",
        "* The DOUT latch starts high and holds the amplifier's decision after",
        "* SAE falls, so its level at the end of the run says whether the",
        "* amplifier resolved the right way.",
        "let dout_start = v(dout0)[0]",
        "let dout_end = v(dout0)[length(v(dout0))-1]",
        "if dout_start lt $&half",
        "  echo column: DOUT does not start high",
        "  let missed = missed + 1",
        "end",
        "let right = 0",
        "if dout_end lt $&half",
        "  let right = 1",
        "end",
        "",
        "* FIGURES",
        "if failed eq 0 and missed eq 0",
        "  let dv_bl_mv = (bl_c - bl_t)*1000",
        "  let dv_sa_mv = (sa_c_level - sa_t_level)*1000",
        "  let wl_to_isolation_ns = (t_isolation - t_wl_rise)*1e9",
        "  let isolation_to_sae_ps = (t_sae - t_isolation)*1e12",
        "  echo dv_bl_mv = $&dv_bl_mv",
        "  echo dv_sa_mv = $&dv_sa_mv",
        "  echo read_right = $&right",
        "  echo wl_to_isolation_ns = $&wl_to_isolation_ns",
        "  echo isolation_to_sae_ps = $&isolation_to_sae_ps",
        "  echo replica_ns = $&replica_ns",
        "  echo clock_to_wl_ns = $&clock_to_wl_ns",
        "  echo wl_rise_ps = $&wl_rise_ps",
        "else",
        "  echo column: read figures not measured, $&failed runs stopped early and $&missed checks missed",
        "end",
    ]


def main(arguments):
    parser = argparse.ArgumentParser(description="Types out the one-column write and read decks.")
    parser.add_argument("--output", default=str(ROOT / "benches"))
    options = parser.parse_args(arguments)
    folder = Path(options.output)
    try:
        decks = {mode: deck(mode) for mode in ("write", "read")}
    except DeckError as error:
        print(f"column_deck: {error}", file=sys.stderr)
        return 1
    for mode, text in decks.items():
        (folder / f"{mode}_column.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
