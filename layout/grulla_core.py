import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2_layers import LAYERS  # noqa: E402

# gate switches, one finger each: name, device, width, left strip, gate, right strip
SWITCHES = [
    ("MH", "nmosHV", "2u", "g1", "hld", "vss"),
    ("MTN", "nmosHV", "2u", "g1", "trk", "vg"),
    ("MTP", "pmosHV", "4u", "g1", "trk_b", "vg"),
    ("MPP", "pmosHV", "2u", "gd", "dp_b", "vg"),
    ("MPN", "nmosHV", "1u", "gd", "dp", "vg"),
    ("MDR", "nmosHV", "1u", "gd", "dpd", "vss"),
    ("MOFF", "nmosHV", "2u", "vss", "vg_off", "vg"),
]

# finger row, left to right
ROW = ["D"] + ["MD"] * 4 + ["M1"] * 8 + ["X", "M2", "X"] + ["M1"] * 8 + ["MD"] * 4 + ["D"]
GATES = {"D": "vss", "X": "vss", "MD": "gd", "M1": "g1", "M2": "vg"}
UNIT = 1.9
PITCH = 0.83

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("grulla_core")


def box(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, text, x, y):
    top.shapes(ly.layer(*LAYERS[layer + ".text"])).insert(pya.DText(text, pya.DTrans(pya.DVector(x, y))))


def place(name, params, x, y):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square("Via1", x, y, 0.19)


def via2(x, y):
    square("Via2", x, y, 0.19)


def strip_x(k):
    return 0.15 + PITCH * k


def finger_x(i):
    return 0.565 + PITCH * i


# strip nets from the finger kinds
strips = ["vh"]
for kind in ROW:
    left = strips[-1]
    if kind in ("D", "MD"):
        strips.append("vh")
    elif kind == "M2":
        strips.append("na")
    else:
        strips.append("vin" if left == "vh" else "vh")

# finger row on one diffusion
place("nmosHV", {"w": f"{UNIT * len(ROW):.2f}u", "l": "0.45u", "ng": str(len(ROW))}, 0, 0)
row_end = 0.3 + PITCH * len(ROW)
box("ThickGateOx", -0.6, -0.6, row_end + 0.6, 3.6)

# horizontal lines above the row
# vss runs between gd and vg, so the dummy gate, left floating in hold, sees little of the moving gate line
line_y = {"g1": 2.55, "gd": 3.35, "vss": 4.15, "vg": 4.95}
ring_in = (-1.6, -3.8, row_end + 1.6, 5.8)
ring_width = 0.6
stack_x = ring_in[2] + ring_width + 1.8
line_span = {
    "g1": (finger_x(5) - 0.2, finger_x(23) + 0.2),
    "vg": (finger_x(5) - 0.4, stack_x),
    "vss": (ring_in[0] - ring_width / 2 - 0.2, ring_in[2] + ring_width / 2 + 0.2),
    "gd": (finger_x(1) - 0.4, finger_x(27) + 0.4),
}
for net, (x1, x2) in line_span.items():
    box("Metal2", x1, line_y[net] - 0.25, x2, line_y[net] + 0.25)
for x in (ring_in[0] - ring_width / 2, ring_in[2] + ring_width / 2):
    via1(x, line_y["vss"])

# gate groups
groups = []
for i, kind in enumerate(ROW):
    if groups and groups[-1][0] == kind and kind in ("MD", "M1"):
        groups[-1][2] = i
    else:
        groups.append([kind, i, i])

for kind, first, last in groups:
    net = GATES[kind]
    left, right = finger_x(first), finger_x(last)
    if first != last:
        box("GatPoly", left - 0.225, 2.0, right + 0.225, 2.8)
        for i in range(first, last + 1):
            square("Cont", finger_x(i), 2.55, 0.16)
        box("Metal1", left - 0.13, 2.37, right + 0.13, 2.73)
        if net == "g1":
            for i in range(first, last):
                via1(finger_x(i) + PITCH / 2, line_y["g1"])
        else:
            middle = finger_x((first + last) // 2)
            box("Metal1", middle - 0.13, 2.37, middle + 0.13, line_y[net] + 0.17)
            via1(middle, line_y[net])
    elif kind == "D":
        box("GatPoly", left - 0.225, 2.0, left + 0.225, 2.7)
        square("Cont", left, 2.55, 0.16)
        edge = ring_in[0] - 0.1 if first == 0 else ring_in[2] + 0.1
        box("Metal1", left - 0.13 if first else left + 0.13, 2.37, edge, 2.73)
    else:
        box("GatPoly", left - 0.225, 2.0, left + 0.225, 3.23)
        square("Cont", left, 3.08, 0.16)
        box("Metal1", left - 0.13, 2.95, left + 0.13, max(3.55, line_y[net] + 0.17))
        via1(left, line_y[net])

# vh strips down to their bus, vin and na strips down on Metal2
box("Metal1", -0.9, -1.5, row_end + 0.9, -0.7)
vin_strips = [k for k, net in enumerate(strips) if net == "vin"]
box("Metal2", strip_x(vin_strips[0]) - 0.1, -3.1, strip_x(vin_strips[-1]) + 0.1, -2.3)
for k, net in enumerate(strips):
    x = strip_x(k)
    if net == "vh":
        box("Metal1", x - 0.08, -0.75, x + 0.08, 0.1)
        continue
    box("Metal1", x - 0.105, 0.2, x + 0.105, 0.94)
    via1(x, 0.345)
    via1(x, 0.795)
    box("Metal2", x - 0.1, 0.94, x + 0.1, -2.3 if net == "vin" else -2.0)
    if net == "na":
        via2(x, -1.855)
        box("Metal3", x - 0.15, -1.71, x + 0.15, -5.2)
        label("Metal3", "na", x, -5.0)

# vh leaves at both ends of its bus, away from the gate lines
for x in (-0.6, row_end + 0.6):
    box("Metal2", x - 0.3, -0.7, x + 0.3, -5.2)
    via1(x, -1.35)
    via1(x, -0.85)
label("Metal2", "vh", -0.6, -5.0)

# vin leaves below its bus
vin_exit = strip_x(vin_strips[2])
box("Metal2", vin_exit - 0.5, -2.3, vin_exit + 0.5, -5.2)
label("Metal2", "vin", vin_exit, -5.0)

# substrate ring
outer = (ring_in[0] - ring_width, ring_in[1] - ring_width, ring_in[2] + ring_width, ring_in[3] + ring_width)
for x1, y1, x2, y2 in [(outer[0], outer[1], outer[2], ring_in[1]), (outer[0], ring_in[3], outer[2], outer[3]),
                       (outer[0], ring_in[1], ring_in[0], ring_in[3]), (ring_in[2], ring_in[1], outer[2], ring_in[3])]:
    box("Activ", x1, y1, x2, y2)
    box("Metal1", x1, y1, x2, y2)
    box("pSD", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
pitch = 0.5
for y in (outer[1] + ring_width / 2, ring_in[3] + ring_width / 2):
    count = int((outer[2] - outer[0] - 0.6) / pitch) + 1
    for n in range(count):
        square("Cont", outer[0] + 0.3 + n * pitch, y, 0.16)
for x in (outer[0] + ring_width / 2, ring_in[2] + ring_width / 2):
    count = int((ring_in[3] - ring_in[1] - 0.4) / pitch)
    for n in range(count):
        square("Cont", x, ring_in[1] + 0.45 + n * pitch, 0.16)
label("Metal1", "vss", outer[0] + ring_width / 2, 0.0)

# gate switches above the ring
switch_y = outer[3] + 1.4
tallest = max(float(width[:-1]) for _, _, width, _, _, _ in SWITCHES)
gate_y = switch_y + tallest + 0.5
cursor = first = 5.4
for n, (name, device, width, left_net, gate_net, right_net) in enumerate(SWITCHES):
    pmos = device == "pmosHV"
    if pmos and (n == 0 or SWITCHES[n - 1][1] != "pmosHV"):
        cursor += 1.0
        well_left = cursor - 0.62
    place(device, {"w": width, "l": "0.45u", "ng": "1"}, cursor, switch_y)
    height = float(width[:-1])
    for net, x in ((left_net, cursor + 0.15), (right_net, cursor + 0.98)):
        if net == "vss":
            box("Metal1", x - 0.15, switch_y + 0.2, x + 0.15, outer[3] - 0.1)
        else:
            box("Metal1", x - 0.105, switch_y - 0.75, x + 0.105, switch_y + 0.1)
            box("Metal2", x - 0.19, switch_y - 0.75, x + 0.19, switch_y - 0.35)
            via1(x, switch_y - 0.555)
            via2(x, switch_y - 0.555)
            box("Metal3", x - 0.1, switch_y - 0.41, x + 0.1, line_y[net] - 0.15)
            via2(x, line_y[net])
    gate = cursor + 0.565
    box("GatPoly", gate - 0.225, switch_y + height, gate + 0.225, gate_y + 0.15)
    square("Cont", gate, gate_y, 0.16)
    box("Metal1", gate - 0.13, gate_y - 0.13, gate + 0.13, gate_y + 1.0)
    label("Metal1", gate_net, gate, gate_y + 0.8)
    cursor += 1.13 + 1.3

    # well tie after each run of pMOS
    if pmos and (n + 1 == len(SWITCHES) or SWITCHES[n + 1][1] != "pmosHV"):
        place("ntap1", {"w": "1u", "l": "2u"}, cursor - 0.6, switch_y)
        label("Metal1", "vdda", cursor - 0.1, switch_y + 1.0)
        box("NWell", well_left, switch_y - 0.62, cursor + 1.02, switch_y + max(tallest, 2.0) + 0.62)
        cursor += 2.4
box("ThickGateOx", first - 0.4, switch_y - 0.7, cursor - 0.9, gate_y + 0.5)

# gate-line capacitor beside the row, top plate on vg
cap_x, cap_y = outer[2] + 4.4, outer[1] + 0.6
place("cmim", {"w": "23.8u", "l": "23.8u"}, cap_x, cap_y)
place("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1", "vn_columns": 2, "vn_rows": 2,
                    "vt1_columns": 1, "vt1_rows": 1}, stack_x, line_y["vg"])
box("TopMetal1", stack_x - 0.82, line_y["vg"] - 0.85, cap_x + 2.0, line_y["vg"] + 0.85)
label("Metal2", "vg", finger_x(ROW.index("M2")) + 1.0, line_y["vg"])

# bottom plate to the ring
tie_x = ring_in[2] + ring_width / 2
place("via_stack", {"b_layer": "Metal1", "t_layer": "Metal5", "vn_columns": 2, "vn_rows": 2}, tie_x, outer[1] + 0.7)
box("Metal5", tie_x - 0.35, outer[1] + 0.2, cap_x, outer[1] + 1.6)

top.flatten(True)
ly.write(output)
