#!/usr/bin/env python3
"""Known-answer layouts for the centroid check"""
import os
import sys

import klayout.db as kdb

ACTIV, GATPOLY, EMWIND, TEXT = (1, 0), (5, 0), (33, 0), (63, 0)
PITCH = 1.0
GATE_L, GATE_W = 0.25, 2.0


def mos_unit(cell, layers, x, y, mark, shift=0.0):
    x += shift
    cell.shapes(layers[ACTIV]).insert(kdb.DBox(x - 0.4, y - GATE_W / 2, x + 0.4, y + GATE_W / 2))
    cell.shapes(layers[GATPOLY]).insert(kdb.DBox(x - GATE_L / 2, y - GATE_W / 2 - 0.2, x + GATE_L / 2, y + GATE_W / 2 + 0.2))
    if mark:
        cell.shapes(layers[TEXT]).insert(kdb.DText(mark, x, y))


def npn_unit(cell, layers, x, y, mark, shift=0.0):
    x += shift
    cell.shapes(layers[EMWIND]).insert(kdb.DBox(x - 0.035, y - 0.45, x + 0.035, y + 0.45))
    if mark:
        cell.shapes(layers[TEXT]).insert(kdb.DText(mark, x, y))


def build(path, primary="D A B B A A B B A D", secondary="D A B B A D", quad=("a", "b", "b", "a"),
          quad_shift=0.0, primary_shift=0.0, stray=None, garble=False):
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("mixer_core")
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, GATPOLY, EMWIND, TEXT)}

    # Place the MOS rows
    for row, (group, pattern) in enumerate((("primary", primary), ("secondary", secondary))):
        for column, unit in enumerate(pattern.split()):
            half = {"A": "a", "B": "b", "D": "dummy"}[unit]
            mark = f"{group}:{half}" if unit != "-" else ""
            if garble and group == "primary" and column == 1:
                mark = "primary-a"
            shift = primary_shift if group == "primary" and column == 1 else 0.0
            mos_unit(top, layers, column * PITCH, row * 4.0, mark, shift)

    # Place the quad, two by two
    for index, half in enumerate(quad):
        if half is None:
            continue
        x = 20.0 + (index % 2) * 5.0
        y = (index // 2) * 5.0
        npn_unit(top, layers, x, y, f"quad:{half}", quad_shift if index == 0 else 0.0)

    if stray:
        top.shapes(layers[TEXT]).insert(kdb.DText(stray, 40.0, 40.0))
    layout.write(path)


def build_buffer(path, rows=("D D A B B A C C S S C C A B B A D D",)):
    layout = kdb.Layout()
    layout.dbu = 0.005
    top = layout.create_cell("ef_buffer")
    layers = {layer: layout.layer(*layer) for layer in (ACTIV, GATPOLY, EMWIND, TEXT)}

    # Place the sink rows 3 um apart, with the series fingers (S) unmarked
    marks = {"A": "sink:a", "B": "sink:b", "C": "diode:centre", "D": "sink:dummy", "S": ""}
    for index, row in enumerate(rows):
        for column, unit in enumerate(row.split()):
            mos_unit(top, layers, column * PITCH, -3.0 * index, marks[unit])
    layout.write(path)


CASES = {
    "good": {},
    "quad_small_shift": {"quad_shift": 0.04},
    "quad_moved": {"quad_shift": 0.2},
    "quad_swapped": {"quad": ("a", "a", "b", "b")},
    "primary_moved": {"primary": "D B A B A A B B A D"},
    "secondary_moved": {"secondary": "D A A B B D"},
    "primary_dummy_missing": {"primary": "D A B B A A B B A"},
    "secondary_dummy_missing": {"secondary": "A B B A D"},
    "stray_mark": {"stray": "quad:a"},
    "garbled_mark": {"garble": True},
    "quad_missing": {"quad": (None, None, None, None)},
    "unequal_halves": {"primary": "D A B B A A B B A A D"},
}
BUFFER_CASES = {
    "buffer_good": {},
    "buffer_quadrants": {"rows": ("D A A C B B D", "D B B C A A D")},
    "buffer_diode_moved": {"rows": ("D D A B B A S S C C C C A B B A D D",)},
    "buffer_dummy_missing": {"rows": ("A B B A C C S S C C A B B A D D",)},
    "buffer_row_dummy_missing": {"rows": ("D A A C B B D", "D B B C A A")},
    "buffer_unequal_halves": {"rows": ("D D A B B A C C S S C C A B B A A D D",)},
}


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "tests/cases/centroid"
    os.makedirs(folder, exist_ok=True)
    for name, options in CASES.items():
        build(os.path.join(folder, f"{name}.gds"), **options)
        print(f"make_layouts: wrote {name}.gds")
    for name, options in BUFFER_CASES.items():
        build_buffer(os.path.join(folder, f"{name}.gds"), **options)
        print(f"make_layouts: wrote {name}.gds")
