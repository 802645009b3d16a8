#!/usr/bin/env python3
"""Types out small GDS layouts for the tests of scripts/rules.py: python3 scripts/rule_cases.py FOLDER"""
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)


def box(cell, layer, left, bottom, right, top):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(left, bottom, right, top))


def tie(cell, left, bottom, size=2.0, contacted=True):
    box(cell, ACTIV, left, bottom, left + size, bottom + size)
    box(cell, PSD, left - 0.2, bottom - 0.2, left + size + 0.2, bottom + size + 0.2)
    if contacted:
        box(cell, CONT, left + 0.5, bottom + 0.5, left + 0.66, bottom + 0.66)


def lines(cell, layer, width, space, run, left, bottom=0.0, second_width=None):
    box(cell, layer, left, bottom, left + width, bottom + run)
    left += width + space
    box(cell, layer, left, bottom, left + (second_width or width), bottom + run)


def start(name):
    # Every case gets a legal transistor and tie and a thin Metal1 strip far away, so it has something to measure.
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    box(cell, ACTIV, -100, -100, -98, -98)
    tie(cell, -95, -100)
    box(cell, METAL1, -100, -95, -99.8, -90)
    return layout, cell


def latchup_case(name, length):
    layout, cell = start(name)
    tie(cell, 0, 0)

    # N+ from 5 um out, drawn in a child cell
    child = layout.create_cell("nplus")
    box(child, ACTIV, 0, 0, length, 2)
    cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(5, 0))))

    # decoys: an uncontacted P+ area, an N+ tap in NWell and active under PWell:block
    tie(cell, length + 6, 0, contacted=False)
    box(cell, ACTIV, 60, 0, 62, 2)
    box(cell, NWELL, 59, -1, 63, 3)
    box(cell, ACTIV, 70, 0, 72, 2)
    box(cell, PWELL_BLOCK, 69, -1, 73, 3)
    return layout


def write_cases(folder):
    cases = {}

    # LU.b: far edge 21 um and 19 um from the tie, and a corner 15 um across and up (21.21 um)
    cases["lub_fail"] = latchup_case("lub_fail", 18)
    cases["lub_pass"] = latchup_case("lub_pass", 16)
    layout, cell = start("lub_corner")
    tie(cell, 0, 0, size=1.0)
    box(cell, ACTIV, 14, 14, 16, 16)
    cases["lub_corner"] = layout

    # Metal1: 0.4 um lines 0.21 apart over 2 um, 12 um lines 0.5 apart over 12 um
    for name, space, long_space in [("metal1_fail", 0.21, 0.5), ("metal1_pass", 0.22, 0.6)]:
        layout, cell = start(name)
        lines(cell, METAL1, 0.4, space, 2, 0)
        lines(cell, METAL1, 12, long_space, 12, 20)
        cases[name] = layout
    layout, cell = start("metal1_narrow")
    lines(cell, METAL1, 0.3, 0.2, 2, 0)
    lines(cell, METAL1, 0.4, 0.21, 1, 5)
    lines(cell, METAL1, 10, 0.5, 12, 20)
    lines(cell, METAL1, 12, 0.5, 10, 50)
    cases["metal1_narrow"] = layout

    # Metal2: 0.5 um lines 0.23 apart over 2 um, the second pair wide beside narrow
    for name, space in [("metal2_fail", 0.23), ("metal2_pass", 0.24)]:
        layout, cell = start(name)
        lines(cell, METAL2, 0.5, space, 2, 0)
        lines(cell, METAL2, 0.5, space, 2, 5, second_width=0.2)
        cases[name] = layout
    layout, cell = start("metal2_narrow")
    lines(cell, METAL2, 0.39, 0.22, 2, 0)
    lines(cell, METAL2, 0.5, 0.23, 1, 5)
    cases["metal2_narrow"] = layout

    # Metal3 to Metal5 at 0.23 um, and 12 um Metal2 lines 0.5 apart over 12 um
    layout, cell = start("metaln_fail")
    for offset, layer in enumerate([METAL3, METAL4, METAL5]):
        lines(cell, layer, 0.5, 0.23, 2, 5 * offset)
    lines(cell, METAL2, 12, 0.5, 12, 20)
    cases["metaln_fail"] = layout

    # TopMetal2: 6 um lines 4.9 apart over 60 um
    for name, space in [("topmetal2_fail", 4.9), ("topmetal2_pass", 5.0)]:
        layout, cell = start(name)
        lines(cell, TOPMETAL2, 6, space, 60, 0)
        cases[name] = layout

    # TopMetal2 lines 5 um wide, wide ones inside an inductor, and wide TopMetal1 (no such rule)
    layout, cell = start("topmetal2_narrow")
    lines(cell, TOPMETAL2, 5, 4.9, 60, 0)
    lines(cell, TOPMETAL2, 6, 4.9, 60, 30)
    box(cell, IND, 28, -2, 50, 62)
    lines(cell, TOPMETAL1, 6, 4.9, 60, 60)
    cases["topmetal2_narrow"] = layout

    # nothing to measure
    layout, cell = start("no_nplus")
    cell.clear(layout.layer(*ACTIV))
    tie(cell, -95, -100)
    cases["no_nplus"] = layout
    layout, cell = start("no_metal")
    cell.clear(layout.layer(*METAL1))
    cases["no_metal"] = layout
    layout = db.Layout()
    layout.create_cell("blank")
    cases["blank"] = layout

    # two top cells, so the top cell must be named
    layout, cell = start("first")
    second = layout.create_cell("second")
    box(second, METAL1, 0, 0, 0.2, 5)
    cases["two_tops"] = layout

    os.makedirs(folder, exist_ok=True)
    for name, layout in cases.items():
        layout.write(os.path.join(folder, name + ".gds"))

    # a stream cut off after its header with junk behind it, and an empty file
    with open(os.path.join(folder, "lub_pass.gds"), "rb") as stream:
        header = stream.read(40)
    with open(os.path.join(folder, "garbled.gds"), "wb") as stream:
        stream.write(header + bytes(range(256)) * 4)
    open(os.path.join(folder, "empty.gds"), "wb").close()


if __name__ == "__main__":
    if len(sys.argv) != 2:
        print("usage: python3 scripts/rule_cases.py FOLDER", file=sys.stderr)
        sys.exit(2)
    write_cases(sys.argv[1])
