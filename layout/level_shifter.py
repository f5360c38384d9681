"""Level shifter layout: python3 layout/level_shifter.py OUT.gds"""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("level_shifter")
POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(n, 0) for n in (5, 6, 8, 19, 10))
NWELL, PSD, THICK_OXIDE = (layout.layer(n, 0) for n in (31, 14, 44))
METAL1_LABEL, METAL2_LABEL = layout.layer(8, 25), layout.layer(10, 25)

# Heights in nm. Nmos tops sit on y = 0 and pmos bottoms on PMOS_Y. The channel
# between them holds the gate contacts and one metal2 track for each signal.
PMOS_Y = 4200
IN_Y, INB_Y, XA_Y, XB_Y, XC_Y = 1000, 1600, 2200, 2800, 3400
XD_Y = XB_Y
NMOS_GATE_Y, PMOS_GATE_Y = 260, PMOS_Y - 260
VSS_Y, RAIL_Y = -11900, 25600

# Columns in nm: LV inverter, MK, the pair about CENTRE, MLP upright, then the
# three driver stages. xd shares the xb height, to the right of MLP.
LV_X, MK_X, PAIR_X, CENTRE = 0, 3000, 6000, 7430
MLP_X = 10400
DRIVER1_X, DRIVER2_X, DRIVER3_X = 11200, 13300, 15400
RIGHT = 17200


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y, rotate=0, mirror=False):
    """Place a kit PCell; mirror flips it left to right about x."""
    cell = layout.create_cell(pcell, "SG13_dev", params)
    transform = pya.Trans(2, True, x, y) if mirror else pya.Trans(rotate, False, x, y)
    top.insert(pya.CellInstArray(cell.cell_index(), transform))


def mirrored(x):
    return 2 * CENTRE - x


def contact(x, y):
    box(CONT, x - 80, y - 80, x + 80, y + 80)
    box(METAL1, x - 85, y - 130, x + 85, y + 130)


def via(x, y):
    box(METAL1, x - 105, y - 145, x + 105, y + 145)
    box(VIA1, x - 95, y - 95, x + 95, y + 95)
    box(METAL2, x - 145, y - 140, x + 145, y + 140)


def gate_via(x, y):
    """Poly contact with a via on top, its metal1 large enough to stand alone."""
    contact(x, y)
    via(x, y)
    box(METAL1, x - 130, y - 180, x + 130, y + 180)


def wire(x, y1, y2, width=160):
    box(METAL1, x - width // 2, y1, x + width // 2, y2)


def track(y, *xs):
    for x in xs:
        via(x, y)
    box(METAL2, min(xs) - 145, y - 140, max(xs) + 145, y + 140)


def nmos_gate(x, length, y=NMOS_GATE_Y):
    """Poly pad over the top of an nmos finger at x (its origin), with the contact."""
    box(POLY, x + 340, 100, x + 340 + length, 420)
    contact(x + 340 + length // 2, y)


def pmos_gate(x, length):
    box(POLY, x + 340, PMOS_Y - 420, x + 340 + length, PMOS_Y - 100)
    contact(x + 340 + length // 2, PMOS_GATE_Y)


# LV inverter, gates joined through the channel: vss | MI2 | inb, vdd | MI1 | inb
place("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, LV_X, -1000)
place("pmos", {"w": "3u", "l": "0.13u", "ng": "1"}, LV_X, PMOS_Y)
box(POLY, LV_X + 340, 100, LV_X + 470, PMOS_Y - 100)
box(POLY, LV_X + 100, IN_Y - 170, LV_X + 470, IN_Y + 170)
gate_via(LV_X + 265, IN_Y)
wire(LV_X + 660, -1000, PMOS_Y + 3000)
wire(LV_X + 150, VSS_Y + 500, -1000)

# MK, its drain joined to MN1's over the top of the row
place("nmosHV", {"w": "0.3u", "l": "2u", "ng": "1"}, MK_X, -300)
nmos_gate(MK_X, 2000)
wire(MK_X + 1340, NMOS_GATE_Y, XB_Y)
box(METAL1, MK_X + 2450, -100, PAIR_X + 230, 200)
wire(MK_X + 150, VSS_Y + 500, -300)

# Cross-coupled pair, mirrored about CENTRE, drains outside and sources inside
for side in (1, -1):
    def at(x):
        return x if side > 0 else mirrored(x)

    place("nmosHV", {"w": "10u", "l": "0.45u", "ng": "1"}, at(PAIR_X), -10000, mirror=side < 0)
    place("pmosHV", {"w": "0.8u", "l": "0.6u", "ng": "1"}, at(PAIR_X), PMOS_Y, mirror=side < 0)
    box(POLY, at(PAIR_X + 340), 100, at(PAIR_X + 790), 420)
    contact(at(PAIR_X + 565), NMOS_GATE_Y)
    box(POLY, at(PAIR_X + 340), PMOS_Y - 420, at(PAIR_X + 940), PMOS_Y - 100)
    contact(at(PAIR_X + 640), PMOS_GATE_Y)
    wire(at(PAIR_X + 150), 0, PMOS_Y)
    wire(at(PAIR_X + 980), VSS_Y + 500, -10000)
    wire(at(PAIR_X + 1130), PMOS_Y + 500, RAIL_Y + 100)

# Gates: MN1 from in, MN2 from inb, MP1 from xb, MP2 from xa
wire(PAIR_X + 565, NMOS_GATE_Y, IN_Y)
wire(mirrored(PAIR_X + 565), NMOS_GATE_Y, INB_Y)
wire(PAIR_X + 640, XB_Y, PMOS_GATE_Y)
wire(mirrored(PAIR_X + 640), XA_Y, PMOS_GATE_Y)

# Driver, each stage with its gates joined through the channel
for x, nmos_w, pmos_w in ((DRIVER1_X, "1u", "3u"), (DRIVER2_X, "4u", "3u"), (DRIVER3_X, "10u", "20u")):
    nmos_height = int(float(nmos_w[:-1]) * 1000)
    pmos_height = int(float(pmos_w[:-1]) * 1000)
    place("nmosHV", {"w": nmos_w, "l": "0.45u", "ng": "1"}, x, -nmos_height)
    place("pmosHV", {"w": pmos_w, "l": "0.45u", "ng": "1"}, x, PMOS_Y)
    box(POLY, x + 340, 100, x + 790, PMOS_Y - 100)
    wire(x + 980, -nmos_height, PMOS_Y + pmos_height)
    wire(x + 150, VSS_Y + 500, -nmos_height)
    wire(x + 150, PMOS_Y + pmos_height, RAIL_Y + 100)
gate_via(DRIVER1_X + 565, XA_Y)
gate_via(DRIVER2_X + 565, XD_Y)
gate_via(DRIVER3_X + 565, XC_Y)
top.shapes(METAL1_LABEL).insert(pya.Text("out_h", DRIVER3_X + 980, 2000))

# MLP upright: drain at its foot on xb, source at its head on vddh, gate
# contact on a pad to its right, tied down to vss.
place("pmosHV", {"w": "0.3u", "l": "20u", "ng": "1"}, MLP_X, PMOS_Y, rotate=1)
box(POLY, MLP_X, PMOS_Y + 600, MLP_X + 460, PMOS_Y + 1000)
box(CONT, MLP_X + 220, PMOS_Y + 720, MLP_X + 380, PMOS_Y + 880)
box(METAL1, MLP_X + 220, VSS_Y + 500, MLP_X + 380, PMOS_Y + 930)
wire(MLP_X - 150, XB_Y, PMOS_Y + 230)
wire(MLP_X - 150, PMOS_Y + 20450, RAIL_Y + 100)

# Metal2 tracks through the channel
track(IN_Y, LV_X + 265, PAIR_X + 565)
track(INB_Y, LV_X + 660, mirrored(PAIR_X + 565))
track(XA_Y, PAIR_X + 150, mirrored(PAIR_X + 640))
box(METAL2, mirrored(PAIR_X + 640), XA_Y - 140, DRIVER1_X + 565, XA_Y + 140)
track(XB_Y, MK_X + 1340, PAIR_X + 640, mirrored(PAIR_X + 150), MLP_X - 150)
track(XD_Y, DRIVER1_X + 980, DRIVER2_X + 565)
track(XC_Y, DRIVER2_X + 980, DRIVER3_X + 565)
top.shapes(METAL2_LABEL).insert(pya.Text("in", LV_X + 265, IN_Y))

# Rails and ties: vddh over the HV wells, vdd beside the LV pmos, vss along the bottom
place("ntap1", {"w": f"{(RIGHT - 5600) / 1000}u", "l": "1u"}, 5600, RAIL_Y)
place("ntap1", {"w": "1u", "l": "1u"}, LV_X - 100, PMOS_Y + 4000)
place("ptap1", {"w": f"{(RIGHT + 400) / 1000}u", "l": "1u"}, -400, VSS_Y)
box(METAL1, 5600, RAIL_Y + 30, RIGHT, RAIL_Y + 970)
box(METAL1, LV_X - 100, PMOS_Y + 4030, LV_X + 900, PMOS_Y + 4970)
wire(LV_X + 150, PMOS_Y + 3000, PMOS_Y + 4100)
box(METAL1, -400, VSS_Y + 30, RIGHT, VSS_Y + 970)
for text, x, y in (("vddh", 9000, RAIL_Y + 500), ("vdd", LV_X + 400, PMOS_Y + 4500), ("vss", 6000, VSS_Y + 500)):
    top.shapes(METAL1_LABEL).insert(pya.Text(text, x, y))

# A second vddh tie sits at the foot of the well. Beside MB3 the well is over
# 20 um tall, and the tie at its head alone fails the latch-up rule LU.a.
place("ntap1", {"w": "1u", "l": "1u"}, 4300, PMOS_Y + 600)
box(METAL1, 4380, PMOS_Y + 1300, mirrored(PAIR_X + 1050), PMOS_Y + 1560)

# Wells, implant and thick oxide drawn whole over each group, so no PCell edge leaves a notch
box(NWELL, LV_X - 500, PMOS_Y - 400, LV_X + 1300, PMOS_Y + 5400)
box(NWELL, 3680, PMOS_Y - 620, RIGHT + 620, RAIL_Y + 1620)
box(PSD, 5700, PMOS_Y - 500, RIGHT - 300, PMOS_Y + 20860)
box(THICK_OXIDE, 2200, -10600, RIGHT + 620, RAIL_Y + 1620)

layout.write(sys.argv[1])
