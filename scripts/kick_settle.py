#!/usr/bin/env python3
"""Settling after the converter's DAC kick: from each closing of the DAC switch until vout stays
within 0.5 LSB of its value just before the switch opens, the worst over every closing."""

import argparse
import os
import sys

import numpy as np

from run_files import TableError, read_wrdata, run_files

LSB = 1.0 / 1024
COLUMNS = ("v(vout)", "v(dac_on)")
# vout is read this long before the switch's gate falls through half its swing, as the sfdr bench
# reads it before the converter's sampling instant
READ_BEFORE_OPEN = 2e-9


class KickError(Exception):
    pass


def edges(time, gate):
    """Closing and opening instants of the switch: the gate's crossings of half its swing."""
    level = 0.5 * (np.max(gate) + np.min(gate))
    if np.max(gate) - np.min(gate) <= 0:
        raise KickError("the switch's gate never moves")
    above = gate > level
    found = {True: [], False: []}
    for k in np.nonzero(above[1:] != above[:-1])[0]:
        instant = time[k] + (level - gate[k]) * (time[k + 1] - time[k]) / (gate[k + 1] - gate[k])
        found[bool(above[k + 1])].append(instant)
    return np.array(found[True]), np.array(found[False])


def kicks(time, vout, gate):
    """For each closing followed by an opening: (closing, settling time in s, final value, peak
    excursion from the final value in V)."""
    closings, openings = edges(time, gate)
    result = []
    for closing in closings:
        later = openings[openings > closing]
        if len(later) == 0:
            continue
        read = later[0] - READ_BEFORE_OPEN
        if read <= closing:
            raise KickError(f"the switch closed at {closing * 1e6:.4f} us opens within {READ_BEFORE_OPEN * 1e9:.0f} ns")
        final = float(np.interp(read, time, vout))
        window = (time >= closing) & (time <= read)
        error = np.abs(vout[window] - final)
        outside = np.nonzero(error > 0.5 * LSB)[0]
        settled = time[window][outside[-1]] if len(outside) else closing
        result.append((closing, settled - closing, final, float(np.max(error)) if len(error) else 0.0))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pattern", help="wrdata files of time, vout and the DAC switch's gate, one per vout level (a glob)")
    parser.add_argument("--count", type=int, required=True, help="number of files expected")
    parser.add_argument("--kicks", type=int, required=True, help="closings expected in each file")
    arguments = parser.parse_args(argv)

    try:
        try:
            paths = run_files(arguments.pattern, arguments.count)
        except ValueError as error:
            raise KickError(str(error)) from None
        worst = None
        for path in paths:
            name = os.path.basename(path)
            try:
                time, data = read_wrdata(path, COLUMNS)
            except TableError as error:
                raise KickError(str(error)) from None
            try:
                found = kicks(time, data[:, 0], data[:, 1])
            except KickError as error:
                raise KickError(f"{name}: {error}") from None
            if len(found) != arguments.kicks:
                raise KickError(f"{name}: {len(found)} closings with an opening after them, expected {arguments.kicks}")
            for closing, settle, final, peak in found:
                print(f"{name}: closing at {closing * 1e6:.3f} us, vout {final:.4f} V, "
                      f"peak excursion {peak * 1e3:.1f} mV, within 0.5 LSB after {settle * 1e9:.1f} ns")
                worst = settle if worst is None else max(worst, settle)
    except KickError as error:
        print(f"kick_settle: {error}", file=sys.stderr)
        return 1
    print(f"kick_ns = {worst * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
