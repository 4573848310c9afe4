#!/usr/bin/env python3
import argparse
import gzip
import math
import os
import sys

import klayout.db as db

# layer/datatype pairs as in the kit's KLayout layer table (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "pSD": (14, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

LATCHUP_DISTANCE = 20.0

# name, layers, width above which a line is wide, run above which the space applies, least space.
# TopMetal2 is measured inside inductor regions too, which the kit's deck leaves out.
WIDE_RULES = [
    ("metal1_wide", ["Metal1"], 0.3, 1.0, 0.22),
    ("metal2to5_wide", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.39, 1.0, 0.24),
    ("metal_very_wide", ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"], 10.0, 10.0, 0.6),
    ("topmetal2_wide", ["TopMetal2"], 5.0, 50.0, 5.0),
]

# the least space is reported for neighbours found within this many times the rule
SEARCH_FACTOR = 4

CIRCLE_POINTS = 512


class InputError(Exception):
    pass


def check_gds(path):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    with open(path, "rb") as handle:
        head = handle.read(4)
    if head[:2] == b"\x1f\x8b":
        with gzip.open(path, "rb") as handle:
            head = handle.read(4)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise InputError(f"{path}: not a GDS stream (no HEADER record)")


def load(path, cell_name):
    check_gds(path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable GDS ({error})")
    tops = layout.top_cells()
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise InputError(f"{path}: no cell named {cell_name}")
        return layout, cell
    if not tops:
        raise InputError(f"{path}: no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise InputError(f"{path}: several top cells ({names}), name one with --cell")
    return layout, tops[0]


def region(layout, cell, name):
    layer, datatype = LAYERS[name]
    index = layout.find_layer(layer, datatype)
    if index is None:
        return db.Region()
    result = db.Region(cell.begin_shapes_rec(index))
    result.merge()
    return result


def disk(radius):
    # vertices on the circle, so the grown region never reaches past the true distance
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def grown(ties, radius):
    # edge rectangles and corner disks, because Region.minkowski_sum with a fine disk takes minutes
    circle = disk(radius)
    result = ties.dup()
    for polygon in ties.each():
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            normal = db.Vector(round(-edge.dy() / length * radius), round(edge.dx() / length * radius))
            result.insert(db.Polygon([edge.p1 + normal, edge.p2 + normal, edge.p2 - normal, edge.p1 - normal]))
            result.insert(circle.moved(edge.p1.x, edge.p1.y))
    return result.merged()


def beyond(areas, ties, distance):
    if distance <= 0:
        return areas.dup()
    return areas - grown(ties, distance)


def latchup(layout, cell):
    dbu = layout.dbu
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD")
    outside_wells = region(layout, cell, "NWell") + region(layout, cell, "PWell.block")

    # as the kit's deck derives them: n+ is activ without psd or nsd block, a tie is p+ activ,
    # both outside nwell and pwell block
    nplus = activ - psd - region(layout, cell, "nSD.block")
    areas = (nplus - outside_wells).merged()
    ties = ((activ & psd) - outside_wells).merged()

    figures = {"lub_areas": areas.count(), "lub_ties": ties.count()}
    notes = []
    if areas.is_empty():
        figures["lub_violations"] = 0
        notes.append("no n+ area outside a well, so there is no LU.b distance")
        return figures, notes
    if ties.is_empty():
        figures["lub_violations"] = areas.count()
        notes.append("no substrate tie, so every n+ area fails LU.b and no distance is printed")
        return figures, notes

    limit = round(LATCHUP_DISTANCE / dbu)
    figures["lub_violations"] = areas.interacting(beyond(areas, ties, limit)).count()

    # bisection on the grown ties, to one database unit
    span = areas.bbox() + ties.bbox()
    low, high = 0, span.width() + span.height()
    while not beyond(areas, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(areas, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    figures["lub_worst_um"] = round(high * dbu, 4)
    return figures, notes


def wide_spacing(layout, cell, name, layers, width, run, space):
    dbu = layout.dbu
    half = round(width / 2 / dbu)
    window = round(SEARCH_FACTOR * space / dbu)
    least = None
    lines = 0
    markers = db.Region()
    for layer in layers:
        metal = region(layout, cell, layer)
        wide = metal.sized(-half).sized(half)
        lines += wide.count()
        if wide.is_empty():
            continue
        pairs = metal.separation_check(wide, window, False, db.Metrics.Projection, None, round(run / dbu) + 1, None)
        for pair in pairs.each():
            distance = pair.distance()
            if distance <= 0:
                continue
            least = distance if least is None else min(least, distance)
            if distance < round(space / dbu):
                markers.insert(pair.polygon(1))
    figures = {f"{name}_violations": markers.merged().count(), f"{name}_lines": lines}
    if least is not None:
        figures[f"{name}_space_um"] = round(least * dbu, 4)
    return figures


def measure(layout, cell):
    figures, notes = latchup(layout, cell)
    for rule in WIDE_RULES:
        found = wide_spacing(layout, cell, *rule)
        figures.update(found)
        if found[f"{rule[0]}_lines"] and f"{rule[0]}_space_um" not in found:
            notes.append(f"no neighbour within {SEARCH_FACTOR * rule[4]:g} um of a {rule[0].replace('_', ' ')} line")
    return figures, notes


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing figures of a GDS layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to measure, by default the only top cell")
    args = parser.parse_args()
    try:
        layout, cell = load(args.gds, args.cell)
    except InputError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    figures, notes = measure(layout, cell)

    violations = sum(value for key, value in figures.items() if key.endswith("_violations"))
    print(f"violations = {violations}")
    for key in sorted(figures, key=lambda key: not key.endswith("_violations")):
        print(f"{key} = {figures[key]:.10g}")
    for note in notes:
        print(f"rules: {note}", file=sys.stderr)
    if violations:
        print(f"rules: {args.gds}: {violations} violations", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
