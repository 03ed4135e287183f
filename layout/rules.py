#!/usr/bin/env python3
import argparse
import math
import os
import sys

import klayout.db as db

# LAYERS (GDS layer, datatype), from the kit's sg13g2.lyp and DRC layer definitions
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)

METALS = {
    "metal1": (8, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "metal5": (67, 0),
    "topmetal2": (134, 0),
}

# RULES
LU_B_LIMIT_UM = 20.0

# (rule, layer, wider than um, parallel run above um, space um)
SPACING_RULES = [
    ("M1.e", "metal1", 0.3, 1.0, 0.22),
    ("M1.f", "metal1", 10.0, 10.0, 0.6),
    ("M2.e", "metal2", 0.39, 1.0, 0.24),
    ("M2.f", "metal2", 10.0, 10.0, 0.6),
    ("M3.e", "metal3", 0.39, 1.0, 0.24),
    ("M3.f", "metal3", 10.0, 10.0, 0.6),
    ("M4.e", "metal4", 0.39, 1.0, 0.24),
    ("M4.f", "metal4", 10.0, 10.0, 0.6),
    ("M5.e", "metal5", 0.39, 1.0, 0.24),
    ("M5.f", "metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "topmetal2", 5.0, 50.0, 5.0),
]

# Pairs are searched this far beyond the required space, so a margin
# smaller than this is always found and reported exactly.
SEARCH_UM = 5.0

# The tie neighbourhood is grown with an inscribed polygon of this many
# vertices, so distances read at most 0.008 % high.
CIRCLE_VERTICES = 256


GDS_HEADER = b"\x00\x06\x00\x02"


class MeasureError(Exception):
    pass


def read_top(path, top_name):
    if not os.path.isfile(path):
        raise MeasureError(f"no GDS file at {path}")

    # KLayout reads other formats too, so a stray text file must be refused here.
    with open(path, "rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise MeasureError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise MeasureError(f"can't read {path}: {error}")
    if layout.cells() == 0:
        raise MeasureError(f"{path} holds no cells")
    top = layout.cell(top_name)
    if top is None:
        raise MeasureError(f"{path} has no cell named {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    found = db.Region(top.begin_shapes_rec(index))
    found.merge()
    return found


def circle(radius):
    points = []
    for step in range(CIRCLE_VERTICES):
        angle = 2 * math.pi * step / CIRCLE_VERTICES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


# LU.B
def tie_distance(layout, top):
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    nwell = region(layout, top, NWELL)
    digisub = region(layout, top, DIGISUB)

    # The well outside NWell, PWell:block and the DigiSub border, as the kit derives it.
    digisub_border = digisub - digisub.sized(-1)
    pwell = db.Region(top.bbox()) - region(layout, top, PWELL_BLOCK) - nwell - digisub_border

    n_active = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if ties.is_empty():
        raise MeasureError("no substrate tie (pSD Activ outside NWell) in the top cell")
    if n_active.is_empty():
        raise MeasureError("no N+ Activ outside NWell in the top cell")

    # Smallest radius whose tie neighbourhood covers every part of N+ Activ
    def uncovered(radius):
        return n_active - ties.minkowski_sum(circle(radius))

    span = (n_active + ties).bbox()
    outside = 0
    inside = math.ceil(math.hypot(span.width(), span.height())) + 1
    while inside - outside > 1:
        middle = (inside + outside) // 2
        if uncovered(middle).is_empty():
            inside = middle
        else:
            outside = middle

    worst = uncovered(outside).bbox().center() if outside > 0 else n_active.bbox().center()
    return inside * layout.dbu, db.DPoint(worst.x * layout.dbu, worst.y * layout.dbu)


# WIDE-METAL SPACING
def spacing_margins(layout, top):
    dbu = layout.dbu
    inductor = region(layout, top, IND)
    metals = {name: region(layout, top, layer) for name, layer in METALS.items()}
    if metals["metal1"].is_empty():
        raise MeasureError("no Metal1 in the top cell")

    margins = {}
    for rule, name, width, run, space in SPACING_RULES:
        metal = metals[name]
        candidates = metal - inductor if name == "topmetal2" else metal
        half = round(width / 2 / dbu)
        wide = candidates.sized(-half).sized(half)
        if wide.is_empty():
            continue

        # Shielding stays off. With it, the kit's own check hides a wide line
        # behind its coincident copy in the wide layer and misses two wide
        # lines facing each other.
        pairs = metal.separation_check(
            wide,
            round((space + SEARCH_UM) / dbu),
            metrics=db.Metrics.Euclidian,
            min_projection=round((run + 0.001) / dbu),
            shielded=False,
        )
        for pair in pairs.each():
            margin = pair.distance() * dbu - space
            if name not in margins or margin < margins[name][0]:
                box = pair.bbox()
                where = db.DPoint(box.center().x * dbu, box.center().y * dbu)
                margins[name] = (margin, rule, where)
    return margins


def main():
    parser = argparse.ArgumentParser(description="Measure LU.b and wide-metal spacing on an SG13G2 GDS.")
    parser.add_argument("gds")
    parser.add_argument("top")
    args = parser.parse_args()

    try:
        layout, top = read_top(args.gds, args.top)
        distance, far_point = tie_distance(layout, top)
        margins = spacing_margins(layout, top)
    except MeasureError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    failures = []
    print(f"lu_b_distance_um = {distance:.3f}")
    print(f"lu_b_limit_um = {LU_B_LIMIT_UM:.3f}")
    if distance > LU_B_LIMIT_UM:
        failures.append(
            f"LU.b: N+ Activ near ({far_point.x:.2f}, {far_point.y:.2f}) um lies "
            f"{distance:.3f} um from the nearest substrate tie"
        )

    # Layers with no wide line near another print none rather than a margin.
    for name in METALS:
        if name in margins:
            margin, rule, where = margins[name]
            print(f"{name}_spacing_margin_um = {margin:.3f}")
            if margin < 0:
                failures.append(f"{rule}: space {margin:.3f} um short near ({where.x:.2f}, {where.y:.2f}) um")
        else:
            print(f"{name}_spacing_margin_um = none")
    if margins:
        least = min(margin for margin, _, _ in margins.values())
        print(f"metal_spacing_margin_um = {least:.3f}")
    else:
        print("metal_spacing_margin_um = none")
    print(f"metal_spacing_search_um = {SEARCH_UM:.3f}")

    for failure in failures:
        print(f"rules: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
