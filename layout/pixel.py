"""Pixel tile, one 25 um column pitch: python3 layout/pixel.py OUT.gds"""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

# Sizes in nm. Tracks run up the tile on metal2 and continue across the top and
# bottom edges. Every wire inside the tile is metal1 or poly, so a track only
# meets the tile where a via is drawn.
HEIGHT = 25000

# Track order
# nrech_h sits between vddh and vss and vq_h behind vddh, so neither has a line
# beside it. The lines are spread to 2.4 um because a quiet line between two
# falling ones dipped to 0.82 VDDH at slow on a 2.0 um pitch, close to the 0.8 limit.
LINE_PITCH = 2400
TRACKS = {"vq_h": 800, "vddh": 2300, "nrech_h": 3800, "vss": 5300, "nout": 7200}
for bit in range(4):
    TRACKS[f"na{bit}"] = 9600 + 2 * bit * LINE_PITCH
    TRACKS[f"nab{bit}"] = 9600 + (2 * bit + 1) * LINE_PITCH
WIDTH = TRACKS["nab3"] + 1000
TRACK_WIDTH = {"vddh": 800, "vss": 800}

# Open-drain row, its gate bar underneath and the address stubs above
ROW_Y, BAR_Y, STUB_Y = 2800, 2280, 4850
SENSE_X, SENSE_Y = 4150, 3600
PMOS_Y, SPAD_Y, NRECH_Y, VQ_Y, VDDH_Y = 10000, 9550, 12000, 15000, 21500


def draw(layout, cell, labels=True):
    POLY, CONT, METAL1, VIA1, METAL2 = (layout.layer(n, 0) for n in (5, 6, 8, 19, 10))
    NWELL, PSD, THICK_OXIDE = (layout.layer(n, 0) for n in (31, 14, 44))

    def box(layer, x1, y1, x2, y2):
        cell.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def place(pcell, params, x, y, rotation=0):
        device = layout.create_cell(pcell, "SG13_dev", params)
        cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans(rotation, False, x, y)))

    def contact(x, y):
        box(CONT, x - 80, y - 80, x + 80, y + 80)
        box(METAL1, x - 85, y - 130, x + 85, y + 130)

    def via(x, y):
        box(METAL1, x - 105, y - 145, x + 105, y + 145)
        box(VIA1, x - 95, y - 95, x + 95, y + 95)
        box(METAL2, x - 150, y - 145, x + 150, y + 145)

    def wire(x, y1, y2, width=160):
        box(METAL1, x - width // 2, y1, x + width // 2, y2)

    def label(layer, text, x, y):
        if labels:
            cell.shapes(layout.layer(layer, 25)).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))

    # Substrate tap and vss bar along the bottom
    place("ptap1", {"w": f"{(WIDTH - 600) / 1000}u", "l": "1u"}, 300, 600)
    box(METAL1, 300, 630, WIDTH - 300, 1570)
    for dx in (-250, 250):
        via(TRACKS["vss"] + dx, 1100)

    # Open drains: MP under nout, each MA between the two rails of its pair
    drains = {"nout": TRACKS["nout"]}
    for bit in range(4):
        drains[f"bit{bit}"] = (TRACKS[f"na{bit}"] + TRACKS[f"nab{bit}"]) // 2
    for name, centre in drains.items():
        x = centre - 980
        place("nmosHV", {"w": "3u", "l": "0.45u", "ng": "2"}, x, ROW_Y)
        for strip in (x + 150, x + 1810):
            wire(strip, 1570, ROW_Y)
        wire(centre, ROW_Y + 1500, STUB_Y + 150)
        if name == "nout":
            via(centre, STUB_Y)
        else:
            # Stub under both rails with no via, so the array picks the rail
            bit = name[-1]
            box(METAL1, TRACKS[f"na{bit}"] - 300, STUB_Y - 150, TRACKS[f"nab{bit}"] + 300, STUB_Y + 150)
            label(8, name, centre, STUB_Y)

    # Gate bar of the five open drains, fed from the inverter on the left
    last = drains["bit3"] - 980
    box(POLY, SENSE_X + 810, BAR_Y, last + 1690, BAR_Y + 340)
    contact(SENSE_X + 980, BAR_Y + 170)

    # Sense inverter: MSN in the open-drain row, MSP above it in the well
    # The drains share one metal1 column that runs on down to the gate bar.
    place("nmosHV", {"w": "0.5u", "l": "0.45u", "ng": "1"}, SENSE_X, SENSE_Y)
    wire(SENSE_X + 150, 1570, SENSE_Y)
    box(POLY, SENSE_X + 340, SENSE_Y + 680, SENSE_X + 790, SENSE_Y + 1100)
    contact(SENSE_X + 565, SENSE_Y + 950)
    wire(SENSE_X + 565, SENSE_Y + 950, SPAD_Y, 170)
    msp_x = SENSE_X + 50
    place("pmosHV", {"w": "4u", "l": "0.4u", "ng": "1"}, msp_x, PMOS_Y)
    wire(SENSE_X + 980, BAR_Y + 40, PMOS_Y)
    box(POLY, msp_x + 340, SPAD_Y - 150, msp_x + 740, PMOS_Y - 180)
    contact(msp_x + 540, SPAD_Y)
    wire(msp_x + 150, PMOS_Y + 4000, VDDH_Y + 30)

    # MR, source up to the rail, drain down to the spad bar, gate out to nrech_h
    mr_x = 2300
    place("pmosHV", {"w": "1.5u", "l": "0.4u", "ng": "1"}, mr_x, PMOS_Y)
    wire(mr_x + 150, PMOS_Y + 1500, VDDH_Y + 30)
    wire(mr_x + 930, SPAD_Y - 150, PMOS_Y)
    box(POLY, mr_x + 340, PMOS_Y + 1680, mr_x + 740, NRECH_Y + 200)
    contact(mr_x + 540, NRECH_Y)
    box(METAL1, mr_x + 455, NRECH_Y - 130, TRACKS["nrech_h"] + 105, NRECH_Y + 130)
    via(TRACKS["nrech_h"], NRECH_Y)

    # MQ stands upright beside MR: source at the top, drain at the bottom
    mq_x = 1600
    place("pmosHV", {"w": "0.3u", "l": "10u", "ng": "1"}, mq_x, PMOS_Y, rotation=1)
    box(METAL1, mq_x - 300, SPAD_Y - 150, mq_x, PMOS_Y + 230)
    box(METAL1, mq_x - 300, PMOS_Y + 10450, mq_x, VDDH_Y + 30)
    box(POLY, TRACKS["vq_h"] - 150, VQ_Y - 200, mq_x - 400, VQ_Y + 200)
    contact(TRACKS["vq_h"], VQ_Y)
    wire(TRACKS["vq_h"], VQ_Y, VQ_Y + 500, 210)
    via(TRACKS["vq_h"], VQ_Y + 500)

    # Spad bar joins MQ, MR and both sense gates
    box(METAL1, mq_x - 300, SPAD_Y - 150, msp_x + 625, SPAD_Y + 150)
    label(8, "spad", 3000, SPAD_Y)

    # Well tap and vddh rail over the pmos devices
    place("ntap1", {"w": "4.6u", "l": "1u"}, 900, VDDH_Y)
    box(METAL1, 900, VDDH_Y + 30, 5500, VDDH_Y + 970)
    for dx in (-250, 250):
        via(TRACKS["vddh"] + dx, VDDH_Y + 500)

    # Wells, implant and thick oxide
    box(NWELL, 280, PMOS_Y - 620, 6200, VDDH_Y + 1620)
    box(PSD, mq_x - 480, PMOS_Y - 180, msp_x + 1260, PMOS_Y + 10860)
    box(THICK_OXIDE, 0, 0, WIDTH, HEIGHT)

    # Tracks that the tile itself joins, across its full height
    for name in ("vq_h", "vddh", "nrech_h", "vss", "nout"):
        half = TRACK_WIDTH.get(name, 300) // 2
        box(METAL2, TRACKS[name] - half, 0, TRACKS[name] + half, HEIGHT)
        label(10, name, TRACKS[name], HEIGHT // 2)
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    draw(layout, layout.create_cell("pixel"))
    layout.write(sys.argv[1])
