#!/usr/bin/env python3
"""Latch-up reach (LU.b) and wide-metal spacing of an SG13G2 GDS, printed as figures."""

import argparse
import math
import sys
from pathlib import Path

import klayout.db as db

# layer numbers from the kit's sg13g2.map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
CONT = (6, 0)
TRANS = (26, 0)
IND = (27, 0)
MIM = (36, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0)}
TOPMETAL2 = (134, 0)

# LU.b and the wide-line spacings as the kit's deck codes them (sg13g2_tech_default.json):
# (space, width, parallel run) in um
LU_B_REACH = 20.0
M1_WIDE = (0.22, 0.3, 1.0)
MN_WIDE = (0.24, 0.39, 1.0)
WIDE_10 = (0.6, 10.0, 10.0)
TM2_WIDE = (5.0, 5.0, 50.0)

CIRCLE_POINTS = 64


class LayoutError(Exception):
    pass


def load(path, top_name=None):
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no layout at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from error
    tops = list(layout.top_cells())
    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise LayoutError(f"no cell {top_name} in {path}")
    elif len(tops) == 1:
        cell = tops[0]
    else:
        raise LayoutError(f"{path} has {len(tops)} top cells; name one with --top")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def circle(radius, dbu):
    """A polygon inscribed in the circle, so a part beyond the reach is never taken as covered."""
    r = radius / dbu
    points = [db.Point(round(r * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                       round(r * math.sin(2 * math.pi * k / CIRCLE_POINTS))) for k in range(CIRCLE_POINTS)]
    return db.Polygon(points)


def lu_b(layout, cell):
    """N+ parts outside wells farther than 20 um from a contacted substrate tie, and the reach needed."""
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    trans = region(layout, cell, TRANS)
    outside_wells = db.Region(cell.bbox()) - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK)

    # The deck counts only N+ Activ. An npn13G2 is drawn under pSD, yet its collector
    # is an n region in the substrate, so its TRANS area counts as N+ here too.
    nplus = ((activ - psd - region(layout, cell, NSD_BLOCK)) + trans).merged() & outside_wells
    ties = ((activ & psd & outside_wells) - trans).interacting(region(layout, cell, CONT))

    if nplus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return nplus.count(), None

    def uncovered(reach):
        grown = ties.minkowski_sum(circle(reach, layout.dbu)).merged() if reach > 0 else ties
        return (nplus - grown).merged()

    parts = uncovered(LU_B_REACH).count()
    low, high = 0.0, LU_B_REACH
    while not uncovered(high).is_empty():
        low, high = high, high * 2
    while high - low > 0.05:
        middle = (low + high) / 2
        if uncovered(middle).is_empty():
            high = middle
        else:
            low = middle
    return parts, high


def wide_spacing(layer_region, rule, exclude=None):
    """Places where a wide part's edge faces other metal closer than the space over the run."""
    space, width, run = rule
    source = layer_region - exclude if exclude is not None else layer_region
    half = round(width / 2 * 1000)
    wide = source.sized(-half).sized(half)
    if wide.is_empty():
        return 0

    # Region.separation_check between a layer and its own wide part misses two wide lines
    # facing each other, so the check runs on edges: the wide part's true outline against
    # every edge of the layer. A pair of wide lines is then found from both sides, once.
    outline = wide.edges() & layer_region.edges()
    pairs = outline.separation_check(layer_region.edges(), round(space * 1000), min_projection=round(run * 1000) + 1)
    places = set()
    for pair in pairs.each():
        ends = sorted(tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])) for edge in (pair.first, pair.second))
        places.add(tuple(ends))
    return len(places)


def match_netlist(layout, cell, path):
    """The extracted netlist must hold this cell, with as many MIM capacitors as the GDS."""
    path = Path(path)
    if not path.is_file():
        raise LayoutError(f"no netlist at {path}")
    inside, capacitors = False, None
    for line in path.read_text(errors="replace").lower().splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell.name.lower()]:
            inside, capacitors = True, 0
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside and "cap_cmim" in words:
            capacitors += 1
    if capacitors is None:
        raise LayoutError(f"{path} holds no subcircuit {cell.name}")
    drawn = region(layout, cell, MIM).count()
    if capacitors != drawn:
        raise LayoutError(f"{path} has {capacitors} cap_cmim in {cell.name}, the GDS {drawn} MIM plates")


def check(layout, cell):
    if layout.dbu != 0.001:
        raise LayoutError(f"database unit {layout.dbu} um, expected 0.001")
    metals = {name: region(layout, cell, layer) for name, layer in METALS.items()}
    topmetal2 = region(layout, cell, TOPMETAL2)
    if all(metal.is_empty() for metal in metals.values()) and topmetal2.is_empty():
        raise LayoutError(f"{cell.name} holds no metal")

    box = cell.dbbox()
    figures = {"area_um2": round(box.width() * box.height(), 1)}
    parts, reach = lu_b(layout, cell)
    figures["lu_b_uncovered"] = parts
    if reach is not None:
        figures["lu_b_reach_um"] = round(reach, 2)
    figures["m1_wide_space"] = wide_spacing(metals["Metal1"], M1_WIDE)
    figures["mn_wide_space"] = sum(wide_spacing(metals[f"Metal{n}"], MN_WIDE) for n in range(2, 6))
    figures["wide10_space"] = sum(wide_spacing(metal, WIDE_10) for metal in metals.values())
    figures["tm2_wide_space"] = wide_spacing(topmetal2, TM2_WIDE, region(layout, cell, IND))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, when the file has more than one")
    parser.add_argument("--netlist", help="extracted netlist that must come from this GDS")
    args = parser.parse_args(argv)
    try:
        layout, cell = load(args.gds, args.top)
        if args.netlist:
            match_netlist(layout, cell, args.netlist)
        figures = check(layout, cell)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
