#!/usr/bin/env python3
"""Measure LU.b and the wide-metal spaces of SG13G2 on a GDS: $PYTHON_EXE tools/rules.py FILE.gds

Exit status 1 means a violation, 2 a rule that could not be measured.
"""
import math
import pathlib
import sys

import klayout.db as db

# GDS layer and datatype, from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METALS = {
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

TIE_REACH = 20.0
CIRCLE_POINTS = 128
RESOLUTION = 0.002
SEARCH_MARGIN = 2.0

# name, layers, least space, line wider than, parallel run above (um)
SPACING = [
    ("M1.e", ["Metal1"], 0.22, 0.3, 1.0),
    ("Mn.e", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.24, 0.39, 1.0),
    ("Mn.f", ["Metal2", "Metal3", "Metal4", "Metal5"], 0.6, 10.0, 10.0),
    ("TM2.bR", ["TopMetal2"], 5.0, 5.0, 50.0),
]


class CannotRun(Exception):
    pass


def load(path):
    if not path.is_file():
        raise CannotRun(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CannotRun(f"{path}: unreadable GDS ({str(error).splitlines()[0]})") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise CannotRun(f"{path}: the GDS holds {len(tops)} top cells, where one is measured")
    return layout, tops[0]


def shapes(layout, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def point(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f})"


def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
                       for k in range(CIRCLE_POINTS)])


def reached(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - ties.minkowski_sum(circle(radius))


def latchup(layout):
    activ = shapes(layout, ACTIV)
    if activ.is_empty():
        raise CannotRun("LU.b: the GDS has no Activ")

    # as in the kit's deck, N+ is Activ outside pSD and nSD block, a substrate tie is Activ
    # under pSD in the p-well, and the p-well is the extent outside NWell and PWell block.
    # the deck's tie needs no contact, so none is asked for here
    pwell = db.Region(layout.top_cell().bbox()) - shapes(layout, NWELL) - shapes(layout, PWELL_BLOCK)
    psd = shapes(layout, PSD)
    nplus = (activ - psd - shapes(layout, NSD_BLOCK)) & pwell
    ties = activ & psd & pwell

    if nplus.is_empty():
        return True, "LU.b     no N+ Activ outside NWell to check  pass"
    if ties.is_empty():
        return False, f"LU.b     no substrate tie for N+ at {point(layout, nplus.bbox())}; limit {TIE_REACH:g} um  FAIL"

    # the deck flags only N+ shapes wholly out of reach, but every point of N+ is held to it here
    span = (nplus + ties).bbox()
    low, high = 0, math.ceil(math.hypot(span.width(), span.height()))
    while high - low > max(1, round(RESOLUTION / layout.dbu)):
        middle = (low + high) // 2
        if reached(nplus, ties, middle).is_empty():
            high = middle
        else:
            low = middle
    worst = high * layout.dbu
    where = point(layout, reached(nplus, ties, low).bbox())
    passed = worst <= TIE_REACH
    return passed, (f"LU.b     worst {worst:.3f} um at {where} from N+ to a substrate tie; "
                    f"limit {TIE_REACH:g} um  {'pass' if passed else 'FAIL'}")


def spacing(layout, metals, rule):
    name, layers, space, width, run = rule
    half = round(width / 2 / layout.dbu)
    least = None
    for layer in layers:
        metal = metals[layer]
        if metal.is_empty():
            continue
        # opening by half the width keeps only the parts wider than the width
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            continue
        # shielding is off because a wide neighbour lies in both inputs and its own edges would
        # hide the space. the kit's deck keeps it on and misses two wide lines side by side
        pairs = metal.separation_check(wide, round((space + SEARCH_MARGIN) / layout.dbu), False,
                                       db.Region.Euclidian, None, round(run / layout.dbu) + 1, None, False)
        for pair in pairs.each():
            distance = pair.distance() * layout.dbu
            if least is None or distance < least[0]:
                least = (distance, layer, point(layout, pair.bbox()))
    if least is None:
        return True, (f"{name:8} no space under {space + SEARCH_MARGIN:g} um beside a line wider than {width:g} um "
                      f"over a run above {run:g} um  pass")
    distance, layer, where = least
    passed = distance >= space - layout.dbu / 2
    return passed, (f"{name:8} least {distance:.3f} um on {layer} at {where}; "
                    f"limit {space:g} um  {'pass' if passed else 'FAIL'}")


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: rules.py FILE.gds")
    try:
        layout, _ = load(pathlib.Path(sys.argv[1]))
        results = [latchup(layout)]
        metals = {layer: shapes(layout, number) for layer, number in METALS.items()}
        if all(metal.is_empty() for metal in metals.values()):
            raise CannotRun("spacing: the GDS has none of Metal1 to Metal5 or TopMetal2")
        results += [spacing(layout, metals, rule) for rule in SPACING]
    except CannotRun as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    for _, line in results:
        print(line)
    return 0 if all(passed for passed, _ in results) else 1


if __name__ == "__main__":
    sys.exit(main())
