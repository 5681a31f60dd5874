#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# kit layers (layer, datatype)
LAYERS = {
    "Activ": (1, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
REQUIRED = ("Activ", "Metal1")

LATCHUP_REACH_UM = 20.0

# layer, width above, parallel run above, minimum space (um)
WIDE_SPACING = [("Metal1", 0.3, 1.0, 0.22), ("Metal1", 10.0, 10.0, 0.6)]
for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
    WIDE_SPACING += [(name, 0.39, 1.0, 0.24), (name, 10.0, 10.0, 0.6)]
WIDE_SPACING.append(("TopMetal2", 5.0, 50.0, 5.0))

# vertices of the polygon that stands in for a circle
CIRCLE_POINTS = 256


class CheckError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(cell.name for cell in tops) or "none"
            raise CheckError(f"{path} has {len(tops)} top cells ({names}); name one with --top")
        top = tops[0]
    return layout, top


def flat_layers(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index)).merged()
    return regions


def circle(radius):
    # vertices on the circle, so the polygon lies inside it and distances read long, never short
    step = 2 * math.pi / CIRCLE_POINTS
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(CIRCLE_POINTS)])


def within(ties, radius):
    if radius <= 0:
        return ties
    return ties.minkowski_sum(circle(radius)).merged()


def latchup(regions, dbu):
    wells = regions["NWell"] + regions["PWell.block"]
    active = regions["Activ"]
    nplus = (active - regions["pSD"] - regions["nSD.block"] - wells).merged()
    ties = ((active & regions["pSD"]) - wells).merged()

    if nplus.is_empty():
        return 0.0, 0
    if ties.is_empty():
        return math.inf, nplus.count()

    reach = round(LATCHUP_REACH_UM / dbu)
    far_parts = (nplus - within(ties, reach)).merged()

    # farthest N+ point, by bisection on the grown ties
    box = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / CIRCLE_POINTS)) + 2
    while high - low > 1:
        middle = (low + high) // 2
        if (nplus - within(ties, middle)).is_empty():
            high = middle
        else:
            low = middle
    return high * dbu, far_parts.count()


def wide_spacing(metal, width_um, run_um, space_um, dbu):
    half = round(width_um / dbu / 2)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return db.Region()

    # Shielding stays off. With it on, the edges that a wide line shares with its own metal
    # hide the gap between two wide lines, and only gaps beside a narrow line are found.
    pairs = metal.separation_check(wide, round(space_um / dbu), metrics=db.Metrics.Projection,
                                   min_projection=round(run_um / dbu) + 1, shielded=False)
    return pairs.polygons()


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing of an SG13G2 layout")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, where the GDS holds several")
    parser.add_argument("--require", default="", help="more layers that must be drawn, comma separated")
    parser.add_argument("--strict", action="store_true", help="exit 1 where either rule is broken")
    args = parser.parse_args()

    try:
        layout, top = load(args.gds, args.top)
        regions = flat_layers(layout, top)
        required = list(REQUIRED) + [name for name in args.require.split(",") if name]
        for name in required:
            if name not in regions:
                raise CheckError(f"unknown layer {name}")
            if regions[name].is_empty():
                raise CheckError(f"{args.gds} has no {name} under {top.name}")
    except CheckError as error:
        print(f"rule_check: {error}", file=sys.stderr)
        return 2

    dbu = layout.dbu
    figures = []

    far, far_count = latchup(regions, dbu)
    figures.append(("lub_far_um", "inf" if math.isinf(far) else f"{far:.3f}"))
    figures.append(("lub_violations", far_count))

    markers = {}
    for name, width, run, space in WIDE_SPACING:
        if regions[name].is_empty():
            continue
        markers.setdefault(name, db.Region())
        markers[name] += wide_spacing(regions[name], width, run, space, dbu)

    # a gap that breaks both tiers, or is measured from either side, counts once
    total = 0
    for name, region in markers.items():
        count = (region - regions[name]).merged().count()
        figures.append((f"{name.lower()}_wide_spacing_violations", count))
        total += count
    figures.append(("wide_spacing_violations", total))

    for name, value in figures:
        print(f"{name} = {value}")
    if args.strict and (far_count or total):
        print(f"rule_check: {far_count} N+ areas beyond LU.b's reach, {total} wide-metal spaces under their rule",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
