#!/usr/bin/env python3
import argparse
import math
import os
import sys

import numpy as np

from run_files import TableError, read_wrdata, run_files

COLUMNS = ("vv", "iv", "vi", "ii")


class ProbeError(Exception):
    pass


def read_probe(path):
    try:
        frequency, data = read_wrdata(path, [name for column in COLUMNS for name in (column, column)],
                                      scales=("frequency",))
    except TableError as error:
        raise ProbeError(str(error)) from None
    vectors = {column: data[:, 2 * k] + 1j * data[:, 2 * k + 1] for k, column in enumerate(COLUMNS)}
    return frequency, vectors


def loop_gain(vv, iv, vi, ii):
    return -1 / (1 - 1 / (2 * (iv * vi - vv * ii) + vv + ii))


def phase_margin(frequency, gain):
    """Returns (margin in degrees, crossover frequency, loop gain at the lowest frequency in dB)."""
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise ProbeError("loop gain is below one at the lowest frequency")
    below = np.nonzero(magnitude < 1)[0]
    if len(below) == 0:
        raise ProbeError("loop gain does not cross one in the sweep")
    k = below[0]
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360 * math.floor(phase[0] / 360 + 0.5)
    if abs(phase[0]) > 30:
        raise ProbeError(f"phase at the lowest frequency is {phase[0]:.0f} deg, not a negative-feedback loop")
    low, high = math.log10(magnitude[k - 1]), math.log10(magnitude[k])
    fraction = low / (low - high)
    crossing_phase = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    crossing = 10 ** (math.log10(frequency[k - 1]) + fraction * math.log10(frequency[k] / frequency[k - 1]))
    return 180 + crossing_phase, crossing, 20 * math.log10(magnitude[0])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the worst phase margin of Tian probe runs.")
    parser.add_argument("pattern", help="wrdata files, one per operating point (a glob)")
    parser.add_argument("--count", type=int, required=True, help="number of operating points expected")
    arguments = parser.parse_args(argv)

    try:
        try:
            paths = run_files(arguments.pattern, arguments.count)
        except ValueError as error:
            raise ProbeError(f"probe files: {error}") from None
        worst = None
        for path in paths:
            frequency, vectors = read_probe(path)
            margin, crossing, dc_gain = phase_margin(frequency, loop_gain(**vectors))
            print(f"{os.path.basename(path)}: loop gain {dc_gain:.1f} dB, "
                  f"crossover {crossing / 1e6:.2f} MHz, margin {margin:.1f} deg")
            worst = margin if worst is None else min(worst, margin)
    except ProbeError as error:
        print(f"tian_pm: {error}", file=sys.stderr)
        return 1
    print(f"pm_deg = {worst:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
