import argparse
import math
import os
import sys

import klayout.db as kdb

# kit drawing layers, from sg13g2.lyp and layers_def.drc
LAYERS = {
    "Activ": (1, 0), "pSD": (14, 0), "nSD.block": (7, 21), "NWell": (31, 0), "PWell.block": (46, 21),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal2": (134, 0), "IND": (27, 0),
}

# LU.b as the kit's 7_2_latchup.drc derives N+ and ties, gates included. The kit's deck flags only an
# N+ shape that no grown tie touches; here every point of N+ must lie within LU_B_UM of a tie.
LU_B_UM = 20.0
CIRCLE_POINTS = 128  # a polygon inscribed in the circle: it never reaches further than the circle

# rule, layer, width above, run above and least space in um, from sg13g2_tech_default.json; TM2.bR is
# a recommended rule that leaves inductors out, and TopMetal1 has no such rule
WIDE_RULES = [("M1.e", "Metal1", 0.30, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.60)]
for _n in range(2, 6):
    WIDE_RULES += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24), (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.60)]
WIDE_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

MAX_LISTED = 10  # places listed per rule


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    """The layout's flat regions per name in LAYERS, and its database unit in um."""
    if not os.path.isfile(path):
        raise LayoutError(f"{path}: no such file")
    layout = kdb.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"{path}: cannot read: {error}") from None
    if top_name is not None:
        top = layout.cell(top_name)
        if top is None:
            raise LayoutError(f"{path}: no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise LayoutError(f"{path}: {len(tops)} top cells, name one with --top")
        top = tops[0]
    regions = {}
    for name, (layer, datatype) in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        regions[name] = kdb.Region()
        if index is not None:  # a flat copy: a region on the iterator dies with the layout
            regions[name].insert(top.begin_shapes_rec(index))
    for name in ("Activ", "Metal1"):
        if regions[name].is_empty():
            raise LayoutError(f"{path}: no {name} shapes under {top.name}")
    return regions, layout.dbu


def circle(radius):
    return kdb.Polygon([kdb.Point(round(radius * math.cos(2 * math.pi * i / CIRCLE_POINTS)),
                                  round(radius * math.sin(2 * math.pi * i / CIRCLE_POINTS)))
                        for i in range(CIRCLE_POINTS)])


def beyond(nplus, ties, distance):
    """The parts of nplus further than distance (dbu) from every tie."""
    if distance <= 0:
        return nplus - ties
    disk, grown, shapes = circle(distance), kdb.Region(), {}
    for tie in ties.each():  # an array repeats a few tie shapes: grow each shape once
        corner = tie.bbox().p1
        shape = tie.moved(-corner.x, -corner.y)
        if shape not in shapes:
            shapes[shape] = disk.minkowski_sum(shape, False)
        grown.insert(shapes[shape].moved(corner.x, corner.y))
    return nplus - grown


def worst_distance(nplus, ties):
    """The smallest distance (dbu) from a tie that leaves no part of nplus beyond it."""
    # square sizing, fast, reaches at least as far as the circle and at most twice as far
    high = 1
    while not (nplus - ties.sized(high)).is_empty():
        high *= 2
    low = high // 2  # not covered; nor is 0, as nplus and ties are disjoint
    high = 2 * high
    while not beyond(nplus, ties, high).is_empty():
        low, high = high, 2 * high
    while high - low > 1:
        middle = (low + high) // 2
        if beyond(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    return high


def lu_b(regions, dbu):
    """Places beyond LU_B_UM from a tie, and the worst distance in um (inf without ties)."""
    pwell_not = regions["NWell"] + regions["PWell.block"]
    activ, psd = regions["Activ"], regions["pSD"]
    nplus = ((activ - psd - regions["nSD.block"]) - pwell_not).merged()
    ties = ((activ & psd) - pwell_not).merged()
    if nplus.is_empty():
        return kdb.Region(), 0.0
    if ties.is_empty():
        return nplus, math.inf
    far = beyond(nplus, ties, round(LU_B_UM / dbu)).merged()
    return far, worst_distance(nplus, ties) * dbu


def wide_spacing(regions, dbu):
    """Per rule, the edge pairs (merged to one marker each) closer than its space."""
    found = {}
    for rule, layer, width, run, space in WIDE_RULES:
        metal = regions[layer]
        wide_source = metal - regions["IND"] if layer == "TopMetal2" else metal
        half = round(width / 2 / dbu)
        wide = wide_source.sized(-half).sized(half)  # the parts wider than width
        # shielded=False: with it on, the coincident edges of metal and wide hide two wide lines
        pairs = metal.separation_check(wide, round(space / dbu), shielded=False,
                                       min_projection=round(run / dbu) + 1)
        found[rule] = (layer, pairs.polygons(1).merged(), pairs)  # 1 dbu: no marker without area
    return found


def place(box, dbu):
    return f"x={box.center().x * dbu:.3f} y={box.center().y * dbu:.3f}"


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="LU.b and the wide-metal spacings on a GDS; exit 1 on a violation, 2 if it cannot judge")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, by default the only top cell")
    args = parser.parse_args(argv)
    try:
        regions, dbu = load(args.gds, args.top)
    except LayoutError as error:
        print(error, file=sys.stderr)
        return 2

    far, worst = lu_b(regions, dbu)
    found = wide_spacing(regions, dbu)
    wide_total = sum(markers.count() for _, markers, _ in found.values())
    print(f"lu_b.violations = {far.count()}")
    print(f"lu_b.worst_distance_um = {worst:.3f}")
    print(f"wide_spacing.violations = {wide_total}")
    for rule, (_, markers, _) in found.items():
        print(f"wide_spacing.{rule}.violations = {markers.count()}")

    places = {"LU.b": [f"Activ LU.b {place(p.bbox(), dbu)} N+ beyond {LU_B_UM:g} um of a tie, "
                       f"{p.bbox().width() * dbu:.3f} x {p.bbox().height() * dbu:.3f} um" for p in far.each()]}
    for rule, (layer, markers, pairs) in found.items():
        places[rule] = []
        for marker in markers.each():
            space = min(pair.distance() for pair in pairs.interacting(kdb.Region(marker)).each())
            places[rule].append(f"{layer} {rule} {place(marker.bbox(), dbu)} space {space * dbu:.3f} um")
    for rule, lines in places.items():
        for line in lines[:MAX_LISTED]:
            print("violation:", line)
        if len(lines) > MAX_LISTED:
            print(f"violation: {len(lines) - MAX_LISTED} more of {rule} not listed")
    return 1 if far.count() or wide_total else 0


if __name__ == "__main__":
    sys.exit(main())
