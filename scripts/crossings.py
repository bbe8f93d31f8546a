#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice"
STDCELL = KIT / "libs.ref" / "sg13g2_stdcell" / "spice"
RUN_FOLDER = ROOT / "build" / "crossings"
SIMULATIONS_AT_ONCE = 2
SEEDS = range(1, 51)

# CROSSINGS
# Name, corner section, supply and temperature. ss_cold is no crossing. It
# runs as the reference of the budgets that are stated there.
CROSSINGS = {
    "sf_cold": ("mos_sf", 0.9, -40),
    "sf_hot": ("mos_sf", 0.9, 125),
    "fs_cold": ("mos_fs", 0.9, -40),
    "fs_hot": ("mos_fs", 0.9, 125),
    "ff_low_hot": ("mos_ff", 0.9, 125),
    "ss_high_cold": ("mos_ss", 1.32, -40),
    "ss_cold": ("mos_ss", 0.9, -40),
}
MISMATCH_CROSSINGS = ("sf_cold", "sf_hot", "fs_cold", "fs_hot")

# BENCHES
# Deck, post program and the figures each run must print
BENCHES = {
    "rsnm": ("benches/rsnm.sp", "benches/rsnm_post.py",
             ("snm_lobe_low_mv", "snm_lobe_high_mv", "snm_mv")),
    "sense_offset": ("benches/sense_offset.sp", None,
                     ("vos_mean_mv", "vos_sigma_mv", "vos_outside", "t_resolve_ps", "winner_min_pct")),
    "write_column": ("benches/write_column.sp", None,
                     ("write_flipped", "write_margin_ns", "overlap_ratio", "overlap_ns", "wl_pulse_ns",
                      "replica_ns", "wl_rise_ps", "static_flipped")),
    "read_column": ("benches/read_column.sp", None,
                    ("dv_bl_mv", "dv_sa_mv", "read_right", "wl_to_isolation_ns", "isolation_to_sae_ps",
                     "replica_ns", "clock_to_wl_ns", "wl_rise_ps")),
    "wordline_driver": ("benches/wordline_driver.sp", None,
                        ("wl_rise_ps", "wl_fall_ps", "enable_to_wl_ps")),
}

# Figures of the write runs with mismatch, the sense in which a sample is
# worse, and the bound that the mean, moved five sigma that way, is held to.
# Fifty seeds reach about 2.3 sigma, so the five-sigma value is an
# extrapolation of a normal spread.
MISMATCH_FIGURES = (
    ("write_margin_ns", "min", 0.0),
    ("static_write_mv", "min", 0.0),
    ("overlap_ratio", "min", 1.0),
    ("flip_ns", "max", None),
    ("wl_pulse_ns", "min", None),
)
EXTRAPOLATION_SIGMAS = 5.0

# The nominal offset run has no mismatch and prints only the bisection's
# resolution, so the offset bench also runs once with mismatch. Its sigma
# over the 32 copies is held to 8% of the read column's dV at that crossing.
OFFSET_SEED = 1
OFFSET_SHARE_OF_DV = 0.08

# BUDGETS
# Figure, bench, bound and sense. A budget of the plan stated at ss_cold is
# held at every crossing as well. The wordline rise is also held in the
# column benches, where the other port holds the row open.
BUDGETS = (
    ("snm_mv", "rsnm", 0.0, "min"),
    ("write_flipped", "write_column", 1.0, "min"),
    ("write_margin_ns", "write_column", 0.0, "min"),
    ("static_flipped", "write_column", 1.0, "min"),
    ("overlap_ratio", "write_column", 1.0, "min"),
    ("precharge_restore_ns", "write_column", 3.0, "max"),
    ("dv_sa_mv", "read_column", 90.0, "min"),
    ("read_right", "read_column", 1.0, "min"),
    ("wl_rise_ps", "wordline_driver", 150.0, "max"),
    ("wl_rise_ps", "write_column", 150.0, "max"),
    ("wl_rise_ps", "read_column", 150.0, "max"),
)

# A write that never flips prints no flip time, a static sweep that never
# flips the cell prints no trip, and a bitline that is never restored prints
# its level at the end instead of a restore time.
OPTIONAL_FIGURES = ("flip_ns", "static_write_mv", "precharge_restore_ns", "precharge_restored",
                    "bitline_end_mv")

FIGURE_LINE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")

# FIVE SIGMA WRITE
# The nominal write column at sf_cold runs with the threshold of each access
# and pull-up device of xcell0 shifted, one sigma at a time for the gradient
# of the flip time and then along that gradient. xcell0 holds q high and port
# A writes 0 into it while port B reads the row, so the _t devices sit on the
# written side.
FIVE_SIGMA_BENCH = "write_column"
FIVE_SIGMA_CROSSING = "sf_cold"
FIVE_SIGMA_INSTANCE = "xcell0"
CELL = ROOT / "circuit" / "sq_cell8t.sp"
CELL_NAME = "sq_cell8t"
SHIFTED_CELL_NAME = "sq_cell8t_shift"
MISMATCH_LIBRARY = MODELS / "models" / "sg13g2_moslv_mismatch.lib"
GRADIENT_SIGMAS = (3.0, 4.0, 5.0, 6.0)
OVERLAP_BOUND = 1.0
BOUND_SIGMAS = 5.0
SHIFTED_DEVICES = {
    "xa_t": "port A access, written side",
    "xa_c": "port A access, other side",
    "xpu_t": "pull-up of the written node",
    "xpu_c": "pull-up of the other node",
    "xb_t": "port B access, written side",
    "xb_c": "port B access, other side",
}

# Model, channel and the kit's threshold coefficient (V um)
DEVICE_MODELS = {
    "sg13_lv_nmos": ("nmos", "sg13g2_lv_nmos_delvto_mm"),
    "sg13_lv_pmos": ("pmos", "sg13g2_lv_pmos_delvto_mm"),
}
SIZE = re.compile(r"^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(u?)$", re.IGNORECASE)


class CrossingError(Exception):
    pass


# DECKS

def crossing_deck(text, corner, vdd, temperature, seed=None):
    section = f"{corner}_mismatch" if seed is not None else corner
    lines = text.splitlines()
    library = [i for i, line in enumerate(lines) if re.match(r"^\.lib\s+cornerMOSlv\.lib\s+mos_\w+\s*$", line)]
    supply = [i for i, line in enumerate(lines) if re.match(r"^\.param\s+vdd\s*=\s*[0-9.]+\s*$", line)]
    temperatures = [i for i, line in enumerate(lines) if re.match(r"^\.temp\s", line)]
    if len(library) != 1:
        raise CrossingError(f"deck has {len(library)} cornerMOSlv.lib lines, exactly one needed")
    if len(supply) != 1:
        raise CrossingError(f"deck has {len(supply)} '.param vdd' lines, exactly one needed")
    if len(temperatures) > 1:
        raise CrossingError(f"deck has {len(temperatures)} .temp lines")
    lines[library[0]] = f".lib cornerMOSlv.lib {section}"
    lines[supply[0]] = f".param vdd={vdd}"
    added = [f".temp {temperature}"]
    if seed is not None:
        added.append(f".option seed={seed}")
    if temperatures:
        lines[temperatures[0]] = added.pop(0)
    lines[supply[0] + 1:supply[0] + 1] = added
    circuit = str(ROOT / "circuit") + "/"
    lines = [line.replace("../circuit/", circuit) if line.startswith(".include") else line for line in lines]
    return "\n".join(lines) + "\n"


def spice_init():
    osdi = MODELS / "osdi"
    return "\n".join([
        *(f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")),
        f"setcs sourcepath = ( $sourcepath {MODELS / 'models'} {STDCELL} )",
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "",
    ])


# FIGURES

def parse_figures(output, names):
    figures = {}
    for line in output.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            raise CrossingError(f"figure {name} is not a number: '{field}'")
        if not math.isfinite(value):
            raise CrossingError(f"figure {name} is not finite: '{field}'")
        if name in figures:
            raise CrossingError(f"figure {name} printed twice")
        figures[name] = value
    return figures


def read_run(bench, output):
    names = BENCHES[bench][2]
    figures = parse_figures(output, set(names) | set(OPTIONAL_FIGURES))
    missing = [name for name in names if name not in figures]
    if missing:
        messages = [line for line in output.splitlines() if re.match(r"^(column|wordline):", line)]
        raise CrossingError(f"missing {', '.join(missing)}" + (f" ({'; '.join(messages)})" if messages else ""))
    return figures


# SHIFTED CELL

def read_coefficients(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CrossingError(f"mismatch library not read: {error}")
    coefficients = {}
    for model, (_, name) in DEVICE_MODELS.items():
        fields = re.findall(rf"^\.param\s+{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
        if len(fields) != 1:
            raise CrossingError(f"{path}: {len(fields)} lines set {name}, exactly one needed")
        try:
            value = float(fields[0])
        except ValueError:
            raise CrossingError(f"{path}: {name} is not a number: '{fields[0]}'")
        if not math.isfinite(value) or value <= 0:
            raise CrossingError(f"{path}: {name} is not a positive number: '{fields[0]}'")
        coefficients[model] = value
    return coefficients


def size_um(field):
    match = SIZE.match(field)
    if not match:
        raise CrossingError(f"size '{field}' is not read")
    value = float(match.group(1))
    return value if match.group(2) else value * 1e6


def read_device(fields):
    if len(fields) < 8 or any("=" in field for field in fields[:6]):
        raise CrossingError("not a device with four nodes, a model, w and l")
    if fields[5] not in DEVICE_MODELS:
        raise CrossingError(f"unknown model {fields[5]}")
    parameters = {}
    for field in fields[6:]:
        key, equals, value = field.partition("=")
        if not equals or not key or not value or key.lower() in parameters:
            raise CrossingError(f"parameter '{field}' is not read")
        parameters[key.lower()] = value
    if "w" not in parameters or "l" not in parameters:
        raise CrossingError("no w or no l")
    return {"name": fields[0], "nodes": fields[1:5], "model": fields[5], "fields": fields,
            "width_um": size_um(parameters["w"]), "length_um": size_um(parameters["l"])}


def read_cell(text):
    ports, devices, closed = None, [], False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        try:
            if keyword == ".subckt" and ports is None and len(fields) > 2 and fields[1] == CELL_NAME:
                ports = fields[2:]
            elif keyword == ".ends" and ports is not None and not closed:
                closed = True
            elif ports is not None and not closed and keyword.startswith("x"):
                devices.append(read_device(fields))
            else:
                raise CrossingError("not a line of the cell")
        except CrossingError as error:
            raise CrossingError(f"cell line {number}: {error}: '{line.strip()}'")
    if ports is None or not closed:
        raise CrossingError(f"cell has no complete subcircuit {CELL_NAME}")
    names = [device["name"] for device in devices]
    missing = [name for name in SHIFTED_DEVICES if names.count(name) != 1]
    if missing:
        raise CrossingError(f"cell does not hold {', '.join(missing)} exactly once")
    return ports, devices


def device_sigma(coefficient, width_um, length_um):
    return coefficient / math.sqrt(width_um * length_um)


def device_sigmas(devices, coefficients):
    return {device["name"]: device_sigma(coefficients[device["model"]], device["width_um"], device["length_um"])
            for device in devices if device["name"] in SHIFTED_DEVICES}


def shift_vector(gradient, sigmas, total):
    norm = math.sqrt(sum(value ** 2 for value in gradient.values()))
    if norm == 0:
        raise CrossingError("flip time gradient is zero")
    return {name: total * sigmas[name] * value / norm for name, value in gradient.items()}


def shifted_cell(ports, devices, shifts):
    unknown = set(shifts) - set(SHIFTED_DEVICES)
    if unknown:
        raise CrossingError(f"shift for an unknown device {', '.join(sorted(unknown))}")
    lines = [f".subckt {SHIFTED_CELL_NAME} {' '.join(ports)}"]
    for device in devices:
        fields = list(device["fields"])
        name = device["name"]
        if name in shifts:
            # A weaker NMOS sees a lower gate, a weaker PMOS a higher one
            sign = -1.0 if DEVICE_MODELS[device["model"]][0] == "nmos" else 1.0
            gate = f"{name}_gate"
            lines.append(f"vshift_{name} {gate} {fields[2]} {sign * shifts[name] + 0.0:.6f}")
            fields[2] = gate
        lines.append(" ".join(fields))
    lines.append(f".ends {SHIFTED_CELL_NAME}")
    return "\n".join(lines) + "\n"


def shifted_deck(text, ports, devices, shifts):
    lines = text.splitlines()
    instances = [index for index, line in enumerate(lines)
                 if re.match(rf"^{FIVE_SIGMA_INSTANCE}\s.*\s{CELL_NAME}\s*$", line)]
    includes = [index for index, line in enumerate(lines)
                if re.match(rf"^\.include\s+\S*/{CELL_NAME}\.sp\s*$", line)]
    if len(instances) != 1:
        raise CrossingError(f"deck has {len(instances)} {FIVE_SIGMA_INSTANCE} lines of {CELL_NAME}, "
                            "exactly one needed")
    if len(includes) != 1:
        raise CrossingError(f"deck has {len(includes)} includes of {CELL_NAME}.sp, exactly one needed")
    lines[instances[0]] = re.sub(rf"\s{CELL_NAME}\s*$", f" {SHIFTED_CELL_NAME}", lines[instances[0]])
    lines[includes[0] + 1:includes[0] + 1] = shifted_cell(ports, devices, shifts).splitlines()
    return "\n".join(lines) + "\n"


def flip_time(records, device, sigmas):
    matches = [record for record in records if record["device"] == device and record["sigmas"] == sigmas]
    label = "nominal run" if device is None else f"run with {device} weaker"
    if len(matches) != 1:
        raise CrossingError(f"{len(matches)} of the {label}, exactly one needed for the gradient")
    if matches[0]["status"] != "ok" or "flip_ns" not in matches[0]["figures"]:
        raise CrossingError(f"{label} has no flip_ns for the gradient")
    return matches[0]["figures"]["flip_ns"]


def flip_gradient(records):
    nominal = flip_time(records, None, 0.0)
    return {name: 1000 * (flip_time(records, name, 1.0) - nominal) for name in SHIFTED_DEVICES}


# RUNS

def run_one(job):
    bench, crossing, seed = job["bench"], job["crossing"], job["seed"]
    deck_path, post, _ = BENCHES[bench]
    corner, vdd, temperature = CROSSINGS[crossing]
    folder = RUN_FOLDER / (f"{bench}_{crossing}" + (f"_seed{seed}" if seed is not None else ""))
    record = {"bench": bench, "crossing": crossing, "seed": seed, "corner": corner, "vdd": vdd,
              "temperature": temperature, "figures": {}, "status": "failed", "reason": "", "cpu_s": 0.0}
    try:
        text = crossing_deck((ROOT / deck_path).read_text(), corner, vdd, temperature, seed)
    except (OSError, CrossingError) as error:
        record["reason"] = f"deck: {error}"
        return record
    return run_deck(record, folder, text, post)


def run_deck(record, folder, text, post=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(spice_init())

    with open(folder / "ngspice.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    record["cpu_s"] = round(usage.ru_utime + usage.ru_stime, 2)
    output = (folder / "ngspice.log").read_text(errors="replace")
    if process.returncode != 0:
        record["reason"] = f"ngspice exit status {process.returncode}"
        return record

    if post is not None:
        result = subprocess.run([sys.executable, str(ROOT / post), str(folder / "rsnm_curves.txt")],
                                capture_output=True, text=True)
        if result.returncode != 0:
            record["reason"] = f"post: {result.stderr.strip()}"
            return record
        output = result.stdout

    try:
        record["figures"] = read_run(record["bench"], output)
    except CrossingError as error:
        record["reason"] = str(error)
        return record
    record["status"] = "ok"
    return record


def five_sigma_record(device, sigmas, shifts):
    corner, vdd, temperature = CROSSINGS[FIVE_SIGMA_CROSSING]
    return {"bench": FIVE_SIGMA_BENCH, "crossing": FIVE_SIGMA_CROSSING, "seed": None, "corner": corner,
            "vdd": vdd, "temperature": temperature, "study": "five_sigma", "device": device, "sigmas": sigmas,
            "shifts_mv": {name: round(1000 * value, 4) for name, value in shifts.items()},
            "figures": {}, "status": "failed", "reason": "", "cpu_s": 0.0}


def run_shifted(job):
    record = five_sigma_record(job["device"], job["sigmas"], job["shifts"])
    corner, vdd, temperature = CROSSINGS[FIVE_SIGMA_CROSSING]
    try:
        text = crossing_deck((ROOT / BENCHES[FIVE_SIGMA_BENCH][0]).read_text(), corner, vdd, temperature)
        text = shifted_deck(text, job["ports"], job["devices"], job["shifts"])
    except (OSError, CrossingError) as error:
        record["reason"] = f"deck: {error}"
        return record
    return run_deck(record, RUN_FOLDER / "five_sigma" / job["folder"], text)


def five_sigma_runs(pool):
    try:
        ports, devices = read_cell(CELL.read_text())
        sigmas = device_sigmas(devices, read_coefficients(MISMATCH_LIBRARY))
    except (OSError, CrossingError) as error:
        record = five_sigma_record(None, None, {})
        record["reason"] = f"setup: {error}"
        return [record]

    # GRADIENT
    # Every run, the nominal one included, uses the shifted cell so that all
    # of them have the same netlist.
    cell = {"ports": ports, "devices": devices}
    zero = dict.fromkeys(SHIFTED_DEVICES, 0.0)
    listed = [{**cell, "folder": "nominal", "device": None, "sigmas": 0.0, "shifts": zero}]
    listed += [{**cell, "folder": f"weaker_{name}", "device": name, "sigmas": 1.0,
                "shifts": {**zero, name: sigmas[name]}} for name in SHIFTED_DEVICES]
    records = list(pool.map(run_shifted, listed))
    for record in records:
        if record["status"] == "ok" and "flip_ns" not in record["figures"]:
            record["status"] = "failed"
            record["reason"] = "no flip_ns for the gradient"
    try:
        gradient = flip_gradient(records)
    except CrossingError:
        return records

    # ALONG THE GRADIENT
    listed = [{**cell, "folder": f"gradient_{total:g}_sigma", "device": None, "sigmas": total,
               "shifts": shift_vector(gradient, sigmas, total)} for total in GRADIENT_SIGMAS]
    return records + list(pool.map(run_shifted, listed))


def run_name(record):
    if record.get("study") == "five_sigma":
        if record["device"] is not None:
            return f"five_sigma {record['crossing']} {record['device']} one sigma weaker"
        if record["sigmas"] is not None:
            return f"five_sigma {record['crossing']} {record['sigmas']:g} sigma along the gradient"
        return f"five_sigma {record['crossing']}"
    return f"{record['bench']} {record['crossing']} seed {record['seed']}"


# SUMMARY

def statistics(samples, name, sense="min"):
    if sense not in ("min", "max"):
        raise CrossingError(f"{name}: unknown sense '{sense}'")
    values = [(seed, figures[name]) for seed, figures in samples if name in figures]
    missing = [seed for seed, figures in samples if name not in figures]
    if len(values) < 2:
        raise CrossingError(f"{name}: {len(values)} samples, at least 2 needed")
    count = len(values)
    mean = sum(value for _, value in values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for _, value in values) / (count - 1))
    direction = -1.0 if sense == "min" else 1.0
    worst_seed, worst = min(values, key=lambda item: (-direction * item[1], item[0]))
    return {"count": count, "mean": mean, "sigma": sigma, "worst": worst, "worst_seed": worst_seed,
            "extrapolated": mean + direction * EXTRAPOLATION_SIGMAS * sigma, "missing": missing}


def judge(bench, figures):
    misses = []
    for name, budget_bench, bound, sense in BUDGETS:
        if budget_bench != bench:
            continue
        if name not in figures:
            misses.append(f"{name} missing")
        elif sense == "min" and figures[name] < bound:
            misses.append(f"{name} {figures[name]:.4g} < {bound:g}")
        elif sense == "max" and figures[name] > bound:
            misses.append(f"{name} {figures[name]:.4g} > {bound:g}")
    return misses


def extrapolation_misses(result, sense, bound):
    misses = []
    if result["missing"]:
        misses.append(f"no figure in seeds {' '.join(map(str, result['missing']))}")
    if bound is None:
        return misses
    if sense == "min" and result["extrapolated"] < bound:
        misses.append(f"{result['extrapolated']:.4g} < {bound:g}")
    elif sense == "max" and result["extrapolated"] > bound:
        misses.append(f"{result['extrapolated']:.4g} > {bound:g}")
    return misses


def offset_misses(offset, read):
    misses = []
    if read["dv_sa_mv"] <= 0:
        misses.append(f"dv_sa_mv {read['dv_sa_mv']:.4g} <= 0")
    elif offset["vos_sigma_mv"] > OFFSET_SHARE_OF_DV * read["dv_sa_mv"]:
        misses.append(f"vos_sigma_mv {offset['vos_sigma_mv']:.4g} > {OFFSET_SHARE_OF_DV:g} x {read['dv_sa_mv']:.4g}")
    if offset["vos_outside"] > 0:
        misses.append(f"{offset['vos_outside']:g} copies beyond the bisection range")
    return misses


def five_sigma_misses(record):
    if record["status"] != "ok":
        return f"run failed: {record['reason']}"
    if record["sigmas"] > BOUND_SIGMAS:
        return "-"
    figures = record["figures"]
    misses = []
    if figures["write_flipped"] < 1:
        misses.append("not written")
    if figures["overlap_ratio"] < OVERLAP_BOUND:
        misses.append(f"overlap_ratio {figures['overlap_ratio']:.4g} < {OVERLAP_BOUND:g}")
    return ", ".join(misses) or "none"


def five_sigma_summary(records):
    lines = [f"## Write at {FIVE_SIGMA_CROSSING} with the cell shifted along the flip time gradient", ""]
    try:
        gradient = flip_gradient(records)
    except CrossingError as error:
        gradient = None
        lines += [f"The gradient is not known ({error}).", ""]
    norm = math.sqrt(sum(value ** 2 for value in gradient.values())) if gradient else 0.0

    # GRADIENT TABLE
    weaker = {record["device"]: record for record in records if record["device"] is not None}
    if weaker:
        lines.append("| Device | Role | Sigma (mV) | flip_ns one sigma weaker | Gradient (ps per sigma) | "
                     "Share of the shift |")
        lines.append("|---" * 6 + "|")
        for name, role in SHIFTED_DEVICES.items():
            if name not in weaker:
                continue
            record = weaker[name]
            flip = record["figures"].get("flip_ns") if record["status"] == "ok" else None
            lines.append(f"| {name} | {role} | {record['shifts_mv'][name]:.2f} | "
                         f"{'-' if flip is None else f'{flip:.4g}'} | "
                         f"{f'{gradient[name]:+.1f}' if gradient else '-'} | "
                         f"{f'{gradient[name] / norm:+.3f}' if norm else '-'} |")
        lines.append("")

    # SHIFTED RUNS
    rows = [record for record in records if record["device"] is None]
    rows.sort(key=lambda record: (record["sigmas"] is None, record["sigmas"] or 0.0))
    lines.append("| Total shift (sigma) | flip_ns | overlap_ratio | static_write_mv | Written | Misses |")
    lines.append("|---" * 6 + "|")
    for record in rows:
        figures = record["figures"]
        cells = [f"{figures[name]:.4g}" if name in figures else "-"
                 for name in ("flip_ns", "overlap_ratio", "static_write_mv")]
        written = "-" if record["status"] != "ok" else "yes" if figures["write_flipped"] >= 1 else "no"
        total = "-" if record["sigmas"] is None else f"{record['sigmas']:g}"
        lines.append(f"| {total} | " + " | ".join(cells) + f" | {written} | {five_sigma_misses(record)} |")
    lines.append("")
    lines.append(f"A shift up to {BOUND_SIGMAS:g} sigma is held to an overlap ratio of {OVERLAP_BOUND:g}. "
                 "Devices with a negative gradient are made stronger.")
    lines.append("")
    return lines


def summary(records):
    lines = ["# Crossing runs", ""]
    nominal = [record for record in records if record["seed"] is None and "study" not in record]
    if nominal:
        lines += ["## Block crossings, nominal", ""]
    for bench in BENCHES:
        rows = [record for record in nominal if record["bench"] == bench]
        if not rows:
            continue
        names = list(BENCHES[bench][2])
        if bench == "write_column":
            names += ["static_write_mv", "flip_ns", "precharge_restore_ns"]
        lines.append(f"### {bench}")
        lines.append("")
        lines.append("| Crossing | " + " | ".join(names) + " | CPU (s) | Misses |")
        lines.append("|---" * (len(names) + 3) + "|")
        for record in rows:
            figures = record["figures"]
            cells = [f"{figures[name]:.4g}" if name in figures else "-" for name in names]
            if record["status"] == "ok":
                misses = ", ".join(judge(bench, figures)) or "none"
            else:
                misses = f"run failed: {record['reason']}"
            lines.append(f"| {record['crossing']} | " + " | ".join(cells) + f" | {record['cpu_s']:.1f} | {misses} |")
        lines.append("")

    offsets = [record for record in records if record["seed"] is not None and record["bench"] == "sense_offset"]
    if offsets:
        lines += ["## Amplifier offset with mismatch", ""]
        lines.append("| Crossing | Seed | vos_mean_mv | vos_sigma_mv | vos_outside | t_resolve_ps | dv_sa_mv | "
                     "Sigma over dV (%) | Misses |")
        lines.append("|---" * 9 + "|")
        for record in offsets:
            figures = record["figures"]
            cells = [f"{figures[name]:.4g}" if name in figures else "-"
                     for name in ("vos_mean_mv", "vos_sigma_mv", "vos_outside", "t_resolve_ps")]
            reads = [other for other in records if other["bench"] == "read_column" and other["seed"] is None
                     and other["crossing"] == record["crossing"] and other["status"] == "ok"]
            share = "-"
            if record["status"] != "ok":
                misses = [f"run failed: {record['reason']}"]
            elif not reads:
                misses = ["no read_column run"]
            else:
                misses = offset_misses(figures, reads[0]["figures"])
                share = f"{100 * figures['vos_sigma_mv'] / reads[0]['figures']['dv_sa_mv']:.3g}"
            dv = f"{reads[0]['figures']['dv_sa_mv']:.4g}" if reads else "-"
            lines.append(f"| {record['crossing']} | {record['seed']} | " + " | ".join(cells) +
                         f" | {dv} | {share} | {', '.join(misses) or 'none'} |")
        lines.append("")

    mismatch = [record for record in records if record["seed"] is not None and record["bench"] == "write_column"]
    if mismatch:
        lines += ["## Write margin with mismatch", ""]
        lines.append(f"| Crossing | Figure | Samples | Mean | Sigma | Worst | Worst seed | "
                     f"Mean {EXTRAPOLATION_SIGMAS:g} sigma toward worse | Bound | Misses |")
        lines.append("|---" * 10 + "|")
        for crossing in MISMATCH_CROSSINGS:
            rows = [record for record in mismatch if record["crossing"] == crossing]
            if not rows:
                continue
            samples = [(record["seed"], record["figures"]) for record in rows if record["status"] == "ok"]
            for name, sense, bound in MISMATCH_FIGURES:
                try:
                    result = statistics(samples, name, sense)
                except CrossingError as error:
                    lines.append(f"| {crossing} | {name} | - | - | - | - | - | - | - | {error} |")
                    continue
                lines.append(f"| {crossing} | {name} | {result['count']} | {result['mean']:.4g} | "
                             f"{result['sigma']:.4g} | {result['worst']:.4g} | {result['worst_seed']} | "
                             f"{result['extrapolated']:.4g} | {'-' if bound is None else f'{bound:g}'} | "
                             f"{', '.join(extrapolation_misses(result, sense, bound)) or 'none'} |")
        lines.append("")
        lines += ["| Crossing | Runs | Failed runs | Not flipped | Not flipped statically | Overlap ratio below 1 | "
                  "CPU mean (s) |",
                  "|---|---|---|---|---|---|---|"]
        for crossing in MISMATCH_CROSSINGS:
            rows = [record for record in mismatch if record["crossing"] == crossing]
            if not rows:
                continue
            good = [record for record in rows if record["status"] == "ok"]
            failed = [f"{record['seed']} ({record['reason']})" for record in rows if record["status"] != "ok"]
            unflipped = [record["seed"] for record in good if record["figures"]["write_flipped"] < 1]
            unwritable = [record["seed"] for record in good if record["figures"]["static_flipped"] < 1]
            short = [record["seed"] for record in good if record["figures"]["overlap_ratio"] < 1]
            cpu = sum(record["cpu_s"] for record in rows) / len(rows)
            lines.append(f"| {crossing} | {len(rows)} | {len(failed)} {' '.join(failed)} | "
                         f"{len(unflipped)} {' '.join(map(str, unflipped))} | "
                         f"{len(unwritable)} {' '.join(map(str, unwritable))} | "
                         f"{len(short)} {' '.join(map(str, short))} | {cpu:.1f} |")
        lines.append("")

    shifted = [record for record in records if record.get("study") == "five_sigma"]
    if shifted:
        lines += five_sigma_summary(shifted)
    return "\n".join(lines)


def jobs(selection):
    listed = []
    if selection in ("all", "blocks"):
        for crossing in CROSSINGS:
            for bench in BENCHES:
                listed.append({"bench": bench, "crossing": crossing, "seed": None})
    if selection in ("all", "offsets"):
        for crossing in CROSSINGS:
            listed.append({"bench": "sense_offset", "crossing": crossing, "seed": OFFSET_SEED})
    if selection in ("all", "mismatch"):
        for crossing in MISMATCH_CROSSINGS:
            for seed in SEEDS:
                listed.append({"bench": "write_column", "crossing": crossing, "seed": seed})
    return listed


def load_results(path):
    try:
        records = json.loads(Path(path).read_text())
    except OSError as error:
        raise CrossingError(f"results not read: {error}")
    except json.JSONDecodeError as error:
        raise CrossingError(f"results {path} are not JSON: {error}")
    keys = ("bench", "crossing", "seed", "figures", "status", "reason", "cpu_s")
    if not isinstance(records, list) or not records:
        raise CrossingError(f"results {path} hold no runs")
    for index, record in enumerate(records):
        if not isinstance(record, dict) or any(key not in record for key in keys):
            raise CrossingError(f"results {path}: run {index} lacks one of {', '.join(keys)}")
        if record["bench"] not in BENCHES or record["crossing"] not in CROSSINGS:
            raise CrossingError(f"results {path}: run {index} names an unknown bench or crossing")
        if "study" in record:
            if record["study"] != "five_sigma" or any(key not in record
                                                      for key in ("device", "sigmas", "shifts_mv")):
                raise CrossingError(f"results {path}: run {index} lacks the study, device, sigmas or shifts_mv")
            if record["device"] is not None and record["device"] not in SHIFTED_DEVICES:
                raise CrossingError(f"results {path}: run {index} names an unknown device")
        if record["status"] == "ok":
            try:
                read_run(record["bench"], "\n".join(f"{name} = {value}"
                                                     for name, value in record["figures"].items()))
            except (AttributeError, CrossingError) as error:
                raise CrossingError(f"results {path}: run {index}: {error}")
    return records


def main(arguments):
    parser = argparse.ArgumentParser(description="Runs the block benches at the crossings outside CI.")
    parser.add_argument("selection", nargs="?", default="all",
                        choices=("all", "blocks", "offsets", "mismatch", "five_sigma", "summary"))
    parser.add_argument("--results", action="append",
                        help="results file that the summary selection reads, repeated to join runs")
    options = parser.parse_args(arguments)

    # SUMMARY OF RECORDED RUNS
    if options.selection == "summary":
        paths = options.results or [str(RUN_FOLDER / "results_all.json")]
        try:
            records = [record for path in paths for record in load_results(path)]
        except CrossingError as error:
            print(f"crossings: {error}", file=sys.stderr)
            return 1
        print(summary(records))
        return 1 if any(record["status"] != "ok" for record in records) else 0

    if not (MODELS / "models" / "cornerMOSlv.lib").is_file():
        print(f"crossings: kit models not found under {MODELS}", file=sys.stderr)
        return 1

    RUN_FOLDER.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=SIMULATIONS_AT_ONCE) as pool:
        records = list(pool.map(run_one, jobs(options.selection)))
        if options.selection in ("all", "five_sigma"):
            records += five_sigma_runs(pool)

    results = RUN_FOLDER / f"results_{options.selection}.json"
    results.write_text(json.dumps(records, indent=1) + "\n")
    text = summary(records)
    (RUN_FOLDER / f"summary_{options.selection}.md").write_text(text + "\n")
    print(text)
    failed = [record for record in records if record["status"] != "ok"]
    for record in failed:
        print(f"crossings: {run_name(record)}: {record['reason']}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
