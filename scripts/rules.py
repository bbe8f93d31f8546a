#!/usr/bin/env python3
"""Measures two of the kit's rules on a GDS: LU.b and the space beside a wide line."""

import argparse
import sys

import klayout.db as db

ACTIV, PSD, NWELL, CONT = (1, 0), (14, 0), (31, 0), (6, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}
TIE_REACH_UM = 20.0

# WIDE-LINE SPACE
# (layers, wider than, run above, space), all in um. A line wider than the
# bound, facing another shape over more than the run, keeps the space.
WIDE_RULES = [
    (["Metal1"], 0.30, 1.0, 0.22),
    (["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    (["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.60),
    (["TopMetal2"], 5.0, 50.0, 5.0),
]


class LayoutError(Exception):
    pass


def load(path):
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise LayoutError(f"{path}: cannot read ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def region(layout, top, pair):
    index = layout.find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def um(layout, value):
    return int(round(value / layout.dbu))


def where(layout, box):
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to ({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um"


# LU.b
# Every part of an N+ area outside an NWell lies within 20 um of a
# substrate tie, a contacted P+ area outside an NWell. The reach is grown
# with octagonal corners, which lie inside the true circle, so a diagonal
# distance is judged slightly short of 20 um and never long.
def latch_up(layout, top):
    activ, psd, nwell, cont = (region(layout, top, pair) for pair in (ACTIV, PSD, NWELL, CONT))
    nplus = (activ - psd) - nwell
    ties = ((activ & psd) - nwell).interacting(cont)
    reach = ties.sized(um(layout, TIE_REACH_UM), um(layout, TIE_REACH_UM), 2)
    far = nplus - reach
    return [f"LU.b: N+ area at {where(layout, polygon.bbox())} lies more than {TIE_REACH_UM:g} um from a substrate tie"
            for polygon in far.each()]


def wide_space(layout, top):
    found = []
    for names, width, run, space in WIDE_RULES:
        for name in names:
            metal = region(layout, top, METALS[name])
            if metal.is_empty():
                continue
            half = um(layout, width / 2)
            wide = metal.sized(-half).sized(half) & metal
            if wide.is_empty():
                continue
            border = wide.sized(1)
            pairs = metal.space_check(um(layout, space), False, db.Metrics.Projection, None,
                                      um(layout, run) + 1, None)
            for pair in pairs.each():
                on_wide = [db.Edges([edge]).inside_part(border).length() > um(layout, run)
                           for edge in (pair.first, pair.second)]
                if any(on_wide):
                    found.append(f"{name} wide-line space: {pair.distance() * layout.dbu:.3f} um beside a line wider than "
                                 f"{width:g} um over a run above {run:g} um, at {where(layout, pair.bbox())}, "
                                 f"needs {space:g} um")
    return found


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    try:
        layout, top = load(args.gds)
        activ = layout.find_layer(*ACTIV)
        if activ is None or region(layout, top, ACTIV).is_empty():
            raise LayoutError(f"{args.gds}: no Activ shapes in {top.name}")
        problems = latch_up(layout, top) + wide_space(layout, top)
    except LayoutError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print(f"rules: {top.name}: {len(problems)} violations of LU.b and the wide-line space")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
