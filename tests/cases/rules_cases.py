"""Write the GDS cases of tests/test_rules.py: $PYTHON_EXE tests/cases/rules_cases.py FOLDER

CASES also holds each case's expected figures, so the test reads it without klayout.
"""
import sys

# layer numbers typed in again from the kit's layer map, not taken from tools/rules.py
LAYERS = {
    "Activ": (1, 0),
    "nSD": (7, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}
MN = ["Metal2", "Metal3", "Metal4", "Metal5"]

# far from every case, so each GDS has the layers of both rules: LU.b worst 3 um, no wide metal
BACKGROUND = [
    ("Activ", -500, -500, -499, -499),
    ("Activ", -497, -500, -496, -499),
    ("pSD", -497.5, -500.5, -495.5, -498.5),
    ("Metal1", -500, -490, -499.8, -480),
]


def tie(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2), ("pSD", x1 - 0.5, y1 - 0.5, x2 + 0.5, y2 + 0.5)]


def nplus(x1, y1, x2, y2):
    return [("Activ", x1, y1, x2, y2)]


def lines(layer, width, run, spaces, neighbour=0.2, neighbour_run=None):
    # a wide line from y = 0 up to run, with a neighbour at each (side, space)
    boxes = [(layer, 0, 0, width, run)]
    neighbour_run = neighbour_run or run
    for side, space in spaces:
        if side == "left":
            boxes.append((layer, -space - neighbour, 0, -space, neighbour_run))
        else:
            boxes.append((layer, width + space, 0, width + space + neighbour, neighbour_run))
    return boxes


# name: (boxes, exit code, {rule: (figure in um or None, passed, layer or None)})
CASES = {}

# LU.b
CASES["lu_near_far"] = (tie(0, 0, 2, 2) + nplus(14, 0, 15, 2) + nplus(-19, 0, -18, 2), 0,
                        {"LU.b": (19.0, True, None)})
CASES["lu_far_near"] = (tie(0, 0, 2, 2) + nplus(20, 0, 21, 2) + nplus(-13, 0, -12, 2), 0,
                        {"LU.b": (19.0, True, None)})
CASES["lu_beyond"] = (tie(0, 0, 2, 2) + nplus(-12, 0, -11, 2) + nplus(22, 0, 23, 2), 1,
                      {"LU.b": (21.0, False, None)})
CASES["lu_beyond_first"] = (tie(0, 0, 2, 2) + nplus(22, 0, 23, 2) + nplus(-12, 0, -11, 2), 1,
                            {"LU.b": (21.0, False, None)})
CASES["lu_diagonal"] = (tie(0, 0, 2, 2) + nplus(16, 16, 17, 17), 1,
                        {"LU.b": (21.213, False, None)})
CASES["lu_long_strip"] = (tie(0, 0, 2, 2) + nplus(4, 0, 30, 1), 1,
                          {"LU.b": (28.0, False, None)})
CASES["lu_tap_in_nwell"] = (tie(0, 0, 2, 2) + nplus(12, 0, 13, 2) + nplus(40, 0, 41, 2)
                            + [("NWell", 38, -2, 43, 4)], 0,
                            {"LU.b": (11.0, True, None)})
CASES["lu_pplus_in_nwell"] = (tie(-30, 0, -28, 2) + tie(0, 0, 2, 2) + [("NWell", -2, -2, 4, 4)]
                              + nplus(10, 0, 11, 2), 1,
                              {"LU.b": (39.0, False, None)})
CASES["lu_nsd_is_no_tie"] = (tie(-30, 0, -28, 2) + [("Activ", 0, 0, 2, 2), ("nSD", -0.5, -0.5, 2.5, 2.5)]
                             + nplus(10, 0, 11, 2), 1,
                             {"LU.b": (39.0, False, None)})

# M1.e, 0.22 um beside Metal1 wider than 0.3 um over a run above 1 um
CASES["m1_near_far"] = (lines("Metal1", 0.5, 5, [("left", 0.23), ("right", 0.30)]), 0,
                        {"M1.e": (0.23, True, "Metal1")})
CASES["m1_far_near"] = (lines("Metal1", 0.5, 5, [("left", 0.30), ("right", 0.23)]), 0,
                        {"M1.e": (0.23, True, "Metal1")})
CASES["m1_close"] = (lines("Metal1", 0.5, 5, [("left", 0.21), ("right", 0.40)]), 1,
                     {"M1.e": (0.21, False, "Metal1")})
CASES["m1_close_last"] = (lines("Metal1", 0.5, 5, [("left", 0.40), ("right", 0.21)]), 1,
                          {"M1.e": (0.21, False, "Metal1")})
CASES["m1_both_wide"] = (lines("Metal1", 0.5, 5, [("right", 0.21)], neighbour=0.5), 1,
                         {"M1.e": (0.21, False, "Metal1")})
CASES["m1_not_wide"] = (lines("Metal1", 0.3, 5, [("left", 0.19)]), 0,
                        {"M1.e": (None, True, None)})
CASES["m1_short_run"] = (lines("Metal1", 0.5, 5, [("left", 0.15)], neighbour_run=1.0), 0,
                         {"M1.e": (None, True, None)})
CASES["m1_long_run"] = (lines("Metal1", 0.5, 5, [("left", 0.15)], neighbour_run=1.2), 1,
                        {"M1.e": (0.15, False, "Metal1")})

# Mn.e, 0.24 um beside Metal2 to Metal5 wider than 0.39 um over a run above 1 um
for metal in MN:
    CASES[f"mn_e_pass_{metal}"] = (lines(metal, 0.5, 5, [("left", 0.30), ("right", 0.25)]), 0,
                                   {"Mn.e": (0.25, True, metal), "M1.e": (None, True, None)})
    CASES[f"mn_e_fail_{metal}"] = (lines(metal, 0.5, 5, [("left", 0.23), ("right", 0.35)]), 1,
                                   {"Mn.e": (0.23, False, metal)})
CASES["mn_e_both_wide"] = (lines("Metal2", 0.5, 5, [("right", 0.23)], neighbour=0.5), 1,
                           {"Mn.e": (0.23, False, "Metal2")})
CASES["mn_e_not_wide"] = (lines("Metal2", 0.39, 5, [("left", 0.21)]), 0,
                          {"Mn.e": (None, True, None)})

# Mn.f, 0.6 um where width and run both pass 10 um
for metal in MN:
    CASES[f"mn_f_pass_{metal}"] = (lines(metal, 12, 20, [("left", 0.9), ("right", 0.62)], neighbour=0.5), 0,
                                   {"Mn.f": (0.62, True, metal), "Mn.e": (0.62, True, metal)})
    CASES[f"mn_f_fail_{metal}"] = (lines(metal, 12, 20, [("left", 0.58), ("right", 0.9)], neighbour=0.5), 1,
                                   {"Mn.f": (0.58, False, metal), "Mn.e": (0.58, True, metal)})
CASES["mn_f_short_run"] = (lines("Metal3", 12, 20, [("left", 0.3)], neighbour=0.5, neighbour_run=9), 0,
                           {"Mn.f": (None, True, None), "Mn.e": (0.3, True, "Metal3")})
CASES["mn_f_not_wide"] = (lines("Metal3", 10, 20, [("left", 0.3)], neighbour=0.5), 0,
                          {"Mn.f": (None, True, None)})

# TM2.bR, 5 um beside TopMetal2 wider than 5 um over a run above 50 um
CASES["tm2_pass"] = (lines("TopMetal2", 6, 60, [("left", 6.0), ("right", 5.2)], neighbour=2), 0,
                     {"TM2.bR": (5.2, True, "TopMetal2")})
CASES["tm2_fail"] = (lines("TopMetal2", 6, 60, [("left", 4.8), ("right", 6.0)], neighbour=2), 1,
                     {"TM2.bR": (4.8, False, "TopMetal2")})
CASES["tm2_not_wide"] = (lines("TopMetal2", 5, 60, [("left", 3.0)], neighbour=2), 0,
                         {"TM2.bR": (None, True, None)})
CASES["tm2_short_run"] = (lines("TopMetal2", 6, 60, [("left", 3.0)], neighbour=2, neighbour_run=50), 0,
                          {"TM2.bR": (None, True, None)})


def write(folder):
    import klayout.db as db

    for name, (boxes, _, _) in CASES.items():
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in BACKGROUND + boxes:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        layout.write(f"{folder}/{name}.gds")

    # refused: none of one rule's layers, or two top cells
    for name, layers in (("no_activ", ["Metal1"]), ("no_metal", ["Activ", "pSD"])):
        layout = db.Layout()
        top = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in BACKGROUND:
            if layer in layers:
                top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
        layout.write(f"{folder}/{name}.gds")

    layout = db.Layout()
    for name in ("first", "second"):
        top = layout.create_cell(name)
        for layer, x1, y1, x2, y2 in BACKGROUND:
            top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))
    layout.write(f"{folder}/two_tops.gds")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: rules_cases.py FOLDER")
    write(sys.argv[1])
