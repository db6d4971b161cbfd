#!/usr/bin/env python3
import os
import sys

import klayout.db as db

ACTIV, PSD, NWELL = (1, 0), (14, 0), (31, 0)
METAL = {"M1": (8, 0), "M2": (10, 0), "M3": (30, 0), "M4": (50, 0), "M5": (67, 0), "TM2": (134, 0)}

# rule, metal, wide line, narrow line, parallel run, space
SPACING = [
    ("m1_e", "M1", 0.35, 0.16, 1.5, 0.22),
    ("m1_f", "M1", 10.1, 0.16, 10.5, 0.6),
    ("m2_e", "M2", 0.4, 0.2, 1.5, 0.24),
    ("m2_f", "M2", 10.1, 0.2, 10.5, 0.6),
    ("m3_e", "M3", 0.4, 0.2, 1.5, 0.24),
    ("m3_f", "M3", 10.1, 0.2, 10.5, 0.6),
    ("m4_e", "M4", 0.4, 0.2, 1.5, 0.24),
    ("m4_f", "M4", 10.1, 0.2, 10.5, 0.6),
    ("m5_e", "M5", 0.4, 0.2, 1.5, 0.24),
    ("m5_f", "M5", 10.1, 0.2, 10.5, 0.6),
    ("tm2_br", "TM2", 5.1, 2.0, 50.5, 5.0),
]


class Case:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("case")

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))

    def n_plus(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)

    def tie(self, x1, y1, x2, y2):
        self.box(ACTIV, x1, y1, x2, y2)
        self.box(PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    def lines(self, metal, wide, narrow, run, space):
        self.box(METAL[metal], 0, 0, wide, run)
        self.box(METAL[metal], wide + space, 0, wide + space + narrow, run)

    def write(self, folder, name):
        self.layout.write(os.path.join(folder, name + ".gds"))


def n_plus_beside_tie(reach):
    # the far edge of the n+ strip lies exactly `reach` from the tie, square to it
    case = Case()
    case.tie(0, 0, 1, 2)
    case.n_plus(2, 0.5, 1 + reach, 1.5)
    return case


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # every rule met, with a little to spare
    case = n_plus_beside_tie(10.0)
    case.box(METAL["M1"], -5, 0, -4.5, 2)
    case.box(METAL["M1"], -4.2, 0, -4.0, 2)
    case.box(METAL["M2"], -5, 3, -4.5, 5)
    case.box(METAL["M2"], -4.2, 3, -4.0, 5)
    case.write(folder, "clean")

    # lu.b
    n_plus_beside_tie(19.9).write(folder, "lu_b_inside")
    n_plus_beside_tie(20.1).write(folder, "lu_b_outside")

    case = Case()
    case.n_plus(0, 0, 1, 2)
    case.n_plus(2, 0.5, 5, 1.5)
    case.write(folder, "lu_b_n_tap_only")

    case = n_plus_beside_tie(5.0)
    case.box(NWELL, -1, -1, 2, 3)
    case.write(folder, "lu_b_tie_in_nwell")

    case = n_plus_beside_tie(5.0)
    case.n_plus(40, 0.5, 45, 1.5)
    case.box(NWELL, 39, -1, 46, 3)
    case.write(folder, "lu_b_n_plus_in_nwell")

    # two n+ areas at unequal reach, written in both orders
    for name, reaches in (("lu_b_near_far", (15.0, 19.5)), ("lu_b_far_near", (19.5, 15.0))):
        case = Case()
        for row, reach in enumerate(reaches):
            case.tie(0, 10 * row, 1, 10 * row + 2)
            case.n_plus(2, 10 * row + 0.5, 1 + reach, 10 * row + 1.5)
        case.write(folder, name)

    # wide-line spacing, at the rule and 10 nm under it
    for name, metal, wide, narrow, run, space in SPACING:
        for suffix, gap in (("inside", space), ("outside", space - 0.01)):
            case = Case()
            case.lines(metal, wide, narrow, run, gap)
            case.write(folder, f"{name}_{suffix}")

    # two spaces under the rule, written in both orders
    for name, gaps in (("m1_two_spaces", (0.2, 0.21)), ("m1_two_spaces_reversed", (0.21, 0.2))):
        case = Case()
        for row, gap in enumerate(gaps):
            case.box(METAL["M1"], 0, 5 * row, 0.35, 5 * row + 1.5)
            case.box(METAL["M1"], 0.35 + gap, 5 * row, 0.51 + gap, 5 * row + 1.5)
        case.write(folder, name)

    # two wide lines side by side, which a shielded check passes
    for name, metal, width, run, gap in (("m2_two_wide_inside", "M2", 0.5, 2.0, 0.24),
                                         ("m2_two_wide_outside", "M2", 0.5, 2.0, 0.22),
                                         ("m1_two_plates", "M1", 10.5, 12.0, 0.4)):
        case = Case()
        case.lines(metal, width, width, run, gap)
        case.write(folder, name)

    # where the rule does not apply
    case = Case()
    case.lines("M1", 0.3, 0.16, 1.5, 0.2)
    case.write(folder, "m1_not_wide")
    case = Case()
    case.lines("M1", 0.35, 0.16, 1.0, 0.2)
    case.write(folder, "m1_short_run")
    case = Case()
    case.lines("M2", 0.35, 0.2, 1.5, 0.22)
    case.write(folder, "m2_not_wide")
    case = Case()
    case.lines("TM2", 5.1, 2.0, 50.0, 4.0)
    case.write(folder, "tm2_short_run")

    # files that cannot be checked
    with open(os.path.join(folder, "garbled.gds"), "wb") as garbled:
        garbled.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(7, 250)) * 4)
    open(os.path.join(folder, "empty.gds"), "wb").close()
    missing = os.path.join(folder, "missing.gds")
    if os.path.exists(missing):
        os.remove(missing)


if __name__ == "__main__":
    given = globals().get("folder")
    if not given and len(sys.argv) != 2:
        sys.exit("usage: make_rule_cases.py FOLDER")
    main(given or sys.argv[1])
