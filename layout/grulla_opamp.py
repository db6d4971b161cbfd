import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2_layers import LAYERS  # noqa: E402

PORTS = ["inp", "inn", "out", "ib", "en", "en_b", "vdda", "vss"]
TRACK_PITCH = 0.8
TRUNK_PITCH = 1.0
GAP = 1.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("grulla_opamp")


def rect(name, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def stack(x, y):
    square("Metal1", x, y, 0.31)
    square("Via1", x, y, 0.19)
    square("Metal2", x, y, 0.39)
    square("Via2", x, y, 0.19)


class Band:
    """devices in one row, wired up or down to their own horizontal tracks"""

    def __init__(self, side="above"):
        self.side = side
        self.items, self.width, self.height, self.nets = [], 0.0, 0.0, []

    def add(self, kind, finger_width, length, gates, strips, gap=GAP):
        assert len(strips) == len(gates) + 1
        x = self.width + (gap if self.items else 0.0)
        self.items.append(("mos", kind, finger_width, length, gates, strips, x))
        self.width = x + len(gates) * (length + 0.38) + 0.3
        self.height = max(self.height, finger_width)
        self.use(*gates, *strips)

    def add_resistor(self, segments, width, length, ends, gap=GAP):
        x = self.width + (gap if self.items else 0.0) + 0.2
        self.items.append(("rppd", segments, width, length, ends, x))
        self.width = x + (segments - 1) * 1.6 + width + 0.2
        self.height = max(self.height, length + 0.45)
        self.use(*ends)

    def use(self, *nets):
        for net in nets:
            if net not in self.nets:
                self.nets.append(net)

    def track_y(self, net):
        index = self.nets.index(net)
        if self.side == "above":
            return self.y + self.height + 1.3 + index * TRACK_PITCH
        return self.y - 1.3 - index * TRACK_PITCH

    def zone(self):
        return len(self.nets) * TRACK_PITCH + 1.1


def wire_up(band, net, x, y, layer_name):
    """a vertical stub from (x, y) to the net's track, M3 from a via stack or M1 from a gate bar"""
    track = band.track_y(net)
    if layer_name == "Metal3":
        stack(x, y)
        rect("Metal3", x - 0.145, min(y, track) - 0.145, x + 0.145, max(y, track) + 0.145)
        square("Via2", x, track, 0.19)
    else:
        rect("Metal1", x - 0.145, min(y, track) - 0.145, x + 0.145, max(y, track) + 0.145)
        square("Via1", x, track, 0.19)
    band.reach.setdefault(net, []).append(x)


def draw_mos(band, kind, finger_width, length, gates, strips, x0):
    y0 = band.y
    pitch = length + 0.38
    place(kind, {"w": f"{round(finger_width * len(gates), 4)}u", "l": f"{length}u", "ng": str(len(gates))}, x0, y0)

    # source and drain strips
    for index, net in enumerate(strips):
        x = x0 + 0.15 + index * pitch
        if band.side == "above":
            y = y0 + max(finger_width - 0.35, finger_width / 2)
        else:
            y = y0 + min(0.35, finger_width / 2)
        wire_up(band, net, x, y, "Metal3")

    # gate bars, one for each run of fingers on the same net
    first = 0
    while first < len(gates):
        last = first
        while last + 1 < len(gates) and gates[last + 1] == gates[first]:
            last += 1
        left = x0 + 0.34 + first * pitch
        right = x0 + 0.34 + last * pitch + length
        centres = [x0 + 0.34 + index * pitch + length / 2 for index in range(first, last + 1)]
        if band.side == "above":
            poly_y, contact_y = (y0 + finger_width + 0.1, y0 + finger_width + 0.55), y0 + finger_width + 0.36
        else:
            poly_y, contact_y = (y0 - 0.1, y0 - 0.55), y0 - 0.36
        rect("GatPoly", left, poly_y[0], right, poly_y[1])
        for centre in centres:
            square("Cont", centre, contact_y, 0.16)
        rect("Metal1", centres[0] - 0.13, contact_y - 0.13, centres[-1] + 0.13, contact_y + 0.13)
        wire_up(band, gates[first], centres[len(centres) // 2], contact_y, "Metal1")
        first = last + 1


def draw_rppd(band, segments, width, length, ends, x0):
    y0 = band.y + 0.45
    heads = []
    for index in range(segments):
        x = x0 + index * 1.6
        place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": "0"}, x, y0)
        heads.append(x + width / 2)

    # series links, alternately at the far and the near heads
    for index in range(segments - 1):
        y = y0 + length + 0.28 if index % 2 == 0 else y0 - 0.28
        rect("Metal1", heads[index] - 0.23, y - 0.15, heads[index + 1] + 0.23, y + 0.15)
    wire_up(band, ends[0], heads[0], y0 - 0.28, "Metal3")
    wire_up(band, ends[1], heads[-1], y0 - 0.28, "Metal3")


def tap_strip(x1, x2, y, p_type, inset=0.0):
    rect("Activ", x1, y - 0.3, x2, y + 0.3)
    rect("Metal1", x1, y - 0.3, x2, y + 0.3)
    if p_type:
        rect("pSD", x1 - 0.2, y - 0.5, x2 + 0.2, y + 0.5)
    span = x2 - x1 - 2 * inset - 0.4
    count = int(span / 0.5) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for index in range(count):
        square("Cont", start + index * 0.5, y, 0.16)


# M24, M33, M34, M41, M42, M43, then R1 as 24 equal segments
small_n = Band()
small_n.add("nmosHV", 6, 1.5, ["vcn"], ["vcx", "vcn"])
small_n.add("nmosHV", 0.5, 0.45, ["en_b"], ["vss", "vbn"])
small_n.add("nmosHV", 0.5, 0.45, ["en_b"], ["vss", "vcn"])
small_n.add("nmosHV", 2, 0.45, ["vbn"], ["vss", "kick"])
small_n.add("nmosHV", 2, 0.45, ["kick"], ["vbn", "vdda"])
small_n.add("nmosHV", 0.5, 0.45, ["en_b"], ["vss", "kick"])
small_n.add_resistor(24, 0.5, 10, ["vcx", "vss"], gap=2.0)

# M22, M25, M6, M7
cascode_n = Band()
cascode_n.add("nmosHV", 7.5, 4, ["vbn"] * 4, ["vss", "vbn", "vss", "vbn", "vss"])
cascode_n.add("nmosHV", 7.5, 4, ["vbn"], ["vss", "vcp"])
cascode_n.add("nmosHV", 6, 1.5, ["vcn"] * 4, ["fold1", "mirror", "fold1", "mirror", "fold1"])
cascode_n.add("nmosHV", 6, 1.5, ["vcn"] * 4, ["fold2", "out", "fold2", "out", "fold2"])

# fold sinks, ABBA with M4 as A, end dummies on their own diffusion
sinks = []
for drains in (("fold1", "fold2"), ("fold2", "fold1")):
    band = Band()
    strips = [drains[0] if k % 4 == 0 else drains[1] if k % 4 == 2 else "vss" for k in range(14)]
    band.add("nmosHV", 7.5, 4, ["vss"], ["vss", "vss"])
    band.add("nmosHV", 7.5, 4, ["vbn"] * 13, strips)
    band.add("nmosHV", 7.5, 4, ["vss"], ["vss", "vss"])
    sinks.append(band)

# input pair quad in the tail well, ABBA over BAAB, M2 as A
pair = []
for side, units in (("below", "BAAB"), ("above", "ABBA")):
    band = Band(side)
    gates, strips = ["tail"], ["tail", "tail"]
    for unit in units:
        gate, drain = ("inp", "fold1") if unit == "A" else ("inn", "fold2")
        gates += [gate] * 4
        strips += [drain, "tail", drain, "tail"]
    gates.append("tail")
    strips.append("tail")
    band.add("pmosHV", 7.5, 0.8, gates, strips)
    pair.append(band)

# dummy, M20, M21, M1, M21, M20, dummy on one diffusion
sources = Band()
drains = ["vdda", "vdda", "ib", "vdda", "vbn", "vdda"] + ["tail", "vdda"] * 9 + ["vbn", "vdda", "ib", "vdda", "vdda"]
sources.add("pmosHV", 3.5, 2, ["vdda"] + ["ib"] * 26 + ["vdda"], drains)

# top mirror ABBA with M10 as A and end dummies, then M8, M9
cascode_p = Band()
cascode_p.add("pmosHV", 10, 1, ["vdda"], ["vdda", "vdda"])
cascode_p.add("pmosHV", 10, 1, ["mirror"] * 4, ["load1", "vdda", "load2", "vdda", "load1"])
cascode_p.add("pmosHV", 10, 1, ["vdda"], ["vdda", "vdda"])
cascode_p.add("pmosHV", 10, 0.5, ["vcp"] * 4, ["load1", "mirror", "load1", "mirror", "load1"])
cascode_p.add("pmosHV", 10, 0.5, ["vcp"] * 4, ["load2", "out", "load2", "out", "load2"])

# M23, M26, M40, M30, M31, M32
small_p = Band()
small_p.add("pmosHV", 3.5, 2, ["ib"], ["vdda", "vcn"])
small_p.add("pmosHV", 1.8, 1.5, ["vcp"], ["vdda", "vcp"])
small_p.add("pmosHV", 0.5, 2, ["ib"], ["vdda", "kick"])
small_p.add("pmosHV", 0.5, 0.45, ["en"], ["vdda", "ib"])
small_p.add("pmosHV", 0.5, 0.45, ["en"], ["vdda", "vcp"])
small_p.add("pmosHV", 0.5, 0.45, ["en"], ["vdda", "mirror"])

n_bands = [small_n, cascode_n, *sinks]
p_bands = [sources, cascode_p, small_p]
for band in n_bands:
    band.use("vss")
for band in p_bands:
    band.use("vdda")
pair[1].use("tail")
bands = n_bands + pair + p_bands

# channel of vertical trunks on the left
count = {}
for band in bands:
    for net in band.nets:
        count[net] = count.get(net, 0) + 1
trunks = [net for net in count if count[net] > 1 or net in PORTS]
column = {net: 0.6 + index * TRUNK_PITCH for index, net in enumerate(trunks)}
ring_left = 0.6 + len(trunks) * TRUNK_PITCH + 0.8
x_devices = ring_left + 3.0
width = max(band.width for band in bands)
ring_right = x_devices + width + 2.5

# vertical placement
y = 0.0
ring_bottom = y
for band in n_bands:
    band.ladder = y + 0.3
    band.y = y + 0.6 + 1.5
    y = band.y + band.height + band.zone() + 0.6
ring_top = y + 0.3
y = ring_top + 1.5
band = pair[0]
band.y = y + band.zone() + 0.6
tail_bottom = band.y - 1.0
tail_tap = band.y + band.height + 1.6
pair[1].y = tail_tap + 1.6
tail_top = pair[1].y + pair[1].height + 1.0
y = pair[1].y + pair[1].height + pair[1].zone() + 1.5
vdda_bottom = y
for band in p_bands:
    band.ladder = y + 0.8
    band.y = y + 0.8 + 0.3 + 1.5
    y = band.y + band.height + band.zone() + 0.6
vdda_top = p_bands[-1].y + p_bands[-1].height + 1.0

# devices and their stubs
for band in bands:
    band.reach = {}
    for item in band.items:
        if item[0] == "mos":
            draw_mos(band, *item[1:6], x_devices + item[6])
        else:
            draw_rppd(band, *item[1:5], x_devices + item[5])
    mos_right = x_devices + max(item[6] + len(item[4]) * (item[3] + 0.38) + 0.3 for item in band.items if item[0] == "mos")
    rect("ThickGateOx", x_devices - 0.8, band.y - 1.0, mos_right + 0.8, band.y + band.height + 1.0)

# substrate ring with one strip under each nMOS band
tap_strip(ring_left, ring_right, ring_bottom + 0.3, True, 0.8)
tap_strip(ring_left, ring_right, ring_top, True, 0.8)
for x in (ring_left + 0.3, ring_right - 0.3):
    rect("Activ", x - 0.3, ring_bottom, x + 0.3, ring_top + 0.3)
    rect("Metal1", x - 0.3, ring_bottom, x + 0.3, ring_top + 0.3)
    rect("pSD", x - 0.5, ring_bottom - 0.2, x + 0.5, ring_top + 0.5)
    for index in range(int((ring_top - ring_bottom - 0.4) / 0.5)):
        square("Cont", x, ring_bottom + 0.4 + index * 0.5, 0.16)
for band in n_bands[1:]:
    tap_strip(ring_left, ring_right, band.ladder, True, 0.8)
for band in n_bands:
    wire_up(band, "vss", ring_left + 0.3, band.ladder if band is not n_bands[0] else ring_bottom + 0.3, "Metal3")

# tail well and its tie between the two rows
rect("NWell", x_devices - 1.5, tail_bottom, x_devices + pair[0].width + 1.5, tail_top)
rect("pSD", x_devices - 0.2, pair[0].y - 0.4, x_devices + pair[0].width + 0.2, pair[0].y + pair[0].height + 0.4)
rect("pSD", x_devices - 0.2, pair[1].y - 0.4, x_devices + pair[1].width + 0.2, pair[1].y + pair[1].height + 0.4)
tap_strip(x_devices - 0.9, x_devices + pair[0].width, tail_tap, False)
rect("Metal1", x_devices - 0.9, tail_tap - 0.3, x_devices - 0.3, pair[1].y + pair[1].height + 0.6)
wire_up(pair[1], "tail", x_devices - 0.6, pair[1].y + pair[1].height + 0.3, "Metal3")

# vdda well, one tie strip under each band
rect("NWell", ring_left, vdda_bottom, ring_right, vdda_top)
for band in p_bands:
    tap_strip(ring_left + 0.6, x_devices + band.width, band.ladder, False)
    rect("pSD", x_devices - 0.2, band.y - 0.4, x_devices + band.width + 0.2, band.y + band.height + 0.4)
    wire_up(band, "vdda", ring_left + 0.9, band.ladder, "Metal3")

# tracks and trunks
reach = {}
for band in bands:
    for net, xs in band.reach.items():
        y = band.track_y(net)
        left, right = min(xs), max(xs)
        if net in column:
            left = min(left, column[net])
            square("Via2", column[net], y, 0.19)
            reach.setdefault(net, []).append(y)
        rect("Metal2", left - 0.3, y - 0.2, right + 0.3, y + 0.2)
for net, ys in reach.items():
    rect("Metal3", column[net] - 0.2, min(ys) - 0.3, column[net] + 0.2, max(ys) + 0.3)
    if net in PORTS:
        label = db.DText(net, db.DTrans(column[net], (min(ys) + max(ys)) / 2))
        top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(label)

bounds = top.dbbox()
print(f"grulla_opamp: {bounds.width():.2f} x {bounds.height():.2f} um, {bounds.width() * bounds.height():.0f} um2")
layout.write(output)
