#!/usr/bin/env python3
"""Merges the parallel fingers of an extracted netlist into one device with m, keeping every capacitor.

Magic writes each finger of a drawn device as an instance of its own, so the drawn op-amp holds
five times the transistors of its schematic and every whole-circuit run pays for them. Fingers of
one model and size between the same nets (drain and source either way round) become one instance
with m = the count and the mean junction areas and perimeters, so the total junction capacitance
is kept. Series resistor units are left alone.
"""

import argparse
import re
import sys

MOS = re.compile(r"^(X\S+) (\S+) (\S+) (\S+) (\S+) (sg13_\w+(?:nmos|pmos)) (.*)$")
JUNCTION = ("ad", "as", "pd", "ps")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def parameters(text):
    pairs = {}
    for field in text.split():
        name, equals, value = field.partition("=")
        if not equals:
            raise NetlistError(f"not a parameter: {field!r}")
        pairs[name] = value
    return pairs


def merge(lines):
    """Returns the netlist with parallel MOS fingers merged; fails on a netlist that is not one subcircuit."""
    if sum(line.startswith(".subckt") for line in lines) != 1 or sum(line.startswith(".ends") for line in lines) != 1:
        raise NetlistError("expected exactly one subcircuit")
    groups = {}
    order = []
    kept = []
    for line in lines:
        match = MOS.match(line)
        if not match:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values and number(values["m"]) != 1:
            raise NetlistError(f"{name} already carries m={values['m']}")
        for key in ("w", "l", *JUNCTION):
            if key not in values:
                raise NetlistError(f"{name} has no {key}")
        ends = tuple(sorted((drain, source)))
        if ends != (drain, source):
            values["ad"], values["as"] = values["as"], values["ad"]
            values["pd"], values["ps"] = values["ps"], values["pd"]
        key = (model, values["w"], values["l"], gate, bulk, ends)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(values)
    merged = []
    for index, key in enumerate(order):
        model, width, length, gate, bulk, (drain, source) = key
        fingers = groups[key]
        mean = {name: sum(number(f[name]) for f in fingers) / len(fingers) for name in JUNCTION}
        merged.append(f"XM{index} {drain} {gate} {source} {bulk} {model} "
                      + " ".join(f"{name}={mean[name]:.6g}" for name in JUNCTION)
                      + f" w={width} l={length} m={len(fingers)}\n")
    body_end = next(k for k, line in enumerate(kept) if line.startswith(".ends"))
    return kept[:body_end] + merged + kept[body_end:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", help="extracted netlist, one subcircuit")
    parser.add_argument("output")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.netlist) as source:
            lines = source.readlines()
        text = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {arguments.netlist}: {error}", file=sys.stderr)
        return 1
    with open(arguments.output, "w") as output:
        output.write(f"* {arguments.netlist}, parallel fingers merged by merge_parallel.py\n")
        output.writelines(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
