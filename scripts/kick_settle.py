#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

from run_files import TableError, read_wrdata, run_files
from settling import LSB, crossings, last_outside

COLUMNS = ("v(vout)", "v(dac_on)")
# vout is read this long before the switch's gate falls through half its swing, as the sfdr bench
# reads it before the converter's sampling instant
READ_BEFORE_OPEN = 2e-9
SETTLED_HOLD = 3e-6
SETTLED_SPAN = 1e-6
SETTLED_DRIFT = 0.01 * LSB


class KickError(Exception):
    pass


def edges(time, gate):
    """Closing and opening instants of the switch, where its gate crosses half its swing."""
    if np.max(gate) - np.min(gate) <= 0:
        raise KickError("the switch's gate never moves")
    return crossings(time, gate, rising=True), crossings(time, gate, rising=False)


def holds(time, gate):
    """(closing, read) of each closing that has an opening after it."""
    closings, openings = edges(time, gate)
    found = []
    for closing in closings:
        later = openings[openings > closing]
        if len(later) == 0:
            continue
        read = later[0] - READ_BEFORE_OPEN
        if read <= closing:
            raise KickError(f"the switch closed at {closing * 1e6:.4f} us opens within {READ_BEFORE_OPEN * 1e9:.0f} ns")
        found.append((closing, read))
    return found


def settled_value(time, vout, gate):
    """vout at the read of one long hold, which must have stopped moving."""
    found = holds(time, gate)
    if len(found) != 1:
        raise KickError(f"{len(found)} closings with an opening after them, expected one long hold")
    closing, read = found[0]
    if read - closing < SETTLED_HOLD:
        raise KickError(f"the long hold lasts {(read - closing) * 1e6:.2f} us, less than {SETTLED_HOLD * 1e6:.0f} us")
    settled = float(np.interp(read, time, vout))
    span = (time >= read - SETTLED_SPAN) & (time <= read)
    drift = float(np.max(np.abs(vout[span] - settled)))
    if drift > SETTLED_DRIFT:
        raise KickError(f"vout still moves by {drift * 1e6:.1f} uV in the last {SETTLED_SPAN * 1e6:.0f} us of the long hold")
    return settled


def kicks(time, vout, gate, settled):
    """For each hold: (closing, time in s until vout stays within 0.5 LSB of the settled value,
    vout at the read less the settled value, peak excursion from the settled value in V)."""
    result = []
    for closing, read in holds(time, gate):
        window = (time >= closing) & (time <= read)
        residual = float(np.interp(read, time, vout)) - settled
        peak = float(np.max(np.abs(vout[window] - settled))) if np.any(window) else abs(residual)
        result.append((closing, last_outside(time, vout, closing, read, settled) - closing, residual, peak))
    return result


def read_columns(path):
    try:
        time, data = read_wrdata(path, COLUMNS)
    except TableError as error:
        raise KickError(str(error)) from None
    return time, data[:, 0], data[:, 1]


def pair_name(path):
    return os.path.basename(path).rsplit("_", 1)[-1]


def main(argv=None):
    parser = argparse.ArgumentParser(description="settling after the converter's DAC kick, toward vout's settled value")
    parser.add_argument("pattern", help="wrdata files of time, vout and the DAC switch's gate, one per vout level (a glob)")
    parser.add_argument("--settled", default="kick_settled_vin*.txt", help="the same for one long hold at each level (a glob)")
    parser.add_argument("--count", type=int, required=True, help="number of levels expected")
    parser.add_argument("--kicks", type=int, required=True, help="closings expected in each file")
    arguments = parser.parse_args(argv)

    try:
        try:
            paths = run_files(arguments.pattern, arguments.count)
            settled_paths = run_files(arguments.settled, arguments.count)
        except ValueError as error:
            raise KickError(str(error)) from None
        worst = None
        worst_residual = None
        for path, settled_path in zip(paths, settled_paths):
            name = os.path.basename(path)
            if pair_name(path) != pair_name(settled_path):
                raise KickError(f"{os.path.basename(settled_path)} does not match {name}")
            try:
                settled = settled_value(*read_columns(settled_path))
            except KickError as error:
                raise KickError(f"{os.path.basename(settled_path)}: {error}") from None
            try:
                found = kicks(*read_columns(path), settled)
            except KickError as error:
                raise KickError(f"{name}: {error}") from None
            if len(found) != arguments.kicks:
                raise KickError(f"{name}: {len(found)} closings with an opening after them, expected {arguments.kicks}")
            for closing, settle, residual, peak in found:
                print(f"{name}: closing at {closing * 1e6:.3f} us, settled vout {settled:.5f} V, "
                      f"residual at the read {residual * 1e6:.1f} uV, peak excursion {peak * 1e3:.1f} mV, "
                      f"within 0.5 LSB of the settled value after {settle * 1e9:.1f} ns")
                worst = settle if worst is None else max(worst, settle)
                worst_residual = abs(residual) if worst_residual is None else max(worst_residual, abs(residual))
    except KickError as error:
        print(f"kick_settle: {error}", file=sys.stderr)
        return 1
    print(f"kick_ns = {worst * 1e9:.1f}")
    print(f"kick_residual_uv = {worst_residual * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
