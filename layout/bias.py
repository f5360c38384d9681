"""Bias layout: python3 layout/bias.py OUT.gds"""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("bias")
POLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (layout.layer(n, 0) for n in (5, 6, 8, 19, 10, 29, 30))
NWELL, PSD, THICK_OXIDE, METAL4, TOPMETAL1 = (layout.layer(n, 0) for n in (31, 14, 44, 50, 126))
METAL1_LABEL, METAL2_LABEL = layout.layer(8, 25), layout.layer(10, 25)
PITCH = 600  # metal2 track pitch, nm

# Unit orders. Each name is one PCell; nets are "gate strip0 strip1 ...".
# M1 sits in the middle of the eight M2 units with a ring of dummies round them.
# The dummies beside the array are one finger each, next to the array's outer
# fingers, because every dummy finger is one more device in every column run.
ARRAY = """
side  dummy dummy dummy side
side  M2    M2    M2    side
side  M2    M1    M2    side
side  M2    M2    M2    side
side  dummy dummy dummy side
"""
ARRAY_UNITS = {"M1": "vn vss vn:drain vss vn:drain vss vn:drain",
               "M2": "vn nr vpx nr vpx nr vpx",
               "dummy": "vss vss vss vss vss vss vss",
               "side": "vss vss vss"}
IPU_MIRROR = "dummy M15 M15 M14 M15 M15 dummy"
IPU_UNITS = {"M14": "y vss y vss", "M15": "y vss ipu vss", "dummy": "vss vss vss vss"}
VP_MIRROR = "dummy M18 M3 M4 M13 dummy"
VP_UNITS = {"M3": "vp vn vdd", "M4": "vp vp vdd", "M13": "vp y vdd", "M18": "vp cb vdd", "dummy": "vdd vdd vdd"}
CC_MIRROR = "dummy M5 M21 M5 M23 M5 dummy"
CC_UNITS = {"M21": "cc cc vdd", "M5": "cc idl vdd", "M23": "cc y vdd", "dummy": "vdd vdd vdd"}

# Heights in nm. Nmos strips rise from y = 0, pmos strips drop from the foot of
# their row, and both gate channels lie between the two rows.
ARRAY_X, ARRAY_Y = 2000, 10000
ARRAY_COLUMN, ARRAY_ROW = 5700, 5800
RAIL_Y = 8000
PMOS_TOP = -14200
SUPPLY_Y = -22800
R3_Y, R1_Y = -25700, -28200
BOTTOM_Y = -30900
R3_X, R1_X = 1000, 33880
R3_LENGTH, R1_LENGTH = 146180, 39000
RIGHT = 148500

# Riser x for each net, and the channels it joins where not all of them
# pdd, pdn and vp rise next to their devices and apart from each other,
# because wiring on them slows the kick that starts the bias.
RISERS = {"ca": (720, None), "pd": (1400, None), "pdd": (3000, None), "pdn": (5500, None),
          "vp": (11000, None), "cb": (13000, None), "cc": (15000, None),
          "y": (25000, None), "vn": (32400, None), "vpx": (33000, None), "nr": (33600, None),
          "vq_h": (45000, None),
          "pd_h": (46000, None), "vss": (RIGHT - 500, ("top_rail", "bottom_rail"))}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y, rotate=0):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(rotate, False, x, y)))


def label(layer, text, x, y):
    top.shapes(layer).insert(pya.Text(text, pya.Trans(pya.Point(x, y))))


# Channels of metal2 tracks, one slot per net. A slot is a net's name, with a
# suffix where the net has two tracks in one channel.
tracks = {}
reach = {}
rails = {"vss": RAIL_Y, "vdd": SUPPLY_Y, "vddh": SUPPLY_Y}


def channel(name, base, step, slots):
    for index, slot in enumerate(slots.split()):
        tracks[(name, slot)] = base + step * PITCH * index
        reach[(name, slot)] = []


def via(x, name, slot):
    y = tracks[(name, slot)]
    box(METAL1, x - 145, y - 145, x + 145, y + 145)
    box(VIA1, x - 95, y - 95, x + 95, y + 95)
    reach[(name, slot)].append(x)


def land(x, y, name, slot, width=160):
    """Metal1 from (x, y) to a track of channel name, or to the rail of a supply."""
    if (name, slot) not in tracks:
        rail = rails[slot]
        box(METAL1, x - width // 2, y, x + width // 2, rail + (100 if rail > y else -100))
        return
    box(METAL1, x - width // 2, y, x + width // 2, tracks[(name, slot)])
    via(x, name, slot)


def mosfet(pcell, x, y, finger, length, nets, up, strips, gates):
    """One PCell at (x, y). Strips reach channel strips above the device if up,
    else below it. Gates join on a poly bar on the other side and reach channel
    gates, or a gate named like strip0 is tied to it on the spot."""
    gate, *strip_nets = nets.split()
    ng = len(strip_nets) - 1
    pitch = length + 380
    place(pcell, {"w": f"{ng * finger / 1000}u", "l": f"{length / 1000}u", "ng": str(ng)}, x, y)

    end = y + finger if up else y
    for index, net in enumerate(strip_nets):
        land(x + 150 + index * pitch, end, strips, net)

    bar = y - 520 if up else y + finger + 180
    first = x + 340 + length // 2
    last = first + (ng - 1) * pitch
    half = max(length, 300) // 2
    box(POLY, first - half, bar, last + half, bar + 340)
    for index in range(ng):
        centre = first + index * pitch
        box(CONT, centre - 80, bar + 90, centre + 80, bar + 250)
    box(METAL1, first - 145, bar + 40, last + 145, bar + 300)
    if gate == strip_nets[0]:
        box(METAL1, x + 70, bar + 40, first, bar + 300)
        box(METAL1, x + 70, bar + 170, x + 230, y + finger // 2)
    else:
        land(first, bar + 170, gates, gate)
    return x + ng * pitch + 300


# Beta multiplier array, each row with its channel above. Strips of the row
# below rise to the lower tracks and gates of the row above drop to the top one,
# so the two never meet.
rows = [line.split() for line in ARRAY.strip().splitlines()]
for row, units in enumerate(reversed(rows)):
    y = ARRAY_Y + row * ARRAY_ROW
    channel(f"array{row}", y + 2500, +1, "vpx nr vss vn:drain vn")
    for column, unit in enumerate(units):
        x = ARRAY_X + column * ARRAY_COLUMN
        if unit == "side" and column == 0:
            x += 4 * (500 + 380)
        mosfet("nmos", x, y, 2000, 500, ARRAY_UNITS[unit], True, f"array{row}", f"array{row - 1}")
ARRAY_TOP = y + 2500 + 5 * PITCH
ARRAY_RIGHT = x + 4700

# Substrate ties on both sides of the array, joined to the rail under it
for x in (0, ARRAY_RIGHT + 1000):
    place("ptap1", {"w": "1u", "l": f"{(ARRAY_TOP - RAIL_Y - 1400) / 1000}u"}, x, RAIL_Y + 1400)
    box(METAL1, x + 80, RAIL_Y + 900, x + 920, RAIL_Y + 2500)
    for row in range(len(rows)):
        via(x + 500, f"array{row}", "vss")

# Main rows: nmos with their strips up to "nmos", pmos with theirs down to
# "pmos", and the gates of each in a channel of its own between the rows.
channel("nmos", 600, +1, "ipu su vn vpx pdn pdd cb cc ca y vp vq_h")
channel("ngate", -6000, -1, "pd pdn cb ca vp y pd_h")
channel("pgate", -10200, -1, "pd pdn vp cc pd_h vq_h")
channel("pmos", PMOS_TOP - 2600, -1, "vn cb y pdn pdd vp cc idl vq_h vqd")


def nmos(pcell, x, finger, length, nets):
    return mosfet(pcell, x, -finger, finger, length, nets, True, "nmos", "ngate")


def pmos(pcell, x, finger, length, nets):
    return mosfet(pcell, x, PMOS_TOP - finger, finger, length, nets, False, "pmos", "pgate")


# Nmos row: start-up, power-down and the idl loop, then the HV mirror group
x = 1500
for finger, length, nets in [(500, 130, "pd vn vss"), (300, 130, "pdn su vn"), (1000, 500, "pdn vp vpx"),
                             (300, 130, "pd pdn vss"), (300, 130, "pdn pdd vss"), (300, 130, "pd cb vss"),
                             (4000, 500, "ca cb vss"), (1000, 1000, "cb cc ca"), (500, 130, "pd y vss")]:
    x = nmos("nmos", x, finger, length, nets) + 600
hv_left = x + 1000
x = nmos("nmosHV", hv_left, 500, 1000, "vp vp su") + 600
for unit in IPU_MIRROR.split():
    x = nmos("nmosHV", x, 5000, 1000, IPU_UNITS[unit]) + 600
x = nmos("nmosHV", x, 700, 1000, "y vq_h vss") + 600
x = nmos("nmosHV", x, 300, 450, "pd_h vq_h vss")
box(THICK_OXIDE, hv_left - 700, -6200, x + 700, 900)

# Pmos row on vdd: inverters and switches, then both mirrors
x = lv_left = 1500
for finger, length, nets in [(500, 130, "pd pdn vdd"), (500, 130, "pdn pdd vdd"), (500, 130, "pdn vp vdd"),
                             (300, 130, "pdn cc vdd")]:
    x = pmos("pmos", x, finger, length, nets) + 600
for unit in VP_MIRROR.split():
    x = pmos("pmos", x, 500, 1000, VP_UNITS[unit]) + 600
for unit in CC_MIRROR.split():
    x = pmos("pmos", x, 2000, 1000, CC_UNITS[unit]) + 600
lv_right = x - 600
place("ntap1", {"w": f"{(lv_right - lv_left + 600) / 1000}u", "l": "1u"}, lv_left - 300, SUPPLY_Y - 1000)
box(NWELL, lv_left - 600, SUPPLY_Y - 1300, lv_right + 600, PMOS_TOP + 400)
box(PSD, lv_left - 300, PMOS_TOP - 2400, lv_right + 300, PMOS_TOP + 300)

# vq_h replica on vddh, in a well of its own
x = hv_left = lv_right + 4000
x = pmos("pmosHV", x, 300, 450, "pd_h vq_h vqd") + 600
for unit in range(8):
    x = pmos("pmosHV", x, 300, 10000, "vq_h vqd vddh") + 600
hv_right = x - 600
place("ntap1", {"w": f"{(hv_right - hv_left + 600) / 1000}u", "l": "1u"}, hv_left - 300, SUPPLY_Y - 1000)
box(NWELL, hv_left - 1000, SUPPLY_Y - 1700, hv_right + 1000, PMOS_TOP + 700)
box(PSD, hv_left - 400, PMOS_TOP - 700, hv_right + 400, PMOS_TOP + 400)
box(THICK_OXIDE, hv_left - 1300, SUPPLY_Y - 2000, hv_right + 1300, PMOS_TOP + 1000)

# Resistors, each one straight bar turned to lie along x. R3's ca end and R1's
# nr end rise on metal3, their vss ends drop to the ground rail at the bottom.
for name, net, x, y, length in (("r3", "ca", R3_X, R3_Y, R3_LENGTH), ("r1", "nr", R1_X, R1_Y, R1_LENGTH)):
    place("rppd", {"w": "0.5u", "l": f"{length / 1000}u", "b": "0"}, x, y, rotate=3)
    tracks[(name, net)] = y - 250
    reach[(name, net)] = []
    via(x - 280, name, net)
    box(METAL1, x + length + 130, BOTTOM_Y + 900, x + length + 430, y - 250)

# Ground rails: one over the nmos row, one under the resistors
for name, y in (("top_rail", RAIL_Y), ("bottom_rail", BOTTOM_Y)):
    place("ptap1", {"w": f"{RIGHT / 1000}u", "l": "1u"}, 0, y)
    channel(name, y + 500, 0, "vss")
    via(RIGHT - 500, name, "vss")


def capacitor(x, y, size, top_net, bottom_net):
    """MIM at (x, y) with its plates reached from the nets' tracks in the nmos
    channel, the top plate through a stack left of the cap and the bottom plate
    through one under its Metal5 edge."""
    place("cmim", {"w": f"{size / 1000}u", "l": f"{size / 1000}u"}, x, y)
    top_y, bottom_y = tracks[("nmos", top_net)], tracks[("nmos", bottom_net)]
    reach[("nmos", top_net)].append(x - 1300)
    reach[("nmos", bottom_net)].append(x - 350)
    place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}, x - 1300, top_y)
    box(TOPMETAL1, x - 1300, top_y - 820, x + 1000, top_y + 820)
    place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}, x - 350, bottom_y)
    # The stacks' own metal3 and metal4 pads are below the minimum area.
    for stack_x, stack_y in ((x - 1300, top_y), (x - 350, bottom_y)):
        box(METAL3, stack_x - 200, stack_y - 200, stack_x + 200, stack_y + 200)
        box(METAL4, stack_x - 200, stack_y - 200, stack_x + 200, stack_y + 200)


# Kick capacitors over the LV nmos row, next to the inverters that drive them.
# Out in the corner right of the array, their long wires cost the wake-up a
# clock at slow (see "Wake-up slip with the drawn bias"). The top plate's strap
# must lie within the cap's TopMetal1, or the union leaves a sliver under TM1.a.
capacitor(2700, 2600, 4000, "pdd", "vp")
capacitor(10400, 800, 6000, "pdn", "vn")

# Metal3 risers join each net's tracks across the channels
for net, (x, names) in RISERS.items():
    keys = [key for key in tracks if key[1].split(":")[0] == net and reach[key]
            and (names is None or key[0] in names)]
    levels = [tracks[key] for key in keys]
    box(METAL3, x - 150, min(levels) - 200, x + 150, max(levels) + 200)
    for key in keys:
        box(VIA2, x - 95, tracks[key] - 95, x + 95, tracks[key] + 95)
        reach[key].append(x)

# The column macro taps ipu at the right end of its track, so the track reaches
# there whichever mirror fingers feed it
IPU_PORT_X = 38910
reach[("nmos", "ipu")].append(IPU_PORT_X)

for key, xs in reach.items():
    if xs:
        left, right = min(xs) - 200, max(xs) + 200
        if right - left < 600:
            left, right = (left + right) // 2 - 300, (left + right) // 2 + 300
        box(METAL2, left, tracks[key] - 150, right, tracks[key] + 150)

# Ports: signals on their metal2 tracks, supplies on their rails
for net, name in (("pd", "ngate"), ("pd_h", "ngate"), ("ipu", "nmos"), ("idl", "pmos"), ("vq_h", "nmos")):
    label(METAL2_LABEL, net, min(reach[(name, net)]), tracks[(name, net)])
label(METAL1_LABEL, "vdd", lv_left + 1000, SUPPLY_Y - 500)
label(METAL1_LABEL, "vddh", hv_left + 1000, SUPPLY_Y - 500)
label(METAL1_LABEL, "vss", 2000, RAIL_Y + 500)

layout.write(sys.argv[1])
