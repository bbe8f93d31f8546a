#!/usr/bin/env python3
import argparse
import csv
import dataclasses
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import rsnm_post  # noqa: E402

CONFIG = ROOT / "signoff" / "squent.toml"
RUN = ROOT / "build" / "signoff" / "squent"
VALUES = RUN / "spec" / "values.csv"
CURVES = RUN / "spec" / "rsnm" / "tt_sample_1" / "rsnm_curves.txt"
OUT = ROOT / "doc"

HEADER = ["row", "where", "value", "unit", "netlist"]
SIZE = (5.0, 3.2)
DPI = 100
LARGEST_PNG = 80_000

# The value a corner shows is its worst, on the side where the row is bounded.
WORST = {
    "access": max, "access_every_corner": max, "dv_sae": min, "read_z": min,
    "model_z": min, "model_p_fail": max, "model_yield": min, "rsnm": max, "rsnm_mean": min,
}
UNITS = {"access": "ns", "access_every_corner": "ns", "dv_sae": "mV", "read_z": "", "model_z": "", "rsnm_mean": "mV"}

LIMIT_COLOUR = "tab:red"
MISSING_COLOUR = "0.5"
CAPTION_COLOUR = "0.35"


class PlotError(Exception):
    pass


# CONFIGURATION

@dataclasses.dataclass
class Specification:
    corners: list
    supplies: dict
    rows: dict

    def limit(self, name, side):
        row = self.rows.get(name)
        if row is None or side not in row:
            raise PlotError(f"the configuration has no {side} for row {name}")
        return row[side], row.get("corners", self.corners)


def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise PlotError(f"{path}: cannot read the configuration ({error.strerror})")
    except tomllib.TOMLDecodeError as error:
        raise PlotError(f"{path}: {error}")


def read_specification(path):
    config = read_toml(path)
    included = config.get("include", [])
    parts = [config] + [read_toml(ROOT / name) for name in ([included] if isinstance(included, str) else included)]
    entries = [corner for part in parts for corner in part.get("corner", [])]
    rows = {row["name"]: row for part in parts for row in part.get("spec", [])}
    if not entries:
        raise PlotError(f"{path}: no [[corner]] in the configuration or its include")
    return Specification([corner["name"] for corner in entries], {corner["name"]: corner["vdd"] for corner in entries}, rows)


# VALUES

@dataclasses.dataclass
class Row:
    name: str
    samples: dict = dataclasses.field(default_factory=dict)
    netlists: dict = dataclasses.field(default_factory=dict)

    def at(self, corner):
        numbers = self.samples.get(corner)
        return WORST.get(self.name, min)(numbers) if numbers else None

    def missing(self, corners):
        return [corner for corner in corners if corner not in self.samples]


def read_values(path, corners):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"{path}: cannot read the values ({error.strerror})")
    except UnicodeDecodeError:
        raise PlotError(f"{path}: the values file is not text")

    lines = list(csv.reader(text.splitlines()))
    if not lines or lines[0] != HEADER:
        raise PlotError(f"{path}:1: the header is not {','.join(HEADER)}")

    rows = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise PlotError(f"{path}:{number}: {len(fields)} fields where the header has {len(HEADER)}")
        name, where, text_value, unit, netlist = fields
        if not name or not netlist:
            raise PlotError(f"{path}:{number}: the row or netlist field is empty")
        corner = re.match(r"[^\s,]*", where).group()
        if corner not in corners:
            raise PlotError(f"{path}:{number}: '{where}' names no corner of the configuration ({', '.join(corners)})")
        try:
            value = float(text_value)
        except ValueError:
            raise PlotError(f"{path}:{number}: the value '{text_value}' of {name} is not a number")
        if not math.isfinite(value):
            raise PlotError(f"{path}:{number}: the value '{text_value}' of {name} is not finite")
        if name in UNITS and unit != UNITS[name]:
            raise PlotError(f"{path}:{number}: {name} is in '{unit}', not in '{UNITS[name]}'")
        row = rows.setdefault(name, Row(name))
        row.samples.setdefault(corner, []).append(value)
        row.netlists.setdefault(corner, set()).add(netlist)
    return rows


def pick(rows, names, plot):
    for name in names:
        if name in rows:
            return rows[name]
    raise PlotError(f"{plot}: no row {' or '.join(names)} at any corner")


# CAPTIONS

def run_name(path):
    path = Path(path).resolve()
    folder = next((parent.parent for parent in path.parents if parent.name == "spec"), path.parent)
    try:
        return str(folder.relative_to(ROOT))
    except ValueError:
        return str(folder)


def netlist_words(rows, corners=None):
    kinds = sorted({kind for row in rows for corner, found in row.netlists.items()
                    if corners is None or corner in corners for kind in found})
    return " and ".join(kinds) + (" netlists" if len(kinds) > 1 else " netlist")


# A run label given on the command line replaces the folder and the netlist
# words, since signoff names the configured array "schematic".
run_label = None


def caption(figure, values_path, rows, corners=None, more=""):
    if run_label:
        text = f"From {run_label}{more}."
    else:
        text = f"From {run_name(values_path)}, {netlist_words(rows, corners)}{more}."
    figure.text(0.01, 0.01, text, fontsize=7, color=CAPTION_COLOUR, ha="left", va="bottom")


def left_out(rows, corners):
    words = [f"{row.name} has no value at {', '.join(row.missing(corners))}" for row in rows if row.missing(corners)]
    return "; " + "; ".join(words) if words else ""


def save(figure, out, name):
    path = Path(out) / name
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size >= LARGEST_PNG:
        raise PlotError(f"{path}: {size} bytes, at most {LARGEST_PNG} allowed")
    return path


# PANELS

def corner_axis(axis, corners):
    axis.set_xticks(range(len(corners)))
    axis.set_xticklabels(corners, fontsize=7, rotation=30)
    axis.set_xlim(-0.6, len(corners) - 0.4)
    axis.tick_params(axis="y", labelsize=7)
    axis.grid(axis="y", linewidth=0.4, alpha=0.5)


def draw_limit(axis, corners, value, limit_corners, label):
    positions = [corners.index(corner) for corner in limit_corners if corner in corners]
    for count, position in enumerate(positions):
        axis.hlines(value, position - 0.45, position + 0.45, colors=LIMIT_COLOUR, linestyles="--",
                    linewidth=1.2, label=label if count == 0 else None)


def mark_missing(axis, corners, row, offset=0.0):
    for corner in row.missing(corners):
        axis.text(corners.index(corner) + offset, 0.03, "no value", transform=axis.get_xaxis_transform(),
                  rotation=90, fontsize=6, color=MISSING_COLOUR, ha="center", va="bottom")


def bars(axis, corners, row, offset=0.0, width=0.6, **style):
    present = [corner for corner in corners if corner in row.samples]
    axis.bar([corners.index(corner) + offset for corner in present], [row.at(corner) for corner in present],
             width=width, **style)
    mark_missing(axis, corners, row, offset)


# PLOTS

def plot_access_dv(specification, rows, values_path, out):
    corners = specification.corners
    access = pick(rows, ["access_every_corner", "access"], "access_dv.png")
    dv = pick(rows, ["dv_sae"], "access_dv.png")
    access_limit, access_corners = specification.limit("access", "max")
    dv_limit, dv_corners = specification.limit("dv_sae", "min")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    bars(left, corners, access, color="tab:blue")
    supplies = sorted({f"{specification.supplies[corner]:g} V" for corner in access_corners})
    draw_limit(left, corners, access_limit, access_corners, f"at most {access_limit:g} ns at {', '.join(supplies)}")
    left.set_ylabel("clock to DOUT (ns)", fontsize=8)
    left.set_title("Read access", fontsize=9)
    left.set_ylim(0, max([access_limit] + [access.at(corner) for corner in access.samples]) * 1.25)

    bars(right, corners, dv, color="tab:green")
    draw_limit(right, corners, dv_limit, dv_corners, f"at least {dv_limit:g} mV")
    right.set_ylabel("bitline differential at SAE (mV)", fontsize=8)
    right.set_title("Sensing window", fontsize=9)
    right.set_ylim(0, max([dv_limit] + [dv.at(corner) for corner in dv.samples]) * 1.25)

    for axis in (left, right):
        corner_axis(axis, corners)
        axis.legend(fontsize=6, loc="upper left")
    caption(figure, values_path, [access, dv], more=f", access from row {access.name}")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, out, "access_dv.png"), left_out([access, dv], corners)


def plot_z_yield(specification, rows, values_path, out):
    corners = specification.corners
    read_z = pick(rows, ["read_z"], "z_yield.png")
    model_z = pick(rows, ["model_z"], "z_yield.png")
    p_fail = pick(rows, ["model_p_fail"], "z_yield.png")
    z_limit, z_corners = specification.limit("read_z", "min")

    below = [corner for corner in p_fail.samples if p_fail.at(corner) < 0]
    if below:
        raise PlotError(f"model_p_fail is negative at {', '.join(below)}")

    figure, (left, right) = plt.subplots(1, 2, figsize=SIZE)
    bars(left, corners, read_z, offset=-0.2, width=0.38, color="tab:blue", label="transistors, worst sample")
    bars(left, corners, model_z, offset=0.2, width=0.38, color="tab:orange", label="model")
    draw_limit(left, corners, z_limit, z_corners, f"at least {z_limit:g}")
    left.set_ylabel("read z-score", fontsize=8)
    left.set_title("Read z-score", fontsize=9)
    highest = max([z_limit] + [row.at(corner) for row in (read_z, model_z) for corner in row.samples])
    left.set_ylim(0, highest * 1.45)

    # A probability of zero has no place on the log axis, so those corners are listed instead.
    drawn = [corner for corner in corners if corner in p_fail.samples and p_fail.at(corner) > 0]
    zero = [corner for corner in corners if corner in p_fail.samples and p_fail.at(corner) == 0]
    right.semilogy([corners.index(corner) for corner in drawn], [p_fail.at(corner) for corner in drawn],
                   "o", color="tab:orange", label="model, per bit")
    mark_missing(right, corners, p_fail)
    for corner in zero:
        right.text(corners.index(corner), 0.03, "zero", transform=right.get_xaxis_transform(),
                   rotation=90, fontsize=6, color=MISSING_COLOUR, ha="center", va="bottom")
    bound = 0.5 * math.erfc(z_limit / math.sqrt(2.0))
    draw_limit(right, corners, bound, z_corners, f"z = {z_limit:g}")
    right.set_ylabel("failure probability per bit", fontsize=8)
    right.set_title("Model P_FAIL", fontsize=9)
    if drawn:
        lowest = min(bound, *(p_fail.at(corner) for corner in drawn))
        right.set_ylim(lowest / 100, max(bound, *(p_fail.at(corner) for corner in drawn)) * 1e3)

    for axis, place in ((left, "upper left"), (right, "lower left")):
        corner_axis(axis, corners)
        axis.legend(fontsize=6, loc=place)
    caption(figure, values_path, [read_z, model_z, p_fail])
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    note = left_out([read_z, model_z, p_fail], corners)
    if zero:
        note += f"; model_p_fail is zero at {', '.join(zero)}"
    return save(figure, out, "z_yield.png"), note


def read_butterfly(path):
    try:
        curves = rsnm_post.read_curves(path)
        low, high = rsnm_post.lobes(curves, str(path))
        q_forced = rsnm_post.rotate(str(path), curves, "forced_q", "response_qb", "forced_q")
        qb_forced = rsnm_post.rotate(str(path), curves, "response_q", "forced_qb", "forced_qb")
    except rsnm_post.CurveError as error:
        raise PlotError(str(error))
    return curves, (low, high), (q_forced, qb_forced)


def squares(rotated):
    # Place each lobe's square where the two rotated curves lie farthest apart.
    (q_u, q_v), (qb_u, qb_v) = [(np.array(u), np.array(v)) for u, v in rotated]
    u = np.union1d(q_u, qb_u)
    u = u[(u >= max(q_u[0], qb_u[0])) & (u <= min(q_u[-1], qb_u[-1]))]
    difference = np.interp(u, q_u, q_v) - np.interp(u, qb_u, qb_v)
    found = []
    for side, sign in ((u <= 0.0, 1.0), (u >= 0.0, -1.0)):
        index = np.flatnonzero(side)[np.argmax(sign * difference[side])]
        gap = sign * difference[index]
        if gap <= 0:
            continue
        lower_v = min(np.interp(u[index], q_u, q_v), np.interp(u[index], qb_u, qb_v))
        corner = ((lower_v + u[index]) / math.sqrt(2.0), (lower_v - u[index]) / math.sqrt(2.0))
        found.append((corner, gap / math.sqrt(2.0)))
    return found


def curve_place(path):
    match = re.fullmatch(r"(.+)_sample_(\d+)", Path(path).resolve().parent.name)
    return (match.group(1), int(match.group(2))) if match else (None, None)


def plot_butterfly(specification, rows, values_path, curves_path, out):
    margin = pick(rows, ["rsnm_mean", "rsnm"], "butterfly.png")
    curves, (low, high), rotated = read_butterfly(curves_path)
    corner, sample = curve_place(curves_path)
    snm = 1000 * min(low, high)

    figure, axis = plt.subplots(figsize=SIZE)
    points = [row for _, row in curves]
    axis.plot([row["forced_q"] for row in points], [row["response_qb"] for row in points],
              color="tab:blue", linewidth=1.2, label="q forced")
    axis.plot([row["response_q"] for row in points], [row["forced_qb"] for row in points],
              color="tab:orange", linewidth=1.2, label="qb forced")
    for (x, y), side in squares(rotated):
        axis.add_patch(Rectangle((x, y), side, side, fill=False, edgecolor="0.3", linewidth=0.8))
    supply = points[-1]["supply"]
    axis.set_xlim(0, supply)
    axis.set_ylim(0, supply)
    axis.set_aspect("equal")
    axis.set_xlabel("v(q) (V)", fontsize=8)
    axis.set_ylabel("v(qb) (V)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.4, alpha=0.5)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.05, 1.0))
    axis.text(1.05, 0.55, f"Lobes\nq low {1000 * low:.1f} mV\nq high {1000 * high:.1f} mV", fontsize=7,
              transform=axis.transAxes, ha="left", va="top")
    where = f" at {corner}, sample {sample}" if corner else ""
    axis.set_title(f"Read SNM {snm:+.1f} mV{where}", fontsize=9)
    run = run_name(curves_path)
    more = f", curves from {run}" if run != run_name(values_path) else ""
    caption(figure, values_path, [margin], [corner] if corner in margin.netlists else None, more)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    return save(figure, out, "butterfly.png"), ""


# MAIN

def draw(values_path, curves_path, out, config_path=CONFIG):
    specification = read_specification(config_path)
    rows = read_values(values_path, specification.corners)
    Path(out).mkdir(parents=True, exist_ok=True)
    written, failed = [], []
    plots = [
        lambda: plot_access_dv(specification, rows, values_path, out),
        lambda: plot_z_yield(specification, rows, values_path, out),
        lambda: plot_butterfly(specification, rows, values_path, curves_path, out),
    ]
    for plot in plots:
        try:
            written.append(plot())
        except PlotError as error:
            failed.append(str(error))
    return written, failed


def main(arguments):
    parser = argparse.ArgumentParser(description="Draw the datasheet's plots from a sign-off run.")
    parser.add_argument("values", nargs="?", default=str(VALUES), help="values.csv of the run")
    parser.add_argument("curves", nargs="?", default=str(CURVES), help="rsnm_curves.txt for the butterfly")
    parser.add_argument("out", nargs="?", default=str(OUT), help="folder for the PNGs")
    parser.add_argument("--config", default=str(CONFIG), help="signoff configuration with the limits")
    parser.add_argument("--run", help="words naming the run and its netlists, for the captions")
    options = parser.parse_args(arguments)
    global run_label
    run_label = options.run
    try:
        written, failed = draw(options.values, options.curves, options.out, options.config)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    for path, note in written:
        print(f"plots: wrote {path} ({path.stat().st_size} bytes){note}")
    for error in failed:
        print(f"plots: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
