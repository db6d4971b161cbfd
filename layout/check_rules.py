#!/usr/bin/env python3
import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sg13g2_layers import LAYERS  # noqa: E402

LU_B_UM = 20.0

# rule, layer, line wider than, parallel run above, space, from the kit's DRC deck
WIDE_SPACE = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
]
for number in range(2, 6):
    WIDE_SPACE += [(f"M{number}.e", f"Metal{number}", 0.39, 1.0, 0.24),
                   (f"M{number}.f", f"Metal{number}", 10.0, 10.0, 0.6)]
WIDE_SPACE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

# a 128-gon inscribed in the circle is exact along the axes and at most 12 nm short at 20 um,
# so the check errs on the strict side
CIRCLE_POINTS = 128


class Unreadable(Exception):
    pass


def load(path):
    if not os.path.isfile(path):
        raise Unreadable(f"{path}: no such file")
    if os.path.getsize(path) == 0:
        raise Unreadable(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unreadable(f"{path}: cannot be read ({str(error).splitlines()[0]})")
    tops = layout.top_cells()
    if not tops or all(top.bbox().empty() for top in tops):
        raise Unreadable(f"{path}: no shapes")
    return layout, tops


def region(layout, tops, name):
    index = layout.find_layer(*LAYERS[name])
    result = db.Region()
    if index is None:
        return result
    for top in tops:
        result += db.Region(top.begin_shapes_rec(index))
    return result.merged()


def circle(radius, dbu):
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle) / dbu), round(radius * math.sin(angle) / dbu)))
    return db.Polygon(points)


def reach(ties, radius, dbu):
    if radius <= 0:
        return ties.dup()
    return ties.minkowski_sum(circle(radius, dbu)).merged()


def check_lu_b(layout, tops):
    dbu = layout.dbu
    activ = region(layout, tops, "Activ")
    psd = region(layout, tops, "pSD")
    extent = db.Region()
    for top in tops:
        extent.insert(top.bbox())
    pwell = extent - region(layout, tops, "NWell") - region(layout, tops, "PWell.block")
    n_plus = ((activ - psd - region(layout, tops, "nSD.block")) & pwell).merged()
    ties = (activ & psd & pwell).merged()
    if n_plus.is_empty():
        return 0, 0.0
    if ties.is_empty():
        return n_plus.count(), math.inf

    far = n_plus - reach(ties, LU_B_UM, dbu)
    violations = n_plus.interacting(far).count() if not far.is_empty() else 0

    # largest distance from any n+ point to a tie, by bisection to 1 nm
    low, high = 0.0, (n_plus.bbox() + ties.bbox()).to_dtype(dbu).perimeter() / 2
    if (n_plus - ties).is_empty():
        return violations, 0.0
    while high - low > 0.001:
        middle = (low + high) / 2
        if (n_plus - reach(ties, middle, dbu)).is_empty():
            high = middle
        else:
            low = middle
    return violations, high


def gaps(pairs):
    """The distance of each gap once, where two wide lines face each other and both sides report it."""
    seen = {}
    for pair in pairs.each():
        edges = sorted((str(pair.first), str(pair.second)))
        seen[tuple(edges)] = pair.distance()
    return list(seen.values())


def check_wide_space(layout, tops):
    dbu = layout.dbu
    results = []
    for rule, layer, width, run, space in WIDE_SPACE:
        metal = region(layout, tops, layer)
        if layer == "TopMetal2":
            metal -= region(layout, tops, "IND")
        half = round(width / 2 / dbu)
        wide = metal.sized(-half).sized(half)
        if wide.is_empty():
            results.append((rule, space, 0, None, 0))
            continue

        # look out to twice the rule, so a passing layout still reports its closest space. Shielding
        # is off, because a wide line's own edge would otherwise hide the wide line beside it.
        pairs = metal.separation_check(wide, round(2 * space / dbu), False, db.Region.Euclidian, None,
                                       round((run + 0.001) / dbu), None, False)
        spaces = [distance * dbu for distance in gaps(pairs)]
        violations = sum(1 for value in spaces if value < space - dbu / 2)
        results.append((rule, space, violations, min(spaces) if spaces else None, len(spaces)))
    return results


def check(path):
    layout, tops = load(path)
    lu_violations, lu_worst = check_lu_b(layout, tops)
    spacing = check_wide_space(layout, tops)

    print(f"{path}:")
    print(f"lu_b.violations = {lu_violations}")
    print(f"lu_b.worst_um = {lu_worst:.3f}")
    total = sum(count for _, _, count, _, _ in spacing)
    print(f"wide_space.violations = {total}")
    margins = [closest - space for _, space, _, closest, _ in spacing if closest is not None]
    print(f"wide_space.worst_margin_um = {min(margins) if margins else math.inf:.3f}")
    for rule, space, count, closest, near in spacing:
        if closest is not None:
            print(f"wide_space.{rule}.near_gaps = {near}")
            print(f"wide_space.{rule}.violations = {count}")
            print(f"wide_space.{rule}.closest_um = {closest:.3f}")
    return lu_violations + total


def main(paths):
    if not paths:
        print("check_rules: no GDS file given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            if check(path):
                status = max(status, 1)
        except Unreadable as error:
            print(f"check_rules: {error}", file=sys.stderr)
            status = 2
    return status


if __name__ == "__main__":
    given = globals().get("gds")
    sys.exit(main(given.split() if given else sys.argv[1:]))
