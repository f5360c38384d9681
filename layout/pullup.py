"""Pull-up block: the HV PMOS mirror row, the switches below it and the clamps beside the lines."""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pullup")
ACTIV, POLY, CONT, M1, VIA1, M2 = (layout.layer(n, 0) for n in (1, 5, 6, 8, 19, 10))
NWELL, PSD, TGO = (layout.layer(n, 0) for n in (31, 14, 44))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(x1, y1, x2, y2))


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(pya.Point(x, y))))


def label(layer, text, x, y):
    top.shapes(layout.layer(layer, 25)).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))


def via(x, y):
    box(M1, x - 145, y - 145, x + 145, y + 145)
    box(VIA1, x - 95, y - 95, x + 95, y + 95)
    box(M2, x - 150, y - 145, x + 150, y + 145)


def gate_bar(x, pitch, length, ng, y):
    """Poly bar joining the fingers at y (its lower edge), one contact over each finger."""
    box(POLY, x + 340, y, x + 340 + (ng - 1) * pitch + length, y + 340)
    for finger in range(ng):
        centre = x + 340 + finger * pitch + length // 2
        box(CONT, centre - 80, y + 90, centre + 80, y + 250)


# Mirror row, common-centroid about MD with a dummy at each end
# A six-finger dummy left of MD balances MSO on its right, so both halves hold 30 fingers.
# Pairs sit side by side and mirror about MD: pair 0 and 1 to the left, 2 and 3 to the right.
ROW = ["dummy1", "MSA1", "MSB1", "MSA0", "MSB0", "dummy6", "MD", "MSO", "MSB2", "MSA2", "MSB3", "MSA3", "dummy1"]
LINE = {"MSO": "nout", "MSA0": "na0", "MSA1": "na1", "MSA2": "na2", "MSA3": "na3",
        "MSB0": "nab0", "MSB1": "nab1", "MSB2": "nab2", "MSB3": "nab3"}
SOURCE_FINGERS, UNIT_L, UNIT_PITCH, GAP = 6, 450, 830, 700
SWITCH_FINGERS, SWITCH_L, SWITCH_PITCH, SWITCH_W = 4, 400, 780, 4000

# Heights in nm: mirror row at 0, switches below with their top at ROW2_TOP, clamps at ROW3_Y
ROW2_TOP, ROW3_Y = -1600, -7900
ROW2_Y = ROW2_TOP - SWITCH_W
RAIL_Y, IPU_Y, SOURCE_Y, PD_Y = 1220, -480, -950, ROW2_TOP + 220
CLAMP_PD_Y, VSS_Y, BOTTOM = ROW3_Y + 720, ROW3_Y - 1600, -9900

x = 0
columns = []
for name in ROW:
    if name.startswith("dummy"):
        ng = int(name[5:])
    else:
        ng = 1 if name == "MD" else SOURCE_FINGERS
    width = ng * UNIT_PITCH + 300
    place("pmosHV", {"w": f"{ng}u", "l": "0.45u", "ng": str(ng)}, x, 0)
    strips = [x + 150 + i * UNIT_PITCH for i in range(ng + 1)]
    if name.startswith("dummy"):
        # gate, source and drain on vddh, so netgen drops it
        gate_bar(x, UNIT_PITCH, UNIT_L, ng, 1180)
        for strip in strips:
            box(M1, strip - 80, 1000, strip + 80, RAIL_Y)
    else:
        gate_bar(x, UNIT_PITCH, UNIT_L, ng, -520)
        for strip in strips[0::2]:
            box(M1, strip - 80, 1000, strip + 80, RAIL_Y)
        if name == "MD":
            box(M1, strips[1] - 80, IPU_Y, strips[1] + 80, 0)
        else:
            columns.append((name, x, strips[1::2]))
    x += width + GAP
right = x - GAP

# Supply rail and well tap over the row, ipu bar under it
place("ntap1", {"w": f"{right / 1000}u", "l": "1u"}, 0, 2000)
box(M1, 0, RAIL_Y, right, 3000)
box(M1, 0, IPU_Y, right, IPU_Y + 260)
label(8, "vddh", 500, 2500)
label(8, "ipu", 300, IPU_Y + 130)

# Switches under their sources, clamps beside the lines
for name, x, drains in columns:
    line = LINE[name]
    xs = x + (SOURCE_FINGERS * UNIT_PITCH - SWITCH_FINGERS * SWITCH_PITCH) // 2
    place("pmosHV", {"w": f"{SWITCH_FINGERS * SWITCH_W // 1000}u", "l": "0.4u", "ng": str(SWITCH_FINGERS)}, xs, ROW2_Y)
    gate_bar(xs, SWITCH_PITCH, SWITCH_L, SWITCH_FINGERS, ROW2_TOP + 180)
    strips = [xs + 150 + i * SWITCH_PITCH for i in range(SWITCH_FINGERS + 1)]
    sources, outputs = strips[0::2], strips[1::2]
    middle = strips[SWITCH_FINGERS // 2]

    # drains of the source down to the switch, on Metal2
    for strip in drains:
        via(strip, 500)
        box(M2, strip - 150, SOURCE_Y, strip + 150, 500)
    for strip in sources:
        via(strip, ROW2_TOP - 500)
        box(M2, strip - 150, ROW2_TOP - 500, strip + 150, SOURCE_Y + 300)
    box(M2, min(drains + sources) - 150, SOURCE_Y, max(drains + sources) + 150, SOURCE_Y + 300)

    # line on Metal2 from the switch past the clamp to the port
    # The line joins the two inner strips of the switch, so the outer diffusions stay off the line.
    for strip in outputs:
        via(strip, ROW2_Y + 500)
    box(M2, outputs[0] - 150, ROW2_Y + 355, outputs[-1] + 150, ROW2_Y + 645)
    xc = middle - 150
    place("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, xc, ROW3_Y)
    gate_bar(xc, UNIT_PITCH, UNIT_L, 1, ROW3_Y + 680)
    via(middle, ROW3_Y + 250)
    box(M2, middle - 150, BOTTOM, middle + 150, ROW2_Y + 500)
    box(M1, xc + 900, VSS_Y, xc + 1060, ROW3_Y)
    label(10, line, middle, BOTTOM + 150)

# pd_h bars over the switches and the clamps, joined at the left end
left = 150
box(M1, left - 145, PD_Y, right, PD_Y + 260)
box(M1, left - 145, CLAMP_PD_Y, middle + 1000, CLAMP_PD_Y + 260)
via(left, PD_Y + 130)
via(left, CLAMP_PD_Y + 130)
box(M2, left - 150, CLAMP_PD_Y + 130, left + 150, PD_Y + 130)
label(8, "pd_h", left, PD_Y + 130)

# Ground rail on its substrate tap
place("ptap1", {"w": f"{right / 1000}u", "l": "1u"}, 0, VSS_Y - 1000)
box(M1, 0, VSS_Y - 1000, right, VSS_Y)
label(8, "vss", 500, VSS_Y - 500)

# One well, implant and thick oxide over each group, so no PCell edge leaves a notch
box(NWELL, -620, ROW2_Y - 620, right + 620, 3620)
box(PSD, -180, ROW2_Y - 400, right + 180, 1520)
box(TGO, -620, VSS_Y - 1400, right + 620, 3620)

layout.write(sys.argv[1])
