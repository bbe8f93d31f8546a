#!/usr/bin/env python3
"""Checks the pattern bench's waveforms against its operation table."""

import os
import re
import sys

import numpy as np

BITS = 8
ROWS = 16
PORTS = ("a", "b")
# DOUT is sampled this long before the port's next clock edge.
STROBE_LEAD_S = 0.1e-9


class InputError(Exception):
    pass


# TABLE

def read_table(path):
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")
    if not lines or lines[0].strip() != "squent-pattern 1":
        raise InputError(f"{path} line 1: expected 'squent-pattern 1'")
    header = {}
    for number in (2, 3):
        fields = lines[number - 1].split() if len(lines) >= number else []
        if len(fields) != 2:
            raise InputError(f"{path} line {number}: expected a key and a value")
        header[fields[0]] = fields[1]
    try:
        count = int(header["cycles"])
        float(header["period_ns"])
    except (KeyError, ValueError):
        raise InputError(f"{path} lines 2-3: expected period_ns and cycles")
    cycles = []
    for number, line in enumerate(lines[3:], start=4):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != str(len(cycles) + 1):
            raise InputError(f"{path} line {number}: expected 'index op_a op_b flags' in order")
        ops = [parse_op(field, path, number) for field in fields[1:3]]
        flags = set() if fields[3] == "-" else set(fields[3].split(","))
        cycles.append((ops, flags))
    if len(cycles) != count:
        raise InputError(f"{path}: {len(cycles)} cycles listed, header says {count}")
    return cycles


def parse_op(field, path, number):
    if field == "-":
        return None
    match = re.fullmatch(r"R(\d+)", field)
    if match and int(match.group(1)) < 32:
        return ("R", int(match.group(1)))
    match = re.fullmatch(r"W(\d+)=([0-9A-Fa-f]{2})", field)
    if match and int(match.group(1)) < 32:
        return ("W", int(match.group(1)), int(match.group(2), 16))
    raise InputError(f"{path} line {number}: bad operation '{field}'")


# WAVEFORMS

def read_waves(path, needed=None):
    try:
        handle = open(path)
    except OSError as error:
        raise InputError(f"{path}: cannot read ({error.strerror})")
    with handle:
        names = [re.sub(r"^v\((.*)\)$", r"\1", name) for name in handle.readline().split()]
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(names):
                raise InputError(f"{path} line {number}: {len(fields)} fields, header has {len(names)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise InputError(f"{path} line {number}: a field is not a number")
    if not names or names[0] != "time":
        raise InputError(f"{path} line 1: expected a header starting with 'time'")
    if len(rows) < 10:
        raise InputError(f"{path}: only {len(rows)} data rows")
    data = np.array(rows)
    if np.any(np.diff(data[:, 0]) <= 0):
        raise InputError(f"{path}: time does not increase")
    if needed is None:
        needed = pattern_nodes()
    missing = [name for name in needed if name not in names]
    if missing:
        raise InputError(f"{path} line 1: missing {', '.join(missing[:4])}")
    return {name: data[:, i] for i, name in enumerate(names)}


# The pattern deck biases a read pass and an amplifier tail as diodes on a
# constant current. The pass's gate sits at VDD - |V_tp| and the tail's at V_tn.
THRESHOLD_NODES = ("threshold_pass", "threshold_tail")


# Replica bitlines, for their excursion beyond the rails
REPLICA_NODES = tuple(f"xdut.{p}_rbl" for p in PORTS)


def pattern_nodes(thresholds=False, replicas=False):
    needed = ["vdd"] + [f"{p}_clk" for p in PORTS]
    if thresholds:
        needed += list(THRESHOLD_NODES)
    if replicas:
        needed += list(REPLICA_NODES)
    for p in PORTS:
        needed += [f"{p}_dout{b}" for b in range(BITS)]
        needed += [f"xdut.xport_{p}.sae"]
        needed += [f"xdut.xport_{p}.sa_{side}{b}" for side in "tc" for b in range(BITS)]
        needed += [f"xdut.xport_{p}.read_b{h}" for h in range(2)] + [f"xdut.xport_{p}.precharge_b"]
        needed += [f"xdut.{p}_wl{r}" for r in range(ROWS)]
    return needed


def node(waves, name):
    """A saved node by its schematic name. An extracted array names its inner
    nets x1_n where the schematic has x1.n, so that spelling is taken too."""
    if name in waves:
        return waves[name]
    flat = re.sub(r"^(xdut\.xarray\.[^.]+)\.", r"\1_", name)
    if flat in waves:
        return waves[flat]
    raise InputError(f"waves: missing {name}")


def threshold_levels(waves, vdd, after):
    """The read pass's turn-off level and the tail's turn-on level, or None
    when the deck has no threshold probes. Each must lie between 5 and 95%
    of the supply from the first clock edge on, or the probe is not biased."""
    if not all(name in waves for name in THRESHOLD_NODES):
        return None
    time = waves["time"]
    levels = []
    for name in THRESHOLD_NODES:
        wave = waves[name]
        active = wave[time >= after]
        if not len(active) or np.min(active) <= 0.05 * vdd or np.max(active) >= 0.95 * vdd:
            raise InputError(f"waves: {name} leaves 5 to 95% of the supply, so its probe is not biased")
        levels.append(wave)
    return tuple(levels)


def replica_excursion(waves, after):
    """Largest rise of either replica bitline above the supply and largest
    fall below ground from 'after' on, in volts, or None when the deck saved
    no replica bitline. Both are 0 for a line that stays within the rails."""
    if not all(name in waves for name in REPLICA_NODES):
        return None
    time = waves["time"]
    active = time >= after
    supply = waves["vdd"][active]
    above = max(float(np.max(waves[name][active] - supply)) for name in REPLICA_NODES)
    below = max(float(np.max(-waves[name][active])) for name in REPLICA_NODES)
    return max(above, 0.0), max(below, 0.0)


def crossings(time, wave, level, rising):
    above = wave > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


# CHECK

def check(table, waves, out, record=None):
    """Counts errors and appends figures to out. record, when given, takes
    (cycle, port, dv) for every same-row read: the smallest signed
    differential over its bits, in volts."""
    time = waves["time"]
    vdd = float(np.max(waves["vdd"]))
    half = vdd / 2
    edges = {p: crossings(time, waves[f"{p}_clk"], half, True) for p in PORTS}
    for p in PORTS:
        if len(edges[p]) != len(table):
            raise InputError(f"port {p.upper()} clock has {len(edges[p])} rising edges, table has {len(table)} cycles")
    thresholds = threshold_levels(waves, vdd, min(edges[p][0] for p in PORTS))
    excursion = replica_excursion(waves, min(edges[p][0] for p in PORTS))

    memory = {}
    last_read = {p: None for p in PORTS}
    errors = 0
    bits_checked = 0
    worst_access = {p: None for p in PORTS}
    worst_dv = None
    dv_complete = True
    isolation_margin = None
    precharge_margin = None
    write_ratio = None
    release_ratio = None

    for k, (ops, flags) in enumerate(table):
        writes = {}
        for index, p in enumerate(PORTS):
            op = ops[index]
            start = edges[p][k]
            end = edges[p][k + 1] if k + 1 < len(table) else time[-1] + STROBE_LEAD_S
            strobe = end - STROBE_LEAD_S
            if op is None:
                continue
            # Order of events: the selected row closes before bitline
            # precharge starts, and in a read the read pass of the selected
            # half is off (its gate above VDD - |V_tp|) before the tails
            # conduct (SAE above V_tn).
            wordline = waves[f"xdut.{p}_wl{op[1] >> 1}"]
            closes = crossings(time, wordline, 0.1 * vdd, False)
            closes = closes[(closes > start) & (closes < end)]
            precharge = crossings(time, waves[f"xdut.xport_{p}.precharge_b"], half, False)
            precharge = precharge[(precharge > start) & (precharge < end)]
            if len(closes) == 0 or len(precharge) == 0:
                errors += 1
                out.append(f"error: port {p.upper()} cycle {k + 1} has no wordline pulse or precharge edge")
            else:
                margin = precharge[0] - closes[0]
                if precharge_margin is None or margin < precharge_margin:
                    precharge_margin = margin
            if op[0] == "R":
                expected = memory.get(op[1])
                other = ops[1 - index]
                if other and other[0] == "W" and other[1] == op[1]:
                    expected = None
                observed = [int(np.interp(strobe, time, waves[f"{p}_dout{b}"]) > half) for b in range(BITS)]
                if expected is None:
                    continue
                for b in range(BITS):
                    want = (expected >> b) & 1
                    bits_checked += 1
                    if observed[b] != want:
                        errors += 1
                        out.append(f"error: port {p.upper()} cycle {k + 1} read {op[1]} bit {b} "
                                   f"at {strobe * 1e9:.2f} ns reads {observed[b]}, expected {want}")
                        continue
                    previous = last_read[p]
                    if previous is None or ((previous >> b) & 1) == want:
                        continue
                    edge = crossings(time, waves[f"{p}_dout{b}"], half, bool(want))
                    edge = edge[(edge > start) & (edge < end)]
                    if len(edge) == 0:
                        errors += 1
                        out.append(f"error: port {p.upper()} cycle {k + 1} bit {b} has no DOUT edge "
                                   f"between {start * 1e9:.2f} and {end * 1e9:.2f} ns")
                        continue
                    access = edge[0] - start
                    if worst_access[p] is None or access > worst_access[p]:
                        worst_access[p] = access
                last_read[p] = expected
                sae_wave = waves[f"xdut.xport_{p}.sae"]
                isolation_wave = waves[f"xdut.xport_{p}.read_b{op[1] & 1}"]
                sae = inside(crossings(time, sae_wave, half, True), start, end)
                isolated = inside(crossings(time, isolation_wave, half, True), start, end)
                if len(sae) == 0 or len(isolated) == 0:
                    errors += 1
                    out.append(f"error: port {p.upper()} cycle {k + 1} has no SAE or isolation edge")
                    if "same_row" in flags:
                        dv_complete = False
                    continue
                if thresholds is not None:
                    margin = order_margin(time, isolation_wave, sae_wave, thresholds, start, end)
                    if margin is None:
                        errors += 1
                        out.append(f"error: port {p.upper()} cycle {k + 1} isolation never passes VDD - |V_tp| "
                                   f"or SAE never passes V_tn")
                    elif isolation_margin is None or margin < isolation_margin:
                        isolation_margin = margin
                ratio = release_over_resolve(time, waves, p, expected, sae[0], end, vdd, k, out)
                if ratio is None:
                    errors += 1
                elif release_ratio is None or ratio < release_ratio:
                    release_ratio = ratio
                if "same_row" in flags:
                    read_worst = None
                    for b in range(BITS):
                        sign = 1 if (expected >> b) & 1 else -1
                        dv = sign * (np.interp(sae[0], time, waves[f"xdut.xport_{p}.sa_t{b}"])
                                     - np.interp(sae[0], time, waves[f"xdut.xport_{p}.sa_c{b}"]))
                        if read_worst is None or dv < read_worst:
                            read_worst = dv
                    if worst_dv is None or read_worst < worst_dv:
                        worst_dv = read_worst
                    if record is not None:
                        record.append((k + 1, p, read_worst))
            else:
                held = last_read[p]
                if held is not None:
                    for b in range(BITS):
                        level = int(np.interp(strobe, time, waves[f"{p}_dout{b}"]) > half)
                        if level != (held >> b) & 1:
                            errors += 1
                            out.append(f"error: port {p.upper()} cycle {k + 1} write changed DOUT bit {b} "
                                       f"at {strobe * 1e9:.2f} ns")
                writes[op[1]] = op[2]
                other = ops[1 - index]
                if other and other[0] == "W" and other[1] == op[1]:
                    continue
                old = memory.get(op[1])
                if old is None:
                    continue
                for b in range(BITS):
                    if (old >> b) & 1 == (op[2] >> b) & 1:
                        continue
                    ratio = overlap_over_flip(time, waves, p, op[1], b, (op[2] >> b) & 1,
                                              start, end, vdd, k, out)
                    if ratio is None:
                        errors += 1
                    elif write_ratio is None or ratio < write_ratio:
                        write_ratio = ratio
        for index, p in enumerate(PORTS):
            op = ops[index]
            other = ops[1 - index]
            if op and other and op[1] == other[1] and "W" in (op[0], other[0]):
                writes[op[1]] = None
        memory.update(writes)

    out.append(f"errors = {errors}")
    out.append(f"bits_checked = {bits_checked}")
    for p in PORTS:
        if worst_access[p] is not None:
            out.append(f"t_clk_dout_{p}_ns = {worst_access[p] * 1e9:.4f}")
    found = [value for value in worst_access.values() if value is not None]
    if len(found) == len(PORTS):
        out.append(f"t_clk_dout_ns = {max(found) * 1e9:.4f}")
    if worst_dv is not None and dv_complete:
        out.append(f"dv_sae_mv = {worst_dv * 1e3:.2f}")
    if isolation_margin is not None:
        out.append(f"isolation_to_sae_ps = {isolation_margin * 1e12:.1f}")
    if precharge_margin is not None:
        out.append(f"wordline_to_precharge_ps = {precharge_margin * 1e12:.1f}")
    if write_ratio is not None:
        out.append(f"write_overlap_ratio = {write_ratio:.3f}")
    if release_ratio is not None:
        out.append(f"release_ratio = {release_ratio:.3f}")
    if excursion is not None:
        out.append(f"replica_above_mv = {excursion[0] * 1e3:.1f}")
        out.append(f"replica_below_mv = {excursion[1] * 1e3:.1f}")
        out.append(f"replica_excursion_mv = {max(excursion) * 1e3:.1f}")
    return errors


# ISOLATION BEFORE SAE
# From the selected isolation line rising past VDD - |V_tp|, where the read
# pass turns off, to SAE rising past V_tn, where the tails conduct. Both
# levels are the probes' at each instant.

def order_margin(time, isolation, sae, thresholds, start, end):
    pass_level, tail_level = thresholds
    off = inside(crossings(time, isolation - pass_level, 0.0, True), start, end)
    on = inside(crossings(time, sae - tail_level, 0.0, True), start, end)
    if not len(off) or not len(on):
        return None
    return on[0] - off[0]


# WRITE OVERLAP
# The write lasts while the wordline is open and the written line is driven
# low. It must exceed three times the cell's flip time, counted from the
# wordline's rise to the crossing of the cell's two nodes.

def overlap_over_flip(time, waves, p, address, bit, value, start, end, vdd, k, out):
    half = vdd / 2
    row, column = address >> 1, 2 * bit + (address & 1)
    wordline = node(waves, f"xdut.{p}_wl{row}")
    driven = node(waves, f"xdut.{p}_{'blb' if value else 'bl'}{column}")
    cell = f"xdut.xarray.xcell_{row}_{column}"
    difference = node(waves, f"{cell}.q") - node(waves, f"{cell}.qb")
    opens = inside(crossings(time, wordline, half, True), start, end)
    closes = inside(crossings(time, wordline, half, False), start, end)
    falls = inside(crossings(time, driven, half, False), start, end)
    flips = inside(crossings(time, difference, 0.0, bool(value)), start, end)
    if not (len(opens) and len(closes) and len(falls)):
        out.append(f"error: port {p.upper()} cycle {k + 1} write of bit {bit} has no wordline or bitline edge")
        return None
    if not len(flips):
        out.append(f"error: port {p.upper()} cycle {k + 1} cell {row},{column} never flips")
        return None
    flip = flips[0] - opens[0]
    overlap = closes[0] - max(opens[0], falls[0])
    if flip <= 0:
        out.append(f"error: port {p.upper()} cycle {k + 1} cell {row},{column} flips before its wordline opens")
        return None
    return overlap / (3 * flip)


# SAE TO RELEASE
# The busy flop's reset is released when busy_reset_b rises again. By then the
# amplifier must have resolved three times over. It has resolved when its
# falling node crosses half supply, where the DOUT latch's NAND switches.

def release_over_resolve(time, waves, p, expected, sae, end, vdd, k, out):
    resolved = sae
    for b in range(BITS):
        falling = "c" if (expected >> b) & 1 else "t"
        low = inside(crossings(time, waves[f"xdut.xport_{p}.sa_{falling}{b}"], 0.5 * vdd, False), sae, end)
        if not len(low):
            out.append(f"error: port {p.upper()} cycle {k + 1} amplifier {b} does not resolve")
            return None
        resolved = max(resolved, low[0])
    release = inside(crossings(time, node(waves, f"xdut.xport_{p}.xctrl.busy_reset_b"), vdd / 2, True), sae, end)
    if not len(release):
        out.append(f"error: port {p.upper()} cycle {k + 1} busy is never released")
        return None
    return (release[0] - sae) / (3 * (resolved - sae))


def inside(edges, start, end):
    return edges[(edges > start) & (edges < end)]


def main(argv):
    waves_path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pattern_waves.txt")
    table_path = argv[2] if len(argv) > 2 else os.path.join(os.path.dirname(os.path.abspath(__file__)), "pattern_table.txt")
    out = []
    try:
        check(read_table(table_path), read_waves(waves_path, pattern_nodes(thresholds=True, replicas=True)), out)
    except InputError as error:
        print(f"pattern_post: {error}", file=sys.stderr)
        return 2
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
