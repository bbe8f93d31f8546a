#!/usr/bin/env python3
import bisect
import math
import os
import sys

CURVE_FILE = "rsnm_curves.txt"
COLUMNS = ("forced_q", "response_qb", "forced_qb", "response_q", "supply")
MINIMUM_POINTS = 11
LARGEST_STEP = 0.0051
END_TOLERANCE = 0.001
ROOT_TWO = math.sqrt(2.0)


class CurveError(Exception):
    pass


# READING

def read_curves(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise CurveError(f"{path}: cannot read the curve file ({error.strerror})")
    except UnicodeDecodeError:
        raise CurveError(f"{path}: the curve file is not text")

    header = None
    rows = []
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if header is None:
            missing = [name for name in COLUMNS if name not in fields]
            if missing:
                raise CurveError(f"{path}:{number}: header lacks column {', '.join(missing)}")
            header = fields
            continue
        if len(fields) != len(header):
            raise CurveError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        values = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise CurveError(f"{path}:{number}: non-numeric field '{field}'")
            if not math.isfinite(value):
                raise CurveError(f"{path}:{number}: non-finite field '{field}'")
            values.append(value)
        rows.append((number, dict(zip(header, values))))

    if header is None:
        raise CurveError(f"{path}: empty curve file")
    if len(rows) < MINIMUM_POINTS:
        raise CurveError(f"{path}:{len(lines)}: {len(rows)} sweep points, at least {MINIMUM_POINTS} needed")
    return rows


def check_sweep(path, rows, name):
    supply = rows[-1][1]["supply"]
    first_line, first = rows[0][0], rows[0][1][name]
    if abs(first) > END_TOLERANCE:
        raise CurveError(f"{path}:{first_line}: {name} starts at {first:.4f} V, not at 0 V")
    for (_, before), (number, after) in zip(rows, rows[1:]):
        if after[name] <= before[name]:
            raise CurveError(f"{path}:{number}: {name} is not increasing")
    for (_, before), (number, after) in zip(rows, rows[1:]):
        step = after[name] - before[name]
        if step > LARGEST_STEP:
            raise CurveError(f"{path}:{number}: {name} steps by {1000 * step:.1f} mV, at most 5 mV allowed")
    last_line, last = rows[-1][0], rows[-1][1][name]
    if abs(last - supply) > END_TOLERANCE:
        raise CurveError(f"{path}:{last_line}: {name} ends at {last:.4f} V, short of the supply {supply:.4f} V")


# ROTATION

def rotate(path, rows, x_name, y_name, forced_name):
    # u along (1, -1) and v along the diagonal (1, 1) of the butterfly plane
    points = []
    for number, row in rows:
        x, y = row[x_name], row[y_name]
        points.append((number, (x - y) / ROOT_TWO, (x + y) / ROOT_TWO))
    if forced_name == y_name:
        points.reverse()
    for (_, u_before, _), (number, u_after, _) in zip(points, points[1:]):
        if u_after <= u_before:
            raise CurveError(f"{path}:{number}: the curve with {forced_name} forced does not fall, so it is no inverter characteristic")
    return [u for _, u, _ in points], [v for _, _, v in points]


def interpolate(us, vs, u):
    index = bisect.bisect_left(us, u)
    if index < len(us) and us[index] == u:
        return vs[index]
    low, high = index - 1, index
    fraction = (u - us[low]) / (us[high] - us[low])
    return vs[low] + fraction * (vs[high] - vs[low])


# LARGEST SQUARE

# Square sides in volts of the lobe holding q low and the lobe holding q high
def lobes(rows, path="curves"):
    for name in ("forced_q", "forced_qb"):
        check_sweep(path, rows, name)
    q_forced = rotate(path, rows, "forced_q", "response_qb", "forced_q")
    qb_forced = rotate(path, rows, "response_q", "forced_qb", "forced_qb")

    start = max(q_forced[0][0], qb_forced[0][0])
    end = min(q_forced[0][-1], qb_forced[0][-1])
    if not start < 0.0 < end:
        raise CurveError(f"{path}: the curves do not both cross the diagonal v(q) = v(qb)")

    # Both curves are piecewise linear in u, so the difference peaks at a breakpoint of one of them.
    breakpoints = sorted({u for u in q_forced[0] + qb_forced[0] if start <= u <= end} | {start, 0.0, end})
    differences = [(u, interpolate(*q_forced, u) - interpolate(*qb_forced, u)) for u in breakpoints]

    # Each lobe is taken on its own side of the diagonal. In a monostable cell the closed
    # lobe then reads as the negative closest approach, not as the sliver beyond the
    # surviving stable point.
    low = max(difference for u, difference in differences if u <= 0.0) / ROOT_TWO
    high = max(-difference for u, difference in differences if u >= 0.0) / ROOT_TWO
    return low, high


def main(arguments):
    if len(arguments) > 1:
        path = arguments[1]
    elif "SIGNOFF_DIR" in os.environ:
        path = os.path.join(os.environ["SIGNOFF_DIR"], CURVE_FILE)
    else:
        print("rsnm_post: no curve file given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2

    try:
        low, high = lobes(read_curves(path), path)
    except CurveError as error:
        print(f"rsnm_post: {error}", file=sys.stderr)
        return 1

    print(f"snm_lobe_low_mv = {1000 * low:.3f}")
    print(f"snm_lobe_high_mv = {1000 * high:.3f}")
    print(f"snm_mv = {1000 * min(low, high):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
