#!/usr/bin/env python3
"""The zscore bench: the window, offset and column decks at the corner, merged for the zscore post program."""

import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import zscore_deck  # noqa: E402
from crossings import spice_init  # noqa: E402

COPIES = 24
POST = ROOT / "benches" / "zscore_post.sh"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*) = (\S+)\s*$")


class BenchError(Exception):
    pass


# CORNER
# The corner comes from signoff's header and its environment, never from a
# table of corner names, so the bench runs at any corner that signoff gives.

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def corner_of(header_lines):
    """Process, supply and temperature that a corner header sets."""
    process = vdd = temp = None
    for line in header_lines:
        match = re.match(r"^\.lib \S*cornerMOSlv\.lib mos_([a-z]+)(_mismatch)?\s*$", line)
        if match:
            process = match.group(1)
        match = re.match(r"^\.param vdd=(\S+)\s*$", line)
        if match:
            vdd = float(match.group(1))
        match = re.match(r"^\.temp (\S+)\s*$", line)
        if match:
            temp = float(match.group(1))
    if process is None or vdd is None or temp is None:
        raise BenchError("the corner header lacks the MOS models, .param vdd or .temp")
    return process, vdd, temp


def check_corner(header_lines, process, vdd, temp):
    """The header must hold the corner that signoff names in its environment."""
    found = corner_of(header_lines)
    if found[0] != process or not math.isclose(found[1], float(vdd), rel_tol=1e-9) \
            or not math.isclose(found[2], float(temp), rel_tol=1e-9, abs_tol=1e-9):
        raise BenchError(f"the header gives process {found[0]}, {found[1]} V, {found[2]} C, and the environment "
                         f"{process}, {vdd} V, {temp} C")
    return found


def has_mismatch(header_lines):
    return any(re.match(r"^\.lib \S*cornerMOSlv\.lib mos_[a-z]+_mismatch\s*$", line) for line in header_lines)


def with_mismatch(header_lines):
    lines = [re.sub(r"^(\.lib \S*cornerMOSlv\.lib mos_[a-z]+)\s*$", r"\1_mismatch", line) for line in header_lines]
    if not has_mismatch(lines):
        raise BenchError("the corner header has no MOS model line to give mismatch")
    return lines


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}


def corner_deck(text, header_lines, netlist=None):
    """A committed deck with the corner header in place of its own corner
    lines. The cells that the netlist defines come from it rather than from
    circuit/, and the other includes get whole paths."""
    given = subcircuit_names(netlist.read_text()) if netlist is not None else set()
    lines = text.splitlines()
    out = [lines[0]] + list(header_lines)
    included = False
    for line in lines[1:]:
        if re.match(r"^\.(lib|temp|param vdd=)", line) or line.startswith(".option seed"):
            continue
        match = re.match(r"^\.include \.\./circuit/(\S+)\.sp$", line)
        if match and match.group(1).lower() in given:
            if not included:
                out.append(f".include {netlist}")
                included = True
            continue
        if line.startswith(".include ../"):
            line = line.replace("../", str(ROOT) + "/", 1)
        out.append(line)
    return "\n".join(out) + "\n"


# RUNS

def run_decks(folder, decks, jobs):
    """Runs each deck in its own folder, at most jobs at once, and returns
    the CPU seconds (user and system) of each ngspice process."""
    waiting = list(decks.items())
    running, cpu, failed = {}, {}, []
    while waiting or running:
        while waiting and len(running) < jobs:
            name, text = waiting.pop(0)
            run = folder / name
            run.mkdir(parents=True, exist_ok=True)
            (run / "deck.sp").write_text(text)
            (run / ".spiceinit").write_text(spice_init() + "set numdgt=10\n")
            log = open(run / "ngspice.log", "w")
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=run, stdout=log, stderr=subprocess.STDOUT)
            running[process.pid] = (name, log)
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        name, log = running.pop(pid)
        log.close()
        cpu[name] = usage.ru_utime + usage.ru_stime
        code = os.waitstatus_to_exitcode(status)
        if code != 0:
            failed.append(f"{name} (exit {code})")
    if failed:
        raise BenchError("ngspice failed: " + ", ".join(failed) + f"; logs in {folder}")
    return cpu


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
    return figures


# MONTE CARLO FILE
# The column deck gives C_bl, the lag and the read column's dV per port, the
# window deck each copy's currents and windows, and the offset deck each
# copy's offsets. Only the moments of each set enter the z-score, so copy k
# of one deck is paired with copy k of the other.

COLUMN_HEAD = ["cbl_a_f", "cbl_b_f", "lag_a_s", "lag_b_s", "column_dv_a_v", "column_dv_b_v"]


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{text}' is not finite")
    return value


def read_records(path, magic, head, fields):
    """Head values and records of one deck's file, every line checked. A
    file without records has fields 0."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines or lines[0].strip() != magic:
        raise BenchError(f"{path} line 1: expected '{magic}'")
    values = {}
    at = 1
    for name in head + (["copies"] if fields else []):
        words = lines[at].split() if at < len(lines) else []
        if len(words) != 2 or words[0] != name:
            raise BenchError(f"{path} line {at + 1}: expected '{name} VALUE'")
        values[name] = number(words[1], f"{path} line {at + 1}")
        at += 1
    if not fields:
        if len(lines) > at:
            raise BenchError(f"{path} line {at + 1}: unexpected '{lines[at].strip()}'")
        return values, []
    copies = values.pop("copies")
    if copies != int(copies) or copies < 2:
        raise BenchError(f"{path} line {at}: copies {copies:g} is not a whole number of at least 2")
    records = []
    for index, line in enumerate(lines[at:], start=1):
        words = line.split()
        where = f"{path} line {at + index}"
        if len(words) != fields + 1:
            raise BenchError(f"{where}: record has {len(words)} fields, expected {fields + 1}")
        if words[0] != str(index):
            raise BenchError(f"{where}: record index '{words[0]}', expected {index}")
        records.append([number(word, where) for word in words[1:]])
    if len(records) != int(copies):
        raise BenchError(f"{path}: {len(records)} records for {int(copies)} copies")
    return values, records


def merge(column_path, window_path, offset_path):
    """The text of zscore_mc.txt, version 3, from the three decks' files."""
    head, _ = read_records(column_path, "squent-zscore-column 1", COLUMN_HEAD, 0)
    _, windows = read_records(window_path, "squent-zscore-window 2", [], 4)
    _, offsets = read_records(offset_path, "squent-zscore-offset 1", [], 2)
    if len(windows) != len(offsets):
        raise BenchError(f"the window deck has {len(windows)} copies and the offset deck {len(offsets)}")
    lines = ["squent-zscore-mc 3"] + [f"{name} {head[name]:.10g}" for name in COLUMN_HEAD]
    lines.append(f"copies {len(windows)}")
    for index, (window, offset) in enumerate(zip(windows, offsets), start=1):
        lines.append(f"{index} " + " ".join(f"{value:.10g}" for value in window + offset))
    return "\n".join(lines) + "\n"


# BENCH

def zscore_decks(header_lines, copies, netlist=None):
    """The two decks at the corner, and the nominal copies of the read
    column's cells, taken from the netlist that the bench simulates."""
    netlists = [] if netlist is None else [netlist.read_text()]
    netlists += [(ROOT / "circuit" / f"{cell}.sp").read_text() for cell in zscore_deck.PRODUCT_CELLS]
    netlists.append(zscore_deck.KIT_CELLS.read_text())
    decks = {
        "window": corner_deck(zscore_deck.window_deck(copies), header_lines, netlist),
        "offset": corner_deck(zscore_deck.offset_deck(copies), header_lines, netlist),
        "column": corner_deck(zscore_deck.column_deck(), header_lines, netlist),
    }
    return decks, zscore_deck.nominal_netlist(netlists)


def finish(folder):
    """Merges the decks' files and runs the post program. Returns the decks'
    figures and the post program's."""
    mc = merge(folder / "column" / "zscore_column.txt", folder / "window" / "zscore_window.txt",
               folder / "offset" / "zscore_offset.txt")
    (folder / "zscore_mc.txt").write_text(mc)
    post = subprocess.run(["sh", str(POST), str(folder / "zscore_mc.txt")], capture_output=True, text=True)
    if post.returncode != 0:
        raise BenchError("zscore_post: " + (post.stdout + post.stderr).strip()[-400:])
    figures = {}
    for name in ("column", "window", "offset"):
        figures |= read_figures((folder / name / "ngspice.log").read_text())
    figures |= read_figures(post.stdout)
    if "z" not in figures:
        raise BenchError("zscore_post printed no z")
    return figures


def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    lines = header.read_text().splitlines()
    check_corner(lines, environment("SIGNOFF_PROCESS"), environment("SIGNOFF_VDD"), environment("SIGNOFF_TEMP"))
    if not has_mismatch(lines):
        raise BenchError("the corner header loads no mismatch models; the zscore bench runs only as a row's sample")
    decks, nominal = zscore_decks(lines, COPIES, netlist)
    (folder / "column").mkdir(parents=True, exist_ok=True)
    (folder / "column" / "zscore_nominal.sp").write_text(nominal)
    cpu = run_decks(folder, decks, jobs=3)
    figures = finish(folder)
    for name, value in figures.items():
        print(f"{name} = {value:.10g}")
    for name, seconds in cpu.items():
        print(f"zscore_bench: {name} deck {seconds:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, zscore_deck.DeckError, OSError) as error:
        print(f"zscore_bench: {error}", file=sys.stderr)
        sys.exit(1)
