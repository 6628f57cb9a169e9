#!/usr/bin/env python3
# Latch-up and wide-line spacing check

import math
import os
import re
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

TIE_LIMIT_UM = 20.0
CIRCLE_POINTS = 512
DISTANCE_STEP_UM = 0.002

# Wide-line tiers as rule, width and parallel run (both exceeded) and least space
METALS = [
    ("metal1", (8, 0), [("M1.e", 0.3, 1.0, 0.22), ("M1.f", 10.0, 10.0, 0.6)]),
    ("metal2", (10, 0), [("M2.e", 0.39, 1.0, 0.24), ("M2.f", 10.0, 10.0, 0.6)]),
    ("metal3", (30, 0), [("M3.e", 0.39, 1.0, 0.24), ("M3.f", 10.0, 10.0, 0.6)]),
    ("metal4", (50, 0), [("M4.e", 0.39, 1.0, 0.24), ("M4.f", 10.0, 10.0, 0.6)]),
    ("metal5", (67, 0), [("M5.e", 0.39, 1.0, 0.24), ("M5.f", 10.0, 10.0, 0.6)]),
    ("topmetal2", (134, 0), [("TM2.bR", 5.0, 50.0, 5.0)]),
]

GDS_HEADER = b"\x00\x06\x00\x02"


def progress(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def fail(message):
    print(f"rules: error: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


def load(path, top_name):
    if not os.path.isfile(path):
        fail(f"no such file: {path}")

    # Check the stream header first, because KLayout also reads text formats such as CIF and DXF
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            fail(f"not a GDS file: {path}")

    # Send the reader's warnings to stderr, because KLayout prints them on stdout
    layout = db.Layout()
    sys.stdout.flush()
    saved = os.dup(1)
    os.dup2(2, 1)
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    finally:
        os.dup2(saved, 1)
        os.close(saved)

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            fail(f"no cell {top_name} in {path}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        fail(f"{path} needs a top cell name (top cells: {names})")
    return layout, tops[0]


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def grown(piece, radius):
    # Build a grown box directly, because KLayout's Minkowski sum with a fine circle is
    # slow. The vertices lie on the exact outline, so the polygon falls short of it by
    # 2e-5 of the radius and the distance stays within a step of the exact one.
    if not piece.is_box():
        circle = db.Polygon.ellipse(db.Box(-radius, -radius, radius, radius), CIRCLE_POINTS)
        return piece.minkowski_sum(circle, False)
    box = piece.bbox()
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2 * math.pi * (k + 0.5) / CIRCLE_POINTS
        dx, dy = radius * math.cos(angle), radius * math.sin(angle)
        x = box.right if dx > 0 else box.left
        y = box.top if dy > 0 else box.bottom
        points.append(db.Point(round(x + dx), round(y + dy)))
    return db.Polygon(points)


def covered(area, pieces, radius):
    reach = db.Region()
    for piece in pieces:
        reach.insert(grown(piece, radius))
    return (area - reach).is_empty()


def tie_distance(area, ties, dbu):
    # Double the radius until the grown ties cover the N+ area, then halve the bracket
    # down to one step. Start small because large grown regions merge slowly.
    pieces = list(ties.decompose_convex_to_region().each())
    step = max(1, round(DISTANCE_STEP_UM / dbu))
    low, high = 0, step
    while not covered(area, pieces, high):
        low, high = high, 2 * high
        progress(f"tie distance above {low * dbu:.3f} um")
    while high - low > step:
        radius = (low + high) // 2
        if covered(area, pieces, radius):
            high = radius
        else:
            low = radius
        progress(f"tie distance between {low * dbu:.3f} and {high * dbu:.3f} um")
    return high * dbu


def wide_space_violations(metal, width_um, run_um, space_um, dbu):
    # Keep only lines wider than the limit by shrinking and regrowing them
    half = round(width_um / dbu) // 2
    wide = metal.sized(-half).sized(half)

    # Check the wide parts among themselves and against the rest of the metal. A check of
    # wide parts against all metal would let each wide outline shield its own neighbours.
    space = round(space_um / dbu)
    run = round(run_um / dbu) + 1
    pairs = wide.space_check(space, metrics=db.Region.Projection, min_projection=run)
    pairs += wide.separation_check(
        metal - wide, space, metrics=db.Region.Projection, min_projection=run,
        zero_distance_mode=db.ZeroDistanceMode.NeverIncludeZeroDistance)

    # Merge markers, because two wide lines report their gap twice
    markers = pairs.polygons()
    markers.merge()
    return [marker.bbox() for marker in markers.each()]


def main(argv):
    if len(argv) not in (2, 3):
        fail("usage: rules.py GDS [TOPCELL]")
    path = argv[1]
    layout, cell = load(path, argv[2] if len(argv) == 3 else None)
    dbu = layout.dbu
    progress(f"read {path}, top cell {cell.name}")

    # Match the top cell against the netlist under sign-off, when run as its bench
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if netlist:
        with open(netlist) as stream:
            text = stream.read()
        pattern = rf"^\s*\.subckt\s+{re.escape(cell.name)}\s"
        if not re.search(pattern, text, re.IGNORECASE | re.MULTILINE):
            fail(f"{netlist} has no subcircuit {cell.name}")
        progress(f"{cell.name} is the cell of {netlist}")

    # N+ area is Activ not pSD not nSD:block, and a substrate tie is Activ under pSD, both
    # outside NWell and PWell:block (the deck's nact_fet and ptap; ptap1 draws Activ under pSD).
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    wells = shapes(layout, cell, NWELL) + shapes(layout, cell, PWELL_BLOCK)
    area = activ - psd - shapes(layout, cell, NSD_BLOCK) - wells
    ties = (activ & psd) - wells

    # Collect metal layers
    metals = [(name, shapes(layout, cell, layer), tiers) for name, layer, tiers in METALS]
    if area.is_empty():
        fail("no N+ area outside the N-well")
    if all(metal.is_empty() for _, metal, _ in metals):
        fail("no metal on Metal1 to Metal5 or TopMetal2")

    # Check wide-line spacing
    counts = {}
    for name, metal, tiers in metals:
        counts[name] = 0
        for rule, width_um, run_um, space_um in tiers:
            for box in wide_space_violations(metal, width_um, run_um, space_um, dbu):
                counts[name] += 1
                print(f"violation: {rule} on {name}, space below {space_um} um beside a line"
                      f" wider than {width_um} um, at {box.to_dtype(dbu)}")
        progress(f"{name}: {counts[name]} wide-line spacing violations")
    print(f"wide_space_violations = {sum(counts.values())}")
    for name, count in counts.items():
        print(f"wide_space_{name} = {count}")

    # Measure tie distance
    progress(f"{area.count()} N+ areas, {ties.count()} substrate ties")
    if ties.is_empty():
        fail("N+ area but no substrate tie in the layout")
    distance = tie_distance(area, ties, dbu)
    print(f"tie_distance_um = {distance:.3f}")
    verdict = "within" if distance <= TIE_LIMIT_UM else "beyond"
    progress(f"farthest N+ point {distance:.3f} um from a tie, {verdict} {TIE_LIMIT_UM} um")


if __name__ == "__main__":
    main(sys.argv)
