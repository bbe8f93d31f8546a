#!/usr/bin/env python3
"""Sweeps port B's clock against port A's on the macro, one ngspice run a corner."""

import argparse
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "benches"))
import pattern  # noqa: E402
import pattern_post  # noqa: E402

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
OSDI = KIT / "libs.tech" / "ngspice" / "osdi"
CORNERS = {
    "tt": ("tt", "typ", 1.2, 27),
    "ss_cold": ("ss", "wcs", 0.9, -40),
    "ss_hot": ("ss", "wcs", 0.9, 125),
    "ff_cold": ("ff", "bcs", 1.32, -40),
    "ff_hot": ("ff", "bcs", 1.32, 125),
}
SKEWS_NS = [round(-1.5 + 0.1 * i, 1) for i in range(31)]


# CYCLES
# One write sets up a row 0 word of 00 and a row 15 word of FF in half 1.
# Each skew then takes two cycles with B's clock offset from A's: both
# ports read one of the two words, and A writes the other word's column
# with its own data while B reads the complement in the same column. The
# words alternate so that every read of A changes DOUT.
def cycles():
    out = [(("W", 1, 0x00), ("W", 31, 0xFF), 0, 0, "")]
    for k, skew in enumerate(SKEWS_NS):
        word = 1 if k % 2 == 0 else 31
        other = 31 if word == 1 else 1
        data = 0x00 if word == 1 else 0xFF
        out.append((("R", word), ("R", word), 0, skew, "same_row"))
        out.append((("W", other, 0xFF - data), ("R", word), 0, skew, ""))
    return out


def skew_of_cycle(number):
    return None if number < 2 else SKEWS_NS[(number - 2) // 2]


# DECK
def deck(corner):
    process, rc, vdd, temp = CORNERS[corner]
    text = pattern.deck(cycles(), f"Squent clock skew sweep at {corner}")
    header = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}", f".lib {MODELS}/cornerRES.lib res_{rc}",
              f".lib {MODELS}/cornerCAP.lib cap_{rc}", f".temp {temp}"]
    text = text.replace(".lib cornerMOSlv.lib mos_tt", "\n".join(header))
    text = text.replace(".include sg13g2_stdcell.spice",
                        f".include {KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    text = text.replace(".include ../circuit/", f".include {ROOT}/circuit/")
    return text.replace(".param vdd=1.2", f".param vdd={vdd}")


def spiceinit():
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {OSDI}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def run(corner, folder):
    work = folder / corner
    work.mkdir(parents=True, exist_ok=True)
    (work / "skew.sp").write_text(deck(corner))
    (work / "skew_table.txt").write_text(pattern.table(cycles()))
    (work / ".spiceinit").write_text(spiceinit())
    with open(work / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "skew.sp"], cwd=work, stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0 or not (work / "pattern_waves.txt").exists():
        return corner, None, f"ngspice failed, see {work / 'run.log'}"
    out, record = [], []
    try:
        pattern_post.check(pattern_post.read_table(str(work / "skew_table.txt")),
                           pattern_post.read_waves(str(work / "pattern_waves.txt")), out, record)
    except pattern_post.InputError as error:
        return corner, None, str(error)
    (work / "check.txt").write_text("\n".join(out) + "\n")
    rows = {skew: {"errors": 0, "dv_a": None, "dv_b": None} for skew in SKEWS_NS}
    setup_errors = 0
    for line in out:
        match = re.match(r"error: port [AB] cycle (\d+)", line)
        if match:
            skew = skew_of_cycle(int(match.group(1)))
            if skew is None:
                setup_errors += 1
            else:
                rows[skew]["errors"] += 1
    for number, port, dv in record:
        rows[skew_of_cycle(number)][f"dv_{port}"] = dv * 1e3
    return corner, (rows, setup_errors, out), None


# REPORT
def report(results):
    lines = ["| Corner | Skews run | Errors | Setup errors | Smallest dV A (mV) at skew | Smallest dV B (mV) at skew |",
             "|---|---|---|---|---|---|"]
    for corner, (rows, setup_errors, _) in results.items():
        errors = sum(row["errors"] for row in rows.values())
        cells = []
        for port in "ab":
            found = [(row[f"dv_{port}"], skew) for skew, row in rows.items() if row[f"dv_{port}"] is not None]
            cells.append(f"{min(found)[0]:.0f} at {min(found)[1]:+.1f} ns" if found else "none")
        lines.append(f"| {corner} | {len(rows)} | {errors} | {setup_errors} | {cells[0]} | {cells[1]} |")
    lines += ["", "| Skew (ns) | " + " | ".join(f"{c} errors, dV A/B (mV)" for c in results) + " |",
              "|---|" + "---|" * len(results)]
    for skew in SKEWS_NS:
        cells = []
        for rows, _, _ in results.values():
            row = rows[skew]
            dv = "/".join("-" if row[f"dv_{p}"] is None else f"{row[f'dv_{p}']:.0f}" for p in "ab")
            cells.append(f"{row['errors']}, {dv}")
        lines.append(f"| {skew:+.1f} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", default="tt,ss_cold,ss_hot,ff_cold,ff_hot")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/sweeps/skew")
    args = parser.parse_args()
    folder = ROOT / args.out
    corners = args.corners.split(",")
    results, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for corner, result, problem in pool.map(lambda c: run(c, folder), corners):
            if problem:
                failed.append(f"{corner}: {problem}")
            else:
                results[corner] = result
    text = report(results) if results else ""
    (folder / "summary.md").write_text(text)
    print(text, end="")
    for line in failed:
        print(f"skew_sweep: {line}", file=sys.stderr)
    errors = sum(row["errors"] for rows, setup, _ in results.values() for row in rows.values())
    return 1 if failed or errors else 0


if __name__ == "__main__":
    sys.exit(main())
