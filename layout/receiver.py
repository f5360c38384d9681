"""Receiver layout: python3 layout/receiver.py OUT.gds"""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("receiver")
POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(n, 0) for n in (5, 6, 8, 19, 10))
NWELL, PSD, THICK_OXIDE = (layout.layer(n, 0) for n in (31, 14, 44))
METAL1_LABEL = layout.layer(8, 25)

# Heights in nm. Nmos tops sit on y = 0, pmos bottoms on PMOS_Y, and the gates,
# their contacts and the metal2 tracks fill the channel between the rows.
PMOS_Y = 3400
TRIP_Y, TRIP_B_Y, VDDH_Y, HOLD_Y, OUT_B_Y = 1200, 1700, 1700, 2200, 2700
RAIL_Y, VSS_Y = 6420, -2900
CENTRE = 9800  # latch mirror line


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y, mirror=False):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(2, True, x, y) if mirror else pya.Trans(x, y)))


def contact(x, y, pad=None):
    """Poly contact at (x, y) with its metal1; pad gives the poly pad (x1, y1, x2, y2) where the finger is thin."""
    if pad:
        box(POLY, *pad)
    box(CONT, x - 80, y - 80, x + 80, y + 80)
    box(METAL1, x - 85, y - 130, x + 85, y + 130)


def via(x, y):
    box(METAL1, x - 105, y - 145, x + 105, y + 145)
    box(VIA1, x - 95, y - 95, x + 95, y + 95)
    box(METAL2, x - 145, y - 140, x + 145, y + 140)


def wire(x, y1, y2, width=160):
    box(METAL1, x - width // 2, y1, x + width // 2, y2)


def track(y, *xs):
    for x in xs:
        via(x, y)
    box(METAL2, min(xs) - 145, y - 140, max(xs) + 145, y + 140)


# Schmitt stacks, shared diffusion: trip | MP2 | stack_p | MP1 | vddh, trip | MN2 | stack_n | MN1 | vss
place("pmosHV", {"w": "4.8u", "l": "0.4u", "ng": "2"}, 2000, PMOS_Y)
place("nmosHV", {"w": "1.2u", "l": "0.45u", "ng": "2"}, 2000, -600)
# All four gates on line, joined in poly across the channel
box(POLY, 2340, PMOS_Y - 520, 3520, PMOS_Y - 100)
box(POLY, 2340, 100, 3620, 520)
box(POLY, 2340, 100, 2740, PMOS_Y - 100)
contact(2560, 2200)
box(METAL1, 2430, 2020, 2690, 2380)
wire(2150, -100, PMOS_Y + 100)
top.shapes(METAL1_LABEL).insert(pya.Text("line", 2560, 2200))

# Feedback pair beside the stack midpoints: vss | MPF | stack_p and vddh | MNF | stack_n
place("pmosHV", {"w": "1.2u", "l": "0.4u", "ng": "1"}, 0, PMOS_Y)
place("nmosHV", {"w": "0.4u", "l": "0.45u", "ng": "1"}, 0, -400)
box(POLY, 340, PMOS_Y - 420, 740, PMOS_Y - 100)
box(POLY, 340, 100, 790, 420)
contact(540, PMOS_Y - 260)
contact(565, 260)
box(METAL1, 455, 130, 650, PMOS_Y - 130)

# Midpoints over the top and under the bottom of the stacks
box(METAL1, 850, 5980, 3010, 6150)
wire(930, PMOS_Y + 1200, 6150)
wire(2930, PMOS_Y + 2400, 6150)
box(METAL1, 900, -1040, 3060, -780)
wire(980, -1040, -400)
wire(2980, -1040, -600)

# MPF drain round the left edge to vss, MNF drain up to the stack's vddh strip
wire(150, 2270, PMOS_Y)
box(METAL1, -480, 2270, 230, 2530)
wire(-400, VSS_Y + 980, 2530)
wire(150, 0, VDDH_Y + 145)
wire(3710, VDDH_Y - 145, PMOS_Y)
track(VDDH_Y, 150, 3710)

# Inverter to trip_b, gates joined through the channel
place("pmosHV", {"w": "1u", "l": "0.4u", "ng": "1"}, 4800, PMOS_Y)
place("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, 4800, -500)
box(POLY, 5140, 100, 5540, PMOS_Y - 100)
contact(5330, TRIP_Y)
box(METAL1, 5200, TRIP_Y - 180, 5460, TRIP_Y + 180)
box(METAL1, 5650, -100, 5860, PMOS_Y + 100)
track(TRIP_Y, 550, 2150, 5330, 8935)

# Level-shift latch, mirrored about CENTRE: vdd | MPL | out_b  hold | MPR | vdd
# and vss | MNL | out_b  hold | MNR | vss. The gate pads of MPL and MPR sit under
# their outer strips, because the inner ones run on down to the nmos.
for side in (-1, 1):
    def at(x):
        return CENTRE + side * (x - CENTRE)

    place("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, at(8690), PMOS_Y, side < 0)
    place("nmosHV", {"w": "1u", "l": "0.45u", "ng": "1"}, at(8370), -1000, side < 0)
    contact(at(8955), 3050, (at(8790), 2880, at(9160), 3230))
    box(POLY, at(8710), 100, at(9160), 420)
    contact(at(8935), 260)
    wire(at(9350), -100, PMOS_Y + 100)
    wire(at(8840), PMOS_Y + 300, RAIL_Y + 20)
    wire(at(8520), VSS_Y + 980, -1000)
wire(8955, HOLD_Y - 145, 3100, 170)
wire(10645, OUT_B_Y - 145, 3100, 170)
wire(8935, 130, TRIP_Y + 145, 170)
wire(10665, 130, TRIP_B_Y + 145, 170)
track(TRIP_B_Y, 5755, 10665)
track(HOLD_Y, 8955, 10250)
track(OUT_B_Y, 9350, 10645, 12265)

# Output inverter on VDD, gates joined through the channel
place("pmos", {"w": "2u", "l": "0.13u", "ng": "1"}, 12000, PMOS_Y)
place("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}, 12000, -1000)
box(POLY, 12340, 100, 12470, PMOS_Y - 100)
contact(12265, OUT_B_Y, (12100, OUT_B_Y - 170, 12470, OUT_B_Y + 170))
box(METAL1, 12135, OUT_B_Y - 180, 12395, OUT_B_Y + 180)
box(METAL1, 12580, -100, 12740, PMOS_Y + 100)
top.shapes(METAL1_LABEL).insert(pya.Text("out", 12660, 1500))

# Strips to the rails
for x, y in ((3710, PMOS_Y + 2400), (4950, PMOS_Y + 1000), (12150, PMOS_Y + 2000)):
    wire(x, y, RAIL_Y + 20)
for x, y in ((3810, -600), (4950, -500), (12150, -1000)):
    wire(x, VSS_Y + 980, y)

# Rails and ties: one vddh well for the Schmitt stage and the inverter, one vdd
# well for the latch pmos and the output, and one substrate tie on vss.
place("ntap1", {"w": "5.88u", "l": "1u"}, 0, RAIL_Y)
place("ntap1", {"w": "4.26u", "l": "1u"}, 8620, RAIL_Y)
place("ptap1", {"w": "13.6u", "l": "1u"}, -600, VSS_Y)
box(METAL1, 0, RAIL_Y + 20, 5880, RAIL_Y + 980)
box(METAL1, 8620, RAIL_Y + 20, 12880, RAIL_Y + 980)
box(METAL1, -600, VSS_Y + 20, 13000, VSS_Y + 980)
for text, x, y in (("vddh", 3000, RAIL_Y + 500), ("vdd", 10000, RAIL_Y + 500), ("vss", 6000, VSS_Y + 500)):
    top.shapes(METAL1_LABEL).insert(pya.Text(text, x, y))

# Wells, implant and thick oxide drawn whole over each group, so no PCell edge leaves a notch
box(NWELL, -620, PMOS_Y - 620, 6500, RAIL_Y + 1620)
box(NWELL, 8380, PMOS_Y - 310, 13120, RAIL_Y + 1240)
box(PSD, 8510, PMOS_Y - 300, 11090, PMOS_Y + 600)
box(THICK_OXIDE, -620, -1600, 6500, RAIL_Y + 1620)
box(THICK_OXIDE, 6000, -1600, 11500, 700)

layout.write(sys.argv[1])
