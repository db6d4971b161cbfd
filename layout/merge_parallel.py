#!/usr/bin/env python3
import argparse
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2_layers import LAYERS, METALS, VIAS  # noqa: E402

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+(?:nmos|pmos)) (.*)$")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

# Magic rounds each finger's values to three or four digits
TOLERANCE = 0.005


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    try:
        return float(match.group(1)) * SCALE.get(match.group(2), 1.0)
    except ValueError:
        raise NetlistError(f"not a number: {text!r}") from None


def parameters(text):
    pairs = {}
    for field in text.split():
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise NetlistError(f"not a parameter: {field!r}")
        pairs[name] = value
    return pairs


def diffusion(model):
    return "n" if model.endswith("nmos") else "p"


def drawn_junctions(path):
    """{(net, "n" or "p"): (area in m2, perimeter in m)} of the source and drain diffusion of each labelled net."""
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise NetlistError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1 or tops[0].bbox().empty():
        raise NetlistError(f"{path}: expected one top cell with shapes")
    top = tops[0]
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

    def layer(name):
        index = layout.find_layer(*LAYERS[name])
        return extractor.make_polygon_layer(layout.layer(*LAYERS[name]) if index is None else index, name)

    # n+ outside the wells and p+ inside them, ties excluded
    activ, gate, psd, nwell, cont = (layer(name) for name in ("Activ", "GatPoly", "pSD", "NWell", "Cont"))
    source_drain = activ - gate
    kinds = {"n": source_drain - psd - nwell, "p": source_drain & psd & nwell}
    for kind, region in kinds.items():
        extractor.register(region, f"{kind}_diffusion")
        extractor.connect(region)
        extractor.connect(region, cont)

    metals = [layer(name) for name in METALS]
    vias = [layer(name) for name in VIAS]
    extractor.connect(cont)
    extractor.connect(cont, metals[0])
    for name, metal in zip(METALS, metals):
        extractor.connect(metal)
        for suffix in (".pin", ".text"):
            labels = layout.find_layer(*LAYERS[name + suffix])
            if labels is not None:
                extractor.connect(metal, extractor.make_text_layer(labels, name + suffix))
    for index, via in enumerate(vias):
        extractor.connect(via)
        extractor.connect(metals[index], via)
        extractor.connect(via, metals[index + 1])
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(top.name)
    unit = layout.dbu * 1e-6
    result = {}
    for net in circuit.each_net():
        if not net.name:
            continue
        for kind, region in kinds.items():
            shapes = extractor.shapes_of_net(net, region, True).merged()
            if shapes.is_empty():
                continue
            if (net.name, kind) in result:
                raise NetlistError(f"{path}: net {net.name} is labelled on two separate pieces")
            result[(net.name, kind)] = (shapes.area() * unit * unit, shapes.perimeter() * unit)
    return result


def read_fingers(lines):
    fingers, kept = [], []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values and number(values["m"]) != 1:
            raise NetlistError(f"{name} already carries m={values['m']}")
        values.pop("m", None)
        for key in ("w", "l", *JUNCTION):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        junction = {key: number(values[key]) for key in JUNCTION}
        if drain != source and min(junction.values()) <= 0:
            raise NetlistError(f"{name} has a zero junction between two nets")
        fingers.append({"name": name, "nets": [drain, gate, source, bulk], "model": model,
                        "values": values, "junction": junction})
    return fingers, kept


# Magic gives a finger whose drain and source are one net only one side's diffusion. The other side
# carries the node's Metal1 area on the first such finger and zero on the rest, where the kit's model
# would estimate both junctions itself, so those fingers share what the drawing leaves of the net.
def mend_junctions(fingers, drawn):
    known, shorted = {}, {}
    for finger in fingers:
        drain, _, source, _ = finger["nets"]
        kind = diffusion(finger["model"])
        if drain == source:
            shorted.setdefault((drain, kind), []).append(finger)
            continue
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = known.setdefault((net, kind), [0.0, 0.0])
            total[0] += finger["junction"][area]
            total[1] += finger["junction"][perimeter]

    for key in drawn:
        if key not in known and key not in shorted:
            raise NetlistError(f"the layout has {key[1]} diffusion on net {key[0]}, and the netlist none")
    for key, (area, perimeter) in known.items():
        if key in drawn and key not in shorted:
            for extracted, measured in ((area, drawn[key][0]), (perimeter, drawn[key][1])):
                if abs(extracted - measured) > TOLERANCE * measured:
                    raise NetlistError(f"net {key[0]}: Magic's {key[1]} diffusion {extracted:.4g} differs from "
                                       f"the drawn {measured:.4g}")

    for key, group in shorted.items():
        net, kind = key
        if key not in drawn:
            # a finger tied to its own bulk carries no junction, so the side that Magic gave serves
            if any(finger["nets"][3] != net for finger in group):
                raise NetlistError(f"net {net} holds fingers with drain and source on it, and the layout "
                                   "has no label that names it")
            for finger in group:
                junction = finger["junction"]
                junction["as"], junction["ps"] = junction["ad"], junction["pd"]
            continue
        area = drawn[key][0] - known.get(key, [0.0, 0.0])[0]
        perimeter = drawn[key][1] - known.get(key, [0.0, 0.0])[1]
        if area <= 0 or perimeter <= 0:
            raise NetlistError(f"net {net}: the drawn {kind} diffusion leaves nothing for its shorted fingers")
        share = len(group) * 2
        for finger in group:
            finger["junction"].update({"ad": area / share, "as": area / share,
                                       "pd": perimeter / share, "ps": perimeter / share})


def merge(lines, drawn):
    """Returns the netlist with parallel MOS fingers merged; fails on a netlist that is not one subcircuit."""
    if sum(line.startswith(".subckt") for line in lines) != 1 or sum(line.startswith(".ends") for line in lines) != 1:
        raise NetlistError("expected exactly one subcircuit")
    fingers, kept = read_fingers(lines)
    mend_junctions(fingers, drawn)

    groups, order = {}, []
    for finger in fingers:
        drain, gate, source, bulk = finger["nets"]
        junction = dict(finger["junction"])
        ends = tuple(sorted((drain, source)))
        if ends != (drain, source):
            junction["ad"], junction["as"] = junction["as"], junction["ad"]
            junction["pd"], junction["ps"] = junction["ps"], junction["pd"]
        others = tuple((name, value) for name, value in finger["values"].items() if name not in JUNCTION)
        key = (finger["model"], gate, bulk, ends, tuple(sorted(others)))
        if key not in groups:
            groups[key] = {"others": others, "junctions": []}
            order.append(key)
        groups[key]["junctions"].append(junction)

    merged = []
    for index, key in enumerate(order):
        model, gate, bulk, (drain, source), _ = key
        junctions = groups[key]["junctions"]
        mean = {name: sum(junction[name] for junction in junctions) / len(junctions) for name in JUNCTION}
        fields = [f"{name}={mean[name]:.6g}" for name in JUNCTION]
        fields += [f"{name}={value}" for name, value in groups[key]["others"]]
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} " + " ".join(fields)
                      + f" m={len(junctions)}\n")
    body_end = next(k for k, line in enumerate(kept) if line.startswith(".ends"))
    return kept[:body_end] + merged + kept[body_end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of an extracted netlist.")
    parser.add_argument("netlist", help="extracted netlist, one subcircuit")
    parser.add_argument("output")
    parser.add_argument("--layout", required=True, help="the GDS that was extracted")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as source:
            lines = source.readlines()
        text = merge(lines, drawn_junctions(arguments.layout))
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write(f"* {arguments.netlist}, parallel fingers merged by merge_parallel.py\n")
        output.writelines(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
