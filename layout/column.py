"""Column macro, the drawn blocks and every route between them: python3 layout/column.py OUT.gds

The leaf GDS files are read from the folder of OUT.gds."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pixel  # noqa: E402, the array's track positions and tile pitch
import pya  # noqa: E402

out = sys.argv[1]
folder = os.path.dirname(os.path.abspath(out))

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("column")

METAL = {1: 8, 2: 10, 3: 30, 4: 50, 5: 67}
VIA = {1: 19, 2: 29, 3: 49, 4: 66}
WIRE = 0.3
PAD = 0.4
CUT = 0.19


def nm(value):
    return int(round(value * 1000))


def box(layer, x1, y1, x2, y2, datatype=0):
    top.shapes(layout.layer(layer, datatype)).insert(
        pya.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def vertical(metal, x, y1, y2, width=WIRE):
    low, high = min(y1, y2), max(y1, y2)
    # a wire that reaches the bottom edge stops there, as its pin does
    box(METAL[metal], x - width / 2, max(0, low - width / 2), x + width / 2, high + width / 2)


def horizontal(metal, y, x1, x2, width=WIRE):
    low, high = min(x1, x2), max(x1, x2)
    box(METAL[metal], low - width / 2, y - width / 2, high + width / 2, y + width / 2)


def stack(x, y, low, high, pad=PAD):
    """Vias from metal low up to metal high at (x, y), with a pad on every metal between."""
    for metal in range(low, high + 1):
        box(METAL[metal], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)
    for via in range(low, high):
        cut(via, x, y)


def cut(via, x, y):
    box(VIA[via], x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def pin(metal, name, x1, y1, x2, y2):
    box(METAL[metal], x1, y1, x2, y2, 2)
    centre = pya.Point(nm((x1 + x2) / 2), nm((y1 + y2) / 2))
    top.shapes(layout.layer(METAL[metal], 2)).insert(pya.Text(name, pya.Trans(centre)))


def leaf(name):
    """The block's GDS, copied into this layout as a cell of its own."""
    source = pya.Layout()
    source.read(os.path.join(folder, f"{name}.gds"))
    cell = layout.create_cell(name)
    cell.copy_tree(source.top_cell())
    return cell


def place(cell, x, y, mirror=False):
    transform = pya.Trans(2, True, nm(x), nm(y)) if mirror else pya.Trans(nm(x), nm(y))
    top.insert(pya.CellInstArray(cell.cell_index(), transform))


# Floorplan, in um from the macro's lower left corner
# The delay line sits in the empty upper right corner of the bias, which is
# otherwise bare above its ground rail, so the column bottom keeps one row
# of level shifters between the bias and the receivers.
BIAS = (1.03, 31.93)
DELAY = (85.2, 53.4)
SHIFT_PD = (4.5, 93.0)
SHIFT_NRECH = (86.85, 93.0)       # mirrored, out_h faces the nrech_h track
RECEIVER_Y = 137.0
RECEIVER_PITCH = 15.55            # 1.8 um between a vdd well and the next vddh well
RECEIVER_X = [1.3 + k * RECEIVER_PITCH for k in range(4)] + [72.9 + k * RECEIVER_PITCH for k in range(5)]
RECEIVER_LINES = ["na1", "nab1", "na0", "nab0", "nout", "nab2", "na2", "nab3", "na3"]
PULLUP = (37.9, 170.5)
ARRAY = (66.15, 196.5)
WIDTH = 150.6

bias, delay, shifter, receiver, pullup, array = (
    leaf(name) for name in ("bias", "delay_line", "level_shifter", "receiver", "pullup", "pixel_array"))
place(bias, *BIAS)
place(delay, *DELAY)
place(shifter, *SHIFT_PD)
place(shifter, *SHIFT_NRECH, mirror=True)
for x in RECEIVER_X:
    place(receiver, x, RECEIVER_Y)
place(pullup, *PULLUP)
place(array, *ARRAY)


def in_bias(x, y):
    return BIAS[0] + x, BIAS[1] + y


def in_shifter(origin, x, y, mirror=False):
    return (origin[0] - x if mirror else origin[0] + x), origin[1] + y


# Array tracks, their x in the array
TRACK_WIDTH = {name: width / 1000 for name, width in pixel.TRACK_WIDTH.items()}
array_x = {name: ARRAY[0] + x / 1000 for name, x in pixel.TRACKS.items()}

# Line taps in the pull-up: a via2 on each line's metal2 strip under its clamp
PULLUP_LINE = {"na1": 4.47, "nab1": 10.45, "na0": 16.43, "nab0": 22.41, "nout": 36.2,
               "nab2": 42.18, "na2": 48.16, "nab3": 54.14, "na3": 60.12}
pullup_x = {name: PULLUP[0] + x for name, x in PULLUP_LINE.items()}
PULLUP_TAP_Y = PULLUP[1] - 9.6

# Spine through the pull-up gap and the receiver gap
# The array's vq_h, vddh, nrech_h and vss tracks go straight down. ipu and pd_h
# come up beside them to the pull-up's bars, ipu between two vss tracks.
SPINE = {"pd_h": array_x["vq_h"] - 4.0, "vss_a": array_x["vq_h"] - 3.0, "ipu": array_x["vq_h"] - 2.0,
         "vss_b": array_x["vq_h"] - 1.0, "vq_h": array_x["vq_h"], "vddh": array_x["vddh"],
         "nrech_h": array_x["nrech_h"], "vss": array_x["vss"]}

# Lines from the array into the pull-up
# Each line leaves its track on metal2, crosses on metal4 at its own level and
# drops on metal3 through the pull-up. The two rails of a pair take
# neighbouring levels, 2.4 um apart.
ARRAY_LEVELS = ["nout", "na0", "nab0", "na1", "nab1", "nab2", "na2", "nab3", "na3"]
LEVEL_PITCH = 2.4
array_level = {name: ARRAY[1] - 1.5 - LEVEL_PITCH * k for k, name in enumerate(ARRAY_LEVELS)}

# Lines from the pull-up into the receivers
# Lines bound left and lines bound right share levels, and the one that goes
# farthest takes the top level, so no line crosses another.
RECEIVER_LEVELS = [["na1", "na3"], ["nab1", "nab3"], ["na0", "na2"], ["nab0", "nab2"], ["nout"]]
bottom_of_pullup = PULLUP[1] - 10.9
receiver_level = {name: bottom_of_pullup - 1.6 - LEVEL_PITCH * k
                  for k, names in enumerate(RECEIVER_LEVELS) for name in names}
receiver_input = {name: (x + 2.56, RECEIVER_Y + 2.2) for x, name in zip(RECEIVER_X, RECEIVER_LINES)}

for name in ARRAY_LEVELS:
    upper, lower, level = array_x[name], pullup_x[name], array_level[name]
    vertical(2, upper, ARRAY[1], level)
    stack(upper, level, 2, 4)
    horizontal(4, level, upper, lower)
    stack(lower, level, 3, 4)
    if abs(upper - lower) < 1.0:
        for metal in (3, 4):
            box(METAL[metal], min(upper, lower) - PAD / 2, level - PAD / 2, max(upper, lower) + PAD / 2, level + PAD / 2)
    low = receiver_level[name]
    vertical(3, lower, level, low)
    stack(lower, PULLUP_TAP_Y, 2, 3)
    stack(lower, low, 3, 4)
    target_x, target_y = receiver_input[name]
    horizontal(4, low, lower, target_x)
    stack(target_x, low, 3, 4)
    vertical(3, target_x, low, target_y + 0.05)
    # The receiver's input is a 0.26 um metal1 square on its gate contact, just
    # above its own metal2, so the pads above it reach upwards only
    box(METAL[2], target_x - 0.2, target_y - 0.145, target_x + 0.2, target_y + 0.255)
    cut(1, target_x, target_y)
    cut(2, target_x, target_y)
    box(METAL[3], target_x - 0.2, target_y - 0.145, target_x + 0.2, target_y + 0.255)


# Spine: the array's tracks on metal2 down to band J, nrech_h to its level shifter
BAND_J = 132.7                    # vq_h and vddh turn from metal2 to metal4
for name in ("vq_h", "vddh", "nrech_h", "vss"):
    width = TRACK_WIDTH.get(name, WIRE)
    end = {"vq_h": BAND_J, "vddh": BAND_J, "nrech_h": SHIFT_NRECH[1] + 10.0, "vss": 130.2}[name]
    vertical(2, SPINE[name], ARRAY[1], end, width)

# Pull-up bars: vddh on top, vss at the bottom, ipu and pd_h across the middle
cut(1, SPINE["vddh"], PULLUP[1] + 1.5)
cut(1, SPINE["vss"], PULLUP[1] - 10.0)
for name in ("vss_a", "vss_b"):
    stack(SPINE[name], PULLUP[1] - 10.0, 1, 4)
# The bars are narrower than a pad, so the via1 sits on the bar itself
for name, y in (("pd_h", PULLUP[1] - 1.25), ("ipu", PULLUP[1] - 0.35)):
    cut(1, SPINE[name], y)
    stack(SPINE[name], y, 2, 4)

# Spine below the pull-up
# Each bias port is taken at one end of its metal2 track, pd at its riser. The
# bias runs the ipu track to a fixed end whichever mirror fingers feed it.
BIAS_TAP = {"pd": in_bias(1.4, -10.0), "idl": in_bias(23.2, -21.0), "ipu": in_bias(38.95, 0.6),
            "vq_h": in_bias(47.15, 7.2), "pd_h": in_bias(47.55, -9.6)}
RAIL = {"vss": 2.2, "vdd": 4.8, "vddh": 7.8}
vertical(4, SPINE["pd_h"], PULLUP[1] - 1.25, BIAS_TAP["pd_h"][1])
vertical(4, SPINE["ipu"], PULLUP[1] - 0.35, BIAS_TAP["ipu"][1])
for name in ("vss_a", "vss_b"):
    vertical(4, SPINE[name], PULLUP[1] - 10.0, RAIL["vss"])
    stack(SPINE[name], RAIL["vss"], 4, 5)
stack(SPINE["vq_h"], BAND_J, 2, 4)
stack(SPINE["vddh"], BAND_J, 2, 4)
vertical(4, SPINE["vq_h"], BAND_J, BIAS_TAP["vq_h"][1])
vertical(4, SPINE["vddh"], BAND_J, RAIL["vddh"])
stack(SPINE["vddh"], RAIL["vddh"], 4, 5)

# Bias taps
# vq_h and pd_h reach their metal2 ends in the bias on metal3, clear of the
# bias's own metal3 columns further left.
for name in ("vq_h", "pd_h"):
    x, y = BIAS_TAP[name]
    stack(x, y, 2, 3)
    horizontal(3, y, x, SPINE[name])
    stack(SPINE[name], y, 3, 4)

# ipu and idl run on metal5 over the bias between vss tracks
IDL_Y, IPU_Y = 30.5, BIAS_TAP["ipu"][1]
SHIELD_Y = (29.5, 31.5, IPU_Y + 1.02)
x, y = BIAS_TAP["ipu"]
stack(x, y, 2, 5)
stack(SPINE["ipu"], y, 4, 5)
horizontal(5, y, x, SPINE["ipu"])
x, y = BIAS_TAP["idl"]
IDL_X, DELAY_EDGE = x, DELAY[0] - 1.2
DELAY_STUB = {"in": -5.2, "pd": -5.8, "dly0": -4.0, "dly1": -4.6, "vdd": -9.0, "vss": 4.8, "idl": 5.4}
DELAY_COLUMN = {"in": 83.0, "pd": 82.0, "dly0": 81.0, "dly1": 80.0, "vdd": 79.0, "vss": 78.0, "idl": 77.0}
stack(x, y, 2, 4)
vertical(4, x, y, IDL_Y)
stack(x, IDL_Y, 4, 5)
horizontal(5, IDL_Y, x, DELAY_COLUMN["idl"])
stack(DELAY_COLUMN["idl"], IDL_Y, 4, 5)
for x in (IDL_X - 1.0, IDL_X + 1.0):
    vertical(4, x, RAIL["vss"], SHIELD_Y[1])
    for y in (RAIL["vss"], SHIELD_Y[0], SHIELD_Y[1]):
        stack(x, y, 4, 5)
for y in SHIELD_Y[:2]:
    horizontal(5, y, IDL_X - 1.0, DELAY_COLUMN["vss"])
    for x in (SPINE["vss_a"], SPINE["vss_b"], DELAY_COLUMN["vss"]):
        stack(x, y, 4, 5)
horizontal(5, SHIELD_Y[2], BIAS_TAP["ipu"][0] - 0.5, SPINE["vss_b"])
for x in (SPINE["vss_a"], SPINE["vss_b"]):
    stack(x, SHIELD_Y[2], 4, 5)

# Delay line: its ports leave its left edge on metal2
for name, y in DELAY_STUB.items():
    y += DELAY[1]
    horizontal(2, y, DELAY_COLUMN[name], DELAY_EDGE + 0.2)
    stack(DELAY_COLUMN[name], y, 2, 4)
stub = {name: DELAY[1] + y for name, y in DELAY_STUB.items()}
vertical(4, DELAY_COLUMN["idl"], IDL_Y, stub["idl"])
vertical(4, DELAY_COLUMN["vdd"], stub["vdd"], RAIL["vdd"])
stack(DELAY_COLUMN["vdd"], RAIL["vdd"], 4, 5)

# The strobe leaves the delay line on its own metal3 column, down to the edge
STROBE_X = DELAY[0] + 41.4
vertical(3, STROBE_X, DELAY[1] - 9.8, DELAY[1] - 10.6)
stack(STROBE_X, DELAY[1] - 10.6, 3, 4)
vertical(4, STROBE_X, DELAY[1] - 10.6, 0)

# Level shifters
def shifter_points(origin, mirror):
    return {"in": in_shifter(origin, 3.0, 1.0, mirror), "out_h": in_shifter(origin, 16.9, 10.0, mirror),
            "vdd": in_shifter(origin, 0.4, 8.7, mirror), "vddh": in_shifter(origin, 10.0, 26.1, mirror),
            "vss": in_shifter(origin, 8.0, -11.4, mirror), "strip": in_shifter(origin, 16.3, 10.0, mirror)}


shift_pd, shift_nrech = shifter_points(SHIFT_PD, False), shifter_points(SHIFT_NRECH, True)
for points, top_metal in ((shift_pd, 4), (shift_nrech, 2)):
    x, y = points["in"]
    stack(x, y, 2, 4)
    x, y = points["out_h"]
    # out_h is a 0.16 um strip, so a stub carries it to a pad beside it
    box(METAL[1], points["strip"][0], y - 0.145, x, y + 0.145)
    stack(x, y, 1, top_metal)
    for name in ("vdd", "vddh", "vss"):
        stack(*points[name], 1, 4)

# Level shifter supplies
x, y = shift_pd["vdd"]
vertical(4, x, y, RAIL["vdd"])
stack(x, RAIL["vdd"], 4, 5)
x, y = shift_pd["vss"]
vertical(4, x, y, RAIL["vss"])
stack(x, RAIL["vss"], 4, 5)
x, y = shift_pd["vddh"]
vertical(4, x, y, RAIL["vddh"])
stack(x, RAIL["vddh"], 4, 5)

# Band K, between the bias and the level shifters, on metal5
BAND_K = {"pd": 72.0, "pd_h": 73.2, "nrech": 74.4, "out": 75.6, "vdd": 76.8, "vss": 78.0}
VDD_RISER = RECEIVER_X[5] + 7.0
PIN_X = {"pd": BIAS_TAP["pd"][0], "a0": 26.0, "a1": 27.5, "a2": 29.0, "a3": 30.5, "ab0": 32.5, "ab1": 34.0,
         "ab2": 35.5, "ab3": 37.0, "out": 57.5, "nrech": 59.0, "dly1": DELAY_COLUMN["dly1"],
         "dly0": DELAY_COLUMN["dly0"], "strobe": STROBE_X}

# pd: pin, bias, the pd level shifter and the delay line
# The pin column lands on the bias's own pd riser below its kick capacitors,
# whose plates and stacks fill the bias's left corner further up, and pd
# climbs past them on a column of its own.
(PD_RISER, PD_JOG), PD_COLUMN = BIAS_TAP["pd"], 20.5
vertical(4, PD_RISER, 0, PD_JOG)
stack(PD_RISER, PD_JOG, 3, 5)
horizontal(5, PD_JOG, PD_RISER, PD_COLUMN)
stack(PD_COLUMN, PD_JOG, 4, 5)
vertical(4, PD_COLUMN, PD_JOG, BAND_K["pd"])
horizontal(5, BAND_K["pd"], shift_pd["in"][0], DELAY_COLUMN["pd"])
for column in (PD_COLUMN, shift_pd["in"][0], DELAY_COLUMN["pd"]):
    stack(column, BAND_K["pd"], 4, 5)
vertical(4, shift_pd["in"][0], BAND_K["pd"], shift_pd["in"][1])
vertical(4, DELAY_COLUMN["pd"], BAND_K["pd"], stub["pd"])

# pd_h: the pd level shifter to the spine
x, y = shift_pd["out_h"]
vertical(4, x, y, BAND_K["pd_h"])
horizontal(5, BAND_K["pd_h"], x, SPINE["pd_h"])
stack(x, BAND_K["pd_h"], 4, 5)
stack(SPINE["pd_h"], BAND_K["pd_h"], 4, 5)

# nrech: pin to the nrech level shifter
x = PIN_X["nrech"]
vertical(4, x, 0, BAND_K["nrech"])
horizontal(5, BAND_K["nrech"], x, shift_nrech["in"][0])
stack(x, BAND_K["nrech"], 4, 5)
stack(shift_nrech["in"][0], BAND_K["nrech"], 4, 5)
vertical(4, shift_nrech["in"][0], BAND_K["nrech"], shift_nrech["in"][1])

# out: into the delay line, beside its pin column
horizontal(5, BAND_K["out"], PIN_X["out"], DELAY_COLUMN["in"])
stack(PIN_X["out"], BAND_K["out"], 4, 5)
stack(DELAY_COLUMN["in"], BAND_K["out"], 4, 5)
vertical(4, DELAY_COLUMN["in"], BAND_K["out"], stub["in"])

# vdd: rail to the delay line's column, the nrech level shifter and the receivers' riser
VDD_COLUMN = 76.0
vertical(4, VDD_COLUMN, RAIL["vdd"], BAND_K["vdd"])
stack(VDD_COLUMN, RAIL["vdd"], 4, 5)
x, y = shift_nrech["vdd"]
vertical(4, x, y, BAND_K["vdd"])
vertical(4, VDD_RISER, BAND_K["vdd"], RECEIVER_Y + 9.6)
horizontal(5, BAND_K["vdd"], VDD_COLUMN, VDD_RISER)
for column in (VDD_COLUMN, x, VDD_RISER):
    stack(column, BAND_K["vdd"], 4, 5)

# vss: the delay line's column up to the nrech level shifter
vertical(4, DELAY_COLUMN["vss"], RAIL["vss"], BAND_K["vss"])
stack(DELAY_COLUMN["vss"], RAIL["vss"], 4, 5)
x, y = shift_nrech["vss"]
vertical(4, x, y, BAND_K["vss"])
horizontal(5, BAND_K["vss"], DELAY_COLUMN["vss"], x)
stack(DELAY_COLUMN["vss"], BAND_K["vss"], 4, 5)
stack(x, BAND_K["vss"], 4, 5)

# dly0 and dly1 straight down from the delay line
for name in ("dly0", "dly1"):
    vertical(4, DELAY_COLUMN[name], stub[name], 0)

# Band J, under the receivers: each output drops to its own track and over to its pin column
OUTPUT_TRACK = {"a3": 121.2, "ab3": 122.2, "a2": 123.2, "ab2": 124.2, "out": 125.2, "ab0": 126.2,
                "a0": 127.2, "ab1": 128.2, "a1": 129.2}
RECEIVER_OUTPUT = {"na1": "a1", "nab1": "ab1", "na0": "a0", "nab0": "ab0", "nout": "out",
                   "nab2": "ab2", "na2": "a2", "nab3": "ab3", "na3": "a3"}
for x, line in zip(RECEIVER_X, RECEIVER_LINES):
    name = RECEIVER_OUTPUT[line]
    track = OUTPUT_TRACK[name]
    out_x, out_y = x + 14.2, RECEIVER_Y + 2.0
    # the output strip is 0.16 um wide, so a stub carries it out to a pad in the gap
    box(METAL[1], x + 12.58, out_y - 0.145, out_x, out_y + 0.145)
    stack(out_x, out_y, 1, 4)
    vertical(4, out_x, out_y, track)
    horizontal(5, track, out_x, PIN_X[name])
    stack(out_x, track, 4, 5)
    stack(PIN_X[name], track, 4, 5)
    vertical(4, PIN_X[name], track, 0)

# vss from the array's track into the spine, vddh from the nrech level shifter
stack(SPINE["vss"], 130.2, 2, 5)
horizontal(5, 130.2, SPINE["vss"], SPINE["vss_b"])
stack(SPINE["vss_b"], 130.2, 4, 5)
x, y = shift_nrech["vddh"]
vertical(4, x, y, 131.2)
horizontal(5, 131.2, x, SPINE["vddh"])
stack(x, 131.2, 4, 5)
stack(SPINE["vddh"], 131.2, 4, 5)

# Receiver supplies on metal5 rails along the row
RECEIVER_RAIL = {"vss": RECEIVER_Y - 2.4, "vddh": RECEIVER_Y + 6.9, "vdd": RECEIVER_Y + 9.6}
for name, y in RECEIVER_RAIL.items():
    horizontal(5, y, RECEIVER_X[0], RECEIVER_X[-1] + 13.0, 0.6)
for x in RECEIVER_X:
    stack(x + 6.0, RECEIVER_RAIL["vss"], 1, 5)
    stack(x + 4.2, RECEIVER_RAIL["vddh"], 1, 5)
    stack(x + 10.0, RECEIVER_Y + 6.9, 1, 4)
    vertical(4, x + 10.0, RECEIVER_Y + 6.9, RECEIVER_RAIL["vdd"])
    stack(x + 10.0, RECEIVER_RAIL["vdd"], 4, 5)
for name in ("vss_a", "vss_b"):
    stack(SPINE[name], RECEIVER_RAIL["vss"], 4, 5)
stack(SPINE["vddh"], RECEIVER_RAIL["vddh"], 2, 5)
stack(VDD_RISER, RECEIVER_RAIL["vdd"], 4, 5)

# Bias supplies and the rails along the bottom edge
for name, y in RAIL.items():
    box(METAL[5], 0.6, y - 1.0, WIDTH - 0.6, y + 1.0)
for x in (10.0, 50.0, 95.0, 140.0):
    stack(x, BIAS[1] - 30.4, 1, 5)
for x in (8.0, 18.0):
    stack(x, BIAS[1] - 23.3, 1, 4)
    vertical(4, x, BIAS[1] - 23.3, RAIL["vdd"])
    stack(x, RAIL["vdd"], 4, 5)
for x in (45.0, 90.0, 110.0):
    stack(x, BIAS[1] - 23.3, 1, 5)

# Pins on the bottom edge, on metal4
PIN_DEPTH = 0.6
for name, x in PIN_X.items():
    pin(4, name, x - WIRE / 2, 0, x + WIRE / 2, PIN_DEPTH)
for name, x in (("vss", 100.0), ("vdd", 104.0), ("vddh", 108.0)):
    box(METAL[4], x - 1.0, 0, x + 1.0, RAIL[name] + 1.0)
    cut(4, x, RAIL[name])
    pin(4, name, x - 1.0, 0, x + 1.0, PIN_DEPTH)

# SPAD pins on each tile's spad bar
for k in range(16):
    x, y = ARRAY[0] + 3.0, ARRAY[1] + (k * pixel.HEIGHT + pixel.SPAD_Y) / 1000
    pin(1, f"spad{k}", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

# The macro's origin at the lower left corner of its outline
corner = top.bbox().p1
top.transform(pya.Trans(-corner.x, -corner.y))

layout.write(out)
