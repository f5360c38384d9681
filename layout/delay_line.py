"""Delay line layout: python3 layout/delay_line.py OUT.gds"""
import os
import sys

kit = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path.insert(0, kit + "/python")
sys.path.insert(0, kit + "/python/pycell4klayout-api/source/python")
import pya
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

GATPOLY, CONT, PSD, METAL1, VIA1, METAL2, VIA2, METAL3, NWELL, METAL4, TOPMETAL1 = (
    (5, 0), (6, 0), (14, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (31, 0), (50, 0), (126, 0))
METAL2_LABEL = (10, 25)
PITCH = 0.6  # track pitch, 0.3 um wide metal2
PMOS_TOP = -6.8

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("delay_line")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


# Routing channels of metal2 tracks
# Nmos drains and sources rise to the channel above their row, pmos ones drop to
# the channel below theirs, and every gate reaches the channel between the rows.
# Nets that share a slot (n1/n3) never meet along x. The starved nodes n1 and n3
# take the slots next to the rows and have no neighbour beside them.
channels = {
    "nmos": (0.6, +1, "n1/n3 dd/x4 s1/s3 n2 da/out db/pdn dc vss idl"),
    "gate": (-4.0, -1, "dly0/n1/idl/n3/pdn dly1/n2 in pd"),
    "pmos": (-8.4, -1, "n1/n3 vdd n2/out pdn"),
}
tracks = {(channel, net): base + step * PITCH * index
          for channel, (base, step, slots) in channels.items()
          for index, slot in enumerate(slots.split()) for net in slot.split("/")}
reach = {key: [] for key in tracks}
risers = {}


def connect(x, y, channel, net, width=0.16):
    """Metal1 from (x, y) to the net's track, and a via1 onto it."""
    track = tracks[(channel, net)]
    box(METAL1, x - width / 2, y, x + width / 2, track)
    box(METAL1, x - 0.145, track - 0.145, x + 0.145, track + 0.145)
    box(VIA1, x - 0.095, track - 0.095, x + 0.095, track + 0.095)
    reach[(channel, net)].append(x)


def mosfet(kind, x, w, l, nets):
    """One finger, nets 'left gate right'. Nmos tops line up on y = 0, pmos tops on PMOS_TOP."""
    left, gate, right = nets.split()
    y = -w if kind == "nmos" else PMOS_TOP - w
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": "1"}, x, y)

    # gate contact on a poly pad past the end of the gate
    gate_x = x + 0.34 + l / 2
    contact = y - 0.33 if kind == "nmos" else PMOS_TOP + 0.33
    half = max(l, 0.3) / 2
    box(GATPOLY, gate_x - half, contact - 0.15, gate_x + half, contact + 0.15)
    box(CONT, gate_x - 0.08, contact - 0.08, gate_x + 0.08, contact + 0.08)
    box(METAL1, gate_x - 0.145, contact - 0.13, gate_x + 0.145, contact + 0.13)
    if gate == "vss":  # dummy, gate tied to its left strip
        box(METAL1, x + 0.07, contact - 0.13, gate_x, contact + 0.13)
        box(METAL1, x + 0.07, contact, x + 0.23, y)
    else:
        connect(gate_x, contact, "gate", gate, width=0.29)

    strip_end = 0.0 if kind == "nmos" else y
    for strip_x, net in ((x + 0.15, left), (x + l + 0.53, right)):
        connect(strip_x, strip_end, kind, net)
    return x + l + 0.68


def taps(x, well=False):
    """Substrate tap in the nmos row, and a well tap under it in the pmos row."""
    place("ptap1", {"w": "0.78u", "l": "0.78u"}, x, -0.78)
    connect(x + 0.39, -0.09, "nmos", "vss")
    if well:
        place("ntap1", {"w": "1u", "l": "0.78u"}, x, PMOS_TOP - 0.78)
        connect(x + 0.5, PMOS_TOP - 0.69, "pmos", "vdd")
    return x + 1.0


def stage(x, devices, closing_tap):
    """Signal path devices over their pmos partners, in one well with its taps."""
    start = taps(x, well=True) + 0.6
    x = start
    for _name, w, nets, pmos_w, pmos_nets, riser in devices:
        if pmos_nets:
            mosfet("pmos", x, pmos_w, 0.13, pmos_nets)
        x = mosfet("nmos", x, w, 0.13, nets) + 0.6
        if riser:
            risers[riser] = x - 0.3
    box(PSD, start - 0.18, PMOS_TOP - 1.3, x - 0.42, PMOS_TOP + 0.3)
    end = taps(x, well=True) + 0.6 if closing_tap else x
    box(NWELL, start - 1.9, PMOS_TOP - 1.4, end, PMOS_TOP + 0.6)
    return end


# Code switches
x = taps(0.0) + 0.6
for w, nets in [(1.0, "da dly0 idl"), (2.0, "db dly1 idl"), (1.0, "dd dly0 idl"), (1.0, "dc dly1 dd")]:
    x = mosfet("nmos", x, w, 0.13, nets) + 0.6

# Stage 1 and the restoring inverter, right against the stage 1 fingers
x = stage(x, [("MN1", 3.0, "vss in s1", 0.3, "vdd in n1", None),
              ("MX1", 0.3, "s1 pd n1", 0, None, "n1"),
              ("MN2", 0.3, "vss n1 n2", 0.6, "vdd n1 n2", "n2")], closing_tap=False)

# Matched row of 1u/0.5u units, symmetric about MD0 with a dummy at each end
# The stage 1 fingers sit in the left half and the stage 3 fingers in the right
# half, next to their stages, to keep n1 and n3 short. The delay is their sum,
# so a gradient along the row still cancels.
units = {"MD0": "vss idl idl", "MDA": "vss idl da", "MDB": "vss idl db", "MDC": "vss idl dc",
         "MF1": "s1 idl n1", "MF3": "s3 idl n3", "dummy": "vss vss vss"}
for unit in "dummy MF1 MF1 MDA MF1 MDB MF1 MD0 MF3 MDB MF3 MDC MF3 MF3 dummy".split():
    x = mosfet("nmos", x, 1.0, 0.5, units[unit]) + 0.3
risers["idl"] = x
x += 0.6

# Stage 3, the output NAND and the pd inverter
x = stage(x, [("MN3", 3.0, "vss n2 s3", 0.3, "vdd n2 n3", None),
              ("MX3", 0.3, "s3 pd n3", 0, None, "n3"),
              ("MN4", 1.0, "x4 n3 out", 1.0, "vdd n3 out", "out"),
              ("MN5", 1.0, "vss pdn x4", 1.0, "vdd pdn out", "pdn"),
              ("MI2", 0.3, "vss pd pdn", 0.3, "vdd pd pdn", None)], closing_tap=True)

# Metal3 risers join a net's tracks in different channels
for net, riser_x in risers.items():
    levels = [y for key, y in tracks.items() if key[1] == net and reach[key]]
    box(METAL3, riser_x - 0.15, min(levels) - 0.2, riser_x + 0.15, max(levels) + 0.2)
    for y in levels:
        box(VIA2, riser_x - 0.095, y - 0.095, riser_x + 0.095, y + 0.095)
    for channel in channels:
        if reach.get((channel, net)):
            reach[(channel, net)].append(riser_x)

# Decoupling capacitor on idl, its bottom plate on vss
idl_y, vss_y = tracks[("nmos", "idl")], tracks[("nmos", "vss")]
cap_x, cap_y = x + 2.0, vss_y - 13.0
place("cmim", {"w": "15u", "l": "15u"}, cap_x, cap_y)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1}, cap_x - 1.3, idl_y)
box(TOPMETAL1, cap_x - 1.3, idl_y - 0.82, cap_x + 1.0, idl_y + 0.82)
place("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1}, cap_x - 0.35, vss_y)
# The via stacks' own metal3 and metal4 pads are below the minimum area, so
# each gets a larger pad.
for stack_x, stack_y, net in ((cap_x - 1.3, idl_y, "idl"), (cap_x - 0.35, vss_y, "vss")):
    box(METAL3, stack_x - 0.2, stack_y - 0.2, stack_x + 0.2, stack_y + 0.2)
    box(METAL4, stack_x - 0.2, stack_y - 0.2, stack_x + 0.2, stack_y + 0.2)
    reach[("nmos", net)].append(stack_x)

# Ports on the left edge, out where the NAND drives it
for channel, net in [("gate", "in"), ("gate", "pd"), ("gate", "dly0"), ("gate", "dly1"),
                     ("nmos", "idl"), ("nmos", "vss"), ("pmos", "vdd")]:
    reach[(channel, net)].append(-1.0)
    top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText(net, -0.8, tracks[(channel, net)]))
top.shapes(layout.layer(*METAL2_LABEL)).insert(pya.DText("out", risers["out"], tracks[("nmos", "out")]))

for key, xs in reach.items():
    if xs:
        box(METAL2, min(xs) - 0.2, tracks[key] - 0.15, max(xs) + 0.2, tracks[key] + 0.15)

layout.write(sys.argv[1])
