#!/usr/bin/env python3
import argparse
import os
import sys

import numpy as np

from run_files import TableError, read_wrdata, run_files
from settling import BAND, LSB, crossings, last_outside

COLUMNS = ["time", "v(clk)", "v(ready)", "v(vin)", "v(vout)"]
HOLD_READ = 0.488e-6
STEADY_LIMIT = 5
# a DC input moves by the sampler's kicks alone, some 20 mV through the source resistance
MOVING_INPUT = 0.1


class WakeError(Exception):
    pass


def read_case(path):
    try:
        time, data = read_wrdata(path, COLUMNS[1:])
    except TableError as error:
        raise WakeError(str(error)) from None
    return {"time": time, **{name: data[:, k] for k, name in enumerate(COLUMNS[1:])}}


def steady_terms(moving):
    """Steady-state samples that a case needs, one for each term of its fit."""
    return 3 if moving else 1


def wake_time(case, release):
    """Returns (wake time in s, flagged hold edge, its error against steady state in V)."""
    time = case["time"]

    def at(name, instant):
        return float(np.interp(instant, time, case[name]))

    falls = crossings(time, case["v(clk)"], rising=False)
    ready_rises = crossings(time, case["v(ready)"], rising=True)
    ready_rises = ready_rises[ready_rises > release]
    if len(ready_rises) == 0:
        raise WakeError("ready never rises after the release")
    flagged = [k for k, fall in enumerate(falls) if fall < ready_rises[0]]
    if not flagged or falls[flagged[-1]] < release:
        raise WakeError("no hold edge after the release precedes ready")
    first = flagged[-1]

    # steady state from the whole samples after the flagged one
    steady = [k for k in range(first + 1, min(len(falls), first + 1 + STEADY_LIMIT))
              if falls[k] + HOLD_READ <= time[-1]]
    moving = np.ptp(case["v(vin)"][time >= falls[first]]) > MOVING_INPUT
    if len(steady) < steady_terms(moving):
        raise WakeError(f"the record holds {len(steady)} steady-state samples after the flagged one, "
                        f"and this input needs {steady_terms(moving)}")

    def error(k):
        return at("v(vout)", falls[k] + HOLD_READ) - at("v(vin)", falls[k])

    def slope(k):
        return (at("v(vin)", falls[k] + 1e-9) - at("v(vin)", falls[k] - 1e-9)) / 2e-9

    # a steady sample differs from vin at its clk fall by an offset, a gain error and the
    # aperture delay times the input's slope
    terms = [lambda k: 1.0]
    if moving:
        terms += [lambda k: at("v(vin)", falls[k]), slope]
    basis = np.array([[term(k) for term in terms] for k in steady])
    weights = np.linalg.lstsq(basis, np.array([error(k) for k in steady]), rcond=None)[0]
    deviation = error(first) - float(np.dot(weights, [term(first) for term in terms]))
    if abs(deviation) > BAND:
        raise WakeError(f"the flagged sample at {falls[first] * 1e6:.4f} us is off steady state by "
                        f"{deviation * 1e3:.3f} mV, more than 0.5 LSB")

    read = falls[first] + HOLD_READ
    settled = last_outside(time, case["v(vout)"], falls[first], read, at("v(vout)", read))
    return settled - release, falls[first], deviation


def main(argv=None):
    parser = argparse.ArgumentParser(description="wake-up time: power-down release to the first flagged "
                                                 "sample that is settled and correct")
    parser.add_argument("pattern", help="wrdata files of time, clk, ready, vin and vout, one per case (a glob)")
    parser.add_argument("--release", type=float, nargs="+", required=True,
                        help="power-down release of each case, s, in the sorted order of the files")
    arguments = parser.parse_args(argv)

    try:
        try:
            paths = run_files(arguments.pattern, len(arguments.release))
        except ValueError as error:
            raise WakeError(str(error)) from None
        worst = None
        for path, release in zip(paths, arguments.release):
            try:
                wake, flagged, deviation = wake_time(read_case(path), release)
            except WakeError as error:
                raise WakeError(f"{os.path.basename(path)}: {error}") from None
            print(f"{os.path.basename(path)}: settled {wake * 1e6:.3f} us after release, "
                  f"flagged sample at {flagged * 1e6:.3f} us off steady state by {deviation * 1e3:.3f} mV")
            worst = wake if worst is None else max(worst, wake)
    except WakeError as error:
        print(f"wakeup_settle: {error}", file=sys.stderr)
        return 1
    print(f"wake_us = {worst * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
