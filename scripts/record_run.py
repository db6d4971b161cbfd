#!/usr/bin/env python3
import argparse
import datetime
import re
import subprocess
import sys

FIGURES = re.compile(r"^(\w+) (\w+): (\w+=[^,]+(?:, \w+=[^,]+)*)$")
CHECK = re.compile(r"^\s*(?:\|\s*(\w+\.\w+)\s*-\s*(\w+\.\w+)\s*\||(\w+\.\w+))\s*(<=|>=|<|>)\s*([-+0-9.eE]+)\s*$")
COMPARE = {"<=": lambda a, b: a <= b, ">=": lambda a, b: a >= b, "<": lambda a, b: a < b, ">": lambda a, b: a > b}


def read_figures(path):
    """{corner: {bench.figure: value}} from the 'BENCH CORNER: name=value, ...' lines of a log."""
    corners = {}
    with open(path) as log:
        for line in log:
            match = FIGURES.match(line.strip())
            if not match:
                continue
            bench, corner, pairs = match.groups()
            for pair in pairs.split(", "):
                name, _, value = pair.partition("=")
                try:
                    corners.setdefault(corner, {})[f"{bench}.{name}"] = float(value)
                except ValueError:
                    raise SystemExit(f"record_run: {path}: unreadable figure {pair!r}") from None
    return corners


def judge(check, figures):
    """Returns (value, verdict) of one check at one corner; a missing figure is a failure."""
    match = CHECK.match(check)
    if not match:
        raise SystemExit(f"record_run: cannot read the check {check!r}")
    first, second, single, operator, bound = match.groups()
    names = [first, second] if first else [single]
    if any(name not in figures for name in names):
        return None, "fail, no figure"
    value = abs(figures[first] - figures[second]) if first else figures[single]
    return value, "pass" if COMPARE[operator](value, float(bound)) else "fail"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Append the checks of a signoff sim log to the runs log.")
    parser.add_argument("log", help="output of signoff sim")
    parser.add_argument("--run", required=True, help="the make target's name")
    parser.add_argument("--check", action="append", default=[], help="FIGURE OP LIMIT or |A - B| OP LIMIT")
    parser.add_argument("--figure", action="append", default=[], help="BENCH.NAME recorded with no limit")
    parser.add_argument("--out", default="doc/runs.rst")
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    parser.add_argument("--commit", help="the commit the run started on (default: now)")
    arguments = parser.parse_args(argv)

    try:
        corners = read_figures(arguments.log)
    except OSError as error:
        corners = {}
        print(f"record_run: cannot read {arguments.log}: {error}", file=sys.stderr)
    commit = arguments.commit or subprocess.run(["git", "describe", "--always", "--dirty"],
                                                capture_output=True, text=True).stdout.strip()
    rows = []
    failed = False
    for corner in sorted(corners) or ["none"]:
        figures = corners.get(corner, {})
        for check in arguments.check:
            value, verdict = judge(check, figures)
            failed |= verdict != "pass"
            shown = "none" if value is None else f"{value:.4g}"
            rows.append(f"   * - {arguments.date}\n     - {commit}\n     - {arguments.run}\n     - {corner}\n"
                        f"     - ``{check.strip()}``: {shown}\n     - {verdict}\n")
        for name in arguments.figure:
            failed |= name not in figures
            shown = f"{figures[name]:.4g}" if name in figures else "none"
            verdict = "no limit" if name in figures else "fail, no figure"
            rows.append(f"   * - {arguments.date}\n     - {commit}\n     - {arguments.run}\n     - {corner}\n"
                        f"     - ``{name}``: {shown}\n     - {verdict}\n")
    with open(arguments.out, "a") as runs:
        runs.writelines(rows)
    sys.stdout.writelines(rows)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
