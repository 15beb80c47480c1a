#!/usr/bin/env python3
# ==============================================================================
# rules.py  latch-up reach and wide-metal spacing checks
# ==============================================================================
# Usage: rules.py GDS [--cell huia_core]
# Exit status: 0 clean, 1 violations, 2 input that cannot be checked.

import argparse
import math
import os
import sys

import klayout.db as db

# ------------------------------------------------------------------------------
# Kit layers (sg13g2.lyp)
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ------------------------------------------------------------------------------
# Kit rule values (sg13g2_tech_default.json)
# ------------------------------------------------------------------------------

LU_B_REACH = 20.0

# rule, layer name, layer, line wider than, parallel run above, minimum space
WIDE_RULES = [
    ("M1.e",   "Metal1",    METAL1,     0.30,  1.0, 0.22),
    ("M1.f",   "Metal1",    METAL1,    10.00, 10.0, 0.60),
    ("M2.e",   "Metal2",    METAL2,     0.39,  1.0, 0.24),
    ("M2.f",   "Metal2",    METAL2,    10.00, 10.0, 0.60),
    ("M3.e",   "Metal3",    METAL3,     0.39,  1.0, 0.24),
    ("M3.f",   "Metal3",    METAL3,    10.00, 10.0, 0.60),
    ("M4.e",   "Metal4",    METAL4,     0.39,  1.0, 0.24),
    ("M4.f",   "Metal4",    METAL4,    10.00, 10.0, 0.60),
    ("M5.e",   "Metal5",    METAL5,     0.39,  1.0, 0.24),
    ("M5.f",   "Metal5",    METAL5,    10.00, 10.0, 0.60),
    ("TM2.bR", "TopMetal2", TOPMETAL2,  5.00, 50.0, 5.00),
]

METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal2"]

# The reach circle is a polygon with its vertices on the circle, so the reach is
# never overstated. The shortfall is 6 nm at 20 um.
CIRCLE_POINTS = 128

# Resolution of the worst latch-up distance
DISTANCE_STEP = 0.005


class RuleError(Exception):
    pass


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"{path}: cannot read: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "none"
        raise RuleError(f"{path}: no cell {cell_name} (top cells: {names})")
    return layout, cell


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None or index < 0:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return value * layout.dbu


def um2(layout, value):
    return value * layout.dbu * layout.dbu


def dbu(layout, value):
    return int(round(value / layout.dbu))


# ------------------------------------------------------------------------------
# LU.b  N+ Activ in the substrate within reach of a substrate tie
# ------------------------------------------------------------------------------

def circle(radius):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(int(round(radius * math.cos(angle))),
                               int(round(radius * math.sin(angle)))))
    return db.Polygon(points)


def reach(ties, radius):
    if radius <= 0:
        return ties.dup()

    # Sums of convex parts are much faster than Region.minkowski_sum on rings
    disc = circle(radius)
    result = db.Region()
    for part in ties.decompose_convex_to_region().each():
        result.insert(part.minkowski_sum(disc, False))
    result.merge()
    return result


def near(ties, piece, radius):
    return ties.interacting(piece.sized(radius))


def covered(piece, ties, radius):
    return (piece - reach(near(ties, piece, radius), radius)).is_empty()


def farthest(layout, piece, ties, limit):
    low, high = 0, limit
    while not covered(piece, ties, high):
        low, high = high, 2 * high
    step = max(1, dbu(layout, DISTANCE_STEP))
    while high - low > step:
        middle = (low + high) // 2
        if covered(piece, ties, middle):
            high = middle
        else:
            low = middle
    return um(layout, high)


def latchup(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    if activ.is_empty():
        raise RuleError("no Activ (1/0) in the cell, LU.b cannot run")

    # Substrate: everything outside NWell and PWell:block
    frame = db.Region(cell.bbox()).sized(1)
    substrate = frame - shapes(layout, cell, NWELL) - shapes(layout, cell, PWELL_BLOCK)

    # N+ is the kit default, P+ needs pSD
    p_plus = activ & shapes(layout, cell, PSD)
    n_plus = activ - shapes(layout, cell, PSD) - shapes(layout, cell, NSD_BLOCK)
    n_substrate = n_plus & substrate

    # Ties: P+ in the substrate with a contact under Metal1
    p_substrate = p_plus & substrate
    landed = shapes(layout, cell, CONT) & shapes(layout, cell, METAL1) & p_substrate
    ties = p_substrate.interacting(landed)

    # Each N+ shape against the ties around it, to keep the sums small
    limit = dbu(layout, LU_B_REACH)
    pieces = []
    for polygon in n_substrate.each():
        piece = db.Region(polygon)
        if ties.is_empty():
            pieces.append((polygon, piece, math.inf))
            continue
        beyond = piece - reach(near(ties, piece, limit), limit)
        pieces.append((polygon, beyond, farthest(layout, piece, ties, limit)))

    return {"n_plus": n_substrate, "ties": ties, "pieces": pieces}


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def wide_metal(layout, cell):
    metals = {}
    for rule, name, layer, width, run, space in WIDE_RULES:
        if name not in metals:
            metal = shapes(layout, cell, layer)

            # TM2.bR leaves inductor windings out of the wide lines
            source = metal - shapes(layout, cell, IND) if name == "TopMetal2" else metal
            metals[name] = (metal, source)
    if all(metal.is_empty() for metal, _ in metals.values()):
        raise RuleError("no shapes on Metal1 to Metal5 or TopMetal2, wide-metal check cannot run")

    violations = []
    for rule, name, layer, width, run, space in WIDE_RULES:
        metal, wide_source = metals[name]
        if metal.is_empty():
            continue

        # Wide parts: what survives an open by half the width limit
        half = dbu(layout, width / 2)
        wide = wide_source.sized(-half).sized(half)
        if wide.is_empty():
            continue
        store = db.Shapes()
        store.insert(wide)

        # Candidate spaces on the whole layer, so other lines shield
        run_limit = dbu(layout, run)
        pairs = metal.space_check(dbu(layout, space), False, db.Metrics.Projection,
                                  None, run_limit + 1, None)

        # Keep pairs where a wide part faces the other line over the run.
        # Only the wide shapes at the pair are taken, because a boolean
        # against the whole layer for every pair is slow on large cells.
        for pair in pairs.each():
            local = db.Region([shape.polygon for shape in store.each_touching(pair.bbox().enlarged(1, 1))])
            facing = db.Edges([pair.first, pair.second]) & local.edges()
            longest = max((edge.length() for edge in facing.each()), default=0)
            if longest <= run_limit:
                continue
            box = pair.bbox()
            violations.append({
                "rule": rule,
                "layer": name,
                "x": um(layout, box.center().x),
                "y": um(layout, box.center().y),
                "space": um(layout, pair.distance()),
                "run": um(layout, longest),
                "limit": space,
            })
    return metals, violations


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report_latchup(layout, result):
    pieces = result["pieces"]
    failing = [item for item in pieces if not item[1].is_empty()]
    if not pieces:
        worst_text = "none, no N+ Activ in the substrate"
    else:
        worst = max(item[2] for item in pieces)
        worst_text = "unbounded, no substrate tie" if math.isinf(worst) else f"{worst:.3f} um"
    area = sum(item[1].area() for item in failing)
    print(f"rules: LU.b violations {len(failing)} worst {worst_text}")
    print(f"rules: LU.b N+ shapes {len(pieces)}, substrate ties {result['ties'].count()},"
          f" area beyond {LU_B_REACH:g} um {um2(layout, area):.3f} um2")
    for polygon, beyond, distance in sorted(failing, key=lambda item: -item[2]):
        box = polygon.bbox()
        print(f"  LU.b    N+ ({um(layout, box.left):.3f}, {um(layout, box.bottom):.3f})"
              f" ({um(layout, box.right):.3f}, {um(layout, box.top):.3f})"
              f"  distance {distance:.3f} um > {LU_B_REACH:g}"
              f"  area beyond {um2(layout, beyond.area()):.3f} um2")
    return len(failing)


def report_wide_metal(metals, violations):
    print(f"rules: wide-metal violations {len(violations)}")
    for name in METAL_NAMES:
        metal, _ = metals[name]
        found = [item for item in violations if item["layer"] == name]
        if metal.is_empty():
            print(f"rules: wide-metal {name} no shapes")
        elif found:
            worst = min(item["space"] for item in found)
            print(f"rules: wide-metal {name} violations {len(found)} worst {worst:.3f} um")
        else:
            print(f"rules: wide-metal {name} violations 0")
    for item in sorted(violations, key=lambda item: (METAL_NAMES.index(item["layer"]),
                                                     item["rule"], item["x"], item["y"])):
        print(f"  {item['rule']:<7s} {item['layer']:<9s} at ({item['x']:.3f}, {item['y']:.3f})"
              f"  space {item['space']:.3f} um < {item['limit']:.2f}  run {item['run']:.3f} um")
    return len(violations)


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of a GDS cell")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="huia_core")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.cell)
        print(f"rules: {args.gds} cell {args.cell}")
        latch = latchup(layout, cell)
        metals, violations = wide_metal(layout, cell)
    except RuleError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    count = report_latchup(layout, latch)
    count += report_wide_metal(metals, violations)
    print(f"rules: {'FAIL' if count else 'PASS'}")
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
