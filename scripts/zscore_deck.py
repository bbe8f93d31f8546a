#!/usr/bin/env python3
"""Types out the zscore decks, whose copies and observer trees are regular, and the read column's nominal cells."""

import argparse
import os
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
GROUP = 8
DECISIONS = 7
STEP_PS = 20
PRECHARGE_PS = 300
SETTLE_PS = 700
RANGE = 0.15
ROWS = 16
CONTROL_WIRE = "11.76f"
PREDECODE_WIRE = "12.26f"

# PRODUCT CELLS
# The cells the decks include from circuit/, and the kit's cell library
PRODUCT_CELLS = ["sq_cell8t", "sq_cellrep", "sq_repcol", "sq_wldrv", "sq_rwldrv", "sq_precharge", "sq_colmux", "sq_sense"]
KIT_CELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" \
    / "spice" / "sg13g2_stdcell.spice"


class DeckError(Exception):
    pass


# ARRAY WIRES
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from extracted_loads import (ARRAY_COUPLING, ARRAY_GROUND, ARRAY_SUPPLY,  # noqa: E402
                             BITLINE_STUB, WORDLINE_STUB)

COLUMN = ["a_bl", "a_blb", "b_bl", "b_blb", "a_wl", "b_wl"]
REPLICA = ["a_rbl", "b_rbl", "a_rwl", "b_rwl"]


def array_wires(nets):
    out = ""
    for net in nets:
        stub = WORDLINE_STUB if "wl" in net else BITLINE_STUB
        out += f"cg_{net} {net} vss {ARRAY_GROUND[net] + stub:.2f}f\n"
        out += f"cs_{net} {net} vdd {ARRAY_SUPPLY[net]:.2f}f\n"
    for (a, b), value in ARRAY_COUPLING.items():
        if a in nets and b in nets:
            out += f"cc_{a}_{b} {a} {b} {value:.2f}f\n"
    return out


def min_tree(name, terms, scale):
    out = ""
    level = 0
    while len(terms) > 1:
        nxt = []
        for j in range(0, len(terms) - 1, 2):
            node = f"{name}_{level}_{j // 2}"
            out += f"b{node} {node} 0 v=min({terms[j]}, {terms[j + 1]})\n"
            nxt.append(f"v({node})")
        if len(terms) % 2:
            nxt.append(terms[-1])
        terms = nxt
        level += 1
    factor = "" if scale == 1 else f"{scale}*"
    out += f"b{name}_low {name}_low 0 v={factor}{terms[0]}/{{vdd}}\n"
    return out


# NOMINAL COPIES
# The read column runs on copies of the product's subcircuits and kit gates
# whose MOS devices carry mm_ok=0, which turns the kit's mismatch draw off
# for that device. The copies are taken statement by statement from the
# product's netlists, so they cannot drift from them, and are named apart,
# since signoff drops a deck's own copies of the cells it lists.
NOMINAL = "_nominal"
MOS = re.compile(r"(?i)^sg13_(lv|hv)_(nmos|pmos)$")


def statements(text):
    """Lines with their continuation lines joined."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out and not out[-1].startswith("*"):
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def instance_model(words):
    plain = [word for word in words if "=" not in word]
    if len(plain) < 2:
        raise DeckError(f"instance without a model: {' '.join(words)}")
    return plain[-1]


def subcircuits(text):
    """Statements of each subcircuit of a netlist, by lower-case name."""
    cells, current = {}, None
    for line in statements(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in cells:
                current = None
                continue
            cells[current] = [line]
        elif current is not None:
            cells[current].append(line)
            if words and words[0].lower() == ".ends":
                current = None
    return cells


def nominal_line(line, names):
    """One statement with mm_ok=0 on a MOS device and the listed subcircuits renamed."""
    words = line.split()
    if not words or line.lstrip().startswith("*"):
        return line
    first = words[0].lower()
    if first in (".subckt", ".ends") and len(words) > 1 and words[1].lower() in names:
        return re.sub(rf"(?i)^(\s*\S+\s+){re.escape(words[1])}(?=\s|$)", rf"\g<1>{words[1]}{NOMINAL}", line)
    if first[0] == "x":
        model = instance_model(words)
        if MOS.match(model):
            if re.search(r"(?i)\bmm_ok\s*=", line):
                return re.sub(r"(?i)\bmm_ok\s*=\s*\S+", "mm_ok=0", line)
            return line.rstrip() + " mm_ok=0"
        if model.lower() in names:
            last = list(re.finditer(rf"(?<=\s){re.escape(model)}(?=\s|$)", line))[-1]
            return line[:last.start()] + model + NOMINAL + line[last.end():]
    return line


def children(lines):
    """Subcircuits that these statements instantiate, MOS devices aside."""
    found = []
    for line in lines:
        words = line.split()
        if words and not line.lstrip().startswith("*") and words[0][0].lower() == "x":
            model = instance_model(words).lower()
            if not MOS.match(model) and model not in found:
                found.append(model)
    return found


def nominal_copies(texts, roots):
    """Nominal copies of the roots and of every subcircuit below them. The
    first netlist that defines a cell gives it, as in ngspice."""
    cells = {}
    for text in texts:
        for name, lines in subcircuits(text).items():
            cells.setdefault(name, lines)
    needed, todo = [], [root.lower() for root in roots]
    while todo:
        name = todo.pop(0)
        if name in needed:
            continue
        if name not in cells:
            raise DeckError(f"no netlist defines {name} for its nominal copy")
        needed.append(name)
        todo += children(cells[name])
    out = []
    for name in needed:
        out += [nominal_line(line, needed) for line in cells[name]]
        out.append("")
    return "\n".join(out)


def nominal_text(text, names):
    return "\n".join(nominal_line(line, names) for line in statements(text)) + "\n"


# DECK HEADS
# The committed decks name the typical corner with mismatch. The bench
# scripts put signoff's corner header in place of these lines.

def deck_head(title, cells):
    includes = "".join(f".include ../circuit/{cell}.sp\n" for cell in cells)
    return f"""{title}
* Generated by scripts/zscore_deck.py. Edit the script, not this file.
.lib cornerMOSlv.lib mos_tt_mismatch
.include sg13g2_stdcell.spice
{includes}.param vdd=1.2
.option method=gear reltol=1e-3 klu noinit
.csparam vdd_cs={{vdd}}
"""


# SENSING WINDOW PATH
# The replica wordline, trip, isolation and SAE lines come from
# circuit/sq_ctrl.sp itself. The selected half's select and the read inputs
# sit at vdd, the other select at vss, and the unselected half's isolation
# line (read_b1) at vdd, where it stays through a read. The unselected
# half's isolation gates are left out.
CONTROL = ROOT / "circuit" / "sq_ctrl.sp"
CONTROL_TIES = {"select0": "vdd", "select1": "vss", "read_mode": "vdd", "read_b1": "vdd", "read_b0": "read_b"}
CONTROL_UNSELECTED = {"read_on1", "read_b1"}
SUPPLIES = {"vdd", "vss"}


def instance_nets(words):
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1]


HEADING = re.compile(r"\*\s+([A-Z][A-Z0-9 ]+)\s*")


def section_names(path=CONTROL):
    """Headings of sq_ctrl's sections, comments in capitals, in order."""
    return [match.group(1).strip() for match in map(HEADING.fullmatch, statements(path.read_text())) if match]


def section_instances(section, path=CONTROL):
    """Instance statements, split into words, of one section of sq_ctrl,
    whose heading is a comment in capitals."""
    found, inside, instances = False, False, []
    for line in statements(path.read_text()):
        heading = HEADING.fullmatch(line)
        if heading:
            inside = heading.group(1).strip() == section
            found = found or inside
            continue
        words = line.split()
        if not inside or not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".ends":
            break
        if words[0][0].lower() != "x":
            raise DeckError(f"{path}: section {section} holds '{line}', which a deck cannot copy")
        instances.append(words)
    if not found or not instances:
        raise DeckError(f"{path} has no section {section}")
    return instances


def control_lines(section, path=CONTROL, ties=None, dropped=None):
    """Instances of one section of sq_ctrl with their nets tied or renamed,
    less those whose output is in dropped. The window path's ties by default."""
    ties = CONTROL_TIES if ties is None else ties
    dropped = CONTROL_UNSELECTED if dropped is None else dropped
    lines = [" ".join([words[0]] + [ties.get(word, word) for word in words[1:]])
             for words in section_instances(section, path) if words[1] not in dropped]
    return "".join(line + "\n" for line in lines)


def control_instance(name, ties, path=CONTROL):
    """One instance of sq_ctrl with every net but the supplies renamed by
    ties, so a change of its connections stops the generator."""
    for line in statements(path.read_text()):
        words = line.split()
        if not words or words[0] != name:
            continue
        nets = instance_nets(words)
        unknown = [net for net in nets if net not in ties and net not in SUPPLIES]
        if unknown:
            raise DeckError(f"{path}: {name} connects {', '.join(unknown)}, which the deck does not drive")
        return " ".join([words[0]] + [ties.get(word, word) for word in words[1:]]) + "\n"
    raise DeckError(f"{path} has no instance {name}")


# AMPLIFIER NODE LOADS
# Bit 0 of sq_ctrl's DOUT latch and its mirror on each amplifier node,
# without the inverter that holds DOUT, whose net (A2 of both a21oi) sits at
# vdd. A live latch powers up metastable in an amplifier copy, resolves while
# the copy samples and kicks its nodes. The other gates keep the product's
# connections.
LOAD_TIES = {"sa_t0": "sa_t", "sa_c0": "sa_c", "fall0": "sa_t_fall", "dout0": "dout", "qb0": "vdd",
             "mirror_fall0": "sa_c_fall", "mirror_q0": "mirror_dout"}


def amplifier_loads(path=CONTROL):
    lines = []
    for words in section_instances("DOUT LATCHES", path):
        nets = instance_nets(words)
        if not all(net in LOAD_TIES or net in SUPPLIES for net in nets):
            continue
        if LOAD_TIES.get(nets[0], nets[0]) in SUPPLIES:
            continue
        lines.append(" ".join([words[0]] + [LOAD_TIES.get(word, word) for word in words[1:]]))
    inputs = {net for line in lines for net in instance_nets(line.split())[1:]}
    missing = [node for node in ("sa_t", "sa_c") if node not in inputs]
    if missing:
        raise DeckError(f"{path}: no gate of the DOUT latch of bit 0 takes {' or '.join(missing)} as input")
    return "".join(line + "\n" for line in lines)


# Nodesets of sq_ctrl's gates, for those that the window path holds. Without
# those of the SAE gates' inner nodes the operating point at ss_hot fell to
# gmin stepping, which left a cell copy's q near vdd/3 for one seed or the other.
CONTROL_NODESETS = {
    "xrd0": ".nodeset v(read_on0)={vdd} v(xrd0.net1)=0 v(xrd0.net2)=0 v(xrd0.net3)=0\n",
    "xsae_gate": ".nodeset v(sae_b)={vdd} v(xsae_gate.net3)={vdd} v(xsae_gate.net1)=0 v(xsae_gate.net2)=0\n",
    "xsae_allow0": ".nodeset v(sae_allow0)=0 v(xsae_allow0.net2)={vdd} v(xsae_allow0.net1)=0 v(xsae_allow0.net3)=0\n",
    "xsae_allow1": ".nodeset v(sae_allow1)=0 v(xsae_allow1.net2)={vdd} v(xsae_allow1.net1)=0 v(xsae_allow1.net3)=0\n",
}


def control_nodesets():
    held = {line.split()[0] for section in ("ISOLATION", "SENSE ENABLE")
            for line in control_lines(section).splitlines()}
    return "".join(text for instance, text in CONTROL_NODESETS.items() if instance in held)


def window_path(name, column):
    ports = "enable precharge_off rwl rbl read_b sae"
    if column:
        ports += " bl blb wl sa_t sa_c"
    others = GROUP - 1 if column else GROUP
    out = f""".subckt {name} {ports} vdd vdd_bench vss

* BENCH DRIVERS
xenable_buf wl_enable enable vdd_bench vss sg13g2_buf_2
xprecharge_buf precharge_b precharge_off vdd_bench vss sg13g2_buf_2

* REPLICA WORDLINE
{control_lines("REPLICA WORDLINE")}xrow_replica replica_select_b vss rwl vdd vss sq_rwldrv
cw_replica_select replica_select_b vss {PREDECODE_WIRE}

* REPLICA BITLINE LOAD
xprecharge_replica rbl rbl_pair precharge_b vdd sq_precharge
xmux_replica rbl vdd replica_sa vdd vss vdd vdd vss vdd vss sq_colmux
xmux_replica_off vdd vdd replica_sa vdd vdd vdd vdd vss vdd vss sq_colmux
xsense_replica replica_sa vdd vss vdd vdd vss sq_sense

* REPLICA TRIP
{control_lines("REPLICA TRIP")}
* ISOLATION
{control_lines("ISOLATION")}cw_read_b read_b vss {CONTROL_WIRE}

* SENSE ENABLE
{control_lines("SENSE ENABLE")}cw_sae    sae vss {CONTROL_WIRE}

* OTHER COLUMNS ON ISOLATION AND SAE
* The read pass gates of the other columns and the tails of the other
* amplifiers, each group lumped into one device of its total width, as
* sq_repcol does for its wordline. Their bitlines and nodes stay at vdd.
xload_read vdd read_b vdd vdd sg13_lv_pmos w={2 * others:.2f}u l=0.13u
xload_tail vss sae vss vss sg13_lv_nmos w={0.7 * others:.2f}u l=0.13u
"""
    if column:
        out += f"""
* ROW WORDLINE
* The row takes the replica's gates from the same enable. The other rows
* sharing the predecode line load it with their NOR inputs and its wire.
xrow_nand row_select_b wl_enable vdd vdd vdd vss sg13g2_nand3_1
xrow      row_select_b vss wl vdd vss sq_wldrv
cw_predecode row_select_b vss {PREDECODE_WIRE}
xload_nor_p vdd row_select_b vdd vdd sg13_lv_pmos w=3.36u l=0.13u
xload_nor_n vss row_select_b vss vss sg13_lv_nmos w=1.26u l=0.13u

* COLUMN PERIPHERY
* The amplifier nodes carry the offset bench's load, and the precharge of
* the amplifier stays off through the read.
xprecharge bl blb precharge_b vdd sq_precharge
xmux       bl blb sa_t sa_c read_b vdd vdd vss vdd vss sq_colmux
xmux_idle  vdd vdd sa_t sa_c vdd vdd vdd vss vdd vss sq_colmux
xsense     sa_t sa_c sae vdd vdd vss sq_sense
{amplifier_loads()}cwire_t    sa_t vss 3f
cwire_c    sa_c vss 3f
"""
    out += """
* STARTING POINT
* Newton needs the stack and amplifier nodes as well. Without them the
* operating point can fall back to gmin stepping, which drops the cell
* nodesets.
.nodeset v(wl_enable)=0 v(precharge_b)=0 v(replica_select_b)={vdd} v(rwl)=0 v(rbl)={vdd}
.nodeset v(trip)=0 v(trip_b)={vdd} v(read_b)=0 v(sae)=0
.nodeset v(xrow_replica.row)=0 v(xrow_replica.row_b)={vdd} v(xrow_replica.nor_m)={0.15*vdd}
.nodeset v(replica_sa)={vdd}
"""
    out += control_nodesets()
    if column:
        out += """.nodeset v(row_select_b)={vdd} v(wl)=0 v(xrow.row)=0 v(xrow.row_b)={vdd} v(xrow.nor_m)={0.15*vdd}
.nodeset v(bl)={vdd} v(blb)={vdd} v(sa_t)={vdd} v(sa_c)={vdd} v(sa_t_fall)=0 v(dout)=0
"""
    out += f".ends {name}\n\n"
    return out


# WINDOW COPY

def window_copy():
    s = """* ONE REPLICA COLUMN, BOTH PORTS
.subckt zscore_window_copy enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench vss
xreplica a_rbl b_rbl a_rwl b_rwl vdd vss sq_repcol

* REPLICA WIRES, EXTRACTED
"""
    s += array_wires(REPLICA)
    s += """
* PORT PATHS
xport_a enable_a precharge_off_a a_rwl a_rbl read_b_a sae_a vdd vdd_bench vss zscore_window_path
xport_b enable_b precharge_off_b b_rwl b_rbl read_b_b sae_b vdd vdd_bench vss zscore_window_path
.ends zscore_window_copy

"""
    return s


# READ COLUMN
# The read column fixes C_bl and the read-pass lag of every copy, so it
# runs on the nominal copies, and the lag carries no mismatch draw.

def read_column():
    """The read column's text as the product's cells give it, and with its
    devices nominal, and the cells that it instantiates."""
    s = window_path("zscore_column_path", True)
    s += """* READ COLUMN
* One replica column with its two paths, as in a window copy, and one array
* column read through them: row 0 holds 0 and the other rows alternate.
* Each port's path reads the row through its own wordline, column mux and
* amplifier. The bitline and amplifier differentials are observers.
.subckt zscore_column_copy enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench vss
xreplica a_rbl b_rbl a_rwl b_rwl vdd vss sq_repcol
xport_a enable_a precharge_off_a a_rwl a_rbl read_b_a sae_a a_bl a_blb a_wl sa_t_a sa_c_a vdd vdd_bench vss
+ zscore_column_path
xport_b enable_b precharge_off_b b_rwl b_rbl read_b_b sae_b b_bl b_blb b_wl sa_t_b sa_c_b vdd vdd_bench vss
+ zscore_column_path

* CELLS
* Row 0 reads through zero-volt sources, which give its read current.
vcell_a a_bl a_bl_cell 0
vcell_b b_bl b_bl_cell 0
xcell0 a_bl_cell a_blb b_bl_cell b_blb a_wl b_wl vdd vss sq_cell8t
"""
    for r in range(1, ROWS):
        s += f"xcell{r} a_bl a_blb b_bl b_blb vss vss vdd vss sq_cell8t\n"
    s += """
* COLUMN 0, ROW 0 AND REPLICA WIRES, EXTRACTED
* The neighbour column's lines are taken as quiet. Behind the boundary
* shields they couple under 0.8 fF to column 0's.
"""
    s += array_wires(COLUMN + REPLICA)
    s += """

* OTHER CELLS ON THE ROW
* 30 access gates of 0.3 um on each wordline, lumped
xload_a_wl vss a_wl vss vss sg13_lv_nmos w=9.00u l=0.13u
xload_b_wl vss b_wl vss vss sg13_lv_nmos w=9.00u l=0.13u

* DIFFERENTIALS
* Row 0 holds 0, so the true lines fall.
bbl_a bl_diff_a vss v=v(a_blb)-v(a_bl)
bbl_b bl_diff_b vss v=v(b_blb)-v(b_bl)
bsa_a sa_diff_a vss v=v(sa_c_a)-v(sa_t_a)
bsa_b sa_diff_b vss v=v(sa_c_b)-v(sa_t_b)

.nodeset v(xcell0.q)={0.12*vdd} v(xcell0.qb)={vdd}
"""
    for r in range(1, ROWS):
        low, high = ("q", "qb") if r % 2 == 0 else ("qb", "q")
        s += f".nodeset v(xcell{r}.{low})={{0.12*vdd}} v(xcell{r}.{high})={{vdd}}\n"
    s += ".ends zscore_column_copy\n\n"
    own = {"zscore_column_path", "zscore_column_copy"}
    cells = [cell for cell in children(statements(s)) if cell not in own]
    return nominal_text(s, cells), cells


def nominal_netlist(netlists=None):
    """Nominal copies of every cell of the read column. netlists default to
    circuit/ and the kit's cell library."""
    if netlists is None:
        netlists = [(ROOT / "circuit" / f"{cell}.sp").read_text() for cell in PRODUCT_CELLS]
        netlists.append(KIT_CELLS.read_text())
    _, cells = read_column()
    return ("* Nominal copies of the read column's cells, mm_ok=0 on every MOS device\n"
            "* Generated by scripts/zscore_deck.py. Edit the script, not this file.\n\n"
            + nominal_copies(netlists, cells))


# ENABLES
# The enables of the window copies and of the read column, alike in both
# decks, so the read column's window starts where the copies' windows do.
ENABLES = """
* ENABLES
venable_a enable_a 0 pwl 0 0 150p 0 250p {vdd}
venable_b enable_b 0 pwl 0 0 150p 0 250p {vdd}
vprecharge_a precharge_off_a 0 pwl 0 0 20p 0 120p {vdd}
vprecharge_b precharge_off_b 0 pwl 0 0 20p 0 120p {vdd}
"""


# WINDOW DECK
# Cell copies and window copies in one transient

def window_deck(K):
    s = deck_head("Squent read z-score, cell current and sensing window", PRODUCT_CELLS)
    s += """
* SENSING WINDOW PATH
* Mirrors sq_ctrl's replica path cell for cell, with the select and read
* inputs at vdd and the unselected half's isolation line (read_b1) at vdd,
* where it stays through a read. The replica wordline driver, the replica
* bitline load and the control and predecode wires are those of sq_port.
"""
    s += window_path("zscore_window_path", False)
    s += window_copy()
    s += """* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* CELL COPIES
* Each cell holds 0 on q. Both wordlines are high, so both ports' read
* currents share the pull-down.
vwordline wordline 0 {vdd}
"""
    for k in range(1, K + 1):
        s += (f"va_bl{k} a_bl{k} 0 {{vdd}}\nva_blb{k} a_blb{k} 0 {{vdd}}\n"
              f"vb_bl{k} b_bl{k} 0 {{vdd}}\nvb_blb{k} b_blb{k} 0 {{vdd}}\n"
              f"xc{k} a_bl{k} a_blb{k} b_bl{k} b_blb{k} wordline wordline vdd 0 sq_cell8t\n"
              f".nodeset v(xc{k}.q)={{0.12*vdd}} v(xc{k}.qb)={{vdd}}\n")
    s += ENABLES + """
* WINDOW COPIES
* Both ports read at once, so each replica cell shares its pull-down
* between the ports, as in a row read on both ports.
"""
    for k in range(1, K + 1):
        s += f"xwin{k} enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_window_copy\n"
    s += """
* PAUSE CONDITION
* Observers only, each a two-input minimum, because one wide expression
* costs more CPU time than the devices. isolated_a_low and isolated_b_low
* are the lowest of a port's isolation lines over vdd.
"""
    for p in "ab":
        s += min_tree(f"isolated_{p}", [f"v(xwin{k}.read_b_{p})" for k in range(1, K + 1)], 1)
    s += "bdone done 0 v=min(v(isolated_a_low), v(isolated_b_low))\n"
    s += f"""
.control
set num_threads=1

* RESULTS
* The file is spoiled first, so a run that stops early leaves no figures.
echo "incomplete run" > zscore_window.txt
setplot new
set results = $curplot
let copies = {K}
let ia_a = vector(copies)
let ia_b = vector(copies)
let t_a = vector(copies)
let t_b = vector(copies)
let step = {STEP_PS}e-12*(1.2/vdd_cs)^2
let stop_time = 100e-9

* ONE TRANSIENT
* It pauses once every isolation line is high. The largest step is 20 ps at
* 1.2 V and grows as (1.2/vdd)^2.
stop when v(done) > 0.6
save v(done)
let k = 1
while k <= copies
  set kk = "$&k"
  save v(xc{{$kk}}.q) i(va_bl{{$kk}}) i(vb_bl{{$kk}})
  save v(xwin{{$kk}}.a_rwl) v(xwin{{$kk}}.read_b_a) v(xwin{{$kk}}.b_rwl) v(xwin{{$kk}}.read_b_b)
  let k = k + 1
end
tran $&step $&stop_time
set transient = $curplot
setplot $results
let last = length({{$transient}}.time) - 1
let now = {{$transient}}.time[last]
if now >= stop_time*0.999
  echo "zscore: error: the window transient ran to its end"
  quit 1
end

* CELL READ CURRENT
* Taken at the operating point.
let k = 1
while k <= copies
  set kk = "$&k"
  let i = k - 1
  let q = vdd_cs
  let q = {{$transient}}.v(xc{{$kk}}.q)[0]
  if q >= vdd_cs/4
    echo "zscore: error: cell $kk holds q at $&q V, not below vdd/4"
    quit 1
  end
  let ia_a[i] = -{{$transient}}.i(va_bl{{$kk}})[0]
  let ia_b[i] = -{{$transient}}.i(vb_bl{{$kk}})[0]
  let k = k + 1
end

* WINDOWS
let p = 0
foreach port a b
  setplot $transient
  let count = {{$results}}.copies
  let half = vdd_cs/2
  let missing = 0

* SENSING WINDOW
* From the replica wordline at vdd/2 rising to the isolation line at vdd/2
* rising, where the read pass turns off
  let sensing = vector(count)
  let k = 1
  while k <= count
    set kk = "$&k"
    let i = k - 1
    let rwl_cross = -1
    let iso_cross = -1
    meas tran rwl_cross when v(xwin{{$kk}}.{{$port}}_rwl)=$&half rise=1 > /dev/null
    meas tran iso_cross when v(xwin{{$kk}}.read_b_{{$port}})=$&half rise=1 > /dev/null
    if rwl_cross < 0
      echo "zscore: error: replica wordline of port $port, copy $kk, never crosses vdd/2"
      let missing = missing + 1
    end
    if iso_cross < 0
      echo "zscore: error: isolation line of port $port, copy $kk, never crosses vdd/2"
      let missing = missing + 1
    end
    let sensing[i] = iso_cross - rwl_cross
    let k = k + 1
  end

  if missing > 0
    quit 1
  end
  setplot $results
  if p eq 0
    let t_a = {{$transient}}.sensing
  else
    let t_b = {{$transient}}.sensing
  end
  let p = p + 1
end

* WINDOW FILE
setplot $results
echo "squent-zscore-window 2" > zscore_window.txt
echo "copies $&copies" >> zscore_window.txt
let k = 1
while k <= copies
  set kk = "$&k"
  let i = k - 1
  let f1 = ia_a[i]
  let f2 = ia_b[i]
  let f3 = t_a[i]
  let f4 = t_b[i]
  echo "$kk $&f1 $&f2 $&f3 $&f4" >> zscore_window.txt
  let k = k + 1
end

* FIGURES
let scale = sqrt(copies/(copies - 1))
let ia_a_mean_ua = mean(ia_a)*1e6
let ia_a_sigma_ua = sqrt(mean((ia_a - mean(ia_a))^2))*scale*1e6
let ia_b_mean_ua = mean(ia_b)*1e6
let ia_b_sigma_ua = sqrt(mean((ia_b - mean(ia_b))^2))*scale*1e6
let t_a_mean_ps = mean(t_a)*1e12
let t_a_sigma_ps = sqrt(mean((t_a - mean(t_a))^2))*scale*1e12
let t_b_mean_ps = mean(t_b)*1e12
let t_b_sigma_ps = sqrt(mean((t_b - mean(t_b))^2))*scale*1e12
echo "copies = $&copies"
echo "ia_a_mean_ua = $&ia_a_mean_ua"
echo "ia_a_sigma_ua = $&ia_a_sigma_ua"
echo "ia_b_mean_ua = $&ia_b_mean_ua"
echo "ia_b_sigma_ua = $&ia_b_sigma_ua"
echo "t_a_mean_ps = $&t_a_mean_ps"
echo "t_a_sigma_ps = $&t_a_sigma_ps"
echo "t_b_mean_ps = $&t_b_mean_ps"
echo "t_b_sigma_ps = $&t_b_sigma_ps"
.endc
.end
"""
    return s


# COLUMN DECK
# The nominal read column alone, for C_bl, the lag and its dV at SAE. It
# gives the same figures at every seed of a corner.

def column_deck():
    s = deck_head("Squent read z-score, nominal read column", [])
    s += ".include zscore_nominal.sp\n\n* SENSING WINDOW PATH OF THE READ COLUMN\n"
    s += read_column()[0]
    s += """* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
""" + ENABLES + """
* READ COLUMN
* Both ports read row 0 at once, so the cell shares its pull-down between
* the ports, as the copies' cells do.
xcolumn enable_a enable_b precharge_off_a precharge_off_b vdd vdd_bench 0 zscore_column_copy
bdone done 0 v=min(v(xcolumn.sae_a), v(xcolumn.sae_b))/{vdd}
"""
    s += f"""
.control
set num_threads=1

* RESULTS
* The file is spoiled first, so a run that stops early leaves no figures.
echo "incomplete run" > zscore_column.txt
setplot new
set results = $curplot
let lag = vector(2)
let cbl = vector(2)
let column_dv = vector(2)
let column_fraction = vector(2)
let column_window = vector(2)
let column_read = vector(2)
let step = {STEP_PS}e-12*(1.2/vdd_cs)^2
let stop_time = 100e-9

* ONE TRANSIENT
* It pauses once both ports' SAE are high.
stop when v(done) > 0.6
save v(done) v(xcolumn.xcell0.q)
foreach port a b
  save v(xcolumn.{{$port}}_rwl) v(xcolumn.read_b_{{$port}}) v(xcolumn.sae_{{$port}})
  save v(xcolumn.bl_diff_{{$port}}) v(xcolumn.sa_diff_{{$port}}) i(v.xcolumn.vcell_{{$port}}) v(xcolumn.{{$port}}_wl)
end
tran $&step $&stop_time
set transient = $curplot
setplot $results
let last = length({{$transient}}.time) - 1
let now = {{$transient}}.time[last]
if now >= stop_time*0.999
  echo "zscore: error: the read column's transient ran to its end"
  quit 1
end

* SHARED READ
* The copies' cell current flows with both wordlines high. The read column
* gives its own only from the time the later of its two row wordlines is
* at 90% of vdd, since a cell read on one port alone draws about a quarter
* more. It is the mean current from then until the read pass starts to
* turn off, the charge that moved the bitlines over that time. A current
* read at one instant (where q peaks) ran 11 to 19% above that mean on
* port B at ss_cold with mismatch, and took the model's mean dV to 0.82 of
* the macro's.
setplot $transient
let full = 0.9*vdd_cs
let full_a = -1
let full_b = -1
meas tran full_a when v(xcolumn.a_wl)=$&full rise=1 > /dev/null
meas tran full_b when v(xcolumn.b_wl)=$&full rise=1 > /dev/null
if (full_a < 0) | (full_b < 0)
  echo "zscore: error: a row wordline of the read column never reaches 90% of vdd"
  quit 1
end
let shared = full_a + (full_b - full_a)*(full_b gt full_a)
set shared_at = "$&shared"
setplot $results
let p = 0
foreach port a b
  setplot $transient
  let half = vdd_cs/2
  let missing = 0

* READ COLUMN
* C_bl is the read column's own: the charge its cell draws while the row
* wordline is above 90% of vdd and the isolation line still below 10%,
* over the bitline differential gained meanwhile. It holds the extracted
* wires and their coupling, the devices on the lines and the amplifier node
* behind the open read pass, at this corner.
* The differential that reaches the amplifier by SAE is dv_sa. At the
* column's read current I the linear model needs dv_sa C_bl/I of the
* window for it. The rest, the lag, counts the row wordline's delay
* behind the replica's, its rise, the read pass lag and the pass turning
* off, and the post program takes it off every copy's window.
  let column_rwl = -1
  let column_iso = -1
  let column_sae = -1
  meas tran column_rwl when v(xcolumn.{{$port}}_rwl)=$&half rise=1 > /dev/null
  meas tran column_iso when v(xcolumn.read_b_{{$port}})=$&half rise=1 > /dev/null
  meas tran column_sae when v(xcolumn.sae_{{$port}})=$&half rise=1 > /dev/null
  if (column_rwl < 0) | (column_iso < 0) | (column_sae < 0)
    echo "zscore: error: read column of port $port has no wordline, isolation or SAE edge"
    let missing = missing + 1
  else
    set rwl_at = "$&column_rwl"
    set iso_at = "$&column_iso"
    set sae_at = "$&column_sae"
    let start = 0.1*vdd_cs
    let column_full = -1
    let column_open = -1
    meas tran column_full when v(xcolumn.{{$port}}_wl)=$&full rise=1 > /dev/null
    meas tran column_open when v(xcolumn.read_b_{{$port}})=$&start rise=1 > /dev/null
    let column_capacitance = -1
    if (column_full < 0) | (column_open < column_full + 20e-12)
      echo "zscore: error: read column of port $port has no time with its wordline up and its read pass open"
      let missing = missing + 1
    else
      set full_at = "$&column_full"
      set open_at = "$&column_open"
      let column_charge = -1
      let bl_full = 0
      let bl_open = 0
      meas tran column_charge integ i(v.xcolumn.vcell_{{$port}}) from=$full_at to=$open_at > /dev/null
      meas tran bl_full find v(xcolumn.bl_diff_{{$port}}) at=$full_at > /dev/null
      meas tran bl_open find v(xcolumn.bl_diff_{{$port}}) at=$open_at > /dev/null
      if (column_charge > 0) & (bl_open > bl_full)
        let column_capacitance = column_charge/(bl_open - bl_full)
      else
        echo "zscore: error: read column of port $port draws $&column_charge C for no bitline differential"
        let missing = missing + 1
      end
    end
    let bl_iso = 0
    let sa_sae = -1
    let column_current = -1
    meas tran bl_iso find v(xcolumn.bl_diff_{{$port}}) at=$iso_at > /dev/null
    meas tran sa_sae find v(xcolumn.sa_diff_{{$port}}) at=$sae_at > /dev/null
    if (column_open > shared + 20e-12) & (column_capacitance > 0)
      let shared_charge = -1
      meas tran shared_charge integ i(v.xcolumn.vcell_{{$port}}) from=$shared_at to=$open_at > /dev/null
      let column_current = shared_charge/(column_open - shared)
    else
      echo "zscore: error: read column of port $port isolates before both row wordlines are up"
    end
    if (column_current <= 0) | (sa_sae <= 0) | (bl_iso <= 0) | (column_capacitance <= 0)
      echo "zscore: error: read column of port $port reads $&sa_sae V at SAE with $&column_current A"
      let missing = missing + 1
    else
      let column_lag = column_iso - column_rwl - sa_sae*column_capacitance/column_current
      let column_share = sa_sae/bl_iso
      let column_span = column_iso - column_rwl
    end
  end
  if missing > 0
    quit 1
  end
  setplot $results
  let lag[p] = {{$transient}}.column_lag
  let cbl[p] = {{$transient}}.column_capacitance
  let column_dv[p] = {{$transient}}.sa_sae
  let column_fraction[p] = {{$transient}}.column_share
  let column_window[p] = {{$transient}}.column_span
  let column_read[p] = {{$transient}}.column_current
  let p = p + 1
end

* COLUMN FILE
setplot $results
let cbl_a = cbl[0]
let cbl_b = cbl[1]
let lag_a = lag[0]
let lag_b = lag[1]
let column_dv_a = column_dv[0]
let column_dv_b = column_dv[1]
echo "squent-zscore-column 1" > zscore_column.txt
echo "cbl_a_f $&cbl_a" >> zscore_column.txt
echo "cbl_b_f $&cbl_b" >> zscore_column.txt
echo "lag_a_s $&lag_a" >> zscore_column.txt
echo "lag_b_s $&lag_b" >> zscore_column.txt
echo "column_dv_a_v $&column_dv_a" >> zscore_column.txt
echo "column_dv_b_v $&column_dv_b" >> zscore_column.txt

* FIGURES
let cbl_a_ff = cbl[0]*1e15
let cbl_b_ff = cbl[1]*1e15
let lag_a_ps = lag[0]*1e12
let lag_b_ps = lag[1]*1e12
let column_dv_a_mv = column_dv[0]*1e3
let column_dv_b_mv = column_dv[1]*1e3
let column_share_a = column_fraction[0]
let column_share_b = column_fraction[1]
let column_window_a_ps = column_window[0]*1e12
let column_window_b_ps = column_window[1]*1e12
let column_current_a_ua = column_read[0]*1e6
let column_current_b_ua = column_read[1]*1e6
echo "cbl_a_ff = $&cbl_a_ff"
echo "cbl_b_ff = $&cbl_b_ff"
echo "lag_a_ps = $&lag_a_ps"
echo "lag_b_ps = $&lag_b_ps"
echo "column_dv_a_mv = $&column_dv_a_mv"
echo "column_dv_b_mv = $&column_dv_b_mv"
echo "column_share_a = $&column_share_a"
echo "column_share_b = $&column_share_b"
echo "column_window_a_ps = $&column_window_a_ps"
echo "column_window_b_ps = $&column_window_b_ps"
echo "column_current_a_ua = $&column_current_a_ua"
echo "column_current_b_ua = $&column_current_b_ua"
.endc
.end
"""
    return s


# OFFSET DECK
# K amplifiers a port and the bisection of their offsets

def offset_deck(K):
    s = deck_head("Squent read z-score, sense amplifier offset", ["sq_sense"])
    s += f"""
* OFFSET COPY
* The load of the offset bench on each node: the read pass device, the idle
* pass device of the other column, the DOUT gate input that sq_ctrl gives it
* (an inverter on sa_t, A1 of the a21oi on sa_c) and 3 fF of wire, and
* behind the pass device the bench bitline of 20 fF fed through 2 kohm.
.subckt zscore_offset_copy bit_t bit_c read_b sae sa_precharge_b vdd vss
rsource_t bit_t line_t 2k
rsource_c bit_c line_c 2k
cline_t line_t vss 20f
cline_c line_c vss 20f
xpass_t sa_t read_b line_t vdd sg13_lv_pmos w=1.0u l=0.13u
xpass_c sa_c read_b line_c vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_t sa_t vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
xidle_c sa_c vdd vdd vdd sg13_lv_pmos w=1.0u l=0.13u
{amplifier_loads()}cwire_t sa_t vss 3f
cwire_c sa_c vss 3f
xsense sa_t sa_c sae sa_precharge_b vdd vss sq_sense
.nodeset v(sa_t)={{vdd-0.06}} v(sa_c)={{vdd-0.06}} v(line_t)={{vdd-0.06}} v(line_c)={{vdd-0.06}}
.nodeset v(sa_t_fall)=0 v(dout)=0
.ends zscore_offset_copy

* OFFSET DRIVERS
* sq_ctrl's drivers of the isolation line, SAE and amplifier precharge, for
* eight amplifiers. SAE is timed by the bench rather than through the
* isolation line's a22oi, because the time from isolation to SAE does not
* move the offset and a shorter cycle saves CPU time. The SAE driver is an
* inverter, so the bench drives its input low to sense.
.subckt zscore_offset_driver read_on sense_b precharge_on read_b sae sa_precharge_b vdd vdd_bench vss
xread_buf      read_on_in read_on vdd_bench vss sg13g2_buf_2
xsense_buf     sae_b sense_b vdd_bench vss sg13g2_buf_2
xprecharge_buf precharge_in precharge_on vdd_bench vss sg13g2_buf_2
{control_instance("xrd0_drv", {"read_b0": "read_b", "read_on0": "read_on_in"})}\
{control_instance("xsae_drv", {"sae": "sae", "sae_b": "sae_b"})}\
{control_instance("xsap_drv", {"sa_precharge_b": "sa_precharge_b", "sa_precharge_on": "precharge_in"})}\
.nodeset v(read_on_in)={{vdd}} v(read_b)=0 v(sae_b)={{vdd}} v(sae)=0
.nodeset v(precharge_in)=0 v(sa_precharge_b)={{vdd}}
.ends zscore_offset_driver
"""
    s += """
* SUPPLIES
vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}

* OFFSET COPIES
* K amplifiers per port, eight to a driver. As in the offset bench, each
* bitline pair sits at vdd - 60 mV +/- dv/2, and the control block sets dv
* for every bisection step.
vread_on read_on 0 pwl 0 {vdd} 20p {vdd} 70p 0
vsense_b sense_b 0 pwl 0 {vdd} 200p {vdd} 250p 0
vprecharge_on precharge_on 0 pwl 0 0
"""
    copies = [(p, k) for p in "ab" for k in range(1, K + 1)]
    groups = (len(copies) + GROUP - 1) // GROUP
    for g in range(1, groups + 1):
        s += (f"xdriver{g} read_on sense_b precharge_on read_b{g} sae{g} sa_precharge_b{g} vdd vdd_bench 0 "
              "zscore_offset_driver\n")
    for n, (p, k) in enumerate(copies):
        g = n // GROUP + 1
        s += (f"vbit_t_{p}{k} bit_t_{p}{k} 0 {{vdd-0.06}}\nvbit_c_{p}{k} bit_c_{p}{k} 0 {{vdd-0.06}}\n"
              f"xoffset_{p}{k} bit_t_{p}{k} bit_c_{p}{k} read_b{g} sae{g} sa_precharge_b{g} vdd 0 zscore_offset_copy\n")
    s += """
* PAUSE CONDITIONS
* Observers only, each a two-input minimum. split_low is three times the
* smallest split of an offset copy over vdd, so 0.45 means that every latch
* has split by 0.15 vdd, and sense_low is the lowest offset SAE over vdd.
"""
    split = []
    for p, k in copies:
        s += f"bsplit_{p}{k} split_{p}{k} 0 v=abs(v(xoffset_{p}{k}.sa_t)-v(xoffset_{p}{k}.sa_c))\n"
        split.append(f"v(split_{p}{k})")
    s += min_tree("split", split, 3)
    s += min_tree("sense", [f"v(sae{g})" for g in range(1, groups + 1)], 1)
    s += f"""
.control
set num_threads=1

* RESULTS
* The file is spoiled first, so a run that stops early leaves no figures.
echo "incomplete run" > zscore_offset.txt
setplot new
set results = $curplot
let copies = {K}
let decisions = {DECISIONS}
let range = {RANGE}
let unsettled_a = vector(copies)*0
let unsettled_b = vector(copies)*0
let drift_a = vector(copies)*0
let drift_b = vector(copies)*0
let lo_a = vector(copies)*0 - range
let hi_a = vector(copies)*0 + range
let lo_b = vector(copies)*0 - range
let hi_b = vector(copies)*0 + range

* TIMING
* The largest step grows as the supply falls, so the slow corners keep
* about as many points per edge as tt. The amplifier cycle stretches the
* same way, and every decision checks that its nodes had settled.
let slow = (1.2/vdd_cs)^4
let slow = slow + (1 - slow)*(slow lt 1)
let step = {STEP_PS}e-12*(1.2/vdd_cs)^2
* Below 0.9 V the read pass settles the nodes more slowly than the cycle
* stretches, and the decisions outlast 100 ns. The settle time and the end
* of the transient take a further factor there, which is 1 at 0.9 V and
* above.
let low_supply = 1 + (slow/3.2 - 1)*(slow gt 3.2)
let stop_time = 100e-9*low_supply^2
let precharge_time = {PRECHARGE_PS}e-12*slow
let settle_time = {SETTLE_PS}e-12*slow*low_supply
let sense_gap = 60e-12
let resolve_limit = 2e-9*slow
let settle_error = 0

* DECISIONS
* One transient takes every offset decision. The first decision starts from the operating point, with the amplifier
* precharge off and the nodes at the bitline voltages. For each further one
* the run pauses, the bitline sources move, and a new cycle is laid after
* the pause: SAE off and precharge with the read pass off, settle through
* the read pass, isolate, sense.
let d = 1
while d <= decisions
  setplot $results
  let opening = d eq 1
  if opening
    let sense_time = 200e-12
  else
    let now = {{$transient}}.time[length({{$transient}}.time) - 1]
    let c0 = now + 10e-12
    let c1 = c0 + 50e-12
    let c2 = c1 + precharge_time
    let c3 = c2 + 50e-12
    let c4 = c3 + 50e-12
    let c5 = c4 + settle_time
    let c6 = c5 + 50e-12
    let sense_time = c6 + sense_gap
    let c7 = sense_time + 50e-12
* The read pass opens only once the amplifier precharge is off. Open
* during the precharge, it let the resolved latch kick the lines, which
* then settled too slowly for the check behind 2 kohm.
    alter @vread_on[pwl] = [ 0 0 $&c3 0 $&c4 $&vdd_cs $&c5 $&vdd_cs $&c6 0 ]
    alter @vprecharge_on[pwl] = [ 0 0 $&c0 0 $&c1 $&vdd_cs $&c2 $&vdd_cs $&c3 0 ]
    alter @vsense_b[pwl] = [ 0 0 $&c0 0 $&c1 $&vdd_cs $&sense_time $&vdd_cs $&c7 0 ]
  end

* PAUSE AND SAVES
* delete all clears the saves with the pauses, so each transient lists its
* vectors again after it.
  delete all
  if opening
    stop when v(sense_low) > 0.9 when v(split_low) > 0.45
  else
    stop when time > $&sense_time when v(split_low) > 0.45
  end
* A latch that has not split by 0.15 vdd at this limit, as a faulted
* amplifier may not, is decided by the sign of its split.
  let limit = sense_time + resolve_limit
  stop when time > $&limit
  if opening
    save v(sense_low) v(split_low)
    let k = 1
    while k <= copies
      set kk = "$&k"
      save v(xoffset_a{{$kk}}.sa_t) v(xoffset_a{{$kk}}.sa_c) v(xoffset_b{{$kk}}.sa_t) v(xoffset_b{{$kk}}.sa_c)
      let k = k + 1
    end
    tran $&step $&stop_time
    set transient = $curplot
  else
    resume
  end

* PAUSE CHECKS
  setplot $results
  let now = stop_time
  let sense_now = 0
  let last = length({{$transient}}.time) - 1
  let now = {{$transient}}.time[last]
  if now >= stop_time*0.999
    echo "zscore: error: decision $&d ran to the end of the transient"
    quit 1
  end
  let sense_now = {{$transient}}.v(sense_low)[last]
  if sense_now < 0.9
    echo "zscore: error: offset SAE at $&sense_now of vdd at decision $&d"
    quit 1
  end

* SETTLING
* A failed measure leaves 10 V in t1 and so fails the check.
* The split at the start of isolation must have stopped moving: its change
* over the last third of the settling time is held under 1 mV plus 5% of
* dv. The split itself differs from dv by the latch's own gain with the
* tail off, as it does at the operating point. The first decision starts
* settled. A copy that misses the limit is not stopped on. Its offset is
* widened below by the largest change seen, so a strongly offset
* amplifier is reported with its bound.
  let moved_a = vector(copies)*0
  let moved_b = vector(copies)*0
  if opening eq 0
    let before = c5 - settle_time/3
    set isolate_at = "$&c5"
    set before_at = "$&before"
    setplot $transient
    let count = {{$results}}.copies
    let change_a = vector(count)
    let change_b = vector(count)
    let k = 1
    while k <= count
      set kk = "$&k"
      let i = k - 1
      let change_a[i] = 1
      let change_b[i] = 1
      let t1 = 10
      let c1 = 0
      let t0 = 0
      let c0 = 0
      meas tran t1 find v(xoffset_a{{$kk}}.sa_t) at=$isolate_at > /dev/null
      meas tran c1 find v(xoffset_a{{$kk}}.sa_c) at=$isolate_at > /dev/null
      meas tran t0 find v(xoffset_a{{$kk}}.sa_t) at=$before_at > /dev/null
      meas tran c0 find v(xoffset_a{{$kk}}.sa_c) at=$before_at > /dev/null
      let change_a[i] = (t1 - c1) - (t0 - c0)
      let t1 = 10
      let c1 = 0
      let t0 = 0
      let c0 = 0
      meas tran t1 find v(xoffset_b{{$kk}}.sa_t) at=$isolate_at > /dev/null
      meas tran c1 find v(xoffset_b{{$kk}}.sa_c) at=$isolate_at > /dev/null
      meas tran t0 find v(xoffset_b{{$kk}}.sa_t) at=$before_at > /dev/null
      meas tran c0 find v(xoffset_b{{$kk}}.sa_c) at=$before_at > /dev/null
      let change_b[i] = (t1 - c1) - (t0 - c0)
      let k = k + 1
    end
    setplot $results
    let moved_a = {{$transient}}.change_a
    let moved_b = {{$transient}}.change_b
  end
  let ratio_a = abs(moved_a)/(1e-3 + 0.05*abs(lo_a + hi_a)/2)
  let ratio_b = abs(moved_b)/(1e-3 + 0.05*abs(lo_b + hi_b)/2)
  let unsettled_a = unsettled_a + (ratio_a gt 1)*(unsettled_a eq 0)
  let unsettled_b = unsettled_b + (ratio_b gt 1)*(unsettled_b eq 0)
  let drift_a = drift_a + (abs(moved_a) - drift_a)*(abs(moved_a) gt drift_a)
  let drift_b = drift_b + (abs(moved_b) - drift_b)*(abs(moved_b) gt drift_b)
  let worst = vecmax(ratio_a)
  let worst_b = vecmax(ratio_b)
  let worst = worst + (worst_b - worst)*(worst_b gt worst)
  let settle_error = settle_error + (worst - settle_error)*(worst gt settle_error)

* BISECTION STEP
* The sign of v(sa_t) - v(sa_c) gives the decision, as in the offset bench.
  let k = 1
  while k <= copies
    set kk = "$&k"
    let i = k - 1
    let dv = (lo_a[i] + hi_a[i])/2
    let high = {{$transient}}.v(xoffset_a{{$kk}}.sa_t)[last] - {{$transient}}.v(xoffset_a{{$kk}}.sa_c)[last]
    if high > 0
      let hi_a[i] = dv
    else
      let lo_a[i] = dv
    end
    let dv = (lo_b[i] + hi_b[i])/2
    let high = {{$transient}}.v(xoffset_b{{$kk}}.sa_t)[last] - {{$transient}}.v(xoffset_b{{$kk}}.sa_c)[last]
    if high > 0
      let hi_b[i] = dv
    else
      let lo_b[i] = dv
    end
    let dv = (lo_a[i] + hi_a[i])/2
    let v_t = vdd_cs - 0.06 + dv/2
    let v_c = vdd_cs - 0.06 - dv/2
    alter vbit_t_a{{$kk}} dc = $&v_t
    alter vbit_c_a{{$kk}} dc = $&v_c
    let dv = (lo_b[i] + hi_b[i])/2
    let v_t = vdd_cs - 0.06 + dv/2
    let v_c = vdd_cs - 0.06 - dv/2
    alter vbit_t_b{{$kk}} dc = $&v_t
    alter vbit_c_b{{$kk}} dc = $&v_c
    let k = k + 1
  end

  let d = d + 1
end

* OFFSETS
* vos is the differential v(bit_t) - v(bit_c) at which the amplifier turns,
* positive when sa_t needs the higher voltage. A bound that never moved
* puts the offset beyond the range, and the copy is written at that bound
* and counted in vos_outside. An unsettled copy is moved away from zero by
* its largest settling change and counted in vos_unsettled.
setplot $results
let edge = range*(1 - 0.5^(decisions + 1))
let below_a = lo_a lt -edge
let above_a = hi_a gt edge
let below_b = lo_b lt -edge
let above_b = hi_b gt edge
let vos_a = (lo_a + hi_a)/2
let vos_b = (lo_b + hi_b)/2
let vos_a = vos_a*(1 - below_a - above_a) + range*(above_a - below_a)
let vos_b = vos_b*(1 - below_b - above_b) + range*(above_b - below_b)
let outside = mean(below_a + above_a + below_b + above_b)*copies
let sign_a = 2*(vos_a ge 0) - 1
let sign_b = 2*(vos_b ge 0) - 1
let vos_a = vos_a + sign_a*drift_a*unsettled_a
let vos_b = vos_b + sign_b*drift_b*unsettled_b
let unsettled = mean(unsettled_a + unsettled_b)*copies

* OFFSET FILE
echo "squent-zscore-offset 1" > zscore_offset.txt
echo "copies $&copies" >> zscore_offset.txt
let k = 1
while k <= copies
  set kk = "$&k"
  let i = k - 1
  let f1 = vos_a[i]
  let f2 = vos_b[i]
  echo "$kk $&f1 $&f2" >> zscore_offset.txt
  let k = k + 1
end

* FIGURES
let scale = sqrt(copies/(copies - 1))
let vos_a_mean_mv = mean(vos_a)*1e3
let vos_a_sigma_mv = sqrt(mean((vos_a - mean(vos_a))^2))*scale*1e3
let vos_b_mean_mv = mean(vos_b)*1e3
let vos_b_sigma_mv = sqrt(mean((vos_b - mean(vos_b))^2))*scale*1e3
echo "vos_outside = $&outside"
echo "vos_unsettled = $&unsettled"
echo "settle_worst = $&settle_error"
echo "vos_a_mean_mv = $&vos_a_mean_mv"
echo "vos_a_sigma_mv = $&vos_a_sigma_mv"
echo "vos_b_mean_mv = $&vos_b_mean_mv"
echo "vos_b_sigma_mv = $&vos_b_sigma_mv"
.endc
.end
"""
    return s


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--copies", type=int, default=24)
    parser.add_argument("--out", default="benches", help="folder of the two decks and the nominal copies")
    args = parser.parse_args()
    folder = pathlib.Path(args.out)
    (folder / "zscore_window.sp").write_text(window_deck(args.copies))
    (folder / "zscore_column.sp").write_text(column_deck())
    (folder / "zscore_offset.sp").write_text(offset_deck(args.copies))
    (folder / "zscore_nominal.sp").write_text(nominal_netlist())


if __name__ == "__main__":
    try:
        main()
    except (DeckError, OSError) as error:
        print(f"zscore_deck: {error}", file=sys.stderr)
        sys.exit(1)
