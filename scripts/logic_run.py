#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys

BENCHES = {"grulla_seq_tb": "failures", "grulla_seq_reset_tb": "reset_unknowns"}
# lines the benches print for each failed check
REPORTED = re.compile(r"^(failure|unknown)\b")


class LogicError(Exception):
    pass


def figure(text, name):
    """The count on the bench's last line, which must be the one line `name = N` of its output."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    named = [line for line in lines if re.match(rf"{name}\b", line)]
    if not named:
        raise LogicError(f"no line {name} = N")
    if len(named) > 1:
        raise LogicError(f"{len(named)} lines name {name}")
    match = re.fullmatch(rf"{name} = (\d+)", named[0])
    if not match:
        raise LogicError(f"garbled line {named[0]!r}")
    if lines[-1] != named[0]:
        raise LogicError(f"{name} is not the last line")
    return int(match.group(1))


def run_bench(name, sources, folder):
    """Compiles one bench with its sources in folder, runs it there and returns its count."""
    binary = os.path.join(folder, f"{name}.vvp")
    log = os.path.join(folder, f"{name}.log")
    for path in sources:
        if not os.path.isfile(path):
            raise LogicError(f"{name}: no file {path}")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise LogicError(f"{name}: iverilog failed\n{compiled.stdout}{compiled.stderr}")
        result = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise LogicError(f"{name}: {error.filename} is not installed") from None
    with open(log, "w") as handle:
        handle.write(compiled.stdout + compiled.stderr + result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if REPORTED.match(line):
            print(f"{name}: {line}", file=sys.stderr)
    if result.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {result.returncode}\n{result.stdout[-2000:]}{result.stderr}")
    try:
        return figure(result.stdout, BENCHES[name])
    except LogicError as error:
        raise LogicError(f"{name}: {error}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the sequencer's testbench and reset test in Icarus.")
    parser.add_argument("--rtl", default="rtl/grulla_seq.sv", help="the sequencer")
    parser.add_argument("--model", default="model/grulla_sampler.sv", help="the real-number model")
    parser.add_argument("--benches", default="rtl", help="folder of grulla_seq_tb.sv and grulla_seq_reset_tb.sv")
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"), help="run folder (default $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    try:
        if not arguments.folder or not os.path.isdir(arguments.folder):
            raise LogicError(f"no run folder {arguments.folder!r}")
        counts = {}
        for name, label in BENCHES.items():
            sources = [os.path.join(arguments.benches, f"{name}.sv"), arguments.model, arguments.rtl]
            counts[label] = run_bench(name, sources, os.path.abspath(arguments.folder))
    except LogicError as error:
        print(f"logic_run: {error}", file=sys.stderr)
        return 1
    for label, count in counts.items():
        print(f"{label} = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
