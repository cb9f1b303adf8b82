"""Type out cells/tune_dac.sch: python3 cells/tune_dac.py FOLDER"""
import pathlib
import sys

from sheet import Sheet

UNIT_DIODES = 16
OFFSET_UNITS = 7
PEDESTAL_DIODES = 3
PEDESTAL_SOURCES = 6
OUTPUT_UNITS = 6
BITS = 6

UNIT = ("0.5u", "10u", 1)
PED = ("2u", "10u", 1)
SWITCH = ("1u", "0.5u", 1)
NUNIT = ("8u", "10u", 1)
PUNIT = ("20u", "2u", 2)
SEGMENT = ("1u", "84.45u")

PITCH = 140
PORTS = ["vdd", "vss", "iu", "iped"] + [f"d{bit}" for bit in range(BITS)] + \
        [f"m{cell}" for cell in range(4)] + ["s1p", "s1n", "s2p", "s2n"]


class Dac(Sheet):
    def port_named(self, point, net, left=True):
        self.port(point, net, PORTS.index(net), left)

    def body(self, pins, net):
        x, y = pins["B"]
        self.wire((x, y), (x + 40, y))
        self.label((x + 40, y), net, right=True)

    def reason(self, words, x, y, units=1):
        self.text(words, x, y, width=max(units, 2) * PITCH // 5)


def pmos_row(sheet, names, x, y, size, gate, drains, gate_port=None):
    # drains holds (net, count, diode, reason) per group; a diode group ties its drain bus to the gate bus
    first = x
    index = 0
    for net, count, diode, reason in drains:
        start = x
        for _ in range(count):
            pins = sheet.mos("pmos", names[index], x, y, size)
            sheet.wire(pins["S"], (x + 20, y - 60))
            sheet.wire(pins["G"], (x - 40, y), (x - 40, y + 60))
            sheet.wire(pins["D"], (x + 20, y + 100))
            sheet.body(pins, "vdd")
            index += 1
            x += PITCH
        sheet.wire((start + 20, y + 100), (x - PITCH + 20, y + 100))
        if diode:
            sheet.wire((start - 40, y + 60), (start - 40, y + 100), (start + 20, y + 100))
        elif net:
            sheet.wire((start + 20, y + 100), (start + 20, y + 140))
            sheet.label((start + 20, y + 140), net)
        sheet.reason(reason, start - 40, y - 160, count)
        x += PITCH
    last = x - 2 * PITCH
    sheet.wire((first + 20, y - 60), (last + 20, y - 60))
    sheet.wire((first - 40, y + 60), (last - 40, y + 60))
    end = (first - 100, y + 60)
    sheet.wire((first - 40, y + 60), end)
    if gate_port:
        sheet.port_named(end, gate)
    else:
        sheet.label(end, gate)
    return (first + 20, y - 60), x


def unit_sources(sheet, y):
    names = [f"Mud{k}" for k in range(UNIT_DIODES)] + [f"Mo{k}" for k in range(OFFSET_UNITS)]
    rail, x = pmos_row(sheet, names, 0, y, UNIT, "iu", [
        ("iu", UNIT_DIODES, True, f"Unit diode, {UNIT_DIODES} units take the reference of {2 * UNIT_DIODES} i_u."),
        ("sum", OFFSET_UNITS, False, f"Offset unit, always on, adds {OFFSET_UNITS} steps to the pedestal."),
    ], gate_port=True)
    sheet.wire(rail, (rail[0] - 120, rail[1]))
    sheet.port_named((rail[0] - 120, rail[1]), "vdd")

    names = [f"Mqd{k}" for k in range(PEDESTAL_DIODES)] + [f"Mqs{k}" for k in range(PEDESTAL_SOURCES)]
    pedestal = x + 2 * PITCH
    rail, _ = pmos_row(sheet, names, pedestal, y, PED, "iped", [
        ("iped", PEDESTAL_DIODES, True, f"Pedestal diode, {PEDESTAL_DIODES} units."),
        ("sum", PEDESTAL_SOURCES, False,
         f"Pedestal source, {PEDESTAL_SOURCES} units on {PEDESTAL_DIODES} diodes put 2 i_ped into the sum."),
    ], gate_port=True)
    sheet.label(rail, "vdd")


def switches(sheet, bit, x, y):
    steer = sheet.mos("pmos", f"Ms{bit}", x, y + 220, SWITCH)
    dump = sheet.mos("pmos", f"Mx{bit}", x + PITCH, y + 220, SWITCH)
    for pins in (steer, dump):
        sheet.wire(pins["S"], (pins["S"][0], y + 100))
        sheet.body(pins, "vdd")
    sheet.wire(steer["D"], (steer["D"][0], y + 420))
    sheet.wire(dump["D"], (dump["D"][0], y + 280))
    sheet.label((dump["D"][0], y + 280), "vss")
    sheet.label(steer["G"], f"dn{bit}")
    sheet.label(dump["G"], f"d{bit}")

    x += 2 * PITCH + 60
    up = sheet.mos("pmos", f"Mip{bit}", x, y + 220, SWITCH)
    down = sheet.mos("nmos", f"Min{bit}", x, y + 340, SWITCH)
    sheet.wire(up["S"], (x + 20, y + 160))
    sheet.label((x + 20, y + 160), "vdd")
    sheet.wire(up["D"], down["D"])
    sheet.name_wire((x + 20, y + 280), f"dn{bit}")
    sheet.wire(down["S"], (x + 20, y + 390))
    sheet.label((x + 20, y + 390), "vss")
    sheet.wire(up["G"], down["G"])
    sheet.wire((x - 20, y + 280), (x - 60, y + 280))
    sheet.port_named((x - 60, y + 280), f"d{bit}")
    sheet.body(up, "vdd")
    sheet.body(down, "vss")


def bit_sources(sheet, bits, y):
    if 0 in bits:
        sheet.text("Ms steers the bit into the sum when d is high, and Mx dumps it to vss when d is low. "
                   "Mip and Min make dn from d.", -420, y + 190, width=60)
    x = 0
    for bit in bits:
        units = 2 ** bit
        columns = max(units, 4)
        for k in range(units):
            pins = sheet.mos("pmos", f"Mb{bit}u{k}", x + k * PITCH, y, UNIT)
            sheet.wire(pins["S"], (pins["S"][0], y - 60))
            sheet.wire(pins["G"], (pins["G"][0] - 20, y), (pins["G"][0] - 20, y + 60))
            sheet.wire(pins["D"], (pins["D"][0], y + 100))
            sheet.body(pins, "vdd")
        sheet.wire((x + 20, y + 100), (x + max(units - 1, 1) * PITCH + 20, y + 100))
        sheet.name_wire((x + 80, y + 100), f"b{bit}")
        switches(sheet, bit, x, y)
        sheet.reason(f"Bit {bit}, {units} unit source{'s' if units > 1 else ''} steered to the sum "
                     "or dumped to vss.", x - 40, y - 160, columns)
        x += (columns + 1) * PITCH
    end = x - 2 * PITCH
    sheet.wire((-100, y - 60), (end + 20, y - 60))
    sheet.label((-100, y - 60), "vdd")
    sheet.wire((-100, y + 60), (end - 40, y + 60))
    sheet.label((-100, y + 60), "iu")
    sheet.wire((-100, y + 420), (end + 20, y + 420))
    sheet.label((-100, y + 420), "sum")


def sinks(sheet, y):
    groups = [
        ([f"d{k}" for k in range(4)], "sum", "Sum diode, 0.5 i_cell unit."),
        ([f"s1p{k}" for k in range(3)], "s1p", "Sink unit, 1.5 i_cell at s1p."),
        ([f"s1n{k}" for k in range(3)], "s1n", "Sink unit, 1.5 i_cell at s1n."),
        (["s2p0"], "s2p", "Sink unit, 0.5 i_cell at s2p."),
        (["s2n0"], "s2n", "Sink unit, 0.5 i_cell at s2n."),
        ([f"f{k}" for k in range(4)], "pg", "Feed to the output mirror, 2 i_cell."),
    ]
    x = 0
    for names, drain, reason in groups:
        start = x
        for name in names:
            pins = sheet.mos("nmos", f"Mn{name}", x, y, NUNIT)
            sheet.wire(pins["D"], (x + 20, y - 100))
            sheet.wire(pins["G"], (x - 40, y), (x - 40, y - 60))
            sheet.body(pins, "vss")
            sheet.rhigh(f"Rn{name}a", x + 20, y + 100, SEGMENT, "vss")
            sheet.rhigh(f"Rn{name}b", x + 20, y + 200, SEGMENT, "vss")
            sheet.wire(pins["S"], (x + 20, y + 70))
            sheet.name_wire((x + 20, y + 50), f"n{name}s")
            sheet.wire((x + 20, y + 130), (x + 20, y + 170))
            sheet.name_wire((x + 20, y + 150), f"n{name}m")
            sheet.wire((x + 20, y + 230), (x + 20, y + 280))
            x += PITCH
        sheet.wire((start + 20, y - 100), (x - PITCH + 20, y - 100))
        if drain == "sum":
            sheet.wire((start - 40, y - 60), (start - 40, y - 100), (start + 20, y - 100))
        else:
            sheet.wire((start + 20, y - 100), (start + 20, y - 140))
            if drain == "pg":
                sheet.label((start + 20, y - 140), drain)
            else:
                sheet.port_named((start + 20, y - 140), drain, left=False)
        sheet.reason(reason, start - 40, y - 260, len(names))
        if start == 0:
            sheet.reason("Degeneration, two array segments.", start - 380, y + 120, 2)
        x += PITCH
    end = x - 2 * PITCH
    sheet.wire((-100, y - 60), (end - 40, y - 60))
    sheet.label((-100, y - 60), "sum")
    sheet.wire((-100, y + 280), (end + 20, y + 280))
    sheet.port_named((-100, y + 280), "vss")


def outputs(sheet, y):
    groups = [([f"d{k}" for k in range(OUTPUT_UNITS)], "pg",
               f"Output mirror diode, 2 i_cell over {OUTPUT_UNITS} units.")]
    groups += [([f"m{cell}{k}" for k in range(OUTPUT_UNITS)], f"m{cell}",
                f"Output unit, 2 i_cell into m{cell} over {OUTPUT_UNITS} units.") for cell in range(4)]
    x = 0
    for names, drain, reason in groups:
        start = x
        for name in names:
            pins = sheet.mos("pmos", f"Mp{name}", x, y, PUNIT)
            sheet.rhigh(f"Rp{name}", x + 20, y - 100, SEGMENT, "vss")
            sheet.wire(pins["S"], (x + 20, y - 70))
            sheet.name_wire((x + 20, y - 50), f"p{name}s")
            sheet.wire((x + 20, y - 130), (x + 20, y - 180))
            sheet.wire(pins["G"], (x - 40, y), (x - 40, y + 60))
            sheet.wire(pins["D"], (x + 20, y + 100))
            sheet.body(pins, "vdd")
            x += PITCH
        sheet.wire((start + 20, y + 100), (x - PITCH + 20, y + 100))
        if drain == "pg":
            sheet.wire((start - 40, y + 60), (start - 40, y + 100), (start + 20, y + 100))
        else:
            sheet.wire((start + 20, y + 100), (start + 20, y + 140))
            sheet.port_named((start + 20, y + 140), drain, left=False)
        sheet.reason(reason, start - 40, y - 300, len(names))
        if start == 0:
            sheet.reason("Degeneration, one array segment keeps the drop near v_c / 12.", start - 380, y - 140, 2)
        x += PITCH
    end = x - 2 * PITCH
    sheet.wire((-100, y - 180), (end + 20, y - 180))
    sheet.label((-100, y - 180), "vdd")
    sheet.wire((-100, y + 60), (end - 40, y + 60))
    sheet.label((-100, y + 60), "pg")


if len(sys.argv) != 2:
    sys.exit("usage: python3 cells/tune_dac.py FOLDER")
sheet = Dac("tune_dac: 6-bit binary-weighted PMOS current DAC with pedestal, sinks and output mirror. "
            "Typed out by cells/tune_dac.py. Edit the script rather than this file.", -400, -500)
unit_sources(sheet, 0)
bit_sources(sheet, range(5), 700)
bit_sources(sheet, [5], 1500)
sinks(sheet, 2300)
outputs(sheet, 3000)
sheet.write(pathlib.Path(sys.argv[1]) / "tune_dac.sch")
