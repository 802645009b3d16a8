#!/usr/bin/env python3
"""Latch-up (LU.b) and wide-metal spacing checks on an IHP SG13G2 layout: python3 scripts/rules.py LAYOUT.gds [TOPCELL]"""
import math
import os
import sys

import klayout.db as db

# GDS layers of the kit's layer map
ACTIV = (1, 0)
CONT = (6, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# N+ active is Activ without pSD or nSD:block, and a substrate tie is Activ under pSD touched by a Cont,
# both outside NWell and PWell:block, as the kit's deck derives nact_fet and ptap.
TIE_REACH = 20.0

# name, metal layer, least space, width and parallel run it applies beyond (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)
SPACING_RULES = [("metal1_wide", (8, 0), 0.22, 0.3, 1.0), ("metal1_wide_long", (8, 0), 0.6, 10.0, 10.0)]
for number, layer in zip(range(2, 6), [(10, 0), (30, 0), (50, 0), (67, 0)]):
    SPACING_RULES.append((f"metal{number}_wide", layer, 0.24, 0.39, 1.0))
    SPACING_RULES.append((f"metal{number}_wide_long", layer, 0.6, 10.0, 10.0))
SPACING_RULES.append(("topmetal2_wide", (134, 0), 5.0, 5.0, 50.0))


class Unusable(Exception):
    pass


def load(path, name):
    if not os.path.isfile(path):
        raise Unusable(f"no such layout: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable(f"cannot read {path}: {error}")
    if name:
        top = layout.cell(name)
        if top is None:
            raise Unusable(f"{path} has no cell {name}")
        return layout, top
    tops = layout.top_cells()
    if len(tops) != 1:
        raise Unusable(f"{path} has {len(tops)} top cells, name the one to check")
    return layout, tops[0]


def circle(radius):
    # The polygon is inscribed, so distances off the axes come out a few nm long rather than short.
    count = 128
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / count)),
                                round(radius * math.sin(2 * math.pi * k / count))) for k in range(count)])


def latchup(layout, shapes):
    dbu = layout.dbu
    no_pwell = shapes(NWELL) + shapes(PWELL_BLOCK)
    nplus = (shapes(ACTIV) - shapes(PSD) - shapes(NSD_BLOCK) - no_pwell).merged()
    ties = ((shapes(ACTIV) & shapes(PSD)) - no_pwell).merged().interacting(shapes(CONT))
    if nplus.is_empty():
        raise Unusable("no N+ active outside NWell, nothing to measure for LU.b")

    # Every part of an N+ area is measured. The kit's deck is looser and passes an area once any part
    # of it is within reach of a tie.
    def uncovered(reach):
        return nplus - ties.minkowski_sum(circle(reach))

    # largest distance to a tie, by bisection in database units
    if ties.is_empty():
        return math.inf, nplus.count()
    low, high = 0, round(TIE_REACH / dbu)
    while not uncovered(high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle

    violations = nplus.interacting(uncovered(round(TIE_REACH / dbu))).count()
    return high * dbu, violations


def spacing(layout, shapes, layer, space, width, run):
    dbu = layout.dbu
    metal = shapes(layer).merged()
    half = round(width / 2 / dbu)
    # TM2.bR is waived inside inductors
    lines = metal - shapes(IND) if layer == (134, 0) else metal
    wide = lines.sized(-half).sized(half)

    # Shielding is off, because each wide part shares its edges with the metal and would hide the space
    # between two wide lines. The kit's deck keeps it on and misses those.
    pairs = metal.separation_check(wide, round(space / dbu), False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None, False)
    smallest = min((pair.distance() * dbu for pair in pairs.each()), default=None)
    return pairs.polygons().merged().count(), smallest


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: python3 scripts/rules.py LAYOUT.gds [TOPCELL]", file=sys.stderr)
        return 2
    try:
        layout, top = load(arguments[0], arguments[1] if len(arguments) == 2 else None)

        def shapes(layer):
            index = layout.find_layer(*layer)
            if index is None:
                return db.Region()
            return db.Region(top.begin_shapes_rec(index))

        if all(shapes(rule[1]).is_empty() for rule in SPACING_RULES):
            raise Unusable("no metal on Metal1 to Metal5 or TopMetal2, nothing to measure for spacing")
        farthest, lub_violations = latchup(layout, shapes)
    except Unusable as error:
        print(f"rules.py: {error}", file=sys.stderr)
        return 2

    print(f"lub_max_um = {farthest:.3f}")
    print(f"lub_violations = {lub_violations}")
    broken = ["LU.b"] if lub_violations else []
    for name, layer, space, width, run in SPACING_RULES:
        count, smallest = spacing(layout, shapes, layer, space, width, run)
        print(f"{name}_space_violations = {count}")
        if count:
            print(f"{name}_space_min_um = {smallest:.3f}")
            broken.append(name)

    if broken:
        print(f"rules.py: broken in {top.name}: {' '.join(broken)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
