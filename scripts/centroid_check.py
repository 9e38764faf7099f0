#!/usr/bin/env python3
"""Common-centroid check of a drawn block"""
import argparse
import math
import re
import sys

import klayout.db as kdb

# Layers of the kit
ACTIV = (1, 0)
GATPOLY = (5, 0)
EMWIND = (33, 0)
TEXT = (63, 0)

# Matched groups of each drawn cell: rows that end in dummies, or a group
# whose own centroid must sit on the common centroid of another
GROUPS = {
    "mixer_core": {"primary": {"dummies": True}, "secondary": {"dummies": True}, "quad": {}},
    "ef_buffer": {"sink": {"dummies": True}, "diode": {"centre_of": "sink"}},
}
LABEL = re.compile(r"^(\w+):(a|b|dummy|centre)$")


class CheckError(Exception):
    pass


def device_polygons(layout, top):
    """Gate areas of every MOS and emitter windows of every HBT, flattened."""
    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return kdb.Region()
        return kdb.Region(top.begin_shapes_rec(index)).merged()
    gates = region(ACTIV) & region(GATPOLY)
    return list(gates.each()) + list(region(EMWIND).each())


def read_marks(layout, top, groups):
    """Labels on the TEXT layer of the top cell, as (group, half, point)."""
    index = layout.find_layer(*TEXT)
    marks = []
    if index is None:
        return marks
    for shape in top.shapes(index).each():
        if not shape.is_text():
            continue
        text = shape.text
        match = LABEL.match(text.string)
        if not match or match.group(1) not in groups:
            raise CheckError(f"unreadable mark '{text.string}' at {text.x * layout.dbu:.3f}, {text.y * layout.dbu:.3f} um")
        if (match.group(2) == "centre") != ("centre_of" in groups[match.group(1)]):
            raise CheckError(f"mark '{text.string}' does not fit group {match.group(1)}")
        marks.append((match.group(1), match.group(2), kdb.Point(text.x, text.y)))
    return marks


def locate(marks, polygons, dbu):
    """Centre of the device body under each mark, in um."""
    units = []
    taken = {}
    for group, half, point in marks:
        hits = [i for i, polygon in enumerate(polygons) if polygon.inside(point)]
        where = f"{group}:{half} at {point.x * dbu:.3f}, {point.y * dbu:.3f} um"
        if not hits:
            raise CheckError(f"mark {where} lies on no gate or emitter")
        if hits[0] in taken:
            raise CheckError(f"mark {where} shares its device with {taken[hits[0]]}")
        taken[hits[0]] = where
        box = polygons[hits[0]].bbox()
        units.append((group, half, box.center().x * dbu, box.center().y * dbu))
    return units


def centroid(points):
    return (sum(p[0] for p in points) / len(points), sum(p[1] for p in points) / len(points))


def check_group(group, units, needs_dummies, tolerance):
    halves = {half: [(x, y) for g, h, x, y in units if g == group and h == half] for half in ("a", "b", "dummy")}
    if not halves["a"] or not halves["b"]:
        raise CheckError(f"{group}: no marked units for half a or b")
    if len(halves["a"]) != len(halves["b"]):
        raise CheckError(f"{group}: {len(halves['a'])} units in half a against {len(halves['b'])} in half b")
    centre_a = centroid(halves["a"])
    centre_b = centroid(halves["b"])
    distance = math.dist(centre_a, centre_b)
    print(f"centroid check: {group}: {len(halves['a'])} + {len(halves['b'])} units, "
          f"{len(halves['dummy'])} dummies, centroids {distance:.3f} um apart")
    if distance > tolerance:
        raise CheckError(f"{group}: centroids apart by {distance:.3f} um "
                         f"(a at {centre_a[0]:.3f}, {centre_a[1]:.3f}; b at {centre_b[0]:.3f}, {centre_b[1]:.3f})")
    if not needs_dummies:
        return

    # Find each row's ends, which must be dummies
    members = [(x, y, h) for g, h, x, y in units if g == group]
    rows = {}
    for x, y, half in members:
        key = next((r for r in rows if abs(r - y) <= tolerance), y)
        rows.setdefault(key, []).append((x, half))
    for y, row in sorted(rows.items()):
        if all(half == "dummy" for _, half in row):
            continue
        row.sort()
        for end, (x, half) in (("left", row[0]), ("right", row[-1])):
            if half != "dummy":
                raise CheckError(f"{group}: dummy missing at the {end} end of the row at y = {y:.3f} um")


def check_centre(group, reference, units, tolerance):
    points = [(x, y) for g, h, x, y in units if g == group]
    if not points:
        raise CheckError(f"{group}: no marked units")
    common = centroid([(x, y) for g, h, x, y in units if g == reference and h in ("a", "b")])
    own = centroid(points)
    # Print a negative zero as 0.000
    common, own = [(x + 0.0, y + 0.0) for x, y in (common, own)]
    distance = math.dist(own, common)
    print(f"centroid check: {group}: {len(points)} units, {distance:.3f} um from the common centroid of {reference}")
    if distance > tolerance:
        raise CheckError(f"{group}: centroid {distance:.3f} um off the common centroid of {reference} "
                         f"({group} at {own[0]:.3f}, {own[1]:.3f}; {reference} at {common[0]:.3f}, {common[1]:.3f})")


def run(path, cell_name, tolerance):
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            raise CheckError(f"{path} has {len(tops)} top cells; name one")
        top = layout.cell(tops[0])
    print(f"centroid check: reading {path}, cell {top.name}")

    groups = GROUPS.get(top.name)
    if groups is None:
        raise CheckError(f"no matched groups known for cell {top.name}")
    marks = read_marks(layout, top, groups)
    if not marks:
        raise CheckError(f"no marks on the TEXT layer of {top.name}")
    units = locate(marks, device_polygons(layout, top), layout.dbu)
    for group, rules in groups.items():
        if "centre_of" in rules:
            check_centre(group, rules["centre_of"], units, tolerance)
        else:
            check_group(group, units, rules.get("dummies", False), tolerance)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--cell", default="")
    parser.add_argument("--tolerance", type=float, default=0.05, help="um")
    args = parser.parse_args()
    try:
        run(args.gds, args.cell, args.tolerance)
    except CheckError as error:
        print(f"centroid check: FAIL: {error}")
        return 1
    print("centroid check: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
