#!/usr/bin/env python3
#------------------------------------------------------------------------------
# layout_rules.py   LU.b and wide-metal spacing measured on a GDS
#------------------------------------------------------------------------------
import argparse
import math
import sys

import klayout.db as db

# GDS layer and datatype, as in the kit's KLayout layer table
LAYERS = {
    "activ":       (1, 0),
    "nsd_block":   (7, 21),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "nwell":       (31, 0),
    "pwell_block": (46, 21),
    "digisub":     (60, 0),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "metal3":      (30, 0),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

LU_B_UM = 20.0

# layer, line wider than (um), run longer than (um), space (um)
WIDE_RULES = [
    ("metal1",    0.30,  1.0, 0.22),
    ("metal1",   10.0,  10.0, 0.60),
    ("metal2",    0.39,  1.0, 0.24),
    ("metal2",   10.0,  10.0, 0.60),
    ("metal3",    0.39,  1.0, 0.24),
    ("metal3",   10.0,  10.0, 0.60),
    ("metal4",    0.39,  1.0, 0.24),
    ("metal4",   10.0,  10.0, 0.60),
    ("metal5",    0.39,  1.0, 0.24),
    ("metal5",   10.0,  10.0, 0.60),
    ("topmetal2", 5.0,  50.0, 5.00),
]

# Gaps are measured up to this far beyond each limit, so a layer whose wide
# lines have no neighbour that close prints no margin.
MARGIN_WINDOW_UM = 1.0

CIRCLE_POINTS = 256
GDS_HEADER = b"\x00\x06\x00\x02"


class LayoutError(Exception):
    pass


#------------------------------------------------------------------------------
# reading
#------------------------------------------------------------------------------
def read_top(path, top_name):
    try:
        with open(path, "rb") as stream:
            header = stream.read(4)
    except OSError as error:
        raise LayoutError(f"cannot open {path}: {error.strerror}")
    if header != GDS_HEADER:
        raise LayoutError(f"{path} is not a GDS stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path} has no cell {top_name}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) > 1:
        names = " ".join(cell.name for cell in tops)
        raise LayoutError(f"{path} has several top cells ({names}), name one")
    return layout, tops[0]


def load_regions(layout, top):
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            regions[name] = db.Region()
        else:
            regions[name] = db.Region(top.begin_shapes_rec(index))
            regions[name].merge()
    if all(region.is_empty() for region in regions.values()):
        raise LayoutError(f"cell {top.name} has no shape on any layer the rules read")
    return regions


#------------------------------------------------------------------------------
# LU.b
#------------------------------------------------------------------------------
def regular_polygon(radius, points):
    step = 2 * math.pi / points
    return db.Polygon([db.Point(round(radius * math.cos(k * step)), round(radius * math.sin(k * step)))
                       for k in range(points)])


def covered(area, ties, radius):
    if radius == 0:
        return (area - ties).is_empty()

    # Octagons inside and around the circle settle most areas at a fraction
    # of the cost of the fine polygon, which is inscribed and errs long.
    if (area - ties.minkowski_sum(regular_polygon(radius, 8))).is_empty():
        return True
    outer = math.ceil(radius / math.cos(math.pi / 8)) + 1
    if not (area - ties.minkowski_sum(regular_polygon(outer, 8))).is_empty():
        return False
    return (area - ties.minkowski_sum(regular_polygon(radius, CIRCLE_POINTS))).is_empty()


def nearby(ties, area, radius):
    return ties.interacting(db.Region(area.bbox().enlarged(radius, radius)))


def tie_distance(area, ties, floor, limit, reach):
    # largest distance (dbu) from the area to its nearest tie, or the floor
    if floor > 0 and covered(area, nearby(ties, area, floor), floor):
        return floor

    # bracket, doubling up to a reach that covers the whole layout
    low, high = floor, max(floor, limit)
    while high < reach and not covered(area, nearby(ties, area, high), high):
        low, high = high, min(2 * high, reach)

    # bisection to 1 dbu
    local = nearby(ties, area, high)
    while high - low > 1:
        middle = (low + high) // 2
        if covered(area, local, middle):
            high = middle
        else:
            low = middle
    return high


def latchup(regions, dbu):
    # The kit's DRC deck takes N+ active as Activ not (pSD or nSD.block) and
    # P+ active as Activ and pSD. Its PWell is the layout less NWell, less
    # PWell.block and less a 1 nm rim inside DigiSub, and LU.b checks N+ in
    # that PWell against P+ ties in it.
    digisub = regions["digisub"]
    rim = max(1, round(0.001 / dbu))
    outside_wells = regions["nwell"] + regions["pwell_block"] + (digisub - digisub.sized(-rim))
    activ = regions["activ"]
    nplus = (activ - (regions["psd"] + regions["nsd_block"])) - outside_wells
    ties = (activ & regions["psd"]) - outside_wells

    limit = round(LU_B_UM / dbu)
    extent = (nplus + ties).bbox()
    diagonal = math.hypot(extent.width(), extent.height())
    reach = max(limit, math.ceil(diagonal / math.cos(math.pi / CIRCLE_POINTS)) + 2)

    worst, violations = 0, 0
    for polygon in nplus.each():
        area = db.Region(polygon)
        if ties.is_empty():
            worst, violations = math.inf, violations + 1
            continue

        # Once the worst area is beyond the limit, an area within the limit
        # can neither add a violation nor raise the worst.
        if worst > limit:
            if covered(area, nearby(ties, area, limit), limit):
                continue
            violations += 1
            worst = tie_distance(area, ties, worst, limit, reach)
        else:
            worst = tie_distance(area, ties, worst, limit, reach)
            violations += worst > limit

    return {
        "lub_nplus_areas": nplus.count(),
        "lub_ties":        ties.count(),
        "lub_worst_um":    worst * dbu,
        "lub_violations":  violations,
    }


#------------------------------------------------------------------------------
# wide-metal spacing
#------------------------------------------------------------------------------
def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def wide_gaps(metal, lines, width, run, space, window):
    # gaps (dbu) beside lines wider than width over a run longer than run
    half = width // 2
    wide = lines.sized(-half).sized(half)
    if wide.is_empty():
        return []

    # Shielding is off because the wide lines lie on the metal itself and
    # would hide every gap. Each gap beside two wide lines is found twice and
    # counted once.
    pairs = metal.separation_check(wide, space + window, False, db.Region.Euclidian, None,
                                   run + 1, None, False)
    gaps = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        gaps[key] = pair.distance()
    return list(gaps.values())


def wide_metal(regions, dbu):
    window = round(MARGIN_WINDOW_UM / dbu)
    margins, violations = {}, 0
    for name, width_um, run_um, space_um in WIDE_RULES:
        # The kit leaves TopMetal2 under IND out of the wide lines.
        metal = regions[name]
        lines = metal - regions["ind"] if name == "topmetal2" else metal
        space = round(space_um / dbu)
        gaps = wide_gaps(metal, lines, round(width_um / dbu), round(run_um / dbu), space, window)
        for gap in gaps:
            margin = (gap - space) * dbu
            margins[name] = min(margins.get(name, margin), margin)
            violations += gap < space

    figures = {f"{name}_space_margin_um": margin for name, margin in margins.items()}
    figures["metal_space_violations"] = violations
    return figures


#------------------------------------------------------------------------------
# main
#------------------------------------------------------------------------------
def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure when the GDS has several top cells")
    args = parser.parse_args()

    try:
        layout, top = read_top(args.gds, args.top)
        regions = load_regions(layout, top)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    figures = latchup(regions, layout.dbu)
    figures.update(wide_metal(regions, layout.dbu))
    for name, value in figures.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")

    failed = figures["lub_violations"] or figures["metal_space_violations"]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
