#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_files  # noqa: E402


class RecordError(Exception):
    pass


def read_table(path, columns):
    """Reads ngspice wrdata output (single scale, vector names): time and the named columns."""
    try:
        return run_files.read_wrdata(path, columns)
    except run_files.TableError as error:
        raise RecordError(str(error)) from None


def held_errors(times, vin, vh, first, period, count):
    instants = first + period * np.arange(count)
    if instants[0] < times[0] or instants[-1] > times[-1]:
        raise RecordError(f"record ends at {times[-1]:.4g} s, the last sample is at {instants[-1]:.4g} s")
    levels = np.interp(instants, times, vin)
    return levels, np.interp(instants, times, vh) - levels


def pedestal(levels, errors, amplitude):
    """Returns the spread after a straight-line fit (V), the quadratic term (V/V^2) and the HD2 that
    this term gives for a sine of the amplitude around the middle of the levels, in dB below the carrier."""
    if len(levels) < 4:
        raise RecordError("fewer than four levels")
    if np.ptp(levels) < 0.5:
        raise RecordError(f"levels span {np.ptp(levels):.3g} V only")
    residual = errors - np.polyval(np.polyfit(levels, errors, 1), levels)
    middle = 0.5 * (levels.min() + levels.max())
    quadratic = np.polyfit(levels - middle, errors, 2)[0]
    # c2*(A sin)^2 = c2*A^2/2*(1 - cos 2wt), so HD2 against the carrier A is c2*A/2
    hd2 = abs(quadratic) * amplitude / 2
    hd2_db = 10 * math.log10(1 / max(hd2 ** 2, 1e-30))
    return float(np.ptp(residual)), float(quadratic), hd2_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the curvature and HD2 equivalent of the held pedestal.")
    parser.add_argument("record", help="wrdata table of time, v(vin) and v(vh)")
    parser.add_argument("--first", type=float, required=True, help="first read instant, s")
    parser.add_argument("--period", type=float, required=True, help="time between levels, s")
    parser.add_argument("--count", type=int, required=True, help="number of levels")
    parser.add_argument("--amplitude", type=float, default=0.5, help="sine amplitude for the HD2 figure, V")
    arguments = parser.parse_args(argv)

    record = arguments.record
    if not os.path.isabs(record) and os.environ.get("SIGNOFF_DIR"):
        record = os.path.join(os.environ["SIGNOFF_DIR"], record)
    try:
        times, data = read_table(record, ["v(vin)", "v(vh)"])
        levels, errors = held_errors(times, data[:, 0], data[:, 1], arguments.first, arguments.period,
                                     arguments.count)
        curvature, quadratic, hd2_db = pedestal(levels, errors, arguments.amplitude)
    except RecordError as error:
        print(f"pedestal_fit: {error}", file=sys.stderr)
        return 1
    for level, error in zip(levels, errors):
        print(f"level {level:.4f} V: held error {1e6 * error:.1f} uV")
    print(f"quadratic term {1e3 * quadratic:.4f} mV/V^2")
    print(f"curvature_uv = {1e6 * curvature:.1f}")
    print(f"hd2_db = {hd2_db:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
