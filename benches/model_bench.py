#!/usr/bin/env python3
"""Block runs of the model bench, the model in Icarus, and its access time against the transistors."""

import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "scripts"))
import model_deck  # noqa: E402
import pattern_post  # noqa: E402
import zscore_bench  # noqa: E402
from zscore_bench import BenchError, environment  # noqa: E402

SPREAD_COPIES = 24
JOBS = 3
PORTS = ("a", "b")


# DECKS
# The committed decks name the typical corner and the schematic array. The
# bench puts signoff's corner header in their place, the extracted array
# for the macro read, and the mismatch models for the zscore decks, which
# are the zscore bench's own.

def corner_deck(text, header, netlist=None):
    """A committed deck at the corner of the header, with the extracted
    array in place of the schematic one."""
    lines = header.read_text().splitlines()
    out = zscore_bench.corner_deck(text, lines).splitlines()
    if netlist is not None:
        out = [f".include {netlist}" if line == f".include {ROOT}/circuit/sq_array.sp" else line for line in out]
    return "\n".join(out) + "\n"


# SLICE
# Each timed read of the slice splits into four segments at half supply:
# clock to wordline, wordline to isolation (the window), isolation to SAE,
# and SAE to DOUT. The amplifier differential at isolation over the window
# is the bitline slope r seen at the amplifier.

def first_after(time, wave, level, rising, after, before):
    edges = pattern_post.crossings(time, wave, level, rising)
    edges = edges[(edges > after) & (edges < before)]
    return float(edges[0]) if edges.size else None


SLICE_NODES = ["vdd"] + [f"{p}_{name}" for p in PORTS for name in
                          ("clk", "wl0", "wl1", "rwl", "read_b0", "sae", "dout0", "sa_t0", "sa_c0")]


def slice_segments(table, waves, period_ns=20.0, first_edge_ns=70.0):
    """Segments of every read after the first on each port, and the shared
    slope of the first cycle when both ports read one row."""
    time = waves["time"]
    vdd = float(np.max(waves["vdd"]))
    half = vdd / 2
    reads = []
    for k, (ops, _) in enumerate(table):
        start = (first_edge_ns + k * period_ns) * 1e-9
        end = start + period_ns * 1e-9
        for index, p in enumerate(PORTS):
            op = ops[index]
            if not op or op[0] != "R":
                continue
            other = ops[1 - index]
            both = bool(other) and other[0] == "R"
            row = op[1] >> 1
            where = f"port {p.upper()} cycle {k + 1}"
            clock = first_after(time, pattern_post.node(waves, f"{p}_clk"), half, True, start - 1e-9, end)
            if clock is None:
                raise pattern_post.InputError(f"slice: {where}: no clock edge")
            marks = [clock]
            for name, rising in ((f"{p}_wl{row}", True), (f"{p}_read_b0", True), (f"{p}_sae", True)):
                edge = first_after(time, pattern_post.node(waves, name), half, rising, marks[-1], end)
                if edge is None:
                    raise pattern_post.InputError(f"slice: {where}: no edge on {name}")
                marks.append(edge)
            dout = pattern_post.node(waves, f"{p}_dout0")
            edges = [(first_after(time, dout, half, rising, marks[-1], end), rising) for rising in (True, False)]
            edges = sorted(edge for edge in edges if edge[0] is not None)
            split = np.interp(marks[2], time, pattern_post.node(waves, f"{p}_sa_c0")) \
                - np.interp(marks[2], time, pattern_post.node(waves, f"{p}_sa_t0"))
            reads.append({"port": p, "cycle": k + 1, "both": both, "same_row": both and other[1] >> 1 == row,
                          "clock_to_wordline": marks[1] - marks[0], "window": marks[2] - marks[1],
                          "isolation_to_sae": marks[3] - marks[2],
                          "sae_to_dout": (edges[0][0] - marks[3]) if edges else None,
                          "dout_rising": edges[0][1] if edges else None,
                          "dv": abs(float(split))})
    return reads


def model_parameters(reads):
    """Model parameters of each port from the slice's reads."""
    parameters = {}
    for p in PORTS:
        mine = [r for r in reads if r["port"] == p]
        alone = [r for r in mine if not r["both"] and r["sae_to_dout"] is not None]
        shared = [r for r in mine if r["both"] and not r["same_row"] and r["sae_to_dout"] is not None]
        same_row = [r for r in mine if r["same_row"]]
        if not alone or not shared or not same_row:
            raise BenchError(f"slice: port {p.upper()} lacks a timed read alone, a timed read beside the "
                             f"other port, or a same-row read")
        timed = alone + shared
        P = p.upper()
        parameters[f"{P}_CLOCK_TO_WORDLINE_NS"] = np.mean([r["clock_to_wordline"] for r in timed]) * 1e9
        parameters[f"{P}_WINDOW_NS"] = np.mean([r["window"] for r in alone]) * 1e9
        parameters[f"{P}_SHARED_WINDOW_NS"] = np.mean([r["window"] for r in shared]) * 1e9
        parameters[f"{P}_ISOLATION_TO_SAE_NS"] = np.mean([r["isolation_to_sae"] for r in timed]) * 1e9
        rise = [r["sae_to_dout"] for r in timed if r["dout_rising"]]
        fall = [r["sae_to_dout"] for r in timed if not r["dout_rising"]]
        if not rise or not fall:
            raise BenchError(f"slice: port {P} lacks a timed rising or falling DOUT")
        parameters[f"{P}_SAE_TO_DOUT_RISE_NS"] = np.mean(rise) * 1e9
        parameters[f"{P}_SAE_TO_DOUT_FALL_NS"] = np.mean(fall) * 1e9
        parameters[f"{P}_SLOPE_MV_PER_NS"] = np.mean([r["dv"] / r["window"] for r in alone]) * 1e-6
        parameters[f"{P}_SHARED_SLOPE_MV_PER_NS"] = np.mean([r["dv"] / r["window"] for r in same_row]) * 1e-6
    return parameters


# MARGIN
# The zscore decks and post program give r, t and the offset of each port,
# means and spreads, as the zscore bench defines them.

SPREAD_FIGURES = ("z", "r_mean_a", "r_sigma_a", "r_mean_b", "r_sigma_b", "t_mean_ns_a", "t_sigma_ns_a",
                  "t_mean_ns_b", "t_sigma_ns_b", "vos_mean_mv_a", "vos_sigma_mv_a", "vos_mean_mv_b",
                  "vos_sigma_mv_b")


def read_figures(text, names, what):
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z_]+) = (\S+)\s*", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{what}: {match.group(1)} is not a number: {match.group(2)}")
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{what}: missing " + ", ".join(missing))
    return figures


def spread_parameters(figures):
    """The model's margin parameters from the zscore post program's figures."""
    missing = [name for name in SPREAD_FIGURES if name not in figures]
    if missing:
        raise BenchError("spread: missing " + ", ".join(missing))
    parameters = {}
    for p in PORTS:
        P = p.upper()
        r_mean, t_mean = figures[f"r_mean_{p}"], figures[f"t_mean_ns_{p}"]
        if r_mean <= 0 or t_mean <= 0:
            raise BenchError(f"spread: port {P} has a mean r or t that is not positive")
        if figures[f"r_sigma_{p}"] < 0 or figures[f"t_sigma_ns_{p}"] < 0 or figures[f"vos_sigma_mv_{p}"] < 0:
            raise BenchError(f"spread: port {P} has a negative sigma")
        parameters[f"{P}_MARGIN_SLOPE_MV_PER_NS"] = r_mean
        parameters[f"{P}_MARGIN_WINDOW_NS"] = t_mean
        parameters[f"{P}_SLOPE_SPREAD"] = figures[f"r_sigma_{p}"] / r_mean
        parameters[f"{P}_WINDOW_SPREAD"] = figures[f"t_sigma_ns_{p}"] / t_mean
        parameters[f"{P}_OFFSET_MEAN_MV"] = figures[f"vos_mean_mv_{p}"]
        parameters[f"{P}_OFFSET_SIGMA_MV"] = figures[f"vos_sigma_mv_{p}"]
    return parameters


# MODEL

MODEL_FIGURES = ("model_access_a_ns", "model_access_b_ns", "z", "p_fail", "yield")


def run_model(folder, parameters, table):
    binary = folder / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(binary), "-s", "model_tb"]
    command += [f"-Pmodel_tb.{name}={value:.6g}" for name, value in sorted(parameters.items())]
    command += [str(ROOT / "model" / "sq_stats_pkg.sv"), str(ROOT / "model" / "sq_dpram32x8.sv"),
                str(ROOT / "benches" / "model_tb.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError("iverilog: " + (result.stderr or result.stdout).strip())
    result = subprocess.run(["vvp", "-n", str(binary), f"+table={table}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError("vvp: " + (result.stdout + result.stderr).strip()[-400:])
    return read_figures(result.stdout, MODEL_FIGURES, "model")


def access_error_pct(model_ns, transistor_ns):
    """Largest relative error of the model's access over the ports, in %."""
    worst = None
    for p in PORTS:
        if transistor_ns[p] is None or transistor_ns[p] <= 0:
            raise BenchError(f"read: port {p.upper()} has no timed read")
        error = abs(model_ns[p] - transistor_ns[p]) / transistor_ns[p] * 100
        worst = error if worst is None else max(worst, error)
    return worst


# MAIN

def main():
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    header = pathlib.Path(environment("SIGNOFF_HEADER"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    lines = header.read_text().splitlines()
    zscore_bench.check_corner(lines, environment("SIGNOFF_PROCESS"), environment("SIGNOFF_VDD"),
                              environment("SIGNOFF_TEMP"))

    # DECKS
    spread, nominal = zscore_bench.zscore_decks(zscore_bench.with_mismatch(lines), SPREAD_COPIES)
    decks = {
        "read": corner_deck((ROOT / "benches" / "model_read.sp").read_text(), header, netlist=netlist),
        "window": spread["window"],
        "slice": corner_deck((ROOT / "benches" / "model_slice.sp").read_text(), header),
        "offset": spread["offset"],
        "column": spread["column"],
    }
    (folder / "column").mkdir(parents=True, exist_ok=True)
    (folder / "column" / "zscore_nominal.sp").write_text(nominal)
    cpu = zscore_bench.run_decks(folder, decks, JOBS)

    # SLICE
    slice_table = pattern_post.read_table(str(ROOT / "benches" / "model_slice_table.txt"))
    reads = slice_segments(slice_table, pattern_post.read_waves(str(folder / "slice" / "model_slice_waves.txt"),
                                                               SLICE_NODES), first_edge_ns=model_deck.FIRST_EDGE_NS)
    parameters = model_parameters(reads)

    # SPREAD
    spread_figures = zscore_bench.finish(folder)
    parameters.update(spread_parameters(spread_figures))

    # TRANSISTORS
    read_table = ROOT / "benches" / "model_read_table.txt"
    out = []
    errors = pattern_post.check(pattern_post.read_table(str(read_table)),
                                pattern_post.read_waves(str(folder / "read" / "model_read_waves.txt")), out)
    if errors:
        raise BenchError("read: the macro read gave errors: " + "; ".join(line for line in out if "error" in line))
    transistor = read_figures("\n".join(out), ("t_clk_dout_a_ns", "t_clk_dout_b_ns"), "read")

    # MODEL
    model = run_model(folder, parameters, read_table)
    model_ns = {p: model[f"model_access_{p}_ns"] for p in PORTS}
    transistor_ns = {p: transistor[f"t_clk_dout_{p}_ns"] for p in PORTS}

    for name, value in sorted(parameters.items()):
        print(f"{name.lower()} = {value:.6g}")
    for p in PORTS:
        print(f"transistor_access_{p}_ns = {transistor_ns[p]:.4f}")
        print(f"model_access_{p}_ns = {model_ns[p]:.4f}")
    print(f"access_ns = {max(model_ns.values()):.4f}")
    print(f"access_error_pct = {access_error_pct(model_ns, transistor_ns):.3f}")
    print(f"z = {model['z']:.4f}")
    print(f"copies_z = {spread_figures['z']:.4f}")
    print(f"p_fail = {model['p_fail']:.4g}")
    print(f"yield = {model['yield']:.10f}")
    for name, seconds in cpu.items():
        print(f"model_bench: {name} deck {seconds:.1f} s of CPU", file=sys.stderr)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, pattern_post.InputError, OSError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
