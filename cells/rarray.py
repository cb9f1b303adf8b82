"""Type out cells/rarray.sch and cells/rarray_plain.sch: python3 cells/rarray.py FOLDER"""
import pathlib
import sys

from sheet import Sheet

CHANNEL = ("9u", "7.5u", 1)
SEGMENT = ("1u", "84.45u")
SEGMENTS = 8
CELLS = 8
PAIR_PITCH = 800
PLAIN_PITCH = 360
STEP = 100

CHANNEL_REASON = ("Two series halves of a 15 um channel, 9 um wide so the conductance "
                  "suits 10 pF and 20 pF at 300 kHz; 135 um^2 in all for vt matching.")
LEG_REASON = "Eighth of a 1 Mohm leg, straight and 1 um wide for matching."
TYPED = "Typed out by cells/rarray.py. Edit the script rather than this file."


def channel(sheet, k, x, flip):
    upper = sheet.mos("nmos", f"M{k}a", x, -STEP, CHANNEL, flip)
    lower = sheet.mos("nmos", f"M{k}b", x, STEP, CHANNEL, flip)
    sheet.wire(upper["S"], lower["D"])
    sheet.name_wire((upper["S"][0], 0), f"mid{k}")
    sheet.wire(upper["G"], lower["G"])

    bar = upper["B"][0] + (-80 if flip else 80)
    sheet.wire(upper["B"], (bar, -STEP), (bar, STEP), lower["B"])
    return upper, lower, (bar, 0)


def leg(sheet, k, x, side, gate):
    # end a above the gate node at y = 0, end b below it
    sign = -1 if side == "a" else 1
    nodes = [f"{side}{k}"] + [f"r{side}{k}_{i}" for i in range(1, SEGMENTS)] + [gate]
    for i in range(SEGMENTS):
        centre = sign * STEP * (SEGMENTS - i)
        sheet.rhigh(f"R{side}{k}_{i + 1}", x, centre, SEGMENT, "vss", upward=side == "b")
        if i:
            sheet.wire((x, centre + sign * 30), (x, centre + sign * (STEP - 30)))
            sheet.name_wire((x, centre + sign * STEP // 2), nodes[i])
    sheet.wire((x, sign * (STEP - 30)), (x, 0))
    return (x, sign * (STEP * SEGMENTS + 30))


def linearized_cell(sheet, k, x, flip, leg_x, gate):
    upper, lower, body = channel(sheet, k, x, flip)
    top = leg(sheet, k, leg_x, "a", gate)
    bottom = leg(sheet, k, leg_x, "b", gate)
    column = upper["D"][0]
    sheet.wire(top, (leg_x, -920), (column, -920), upper["D"])
    sheet.wire(bottom, (leg_x, 920), (column, 920), lower["S"])
    sheet.wire((upper["G"][0], 0), (leg_x, 0))
    sheet.port((leg_x, -920), f"a{k}", k, left=flip)
    sheet.port((leg_x, 920), f"b{k}", CELLS + k, left=flip)
    sheet.text(f"cell {k}", min(column, leg_x) + 40, -1000, 0.3)
    return body


def linearized(folder):
    sheet = Sheet("rarray: eight linearized resistor cells, whose gate nodes m0 to m3 are shared by pairs. " + TYPED, -400, -1100)
    for pair in range(CELLS // 2):
        x = pair * PAIR_PITCH
        gate = f"m{pair}"
        left = linearized_cell(sheet, 2 * pair, x + 100, True, x + 240, gate)
        right = linearized_cell(sheet, 2 * pair + 1, x + 540, False, x + 400, gate)

        sheet.wire((x + 240, 0), (x + 320, 0), (x + 400, 0))
        sheet.wire((x + 320, 0), (x + 320, 40))
        sheet.port((x + 320, 40), gate, 2 * CELLS + pair, left=False)

        sheet.label(right, "vss", right=True)
        if pair:
            sheet.label(left, "vss")
        else:
            sheet.wire(left, (left[0] - 60, 0))
            sheet.port((left[0] - 60, 0), "vss", 2 * CELLS + 4)

    sheet.text(CHANNEL_REASON, -400, -240, width=28)
    sheet.text(LEG_REASON, 95, -880, width=26)
    sheet.write(folder / "rarray.sch")


def plain(folder):
    sheet = Sheet("rarray_plain: the eight resistor cells as plain transistors on one fixed gate voltage vg, "
                  "for the comparison copy. " + TYPED, -400, -420)
    for k in range(CELLS):
        x = k * PLAIN_PITCH
        upper, lower, body = channel(sheet, k, x + 100, False)
        sheet.wire(upper["D"], (upper["D"][0], -200))
        sheet.wire(lower["S"], (lower["S"][0], 200))
        sheet.port((upper["D"][0], -200), f"a{k}", k, left=False)
        sheet.port((lower["S"][0], 200), f"b{k}", CELLS + k, left=False)
        sheet.wire(lower["G"], (lower["G"][0], 260))
        sheet.text(f"cell {k}", x + 60, -300, 0.3)
        if k:
            sheet.label(body, "vss", right=True)
        else:
            sheet.wire(body, (body[0] + 60, 0))
            sheet.port((body[0] + 60, 0), "vss", 2 * CELLS + 1, left=False)

    sheet.wire((-60, 260), ((CELLS - 1) * PLAIN_PITCH + 80, 260))
    sheet.port((-60, 260), "vg", 2 * CELLS)
    sheet.text(CHANNEL_REASON, -400, -240, width=28)
    sheet.write(folder / "rarray_plain.sch")


if len(sys.argv) != 2:
    sys.exit("usage: python3 cells/rarray.py FOLDER")
folder = pathlib.Path(sys.argv[1])
linearized(folder)
plain(folder)
