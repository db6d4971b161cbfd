#!/usr/bin/env python3
import argparse
import csv
import math
import re
import sys
import tomllib

BEGIN = ".. rows begin"
END = ".. rows end"
CORNERS = ("typ", "slow", "fast")

# figure source of each bench other than the transistors
SOURCES = {"model": "model", "logic": "RTL in Icarus", "flow": "OpenROAD flow"}
SOURCE = ("The figures come from the signoff run on commit {commit}, simulated on transistors with the core, "
          "op-amp and R2 extracted unless the row names another source. Each corner gives the worst of its "
          "mismatch samples, and Min and Max are the lowest and highest of the corner columns.")
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")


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
    """{row: (about, limit text, bench, bounds, unit)} of the [[spec]] rows of a limits or configuration file, in its order."""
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
        bounds = (spec.get("min"), spec.get("max"))
        if bounds == (None, None):
            raise TableError(f"{path}: row {name} has neither min nor max")
        words = [f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec]
        stretch = " (stretch)" if spec.get("stretch") else ""
        limits[name] = (spec.get("about", ""), ", ".join(words) + stretch, figure.split(".")[0], bounds,
                        spec.get("unit", ""))
    return limits


def number(value):
    return f"{value:.4g}"


def worst(values, bounds):
    """The value nearest its bound or furthest beyond it: the lowest for a min row, the highest for a max row."""
    low, high = bounds

    def margin(value):
        return min(value - low if low is not None else math.inf, high - value if high is not None else math.inf)

    return min(values, key=margin)


def corner_values(values, bounds):
    """{corner: the worst of its samples} for the corners that the row has."""
    found = {}
    for where, value in values:
        found.setdefault(where.split()[0], []).append(value)
    return {corner: worst(samples, bounds) for corner, samples in found.items()}


def corner_cell(corners, corner):
    return number(corners[corner]) if corner in corners else ""


def table(rows, units, limits):
    header = ["Row", "Limit", "Min", "Typ", "Max", "Slow", "Fast", "Unit"]
    lines = [".. list-table::", "   :header-rows: 1", "", f"   * - {header[0]}", *[f"     - {name}" for name in header[1:]]]
    for name, (about, limit, bench, bounds, unit) in limits.items():
        values = rows.get(name)
        if not values:
            cells = ["not measured"] + [""] * 4
        else:
            corners = corner_values(values, bounds)
            unknown = set(corners) - set(CORNERS)
            if unknown:
                raise TableError(f"row {name}: values at {', '.join(sorted(unknown))}, not a corner of the table")
            every = list(corners.values())
            cells = [number(min(every)), corner_cell(corners, "typ"), number(max(every)),
                     corner_cell(corners, "slow"), corner_cell(corners, "fast")]
        label = f"{about} ({name})" if bench not in SOURCES else f"{about} ({name}, {SOURCES[bench]})"
        lines += [f"   * - {label}", f"     - {limit}", *[f"     - {cell}" for cell in cells],
                  f"     - {units.get(name) or unit}"]
    return lines


def rewrite(document, lines, commit):
    if not COMMIT.fullmatch(commit):
        raise TableError(f"not a commit: {commit!r}")
    try:
        with open(document) as source:
            text = source.read()
    except OSError as error:
        raise TableError(f"cannot read {document}: {error}") from None
    pattern = re.compile(rf"^{re.escape(BEGIN)}.*?^{re.escape(END)}$", re.M | re.S)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{document}: expected one pair of lines '{BEGIN}' and '{END}'")
    block = "\n".join([f"{BEGIN} (written by scripts/datasheet_table.py from the signoff run on commit {commit})", "",
                       SOURCE.format(commit=commit), "", *lines, "", END])
    with open(document, "w") as target:
        target.write(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet's table of rows from one signoff run.")
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("document", help="the datasheet, with the table's markers")
    parser.add_argument("--limits", action="append", required=True, help="files whose [[spec]] rows are listed")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on")
    arguments = parser.parse_args(argv)
    try:
        rows, units = read_values(arguments.values)
        limits = {}
        for path in arguments.limits:
            limits.update(read_limits(path))
        rewrite(arguments.document, table(rows, units, limits), arguments.commit)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
