#!/usr/bin/env python3
import argparse
import math
import re
import sys

UNITS = re.compile(r"^\s*time\s+(\S+)\s*$")
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$")
VIOLATION = re.compile(r"^\s*violation type:\s*\S")
BOUNDS = re.compile(r"^\s*bbox = \(\s*\S+,\s*\S+\s*\) - \(\s*\S+,\s*\S+\s*\) on Layer \S+\s*$")


class ReportError(Exception):
    pass


def read_text(path, what):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: cannot read the {what} ({error.strerror})")
    except UnicodeDecodeError:
        raise ReportError(f"{path}: the {what} is not text")


# SLACK

def read_slacks(path):
    units = []
    found = {"max": [], "min": []}
    for line in read_text(path, "timing report").splitlines():
        match = UNITS.match(line)
        if match:
            units.append(match.group(1))
            continue
        match = WORST.match(line)
        if match:
            found[match.group(1)].append(match.group(2))
    if units != ["1ns"]:
        raise ReportError(f"{path}: the report gives no time unit of 1ns ({units or 'none'})")
    slacks = {}
    for side, name in (("max", "setup"), ("min", "hold")):
        if len(found[side]) != 1:
            raise ReportError(f"{path}: expected one worst {side} slack, found {len(found[side])}")
        try:
            value = float(found[side][0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ReportError(f"{path}: the worst {side} slack '{found[side][0]}' is not a number")
        slacks[name] = value
    return slacks


def worst_slacks(paths):
    if not paths:
        raise ReportError("no timing report given")
    slacks = [read_slacks(path) for path in paths.values()]
    return (min(slack["setup"] for slack in slacks),
            min(slack["hold"] for slack in slacks))


# ROUTE VIOLATIONS
# The detailed router writes one block for each violation, its type first and
# its box last. An empty report means a clean route.

def count_violations(path):
    violations = 0
    open_block = False
    for number, line in enumerate(read_text(path, "route report").splitlines(), start=1):
        if not line.strip():
            continue
        if VIOLATION.match(line):
            if open_block:
                raise ReportError(f"{path}:{number}: a violation without its box")
            violations += 1
            open_block = True
        elif BOUNDS.match(line):
            if not open_block:
                raise ReportError(f"{path}:{number}: a box without its violation")
            open_block = False
        elif not (open_block and line[:1].isspace()):
            raise ReportError(f"{path}:{number}: unexpected line '{line.strip()}'")
    if open_block:
        raise ReportError(f"{path}: the last violation has no box")
    return violations


# MAIN

def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"'{text}' is not CORNER=PATH")
    return corner, path


def main(arguments=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slack", type=corner_path, action="append", required=True)
    parser.add_argument("--route", required=True)
    options = parser.parse_args(arguments)
    corners = dict(options.slack)
    if len(corners) != len(options.slack):
        parser.error("a corner is given twice")
    try:
        setup, hold = worst_slacks(corners)
        violations = count_violations(options.route)
    except ReportError as error:
        print(f"measure.py: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
