#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

DESIGN = "grulla_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
FLOW_FOLDER = os.path.dirname(os.path.abspath(__file__))

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SECTION = re.compile(r"^finish worst_slack -corner (\S+)$")
SLACK = re.compile(rf"^worst slack (max|min) ({NUMBER})$")
DRC_ENTRY = re.compile(r"^violation type: \S.*$")
DRC_DETAIL = re.compile(rf"^(?:srcs:.*|bbox = \({NUMBER}, {NUMBER}\) - \({NUMBER}, {NUMBER}\) on Layer \S+)$")
ROUTER_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
# the stock metrics round the worst slack to six digits, the corner report to four
METRICS_TOLERANCE = 1e-3
# OpenSTA gives a worst slack near 1e30 where a corner has no constrained path
UNCONSTRAINED = 1e20


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def route_violations(drc_path, log_path):
    """The detailed router's DRC count, from its report and checked against the last count in its log."""
    entries = 0
    for line in read_text(drc_path).splitlines():
        line = line.strip()
        if not line:
            continue
        if DRC_ENTRY.match(line):
            entries += 1
        elif not DRC_DETAIL.match(line):
            raise ReportError(f"{drc_path}: unread line '{line}'")
    counts = ROUTER_COUNT.findall(read_text(log_path))
    if not counts:
        raise ReportError(f"{log_path}: no violation count of the detailed router")
    if int(counts[-1]) != entries:
        raise ReportError(f"{drc_path} lists {entries} violations, {log_path} counts {counts[-1]}")
    return entries


def corner_slacks(path):
    """Worst setup (max) and hold (min) slack in ns for every corner of the corner report."""
    slacks = {}
    corner = None
    for line in read_text(path).splitlines():
        line = line.strip()
        if not line or set(line) <= set("=-"):
            continue
        section = SECTION.match(line)
        if section:
            corner = section.group(1)
            if corner in slacks:
                raise ReportError(f"{path}: corner {corner} appears twice")
            slacks[corner] = {}
            continue
        slack = SLACK.match(line)
        if not slack or corner is None:
            raise ReportError(f"{path}: unread line '{line}'")
        kind, value = slack.group(1), float(slack.group(2))
        if kind in slacks[corner]:
            raise ReportError(f"{path}: corner {corner} has two {kind} slacks")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise ReportError(f"{path}: corner {corner} has no constrained {kind} path")
        slacks[corner][kind] = value
    for name in CORNERS:
        for kind in ("max", "min"):
            if kind not in slacks.get(name, {}):
                raise ReportError(f"{path}: no {kind} slack at corner {name}")
    return slacks


def check_metrics(slacks, path):
    """The stock flow's own worst slack over all corners must match the corner report."""
    try:
        metrics = json.loads(read_text(path))
    except ValueError:
        raise ReportError(f"{path}: not JSON") from None
    for kind, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        value = metrics.get(key)
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise ReportError(f"{path}: no number under {key}")
        worst = min(slacks[corner][kind] for corner in CORNERS)
        if abs(value - worst) > METRICS_TOLERANCE:
            raise ReportError(f"{path}: {key} is {value}, the corner report's worst is {worst}")


def figures(work):
    base = (PLATFORM, DESIGN, "base")
    reports = os.path.join(work, "reports", *base)
    logs = os.path.join(work, "logs", *base)
    violations = route_violations(os.path.join(reports, "5_route_drc.rpt"), os.path.join(logs, "5_2_route.log"))
    slacks = corner_slacks(os.path.join(reports, "6_finish_corners.rpt"))
    check_metrics(slacks, os.path.join(logs, "6_report.json"))
    result = {"route_violations": violations}
    for corner in CORNERS:
        result[f"slack_{corner}_ns"] = min(slacks[corner].values())
    return result


def run_flow(folder):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise ReportError("FLOW_HOME does not point at the OpenROAD flow")
    work = os.path.join(folder, "orfs")
    shutil.rmtree(work, ignore_errors=True)

    # keep the tools' own caches and state inside the run folder
    environment = dict(os.environ)
    for name, sub in (("HOME", "home"), ("TMPDIR", "tmp"), ("XDG_RUNTIME_DIR", "runtime")):
        environment[name] = os.path.join(work, sub)
        os.makedirs(environment[name], mode=0o700)

    # yosys reuses one yosys-abc over a pipe and waits for its readline prompt, which never comes
    # without a full terminal type, so synthesis hangs with TERM unset or dumb (as under CI)
    environment["TERM"] = "xterm"

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={os.path.join(FLOW_FOLDER, 'config.mk')}",
               f"WORK_HOME={work}", "NUM_CORES=1"]
    with open(os.path.join(folder, "flow.log"), "w") as log:
        status = subprocess.run(command, env=environment, stdout=log, stderr=subprocess.STDOUT).returncode
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow_run: user CPU {cpu.ru_utime:.1f} s, system {cpu.ru_stime:.1f} s", file=sys.stderr)
    if status != 0:
        raise ReportError(f"the flow stopped with status {status}, see {os.path.join(folder, 'flow.log')}")
    return work


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the stock OpenROAD flow on the sequencer.")
    parser.add_argument("--work", help="read the reports of a finished flow in this WORK_HOME instead of running it")
    arguments = parser.parse_args(argv)
    try:
        if arguments.work:
            work = arguments.work
        else:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ReportError("SIGNOFF_DIR is not set")
            work = run_flow(os.path.abspath(folder))
        result = figures(work)
    except ReportError as error:
        print(f"flow_run: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
