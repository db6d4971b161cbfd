#!/usr/bin/env python3

import argparse
import math
import os
import sys

import numpy as np


class RecordError(Exception):
    pass


def read_record(path):
    times, values = [], []
    try:
        with open(path) as record:
            for number, line in enumerate(record, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise RecordError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
                try:
                    time, value = float(fields[0]), float(fields[1])
                except ValueError:
                    raise RecordError(f"{path}:{number}: not a number: {line.strip()!r}") from None
                if not (math.isfinite(time) and math.isfinite(value)):
                    raise RecordError(f"{path}:{number}: not finite: {line.strip()!r}")
                times.append(time)
                values.append(value)
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from None
    if len(times) < 2:
        raise RecordError(f"{path}: record is empty")
    times, values = np.array(times), np.array(values)
    steps = np.diff(times)
    if np.any(steps < 0):
        raise RecordError(f"{path}: time runs backwards")
    # ngspice can write a breakpoint twice; keep the later point
    keep = np.append(steps > 0, True)
    return times[keep], values[keep]


def sample(times, values, first, period, count):
    instants = first + period * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise RecordError(
            f"record spans {times[0]:.4g} to {times[-1]:.4g} s, samples need {instants[0]:.4g} to {instants[-1]:.4g} s")
    return np.interp(instants, times, values)


def fold(harmonic_bin, count):
    folded = harmonic_bin % count
    return count - folded if folded > count // 2 else folded


def spectrum(samples, cycles):
    """Returns sfdr, hd2 and hd3 in dB below the carrier, for a coherent record of `cycles` periods."""
    count = len(samples)
    if count < 8 or math.gcd(cycles, count) != 1 or not 0 < cycles < count / 2:
        raise RecordError(f"{cycles} cycles in {count} samples is not a coherent record")
    power = np.abs(np.fft.rfft(samples - np.mean(samples))) ** 2
    carrier = power[cycles]
    if carrier <= 0:
        raise RecordError("no carrier")
    if int(np.argmax(power[1:])) + 1 != cycles:
        raise RecordError(f"largest tone is not at bin {cycles}")
    spurs = np.delete(power[1:], cycles - 1)
    floor = carrier * 1e-30

    def below(spur_power):
        return 10 * math.log10(carrier / max(spur_power, floor))

    return (below(np.max(spurs)),
            below(power[fold(2 * cycles, count)]),
            below(power[fold(3 * cycles, count)]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="SFDR, HD2 and HD3 of the held samples of a transient record")
    parser.add_argument("records", nargs="+", metavar="record",
                        help="two columns, time and value, as ngspice wrdata writes them; "
                             "NAME=PATH prints that record's figures as sfdr_NAME_db and so on")
    parser.add_argument("--first", type=float, required=True, help="first sampling instant, s")
    parser.add_argument("--period", type=float, required=True, help="sampling period, s")
    parser.add_argument("--count", type=int, required=True, help="number of samples")
    parser.add_argument("--cycles", type=int, required=True, help="input periods in the record")
    arguments = parser.parse_args(argv)

    lines = []
    for record in arguments.records:
        name, _, path = record.rpartition("=")
        suffix = f"_{name}" if name else ""
        if not os.path.isabs(path) and os.environ.get("SIGNOFF_DIR"):
            path = os.path.join(os.environ["SIGNOFF_DIR"], path)
        try:
            times, values = read_record(path)
            samples = sample(times, values, arguments.first, arguments.period, arguments.count)
            sfdr, hd2, hd3 = spectrum(samples, arguments.cycles)
        except RecordError as error:
            print(f"sfdr_fft: {error}", file=sys.stderr)
            return 1
        lines += [f"sfdr{suffix}_db = {sfdr:.2f}", f"hd2{suffix}_db = {hd2:.2f}", f"hd3{suffix}_db = {hd3:.2f}"]
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
