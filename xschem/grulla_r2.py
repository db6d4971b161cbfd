#!/usr/bin/env python3
"""Types out grulla_r2.sch: the R2 string of equal rppd units and its 4-level tap tree."""

import sys

STEPS = 16
BASE_UNITS = 26
WIDTH_UM = 2.0

# 0.505 um gives 100.4 ohm at 25 C in the kit's rppd model, heads included, against the
# 100.5 ohm unit (3% of 3.35 kohm); 0.5 um is the kit's shortest rppd
UNIT_LENGTH_UM = 0.505


def instance(symbol, x, y, attributes):
    return f"C {{{symbol}}} {x} {y} 0 0 {{{attributes}}}"


class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0

    def label(self, x, y, net):
        self.labels += 1
        self.lines.append(instance("lab_pin.sym", x, y, f"name=l{self.labels} lab={net}"))

    def text(self, x, y, words):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 0.2 0.2 {{}}")

    def unit(self, name, x, y, plus, minus):
        self.lines.append(instance(
            "sg13g2_pr/rppd.sym", x, y,
            f"name={name} w={WIDTH_UM}e-6 l={UNIT_LENGTH_UM}e-6 model=rppd body=vss spiceprefix=X b=0 m=1"))
        self.label(x, y - 30, plus)
        self.label(x, y + 30, minus)

    def mos(self, kind, name, x, y, drain, gate, source, bulk, width):
        model = f"sg13_hv_{kind}"
        self.lines.append(instance(
            f"sg13g2_pr/{model}.sym", x, y,
            f"name={name} l=0.45u w={width} ng=1 m=1 model={model} spiceprefix=X"))
        drain_dy, source_dy = (-30, 30) if kind == "nmos" else (30, -30)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + drain_dy, drain)
        self.label(x + 20, y + source_dy, source)
        self.label(x + 20, y, bulk)


def main(path):
    sheet = Sheet()
    sheet.text(-400, -760, "typed out by grulla_r2.py, do not edit by hand")
    ports = [("ipin", "top"), ("ipin", "vin"), ("opin", "tap")]
    ports += [("ipin", f"t{bit}{suffix}") for bit in range(4) for suffix in ("", "_b")]
    ports += [("iopin", "vdda"), ("iopin", "vss")]
    for index, (kind, net) in enumerate(ports):
        sheet.lines.append(instance(f"{kind}.sym", -400, -600 + 30 * index, f"name=p{index + 1} lab={net}"))

    # base, 26 units from vin to r0
    sheet.text(0, -700, "string of equal 2 um rppd units, the same unit as the layout, so the tap ratios hold whatever the heads")
    sheet.text(0, -670, "26 base units put r0 at 0.78 of nominal")
    for index in range(1, BASE_UNITS + 1):
        upper = "r0" if index == BASE_UNITS else f"b{index}"
        lower = "vin" if index == 1 else f"b{index - 1}"
        sheet.unit(f"RB{index}", 80 * (index - 1), -600, upper, lower)

    # steps, one unit each from r0 to top
    sheet.text(80 * BASE_UNITS, -670, "one unit per 3% step")
    for code in range(1, STEPS):
        upper = "top" if code == STEPS - 1 else f"r{code}"
        sheet.unit(f"RS{code}", 80 * (BASE_UNITS + code - 1), -600, upper, f"r{code - 1}")

    sheet.text(0, -440, "tap tree, carries no current, so minimum size")
    nodes = [f"r{code}" for code in range(STEPS - 1)] + ["top"]
    for level in range(4):
        merged = []
        for pair in range(len(nodes) // 2):
            out = "tap" if len(nodes) == 2 else f"m{level}_{pair}"
            for side, source in enumerate(nodes[2 * pair:2 * pair + 2]):
                on, off = (f"t{level}", f"t{level}_b") if side else (f"t{level}_b", f"t{level}")
                x = 160 * (2 * pair + side)
                y = -380 + 200 * level
                tag = f"{level}{pair}{side}"
                sheet.mos("nmos", f"MN{tag}", x, y, out, on, source, "vss", "0.5u")
                sheet.mos("pmos", f"MP{tag}", x + 80, y + 80, out, off, source, "vdda", "1u")
            merged.append(out)
        nodes = merged

    with open(path, "w") as sch:
        sch.write("\n".join(sheet.lines) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "grulla_r2.sch")
