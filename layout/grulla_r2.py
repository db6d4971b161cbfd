import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2_layers import LAYERS  # noqa: E402

PITCH = 2.4
BASE_UNITS = 26
STEP_UNITS = 15
UNITS = BASE_UNITS + STEP_UNITS
TAPS = STEP_UNITS + 1

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("grulla_r2")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    square("Via1", x, y, 0.095)
    square("Metal1", x, y, 0.145)
    square("Metal2", x, y, 0.145)


def via2(x, y):
    square("Via2", x, y, 0.095)
    square("Metal2", x, y, 0.145)
    square("Metal3", x, y, 0.145)


def vline(layer, x, y1, y2, width=0.2):
    box(layer, x - width / 2, y1, x + width / 2, y2)


def hline(layer, y, x1, x2, width=0.29):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def label(layer, x, y, net):
    square(layer + ".pin", x, y, 0.1)
    top.shapes(layout.layer(*LAYERS[layer + ".pin"])).insert(pya.DText(net, pya.DTrans(x, y)))


# kit cells, each made once
unit = layout.create_cell("rppd", "SG13_dev", {"w": "2u", "l": "0.505u", "b": "0", "ps": "0.18u"})
nmos = layout.create_cell("nmosHV", "SG13_dev", {"w": "0.5u", "l": "0.45u", "ng": "1"})
pmos = layout.create_cell("pmosHV", "SG13_dev", {"w": "1u", "l": "0.45u", "ng": "1"})

# rows, top to bottom
PAD_TOP, PAD_BOTTOM = 0.785, -0.28
P_BUS = [-1.8 - 0.6 * track for track in range(6)]
NTAP_Y = -6.54
P_ACTIVE = -8.6
MIDDLE = -9.9
N_ACTIVE = -11.1
PTAP_Y = -12.6
N_BUS = [-13.2 - 0.6 * track for track in range(6)]
CHANNEL = [-17.0 - 0.6 * track for track in range(15)]
RING_BOTTOM = -27.2
RING_TOP = 2.2

# string: unit 0 and unit 42 are dummies, unit k runs from node k-1 to node k
for index in range(UNITS + 2):
    place(unit, index * PITCH, 0)

# the units' implant and extraction blocks would leave slivers between them, so one of each covers the row
box("pSD", -0.2, -0.61, (UNITS + 1) * PITCH + 2.2, 1.115)
box("EXTBlock", -0.2, -0.61, (UNITS + 1) * PITCH + 2.2, 1.115)


def node_side(node):
    return PAD_TOP if node % 2 else PAD_BOTTOM


# serpentine joints widened away from the body to keep their resistance low
for node in range(1, UNITS):
    x1, x2 = node * PITCH + 0.02, (node + 1) * PITCH + 1.98
    if node % 2:
        box("Metal1", x1, 0.635, x2, 1.235)
    else:
        box("Metal1", x1, -0.73, x2, -0.13)

label("Metal1", PITCH + 1.0, PAD_BOTTOM, "vin")
label("Metal1", UNITS * PITCH + 1.0, PAD_TOP, "top")

# dummies tied to the ring
RING_LEFT, RING_RIGHT = -2.1, (UNITS + 2) * PITCH + 1.0
for x, outer, ring_x in ((0.0, 0.02, RING_LEFT), ((UNITS + 1) * PITCH, 1.68, RING_RIGHT)):
    box("Metal1", x + outer, -0.43, x + outer + 0.3, 0.935)
    for pad_y in (-0.43, 0.635):
        box("Metal1", min(ring_x, x + 0.02), pad_y, max(ring_x + 0.5, x + 1.98), pad_y + 0.3)

# tap tree columns: level 0 under the taps, levels 1 to 3 under the base
columns = []
nodes = [f"r{code}" for code in range(STEP_UNITS)] + ["top"]
for level in range(4):
    merged = []
    for pair in range(len(nodes) // 2):
        out = "tap" if len(nodes) == 2 else f"m{level}_{pair}"
        for side in range(2):
            on, off = (f"t{level}", f"t{level}_b") if side else (f"t{level}_b", f"t{level}")
            columns.append({"level": level, "source": nodes[2 * pair + side], "drain": out, "n_gate": on, "p_gate": off})
        merged.append(out)
    nodes = merged

BASE_X = 20.0
upper = [column for column in columns if column["level"]]
for index, column in enumerate(columns[:TAPS]):
    column["x"] = (BASE_UNITS + index) * PITCH + 2.2
for index, column in enumerate(upper):
    column["x"] = BASE_X + index * PITCH

bus_tracks = {"t0": 0, "t0_b": 1, "t1": 0, "t1_b": 1, "t2": 2, "t2_b": 3, "t3": 4, "t3_b": 5}
channel_tracks = {net: track for track, net in enumerate(
    [f"m0_{pair}" for pair in range(8)] + [f"m1_{pair}" for pair in range(4)] + ["m2_0", "m2_1", "tap"])}
channel_x = {net: [] for net in channel_tracks}
bus_x = {}

for column in columns:
    x = column["x"]
    place(pmos, x - 0.15, P_ACTIVE)
    place(nmos, x - 0.15, N_ACTIVE)

    # source and drain joined across the pair in metal1
    vline("Metal1", x, N_ACTIVE + 0.25, P_ACTIVE + 0.5, 0.16)
    vline("Metal1", x + 0.83, N_ACTIVE + 0.25, P_ACTIVE + 0.5, 0.16)
    via1(x, MIDDLE)
    via1(x + 0.83, MIDDLE)

    # gate contacts, pmos above and nmos below, offset right of the source line
    for gate_y, poly_y, bus_y, net in (
            (P_ACTIVE + 1.45, P_ACTIVE + 1.18, P_BUS[bus_tracks[column["p_gate"]]], column["p_gate"]),
            (N_ACTIVE - 0.45, N_ACTIVE - 0.18, N_BUS[bus_tracks[column["n_gate"]]], column["n_gate"])):
        box("GatPoly", x + 0.19, poly_y, x + 0.64, gate_y)
        box("GatPoly", x + 0.19, gate_y - 0.15, x + 0.80, gate_y + 0.15)
        square("Cont", x + 0.565, gate_y, 0.08)
        box("Metal1", x + 0.415, gate_y - 0.18, x + 0.715, gate_y + 0.18)
        via1(x + 0.565, gate_y)
        vline("Metal2", x + 0.565, gate_y, bus_y, 0.29)
        via2(x + 0.565, bus_y)
        bus_x.setdefault((net, bus_y), []).append(x + 0.565)

    # drain leaves to the right of the column, down to its channel track
    hline("Metal2", MIDDLE, x + 0.685, x + 1.545)
    vline("Metal2", x + 1.4, MIDDLE, CHANNEL[channel_tracks[column["drain"]]])
    via2(x + 1.4, CHANNEL[channel_tracks[column["drain"]]])
    channel_x[column["drain"]].append(x + 1.4)

    if column["level"]:
        vline("Metal2", x, MIDDLE, CHANNEL[channel_tracks[column["source"]]])
        via2(x, CHANNEL[channel_tracks[column["source"]]])
        channel_x[column["source"]].append(x)

# taps in metal2 from the joints down to the level 0 sources
for code, column in enumerate(columns[:TAPS]):
    node = BASE_UNITS + code
    if node < UNITS:
        via1(column["x"], node_side(node))
        vline("Metal2", column["x"], node_side(node), MIDDLE)
    else:
        # the last node has no joint, so its via sits on the pad and jogs over to the column
        pad_x = node * PITCH + 1.75
        via1(pad_x, PAD_TOP)
        vline("Metal2", pad_x, PAD_TOP, -1.3)
        hline("Metal2", -1.3, pad_x - 0.1, column["x"] + 0.1, 0.2)
        vline("Metal2", column["x"], -1.3, MIDDLE)

# channel tracks
for net, xs in channel_x.items():
    y = CHANNEL[channel_tracks[net]]
    hline("Metal3", y, min(xs) - 0.145, max(xs) + 0.145)
label("Metal3", channel_x["tap"][0] + 0.6, CHANNEL[channel_tracks["tap"]], "tap")

# gate buses, the pmos and nmos halves of each joined at the left of its group
join_x = {"t0": columns[0]["x"] - 1.4, "t0_b": columns[0]["x"] - 2.0}
for index, net in enumerate(["t1", "t1_b", "t2", "t2_b", "t3", "t3_b"]):
    join_x[net] = BASE_X - 1.0 - 0.6 * index
for net, x in join_x.items():
    p_y, n_y = P_BUS[bus_tracks[net]], N_BUS[bus_tracks[net]]
    vline("Metal2", x, p_y, n_y)
    for y in (p_y, n_y):
        via2(x, y)
        hline("Metal3", y, x - 0.145, max(bus_x[(net, y)]) + 0.145)
    label("Metal3", x, n_y, net)

# pmos well with its tap above the gate contacts
left, right = BASE_X - 5.5, columns[TAPS - 1]["x"] + 2.5
box("NWell", left, P_ACTIVE - 0.62, right, NTAP_Y + 1.7)
ntap = layout.create_cell("ntap1", "SG13_dev", {"w": f"{right - left - 1.4:.3f}u", "l": "1u"})
place(ntap, left + 0.7, NTAP_Y)
label("Metal1", left + 1.5, NTAP_Y + 0.5, "vdda")
box("ThickGateOx", left - 0.5, PTAP_Y - 0.6, right + 0.5, NTAP_Y + 2.2)

# substrate ties: a rail under the nmos gates and a ring round the block
rail = layout.create_cell("ptap1", "SG13_dev", {"w": f"{right - left:.3f}u", "l": "0.5u"})
place(rail, left, PTAP_Y)
box("Metal1", RING_LEFT, PTAP_Y + 0.05, RING_RIGHT + 0.5, PTAP_Y + 0.45)
across = layout.create_cell("ptap1", "SG13_dev", {"w": f"{RING_RIGHT - RING_LEFT + 0.5:.3f}u", "l": "0.5u"})
place(across, RING_LEFT, RING_TOP)
place(across, RING_LEFT, RING_BOTTOM)
side = layout.create_cell("ptap1", "SG13_dev", {"w": "0.5u", "l": f"{RING_TOP - RING_BOTTOM - 1.6:.3f}u"})
place(side, RING_LEFT, RING_BOTTOM + 0.8)
place(side, RING_RIGHT, RING_BOTTOM + 0.8)
for x in (RING_LEFT, RING_RIGHT):
    box("Metal1", x + 0.05, RING_BOTTOM + 0.05, x + 0.45, RING_TOP + 0.45)
    box("pSD", x - 0.03, RING_BOTTOM - 0.03, x + 0.53, RING_TOP + 0.53)
label("Metal1", RING_LEFT + 0.25, 0.0, "vss")

layout.write(output)
