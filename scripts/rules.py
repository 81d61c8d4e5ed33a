#!/usr/bin/env python3
"""Two kit rules measured on a drawn GDS: substrate-tie distance (LU.b) and wide-metal spacing."""

import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)

TIE_DISTANCE_UM = 20.0
CIRCLE_POINTS = 64

# Wide-metal spacing: rule, layer, width above which a shape is wide, run above which the space applies, space
WIDE_METAL_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22),
    ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    ("M2.e", (10, 0), 0.39, 1.0, 0.24),
    ("M2.f", (10, 0), 10.0, 10.0, 0.6),
    ("M3.e", (30, 0), 0.39, 1.0, 0.24),
    ("M3.f", (30, 0), 10.0, 10.0, 0.6),
    ("M4.e", (50, 0), 0.39, 1.0, 0.24),
    ("M4.f", (50, 0), 10.0, 10.0, 0.6),
    ("M5.e", (67, 0), 0.39, 1.0, 0.24),
    ("M5.f", (67, 0), 10.0, 10.0, 0.6),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]


class RuleError(Exception):
    pass


def load(path):
    """Top cell and layout of a GDS, which must hold exactly one top cell with shapes."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable layout ({error})") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path}: expected one top cell, found {len(tops)}")
    if tops[0].bbox().empty():
        raise RuleError(f"{path}: the top cell is empty")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


def tie_violations(layout, top):
    """N+ areas outside an n-well with any part farther than 20 um from a substrate tie."""
    activ = region(layout, top, ACTIV)
    nwell = region(layout, top, NWELL)
    psd = region(layout, top, PSD)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - nwell
    ties = (activ & psd) - nwell

    # Grow the ties by a polygon inscribed in a 20 um circle, so a point counts as near only when it is
    radius = TIE_DISTANCE_UM / layout.dbu
    angles = [2 * math.pi * k / CIRCLE_POINTS for k in range(CIRCLE_POINTS)]
    circle = db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a))) for a in angles])
    reach = db.Region()
    for tie in ties.each():
        reach.insert(tie.minkowski_sum(circle, False))
    far = nplus - reach.merged()
    return [polygon.bbox() for polygon in far.each()]


def wide_metal_violations(layout, top, rule):
    """Edge pairs closer than the rule's space, where a part wider than its width runs beside another."""
    name, layer, width_um, run_um, space_um = rule
    metal = region(layout, top, layer)
    if metal.is_empty():
        return []
    dbu = layout.dbu
    width = round(width_um / dbu)
    run = round(run_um / dbu)
    space = round(space_um / dbu)

    # Keep the parts strictly wider than the width: an opening by half of one grid step more
    half = (width + 2) // 2
    wide = metal.sized(-half).sized(half) & metal
    if wide.is_empty():
        return []

    # Pairs of facing edges closer than the space, over a projected run above the run length
    pairs = metal.space_check(space, metrics=db.Metrics.Projection, min_projection=run + 1)
    wide_edges = wide.edges() & metal.edges()
    found = []
    for pair in pairs.each():
        for edge in (pair.first, pair.second):
            overlap = db.Edges([edge]) & wide_edges
            if overlap.length() > run:
                found.append(pair.bbox())
                break
    return found


def check_netlist(path, cell):
    """The netlist under test must define the layout's top cell, so the figures belong to it."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
                return
    raise RuleError(f"{path}: no subcircuit {cell}, so this layout is not the circuit under test")


def main(argv):
    if len(argv) != 3:
        raise RuleError("usage: rules.py LAYOUT.gds NETLIST")
    path = argv[1]
    print(f"rules: reading {path}", file=sys.stderr)
    layout, top = load(path)

    # Match the layout with the extracted netlist that the run simulates
    print(f"rules: checking {argv[2]} for {top.name}", file=sys.stderr)
    check_netlist(argv[2], top.name)
    if layout.find_layer(*ACTIV) is None:
        raise RuleError(f"{path}: no Activ, so LU.b has nothing to measure")

    far = tie_violations(layout, top)
    for box in far:
        print(f"rules: LU.b N+ area beyond 20 um of a tie at {box.to_dtype(layout.dbu)}", file=sys.stderr)
    print(f"lu_b_violations = {len(far)}")

    total = 0
    for rule in WIDE_METAL_RULES:
        found = wide_metal_violations(layout, top, rule)
        for box in found:
            print(f"rules: {rule[0]} at {box.to_dtype(layout.dbu)}", file=sys.stderr)
        total += len(found)
    print(f"wide_metal_violations = {total}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (RuleError, OSError) as error:
        print(f"rules: {error}", file=sys.stderr)
        sys.exit(1)
