"""Fits of the real-number model's terms to the characterisation runs."""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_files  # noqa: E402

CENTER = 0.6
SIGNIFICANCE = 3.0
MARGIN = 4
SLOPE_UNIT = 1e6

PARAMETER_NAMES = (
    [f"ron_{k}" for k in range(5)] + [f"pedestal_{k}" for k in range(5)] + [f"slope_{k}" for k in range(5)]
    + [f"buffer_{k}" for k in range(4)]
    + ["buffer_tau", "source_res", "hold_cap", "node_cap", "gate_0", "gate_1", "overdrive",
       "overdrive_pedestal", "bias_tau", "amp_tau", "loop_tau", "slope_square_0", "slope_square_1",
       "feedthrough"])


class FitError(Exception):
    pass


def read_table(path, columns):
    """ngspice wrdata output with single scale and vector names: the scale, then the named columns."""
    try:
        scale, data = run_files.read_wrdata(path, columns, scales=("time", "v-sweep"))
    except run_files.TableError as error:
        raise FitError(str(error)) from None
    return scale, {name: data[:, k] for k, name in enumerate(columns)}


def fit_terms(terms, values, kept=()):
    """Least squares on the named basis columns, dropping the weakest term until every term left
    exceeds SIGNIFICANCE standard errors. While the points do not outnumber the terms by MARGIN, the
    last-named term goes first, so list terms by rising order. Terms in kept stay whatever their
    error. Returns {name: (coefficient, standard error)}."""
    values = np.asarray(values, dtype=float)
    names = list(terms)
    count = len(values)
    while True:
        if not names:
            return {}
        matrix = np.column_stack([np.asarray(terms[name], dtype=float) for name in names])
        if count < len(names) + MARGIN:
            removable = [name for name in names if name not in kept]
            if not removable:
                raise FitError(f"{count} points cannot carry the terms {names}")
            names.remove(removable[-1])
            continue
        coefficients, _, rank, _ = np.linalg.lstsq(matrix, values, rcond=None)
        if rank < len(names):
            raise FitError(f"the terms {names} are not independent on these points")
        residual = values - matrix @ coefficients
        variance = float(residual @ residual) / (count - len(names))
        errors = np.sqrt(np.diag(np.linalg.inv(matrix.T @ matrix)) * variance)
        ratios = {name: abs(c) / e if e > 0 else math.inf for name, c, e in zip(names, coefficients, errors)}
        weakest = min((name for name in names if name not in kept), key=lambda name: ratios[name], default=None)
        if weakest is None or ratios[weakest] >= SIGNIFICANCE:
            return {name: (float(c), float(e)) for name, c, e in zip(names, coefficients, errors)}
        names.remove(weakest)


def fit_polynomial(x, y, degree, prefix):
    """Coefficients prefix_0 to prefix_degree of powers of x; a dropped term is zero, the constant stays."""
    x = np.asarray(x, dtype=float)
    terms = {f"{prefix}_{k}": x ** k for k in range(degree + 1)}
    result = fit_terms(terms, y, kept=(f"{prefix}_0",))
    return {name: result.get(name, (0.0, 0.0))[0] for name in terms}


def held_errors(times, source, hold, cases, falls, settled_read, hold_read):
    """The held error at each fall, taken settled_read after it with the hold's feedthrough of the
    input removed, and the feedthrough measured from the input's move later in the hold."""
    def at(signal, instant):
        if instant < times[0] or instant > times[-1]:
            raise FitError(f"the record ends at {times[-1]:.4g} s, a read is at {instant:.4g} s")
        return float(np.interp(instant, times, signal))

    moves, drifts = [], []
    for fall in falls:
        early, late = fall + settled_read, fall + hold_read
        moves.append(at(source, late) - at(source, early))
        drifts.append(at(hold, late) - at(hold, early))
    moves, drifts = np.array(moves), np.array(drifts)
    moving = np.abs(moves) > 0.05
    if np.count_nonzero(moving) < 3:
        raise FitError("the input moves in fewer than three holds")
    feedthrough = float(np.sum(drifts[moving] * moves[moving]) / np.sum(moves[moving] ** 2))
    errors = []
    for (level, _), fall in zip(cases, falls):
        early = fall + settled_read
        errors.append(at(hold, early) - level - feedthrough * (at(source, early) - level))
    return np.array(errors), feedthrough


def fit_hold_edge(levels, slopes, errors):
    """Held error = p(x) + k(x) s + q(x) s^2 with x = level - CENTER; the slope in V/s."""
    x = np.asarray(levels, dtype=float) - CENTER
    s = np.asarray(slopes, dtype=float) / SLOPE_UNIT
    terms = {f"pedestal_{k}": x ** k for k in range(5)}
    terms.update({f"slope_{k}": s * x ** k for k in range(3)})
    terms.update({f"slope_square_{k}": s ** 2 * x ** k for k in range(2)})
    result = fit_terms(terms, errors, kept=("pedestal_0",))
    coefficients = {name: result.get(name, (0.0, 0.0))[0] for name in terms}
    for name in terms:
        if name.startswith("slope_square"):
            coefficients[name] /= SLOPE_UNIT ** 2
        elif name.startswith("slope"):
            coefficients[name] /= SLOPE_UNIT
    return coefficients


def tau_coefficients(ron, source_res, capacitance):
    """Powers of x in tau(x) = (Ron(x) + Rs) C, so the model's lag term can be added back to k."""
    return [capacitance * (ron[f"ron_{k}"] + (source_res if k == 0 else 0.0)) for k in range(5)]


def write_params(path, params):
    missing = [name for name in PARAMETER_NAMES if name not in params]
    extra = [name for name in params if name not in PARAMETER_NAMES]
    if missing or extra:
        raise FitError(f"parameters missing {missing}, unknown {extra}")
    for name in PARAMETER_NAMES:
        if not math.isfinite(params[name]):
            raise FitError(f"{name} is not finite")
    with open(path, "w") as handle:
        for name in PARAMETER_NAMES:
            handle.write(f"{name} {params[name]:.12g}\n")


def last_outside(times, signal, final, band):
    outside = np.nonzero(np.abs(signal - final) > band)[0]
    if len(outside) == 0:
        raise FitError(f"the signal never leaves {band:.3g} of its final value")
    return float(times[outside[-1]])


def wake_constants(times, gate, output, loop_start, end, band=3e-3):
    """loop_tau puts the model's gate line, an exponential from zero, within band of its final level
    when the transistors' line is; buffer_tau is the buffer's settling tail from 10 mV to 1 mV. The
    record is taken in track up to end."""
    before = times < end - 5e-9
    if np.count_nonzero(before) < 10 or times[0] > loop_start:
        raise FitError("the wake-up record does not cover the loop's start and the forced track")
    times, gate, output = times[before], gate[before], output[before]
    gate_final, output_final = float(gate[-1]), float(output[-1])
    if gate_final <= band:
        raise FitError(f"the gate line ends at {gate_final:.3f} V")
    late = times >= times[-1] - 20e-9
    if np.ptp(gate[late]) > 0.5 * band or np.ptp(output[late]) > 0.1e-3:
        raise FitError("the gate line or the buffer still moves at the hold edge")
    settled = last_outside(times, gate, gate_final, band)
    if settled <= loop_start or settled >= times[-1]:
        raise FitError("the gate line does not settle within the forced track")
    loop_tau = (settled - loop_start) / math.log(gate_final / band)
    coarse = last_outside(times, output, output_final, 10e-3)
    fine = last_outside(times, output, output_final, 1e-3)
    if not coarse < fine < times[-1]:
        raise FitError("the buffer does not settle before the hold edge")
    return {"loop_tau": loop_tau, "buffer_tau": (fine - coarse) / math.log(10.0)}
