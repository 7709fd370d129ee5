#!/usr/bin/env python3
"""LU.b tie distance and wide-line spacing of a lewsc layout, measured from its GDS with KLayout."""
import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# SG13G2 GDS layers (layer, datatype)
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"metal1": (8, 0), "metal2": (10, 0), "metal3": (30, 0), "metal4": (50, 0),
          "metal5": (67, 0), "topmetal2": (134, 0)}

# LU.b
TIE_DISTANCE_MAX_UM = 20.0

# Wide-line spacing as (width above, parallel run above, space at least), in um
METAL1_WIDE = (0.30, 1.0, 0.22)
METALN_WIDE = (0.39, 1.0, 0.24)
VERY_WIDE = (10.0, 10.0, 0.60)
TOPMETAL2_WIDE = (5.0, 50.0, 5.0)

SPACING_RULES = [("metal1_wide", "metal1", METAL1_WIDE), ("metal1_very_wide", "metal1", VERY_WIDE)]
for number in range(2, 6):
    SPACING_RULES += [(f"metal{number}_wide", f"metal{number}", METALN_WIDE),
                      (f"metal{number}_very_wide", f"metal{number}", VERY_WIDE)]
SPACING_RULES.append(("topmetal2_wide", "topmetal2", TOPMETAL2_WIDE))

# The smallest space is looked for up to this multiple of each limit.
SEARCH_FACTOR = 3

# Bisection of the tie distance. The circle is a 256-gon drawn inside the true circle, so it
# reaches at least cos(pi/256) = 0.99992 of the radius in every direction, and its corners are
# rounded to the 1 nm grid. The printed distance is the smallest radius at which every N+ point is
# covered, found to one database unit (1 nm), so it is at most 1 nm below the true distance and at
# most 2 nm + 0.008 % of the distance above it: under 0.01 um for distances up to 100 um.
CIRCLE_SIDES = 256


class LayoutError(Exception):
    pass


def read_cell(path, name):
    if not path.is_file():
        raise LayoutError(f"no such file: {path}")
    with open(path, "rb") as file:
        head = file.read(4)
    # every GDS stream opens with a HEADER record (type 0x0002)
    if len(head) < 4 or head[2:4] != b"\x00\x02":
        raise LayoutError(f"{path} is not a GDS file (no HEADER record)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path} is not a readable GDS: {error}")

    if name:
        cell = layout.cell(name)
        if cell is None:
            raise LayoutError(f"{path} has no cell {name}")
    else:
        tops = layout.top_cells()
        if not tops:
            raise LayoutError(f"{path} holds no cell")
        if len(tops) > 1:
            names = ", ".join(sorted(top.name for top in tops)[:4])
            raise LayoutError(f"{path} has {len(tops)} top cells ({names}, ...), "
                              "name one with --cell")
        cell = tops[0]
    if cell.bbox().empty():
        raise LayoutError(f"cell {cell.name} in {path} is empty")
    return layout, cell


def figure(out, key, value):
    out.append(f"{key} = {value:.3f}" if isinstance(value, float) else f"{key} = {value}")


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius):
    angles = [2 * math.pi * k / CIRCLE_SIDES for k in range(CIRCLE_SIDES)]
    return db.Polygon([db.Point(round(radius * math.cos(a)), round(radius * math.sin(a)))
                       for a in angles])


def uncovered(n_plus, ties, radius):
    return n_plus - ties.minkowski_sum(circle(radius))


def tie_distance(n_plus, ties, limit):
    """Largest distance of an N+ point from its nearest tie, in database units."""
    if uncovered(n_plus, ties, limit).is_empty():
        low, high = 0, limit
    else:
        box = n_plus.bbox() + ties.bbox()
        low = limit
        diagonal = math.hypot(box.width(), box.height())
        high = math.ceil(diagonal / math.cos(math.pi / CIRCLE_SIDES)) + 2
        if not uncovered(n_plus, ties, high).is_empty():
            raise LayoutError("the tie distance search found no radius covering every N+ area")
    while high - low > 1:
        middle = (low + high) // 2
        if uncovered(n_plus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def check_latchup(layout, cell, dbu, out):
    activ = region(layout, cell, ACTIV)
    p_plus = activ & region(layout, cell, PSD)
    n_plus = activ - (region(layout, cell, PSD) + region(layout, cell, NSD_BLOCK))
    # The substrate is whatever lies outside NWell and outside PWell:block, as the kit derives it.
    not_substrate = region(layout, cell, NWELL) + region(layout, cell, PWELL_BLOCK)
    substrate = db.Region(cell.bbox()) - not_substrate
    n_plus = (n_plus & substrate).merged()
    ties = (p_plus & substrate).merged()

    if n_plus.is_empty() and ties.is_empty():
        raise LayoutError(f"cell {cell.name} has no N+ Activ and no substrate tie outside NWell, "
                          "so LU.b cannot be judged (wrong cell or layer numbers?)")
    figure(out, "lub_n_plus_areas", n_plus.count())
    figure(out, "lub_substrate_ties", ties.count())
    if n_plus.is_empty():
        out.append("lub: no N+ Activ outside NWell, so LU.b has nothing to apply to")
        figure(out, "lub_violations", 0)
        return True
    if ties.is_empty():
        out.append("lub: N+ Activ outside NWell but no substrate tie at all")
        figure(out, "lub_violations", n_plus.count())
        return False

    limit = round(TIE_DISTANCE_MAX_UM / dbu)
    distance = tie_distance(n_plus, ties, limit)
    figure(out, "lub_max_distance_um", distance * dbu)
    figure(out, "lub_violations", n_plus.interacting(uncovered(n_plus, ties, limit)).count())
    return distance <= limit


def check_spacing(layout, cell, dbu, name, metal_name, rule, out):
    width, run, space = (round(value / dbu) for value in rule)
    metal = region(layout, cell, METALS[metal_name])
    source = metal - region(layout, cell, IND) if metal_name == "topmetal2" else metal
    # Opening by half the width keeps the parts wider than the width (a line of exactly that
    # width vanishes), as the kit's own deck derives a wide line.
    wide = source.sized(-(width // 2)).sized(width // 2).merged()
    figure(out, f"{name}_lines", wide.count())
    if wide.is_empty():
        out.append(f"{name}: no {metal_name} line wider than {rule[0]:g} um, "
                   "so the rule has nothing to apply to")
        figure(out, f"{name}_violations", 0)
        return True

    # Shielding is off because the wide copy lies on its own line's edges, so it would hide
    # the space between two wide lines. A projection of run + 1 is a run above the threshold.
    def pairs(distance):
        return metal.separation_check(wide, distance, False, db.Region.Euclidian, None,
                                      run + 1, None, False)

    found = [pair.distance() for pair in pairs(SEARCH_FACTOR * space).each()]
    if found:
        figure(out, f"{name}_min_space_um", min(found) * dbu)
    else:
        out.append(f"{name}: no space under {SEARCH_FACTOR * rule[2]:g} um beside a wide line "
                   f"with a parallel run above {rule[1]:g} um")
    violations = pairs(space).polygons().merged().count()
    figure(out, f"{name}_violations", violations)
    return violations == 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing of a GDS layout")
    parser.add_argument("gds", type=Path)
    parser.add_argument("--cell", help="cell to check (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = read_cell(args.gds, args.cell)
        out, failed = [f"cell {cell.name} of {args.gds}"], []
        if not check_latchup(layout, cell, layout.dbu, out):
            failed.append("lub")
        for name, metal_name, rule in SPACING_RULES:
            if not check_spacing(layout, cell, layout.dbu, name, metal_name, rule, out):
                failed.append(name)
    except LayoutError as error:
        print(f"rules.py: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(out))
    if failed:
        print(f"rules not met: {', '.join(failed)}")
        return 1
    print("rules met")
    return 0


if __name__ == "__main__":
    sys.exit(main())
