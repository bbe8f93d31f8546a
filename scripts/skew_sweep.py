#!/usr/bin/env python3

import argparse
import concurrent.futures
import hashlib
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time as clock

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402
import pattern_post  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
EXTRACTED = ROOT / "build" / "extracted" / "sq_array.spice"
LAYOUT = ROOT / "build" / "gds" / "sq_array.gds"
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 0.9, -40),
    "ss_hot": ("ss", "wcs", 0.9, 125),
    "ff_cold": ("ff", "bcs", 1.32, -40),
    "ff_hot": ("ff", "bcs", 1.32, 125),
}
SKEWS_NS = [round(-1.5 + 0.1 * i, 1) for i in range(31)]
SCHEMATIC_ARRAY = ["sq_cell8t.sp", "sq_cellrep.sp", "sq_repcol.sp", "sq_array.sp"]
SETUP_CYCLES = 2
LOW_WORD, HIGH_WORD = 1, 31
# A measured clock offset may differ from the planned skew by the buffers'
# rise mismatch only, a few picoseconds.
SKEW_TOLERANCE_S = 20e-12


class SweepError(Exception):
    pass


# CYCLES
# One write sets up a row 0 word of 00 and a row 15 word of FF in half 1, and
# one aligned read of FF on both ports makes the first swept read change DOUT.
# Each skew then takes two cycles with B's clock offset from A's: both ports
# read one of the two words, and A writes the other word's column with its own
# data while B reads the complement in the same column. The words alternate so
# that every same-row read changes DOUT on both ports.
def cycles(skews=SKEWS_NS):
    out = [(("W", LOW_WORD, 0x00), ("W", HIGH_WORD, 0xFF), 0, 0, ""),
           (("R", HIGH_WORD), ("R", HIGH_WORD), 0, 0, "")]
    for k, skew in enumerate(skews):
        word = LOW_WORD if k % 2 == 0 else HIGH_WORD
        other = HIGH_WORD if word == LOW_WORD else LOW_WORD
        data = 0x00 if word == LOW_WORD else 0xFF
        out.append((("R", word), ("R", word), 0, skew, "same_row"))
        out.append((("W", other, 0xFF - data), ("R", word), 0, skew, ""))
    return out


def skew_of_cycle(number, skews=SKEWS_NS):
    """Skew of a cycle numbered from 1 as the checker does, None in the set-up."""
    index = (number - 1 - SETUP_CYCLES) // 2
    return skews[index] if number > SETUP_CYCLES and index < len(skews) else None


# EXTRACTED ARRAY
def extracted_netlist():
    if not EXTRACTED.exists():
        raise SweepError(f"{EXTRACTED.relative_to(ROOT)} is missing. Run `make layout` and "
                         "`signoff extract signoff/squent_array.toml sq_array` first")
    if not LAYOUT.exists():
        raise SweepError(f"{LAYOUT.relative_to(ROOT)} is missing, so the extraction's age can't be checked. "
                         "Run `make layout` and extract again")
    if EXTRACTED.stat().st_mtime < LAYOUT.stat().st_mtime:
        raise SweepError(f"{EXTRACTED.relative_to(ROOT)} is older than {LAYOUT.relative_to(ROOT)}. "
                         "Run `signoff extract signoff/squent_array.toml sq_array` again")
    if not re.search(r"^\.subckt sq_array ", EXTRACTED.read_text(), re.M | re.I):
        raise SweepError(f"{EXTRACTED.relative_to(ROOT)} holds no .subckt sq_array")
    return EXTRACTED


def netlist_digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()[:16]


# DECK
def deck(corner, skews=SKEWS_NS, array=None):
    """The reduced pattern deck on the extracted array with the schematic periphery."""
    array = array or extracted_netlist()
    process, rc, vdd, temp = CORNERS[corner]
    # The pattern bench's power-up, register seeds and settle grid, and its
    # threshold probes, so the checker gives the isolation margin as well.
    text = pattern.deck(cycles(skews), f"Squent clock skew sweep at {corner}, extracted array",
                        pattern_bench=True)
    header = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{rc}",
              f".lib {MODELS}/cornerCAP.lib cap_{rc}", f".temp {temp}"]
    text = replace_once(text, ".lib cornerMOSlv.lib mos_tt", "\n".join(header))
    text = replace_once(text, ".include sg13g2_stdcell.spice",
                        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    # Only sq_array instances the cell, replica cell and replica column, so
    # their schematics go with it.
    for name in SCHEMATIC_ARRAY[:-1]:
        text = replace_once(text, f".include ../circuit/{name}\n", "")
    text = replace_once(text, ".include ../circuit/sq_array.sp", f".include {array}")
    text = text.replace(".include ../circuit/", f".include {ROOT}/circuit/")
    # The extraction is flat, so a cell node probed as x.q is never found.
    if re.search(r"xdut\.xarray\.xcell_\d+_\d+\.", text):
        raise SweepError("the pattern deck names cell nodes hierarchically, the extracted array has x_q")
    return replace_once(text, ".param vdd=1.2", f".param vdd={vdd}")


def replace_once(text, old, new):
    if text.count(old) != 1:
        raise SweepError(f"the pattern deck holds '{old.strip()}' {text.count(old)} times, expected once")
    return text.replace(old, new)


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


# TIMING OF EACH SKEW
# Clock to DOUT of both ports in the same-row read, and the writer's bitline
# swing against the reader's window in the write cycle. The reader's bitline
# floats from the release of its precharge (precharge_b rising) and its cell
# drives it from the wordline's rise, both through half supply. Either window
# closes when the isolation line of the read half rises through half supply.
# The swing time is where the writer's driven bitline falls through half supply.
# The reader's dV at SAE in that cycle shows what the swing costs it.
def timing(waves, skews=SKEWS_NS):
    table = cycles(skews)
    time = waves["time"]
    vdd = float(np.max(waves["vdd"]))
    half = vdd / 2
    edges = {p: pattern_post.crossings(time, node(waves, f"{p}_clk"), half, True) for p in "ab"}
    for p in "ab":
        if len(edges[p]) != len(table):
            raise SweepError(f"port {p.upper()} clock has {len(edges[p])} rising edges, "
                             f"the sweep has {len(table)} cycles")
    rows = {skew: {"access_a_ns": None, "access_b_ns": None, "coupled_dv_b_mv": None,
                   "swing_after_release_ps": None, "swing_after_open_ps": None, "swing_before_close_ps": None,
                   "problems": []} for skew in skews}
    last_read = {"a": None, "b": None}
    for k, (op_a, op_b, offset_a, offset_b, flags) in enumerate(table):
        skew = skew_of_cycle(k + 1, skews)
        measured = edges["b"][k] - edges["a"][k]
        planned = (offset_b - offset_a) * 1e-9
        if abs(measured - planned) > SKEW_TOLERANCE_S:
            raise SweepError(f"cycle {k + 1}: B's clock is {measured * 1e9:+.3f} ns from A's, "
                             f"the sweep plans {planned * 1e9:+.3f} ns")
        windows = {p: (edges[p][k], edges[p][k + 1] if k + 1 < len(table) else time[-1]) for p in "ab"}
        for p, op in (("a", op_a), ("b", op_b)):
            if op is None or op[0] != "R":
                continue
            value = 0xFF if op[1] == HIGH_WORD else 0x00
            if skew is not None and "same_row" in flags and last_read[p] is not None and last_read[p] != value:
                access = clock_to_dout(time, waves, p, value, *windows[p], half)
                if access is None:
                    rows[skew]["problems"].append(f"port {p.upper()} cycle {k + 1} has no DOUT edge")
                else:
                    rows[skew][f"access_{p}_ns"] = access * 1e9
            last_read[p] = value
        if skew is not None and op_a and op_a[0] == "W" and op_b and op_b[0] == "R":
            swing(time, waves, op_a, op_b, windows, half, k, rows[skew])
            rows[skew]["coupled_dv_b_mv"] = read_dv(time, waves, "b", op_b, windows["b"], half, k, rows[skew])
    return rows


def clock_to_dout(time, waves, p, value, start, end, half):
    latest = None
    for b in range(8):
        rising = bool((value >> b) & 1)
        found = inside(pattern_post.crossings(time, node(waves, f"{p}_dout{b}"), half, rising), start, end)
        if not len(found):
            return None
        latest = max(latest or found[0], found[0])
    return latest - start


def read_dv(time, waves, p, read, window, half, k, row):
    sae = inside(pattern_post.crossings(time, node(waves, f"xdut.xport_{p}.sae"), half, True), *window)
    if not len(sae):
        row["problems"].append(f"port {p.upper()} cycle {k + 1} has no SAE edge")
        return None
    value = 0xFF if read[1] == HIGH_WORD else 0x00
    worst = None
    for b in range(8):
        sign = 1 if (value >> b) & 1 else -1
        dv = sign * (np.interp(sae[0], time, node(waves, f"xdut.xport_{p}.sa_t{b}"))
                     - np.interp(sae[0], time, node(waves, f"xdut.xport_{p}.sa_c{b}")))
        worst = dv if worst is None else min(worst, dv)
    return worst * 1e3


def swing(time, waves, write, read, windows, half, k, row):
    read_row, read_half = read[1] >> 1, read[1] & 1
    opens = inside(pattern_post.crossings(time, node(waves, f"xdut.b_wl{read_row}"), half, True), *windows["b"])
    if not len(opens):
        row["problems"].append(f"port B cycle {k + 1} wordline {read_row} never opens")
        return
    closes = inside(pattern_post.crossings(time, node(waves, f"xdut.xport_b.read_b{read_half}"), half, True),
                    opens[0], windows["b"][1])
    if not len(closes):
        row["problems"].append(f"port B cycle {k + 1} isolation {read_half} never rises after the wordline")
        return
    releases = inside(pattern_post.crossings(time, node(waves, "xdut.xport_b.precharge_b"), half, True),
                      windows["b"][0], opens[0])
    if not len(releases):
        row["problems"].append(f"port B cycle {k + 1} precharge is not released before the wordline opens")
        return
    falls = []
    for b in range(8):
        line = "blb" if (write[2] >> b) & 1 else "bl"
        column = 2 * b + (write[1] & 1)
        found = inside(pattern_post.crossings(time, node(waves, f"xdut.a_{line}{column}"), half, False),
                       *windows["a"])
        if not len(found):
            row["problems"].append(f"port A cycle {k + 1} driven {line}{column} never falls")
            return
        falls.append(found[0])
    row["swing_after_release_ps"] = (min(falls) - releases[-1]) * 1e12
    row["swing_after_open_ps"] = (min(falls) - opens[0]) * 1e12
    row["swing_before_close_ps"] = (closes[0] - max(falls)) * 1e12


def inside(edges, start, end):
    return edges[(edges > start) & (edges < end)]


def node(waves, name):
    try:
        return pattern_post.node(waves, name)
    except pattern_post.InputError as error:
        raise SweepError(str(error))


# ERRORS AND DV OF EACH SKEW
def tally(out, record, skews=SKEWS_NS):
    rows = {skew: {"errors": 0, "dv_a_mv": None, "dv_b_mv": None} for skew in skews}
    setup_errors = 0
    counted = [int(m.group(1)) for m in (re.fullmatch(r"errors = (\d+)", line) for line in out) if m]
    if len(counted) != 1:
        raise SweepError(f"the checker printed {len(counted)} error counts, expected one")
    attributed = 0
    for line in out:
        match = re.match(r"error: port [AB] cycle (\d+)", line)
        if not match:
            continue
        attributed += 1
        skew = skew_of_cycle(int(match.group(1)), skews)
        if skew is None:
            setup_errors += 1
        else:
            rows[skew]["errors"] += 1
    for number, port, dv in record:
        skew = skew_of_cycle(number, skews)
        if skew is None:
            raise SweepError(f"a same-row read in set-up cycle {number}")
        rows[skew][f"dv_{port}_mv"] = dv * 1e3
    return rows, setup_errors, counted[0] - attributed


def measure(table_path, waves_path, skews=SKEWS_NS):
    out, record = [], []
    try:
        waves = pattern_post.read_waves(str(waves_path))
        pattern_post.check(pattern_post.read_table(str(table_path)), waves, out, record)
    except pattern_post.InputError as error:
        raise SweepError(str(error))
    rows, setup_errors, unattributed = tally(out, record, skews)
    for skew, extra in timing(waves, skews).items():
        rows[skew].update(extra)
    return {"rows": rows, "setup_errors": setup_errors, "unattributed_errors": unattributed, "check": out}


# RUN
def run(corner, folder, array):
    work = folder / corner
    work.mkdir(parents=True, exist_ok=True)
    for stale in ("result.json", "check.txt", "pattern_waves.txt"):
        (work / stale).unlink(missing_ok=True)
    # The run simulates its own copy, so that an extraction written meanwhile
    # changes neither the run nor its record.
    copy = work / "sq_array.spice"
    shutil.copyfile(array, copy)
    digest = netlist_digest(copy)
    text = deck(corner, array=copy)
    (work / "skew.sp").write_text(text)
    # The periphery is read from circuit/ as ngspice starts, so the record
    # keeps a digest of every file that the deck includes.
    inputs = {str(pathlib.Path(path).relative_to(ROOT)): netlist_digest(pathlib.Path(path))
              for path in re.findall(r"^\.include (\S+)$", text, re.M) if path.startswith(str(ROOT))}
    (work / "skew_table.txt").write_text(pattern.table(cycles()))
    (work / ".spiceinit").write_text(spiceinit())
    started = clock.time()
    with open(work / "run.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "skew.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_minutes = (usage.ru_utime + usage.ru_stime) / 60
    if process.returncode != 0 or not (work / "pattern_waves.txt").exists():
        return corner, None, f"ngspice failed after {cpu_minutes:.1f} CPU minutes, see {work / 'run.log'}"
    return evaluate(corner, work, {"corner": corner, "netlist": digest, "inputs": inputs, "cpu_minutes": cpu_minutes,
                                   "wall_minutes": (clock.time() - started) / 60,
                                   "command": f"python3 scripts/skew_sweep.py --corners {corner}"})


def remeasure(corner, folder):
    """Measures a corner's kept waveforms again, keeping the run's own record."""
    work = folder / corner
    try:
        earlier = json.loads((work / "result.json").read_text())
    except (OSError, ValueError):
        return corner, None, f"no readable result.json of an earlier run in {work}"
    if not (work / "pattern_waves.txt").exists():
        return corner, None, f"no waveforms of an earlier run in {work}"
    return evaluate(corner, work, {key: earlier[key] for key in
                                   ("corner", "netlist", "inputs", "cpu_minutes", "wall_minutes", "command")
                                   if key in earlier})


def evaluate(corner, work, record):
    try:
        result = measure(work / "skew_table.txt", work / "pattern_waves.txt")
    except SweepError as error:
        return corner, None, str(error)
    (work / "check.txt").write_text("\n".join(result.pop("check")) + "\n")
    result.update(record)
    result["rows"] = {f"{skew:+.1f}": row for skew, row in result["rows"].items()}
    (work / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return corner, result, None


# REPORT
def load(folder, digest):
    results, stale = {}, []
    for corner in CORNERS:
        path = folder / corner / "result.json"
        if not path.exists():
            continue
        result = json.loads(path.read_text())
        if result.get("netlist") != digest:
            stale.append(corner)
        else:
            results[corner] = result
    return results, stale


def fmt(value, digits=0):
    return "missing" if value is None else f"{value:.{digits}f}"


def report(results, stale):
    lines = ["All figures from the extracted sq_array with the schematic periphery, "
             "`python3 scripts/skew_sweep.py --corners CORNER`.", "",
             "| Corner | Skews with errors | Setup errors | Smallest same-row dV (mV) at skew | "
             "Clock to DOUT (ns) | Swing on the floating bitline at skews (ns) | "
             "Swing after the wordline opens at skews (ns) | Smallest dV B beside the write (mV) at skew | "
             "CPU (min) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, result in results.items():
        rows = result["rows"]
        failing = [f"{skew} ({row['errors']})" for skew, row in rows.items() if row["errors"] or row["problems"]]
        dv = [(row[f"dv_{p}_mv"], skew, p.upper()) for skew, row in rows.items() for p in "ab"
              if row[f"dv_{p}_mv"] is not None]
        access = [row[f"access_{p}_ns"] for row in rows.values() for p in "ab" if row[f"access_{p}_ns"] is not None]
        floating = [skew for skew, row in rows.items() if in_window(row, "swing_after_release_ps")]
        opened = [skew for skew, row in rows.items() if in_window(row, "swing_after_open_ps")]
        smallest = f"{min(dv)[0]:.0f} at {min(dv)[1]} ns, port {min(dv)[2]}" if dv else "missing"
        span = f"{min(access):.2f} to {max(access):.2f}" if access else "missing"
        coupled = [(row["coupled_dv_b_mv"], skew) for skew, row in rows.items() if row["coupled_dv_b_mv"] is not None]
        beside = f"{min(coupled)[0]:.0f} at {min(coupled)[1]} ns" if coupled else "missing"
        lines.append(f"| {corner} | {', '.join(failing) or 'none'} | {result['setup_errors']} | {smallest} | "
                     f"{span} | {ranges(floating)} | {ranges(opened)} | {beside} | {result['cpu_minutes']:.1f} |")
    for corner in stale:
        lines.append(f"| {corner} | stale: simulated on another extraction | | | | | | | |")
    for corner, result in results.items():
        lines += ["", f"### {corner}", "",
                  "| Skew (ns) | Errors | dV A (mV) | dV B (mV) | Access A (ns) | Access B (ns) | "
                  "dV B beside the write (mV) | Swing after release (ps) | Swing after open (ps) | "
                  "Swing before close (ps) |",
                  "|---|---|---|---|---|---|---|---|---|---|"]
        for skew, row in result["rows"].items():
            lines.append(f"| {skew} | {row['errors']} | {fmt(row['dv_a_mv'])} | {fmt(row['dv_b_mv'])} | "
                         f"{fmt(row['access_a_ns'], 2)} | {fmt(row['access_b_ns'], 2)} | "
                         f"{fmt(row['coupled_dv_b_mv'])} | "
                         f"{fmt(row['swing_after_release_ps'])} | {fmt(row['swing_after_open_ps'])} | "
                         f"{fmt(row['swing_before_close_ps'])} |")
        for skew, row in result["rows"].items():
            lines += [f"- {skew} ns: {problem}" for problem in row["problems"]]
    return "\n".join(lines) + "\n"


def in_window(row, start="swing_after_open_ps"):
    return (row[start] is not None and row["swing_before_close_ps"] is not None
            and row[start] >= 0 and row["swing_before_close_ps"] >= 0)


def ranges(skews):
    if not skews:
        return "none"
    values = [float(s) for s in skews]
    groups, first = [], values[0]
    for previous, value in zip(values, values[1:] + [None]):
        if value is None or round(value - previous, 1) != 0.1:
            groups.append(f"{first:+.1f}" if first == previous else f"{first:+.1f} to {previous:+.1f}")
            first = value
    return ", ".join(groups)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sweeps/skew")
    parser.add_argument("--measure-only", action="store_true",
                        help="measure the kept waveforms of earlier runs again, without ngspice")
    args = parser.parse_args()
    folder = ROOT / args.out
    corners = args.corners.split(",")
    unknown = [c for c in corners if c not in CORNERS]
    if unknown:
        print(f"skew_sweep: unknown corner {', '.join(unknown)}", file=sys.stderr)
        return 2
    try:
        array = extracted_netlist()
    except SweepError as error:
        print(f"skew_sweep: {error}", file=sys.stderr)
        return 2
    folder.mkdir(parents=True, exist_ok=True)
    failed, results = [], {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        task = (lambda c: remeasure(c, folder)) if args.measure_only else (lambda c: run(c, folder, array))
        for corner, result, problem in pool.map(task, corners):
            if problem:
                failed.append(f"{corner}: {problem}")
            else:
                results[corner] = result
    merged, stale = load(folder, netlist_digest(array))
    text = report(merged, stale)
    (folder / "summary.md").write_text(text)
    print(text, end="")
    for line in failed:
        print(f"skew_sweep: {line}", file=sys.stderr)
    bad = [corner for corner, result in results.items()
           if result["setup_errors"] or result["unattributed_errors"]
           or any(row["errors"] or row["problems"] for row in result["rows"].values())]
    return 1 if failed or bad else 0


if __name__ == "__main__":
    sys.exit(main())
