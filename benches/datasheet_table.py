#!/usr/bin/env python3
"""Writes the datasheet's table of rows from the values of one signoff run, between the table's markers."""

import argparse
import csv
import re
import sys
import tomllib

BEGIN = ".. rows begin"
END = ".. rows end"
CORNERS = ("typ", "slow", "fast")

# figure source of each bench; every other bench simulates the transistors
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}
TRANSISTORS = "transistors, core, op-amp and R2 extracted"


class TableError(Exception):
    pass


def read_values(path):
    """{row: [(where, value)]} in the order of the file, and the unit of each row."""
    rows, units = {}, {}
    try:
        with open(path, newline="") as table:
            reader = csv.DictReader(table)
            if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
                raise TableError(f"{path}: expected the columns row, where, value, unit")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: row {line['row']} at {line['where']}: not a number") from None
                rows.setdefault(line["row"], []).append((line["where"], value))
                units[line["row"]] = line["unit"] or ""
    except OSError as error:
        raise TableError(f"cannot read {path}: {error}") from None
    if not rows:
        raise TableError(f"{path}: no values")
    return rows, units


def read_limits(path):
    """{row: (about, limit text, bench)} of the [[spec]] rows of a limits or configuration file, in its order."""
    try:
        with open(path, "rb") as source:
            specs = tomllib.load(source).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"cannot read {path}: {error}") from None
    limits = {}
    for spec in specs:
        name, figure = spec.get("name", ""), spec.get("figure", "")
        if not name or "." not in figure:
            raise TableError(f"{path}: a [[spec]] without a name or figure")
        bounds = [f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec]
        stretch = " (stretch)" if spec.get("stretch") else ""
        limits[name] = (spec.get("about", ""), ", ".join(bounds) + stretch, figure.split(".")[0])
    return limits


def number(value):
    return f"{value:.4g}"


def at_corner(values, corner, worst):
    """The value at one corner; of its mismatch samples, the worst."""
    found = [value for where, value in values if where.split()[0] == corner]
    return number(worst(found)) if found else ""


def table(rows, units, limits):
    header = ["Row", "Limit", "Min", "Typ", "Max", "Slow", "Fast", "Unit", "Source"]
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header[0]}", *[f"     - {name}" for name in header[1:]]]
    for name, (about, limit, bench) in limits.items():
        values = rows.get(name)
        if not values:
            cells = ["not measured"] + [""] * 4
        else:
            numbers = [value for _, value in values]
            worst = min if limit.startswith("at least") else max
            cells = [number(min(numbers)), at_corner(values, "typ", worst), number(max(numbers)),
                     at_corner(values, "slow", worst), at_corner(values, "fast", worst)]
        lines += [f"   * - {about} ({name})", f"     - {limit}", *[f"     - {cell}" for cell in cells],
                  f"     - {units.get(name, '')}", f"     - {SOURCES.get(bench, TRANSISTORS)}"]
    return lines


def rewrite(document, lines, run):
    try:
        with open(document) as source:
            text = source.read()
    except OSError as error:
        raise TableError(f"cannot read {document}: {error}") from None
    pattern = re.compile(rf"^{re.escape(BEGIN)}.*?^{re.escape(END)}$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{document}: expected one pair of lines '{BEGIN}' and '{END}'")
    block = "\n".join([f"{BEGIN} (written by benches/datasheet_table.py from {run})", "", *lines, "", END])
    with open(document, "w") as target:
        target.write(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("document", help="the datasheet, with the table's markers")
    parser.add_argument("--limits", action="append", required=True, help="files whose [[spec]] rows are listed")
    parser.add_argument("--run", required=True, help="the run's name, as the table states it")
    arguments = parser.parse_args(argv)
    try:
        rows, units = read_values(arguments.values)
        limits = {}
        for path in arguments.limits:
            limits.update(read_limits(path))
        rewrite(arguments.document, table(rows, units, limits), arguments.run)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
