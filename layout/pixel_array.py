"""Pixel array, sixteen tiles and the column tracks: python3 layout/pixel_array.py OUT.gds"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pixel  # noqa: E402, also sets up the kit
import pya  # noqa: E402

PIXELS = 16

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("pixel_array")
# The tile goes in without its labels, because bit0 to bit3 name a different rail in each copy.
tile = pixel.draw(layout, layout.create_cell("pixel_tile"), labels=False)
METAL1_LABEL, VIA1, METAL2, METAL2_LABEL = (layout.layer(*pair) for pair in ((8, 25), (19, 0), (10, 0), (10, 25)))


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(x1, y1, x2, y2))


# Tiles, all in one orientation, pixel k at position k from the bottom
top.insert(pya.CellInstArray(tile.cell_index(), pya.Trans(0, 0), pya.Vector(0, 0), pya.Vector(0, pixel.HEIGHT), 1, PIXELS))
for k in range(PIXELS):
    top.shapes(METAL1_LABEL).insert(pya.Text(f"spad{k}", pya.Trans(pya.Point(3000, k * pixel.HEIGHT + pixel.SPAD_Y))))

# Tracks over the whole column, ports at their bottom ends
length = PIXELS * pixel.HEIGHT
for name, x in pixel.TRACKS.items():
    half = pixel.TRACK_WIDTH.get(name, 300) // 2
    box(METAL2, x - half, 0, x + half, length)
    top.shapes(METAL2_LABEL).insert(pya.Text(name, pya.Trans(pya.Point(x, 150))))

# Address straps: one via per pixel and bit, on na[j] where bit j of k is 1, else on nab[j]
for k in range(PIXELS):
    y = k * pixel.HEIGHT + pixel.STUB_Y
    for bit in range(4):
        x = pixel.TRACKS[f"na{bit}" if k >> bit & 1 else f"nab{bit}"]
        box(VIA1, x - 95, y - 95, x + 95, y + 95)

layout.write(sys.argv[1])
