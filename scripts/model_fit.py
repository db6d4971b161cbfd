import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import run_files  # noqa: E402

CENTER = 0.6
SIGNIFICANCE = 3.0
MARGIN = 4

PARAMETER_NAMES = (
    [f"ron_{k}" for k in range(5)] + [f"pedestal_{k}" for k in range(5)] + [f"slope_{k}" for k in range(5)]
    + [f"buffer_{k}" for k in range(4)]
    + ["buffer_tau", "source_res", "hold_cap", "node_cap", "gate_0", "gate_1", "overdrive",
       "overdrive_pedestal", "bias_tau", "amp_tau", "loop_tau", "slope_square_0", "slope_square_1",
       "feedthrough", "acceleration", "settle_0", "settle_1", "settle_2", "settle_3"])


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


def read_at(times, signal, instants):
    instants = np.asarray(instants, dtype=float)
    if instants.min() < times[0] or instants.max() > times[-1]:
        raise FitError(f"the record spans {times[0]:.4g} to {times[-1]:.4g} s, a read is at "
                       f"{instants.min() if instants.min() < times[0] else instants.max():.4g} s")
    return np.interp(instants, times, signal)


def held_errors(times, source, hold, cases, settled_read, hold_read):
    """Held error settled_read after each case's fall, less the hold's feedthrough of the input,
    which the input's move up to hold_read gives."""
    falls = np.array([case[0] for case in cases])
    levels = np.array([case[1] for case in cases])
    early, late = falls + settled_read, falls + hold_read
    moves = read_at(times, source, late) - read_at(times, source, early)
    drifts = read_at(times, hold, late) - read_at(times, hold, early)
    moving = np.abs(moves) > 0.05
    if np.count_nonzero(moving) < 3:
        raise FitError("the input moves in fewer than three holds")
    feedthrough = float(np.sum(drifts[moving] * moves[moving]) / np.sum(moves[moving] ** 2))
    errors = read_at(times, hold, early) - levels - feedthrough * (read_at(times, source, early) - levels)
    return errors, feedthrough


def chebyshev(z, count):
    """Power-series coefficients of T_0 to T_count-1 and U_0 to U_count-1, and their values at z."""
    first = [np.array([1.0]), np.array([0.0, 1.0])]
    second = [np.array([1.0]), np.array([0.0, 2.0])]
    for family in (first, second):
        while len(family) < count:
            family.append(np.append(0.0, 2.0 * family[-1]) - np.append(family[-2], [0.0, 0.0]))
    return first, second, [np.polyval(c[::-1], z) for c in first], [np.polyval(c[::-1], z) for c in second]


def fit_hold_edge(levels, slopes, accelerations, errors, frequency, amplitude):
    """Held error = p(x) + k(x) s + q(x) s^2 + r a with x = level - CENTER. The terms are fitted as
    Chebyshev polynomials of x / amplitude, each a single harmonic on the sine of this frequency and
    amplitude, and as a q term that vanishes on that sine, then returned as powers of x."""
    x = np.asarray(levels, dtype=float) - CENTER
    omega = 2 * math.pi * frequency
    z = x / amplitude
    c = np.asarray(slopes, dtype=float) / (amplitude * omega)
    g = np.asarray(accelerations, dtype=float) / (amplitude * omega ** 2)
    first, second, t_values, u_values = chebyshev(z, 5)
    square = c ** 2 - 1.0 + z ** 2
    terms = {f"level_{n}": t_values[n] for n in range(5)}
    terms.update({f"slope_{n}": c * u_values[n - 1] for n in range(1, 6)})
    terms.update({f"square_{n}": square * z ** n for n in range(2)})
    terms["acceleration_0"] = g
    result = fit_terms(terms, errors, kept=("level_0",))
    value = {name: result.get(name, (0.0, 0.0))[0] for name in terms}

    pedestal = np.zeros(5)
    slope = np.zeros(5)
    for n in range(5):
        pedestal[:n + 1] += value[f"level_{n}"] * first[n]
        slope[:n + 1] += value[f"slope_{n + 1}"] * second[n]
    for n in range(2):
        pedestal[n] -= value[f"square_{n}"]
        pedestal[n + 2] += value[f"square_{n}"]
    scale = amplitude ** np.arange(5)
    coefficients = {f"pedestal_{k}": pedestal[k] / scale[k] for k in range(5)}
    coefficients.update({f"slope_{k}": slope[k] / (amplitude * omega * scale[k]) for k in range(5)})
    coefficients.update({f"slope_square_{k}": value[f"square_{k}"] / ((amplitude * omega) ** 2 * scale[k])
                         for k in range(2)})
    coefficients["acceleration"] = value["acceleration_0"] / (amplitude * omega ** 2)
    return coefficients


def tau_coefficients(ron, source_res, capacitance):
    """Powers of x in tau(x) = (Ron(x) + Rs) C, so the model's lag term can be added back to k."""
    return [capacitance * (ron[f"ron_{k}"] + (source_res if k == 0 else 0.0)) for k in range(5)]


def fit_settle(steps, residuals):
    """Buffer's residual at the read against the step from the previous sample:
    d = d0 + d1 step + d2 step |step| + d3 step^3."""
    steps = np.asarray(steps, dtype=float)
    terms = {"settle_0": np.ones_like(steps), "settle_1": steps, "settle_2": steps * np.abs(steps),
             "settle_3": steps ** 3}
    result = fit_terms(terms, residuals, kept=("settle_0",))
    return {name: result.get(name, (0.0, 0.0))[0] for name in terms}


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
