#!/usr/bin/env python3
"""Characterises the blocks at the corner, fits the real-number model and runs it beside the transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

# the bench writes nothing outside its run folder, bytecode included
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_fit  # noqa: E402
import sfdr_fft  # noqa: E402
import wakeup_settle  # noqa: E402

CLK_DELAY = 20e-9
HOLD_READ = 0.49e-6
FIRST_CASE = 2

# the held error is read 90 ns into the hold, before the input moves on to the next case at 100 ns
SETTLED_READ = 90e-9

# ramps at the sine's peak slope start 130 ns before the fall, about eight time constants of the
# gate loop, so the line's lag behind the input has settled when the sample is taken
RAMP_SLOPE = 1.52e6
RAMP_LEAD = 130e-9
RAMP_TAIL = 20e-9
DC_LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1]
RAMP_LEVELS = [0.3, 0.5, 0.7, 0.9]

# the sfdr bench's record, and its post's arguments
RECORD = {"first": 5.008e-6, "period": 1e-6, "count": 64, "cycles": 31}
RECORD_FREQUENCY = 484.375e3

# long records: 4096 coherent samples at 1 MS/s, odd bin counts near 10, 250 and 490 kHz
LONG_COUNT = 4096
LONG_BINS = {"10khz": 41, "250khz": 1025, "490khz": 2007}
LONG_SWINGS = {"200mvpp": 0.1, "500mvpp": 0.25, "1000mvpp": 0.5}

# the datasheet's sweeps, against frequency at 1.0 Vpp and against swing near 490 kHz
SWEEP_BINS = [41, 101, 201, 401, 601, 801, 1025, 1201, 1401, 1601, 1801, 2007]
SWEEP_SWINGS = [0.05, 0.1, 0.15, 0.25, 0.35, 0.5]
SWEEP_BIN = 2007


class BenchError(Exception):
    pass


def fall_time(index):
    """The clk fall of the sine clock of clk_sine.inc, at clk_delay + 0.5 us and every 1 us after."""
    return CLK_DELAY + 0.5e-6 + index * 1e-6


def level_cases():
    """(level, slope) for each clk fall from FIRST_CASE on: DC levels, then ramps up and down."""
    cases = [(level, 0.0) for level in DC_LEVELS]
    cases += [(level, sign * RAMP_SLOPE) for level in RAMP_LEVELS for sign in (1, -1)]
    return cases


def source_pwl(cases):
    """PWL points of the source: each case's starting level is reached 100 ns into the hold before
    it, so the input moves while the previous sample is held, and a ramp crosses its level at the fall."""
    points = [(0.0, 0.6)]

    def add(instant, value):
        if instant <= points[-1][0]:
            raise BenchError("source points out of order")
        points.append((instant, value))

    for number, (level, slope) in enumerate(cases):
        fall = fall_time(FIRST_CASE + number)
        previous = fall - 1e-6
        start = level - slope * RAMP_LEAD
        add(previous + 100e-9, points[-1][1])
        add(previous + 110e-9, start)
        if slope != 0.0:
            add(fall - RAMP_LEAD, start)
            add(fall + RAMP_TAIL, level + slope * RAMP_TAIL)
        else:
            add(fall + RAMP_TAIL, level)
    add(fall_time(FIRST_CASE + len(cases)) - 1e-6 + HOLD_READ + 20e-9, points[-1][1])
    return points


def levels_include(cases):
    points = source_pwl(cases)
    lines = ["* written by model_run.py", "vsrc src 0 pwl("]
    lines += [f"+ {instant:.6e} {value:.6f}" for instant, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n", points[-1][0]


def fill_deck(template, root):
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    lines = template.replace("$ROOT", root).splitlines()
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n" + "\n".join(lines[1:]) + "\n"


def set_stop(deck, stop):
    deck, count = re.subn(r"^tran 0\.5n \S+ ", f"tran 0.5n {stop:.6g} ", deck, flags=re.M)
    if count != 1:
        raise BenchError("the deck's tran line is missing")
    return deck


def ngspice_count():
    count = 0
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            try:
                with open(f"/proc/{entry}/comm") as handle:
                    if handle.read().strip() == "ngspice":
                        count += 1
            except OSError:
                pass
    return count


class Simulator:
    """Starts ngspice runs, at most one for each core machine-wide once one of its own runs."""

    def __init__(self, folder):
        self.folder = folder
        self.running = []

    def start(self, name, deck):
        self.running = [process for process in self.running if process.poll() is None]
        if self.running:
            while ngspice_count() >= (os.cpu_count() or 1):
                time.sleep(1)
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        log = open(os.path.join(self.folder, f"{name}.log"), "w")
        process = subprocess.Popen(["ngspice", "-b", path], cwd=self.folder, stdout=log, stderr=subprocess.STDOUT)
        log.close()
        self.running.append(process)
        return process

    def stop(self):
        for process in self.running:
            if process.poll() is None:
                process.kill()
                process.wait()


def wait(process, name):
    if process.wait() != 0:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")


def read_ron(folder):
    _, columns = model_fit.read_table(os.path.join(folder, "model_ron.txt"), ["level", "ron", "gate"])
    if len(columns["level"]) < 20 or np.ptp(columns["level"]) < 0.9:
        raise BenchError("model_ron.txt does not span the input range")
    x = columns["level"] - model_fit.CENTER
    params = model_fit.fit_polynomial(x, columns["ron"], 4, "ron")
    params.update(model_fit.fit_polynomial(x, columns["gate"], 1, "gate"))
    return params


def read_buffer(folder):
    _, columns = model_fit.read_table(os.path.join(folder, "model_buffer.txt"), ["level", "output"])
    if len(columns["level"]) < 20 or np.ptp(columns["level"]) < 0.9:
        raise BenchError("model_buffer.txt does not span the input range")
    return model_fit.fit_polynomial(columns["level"], columns["output"] - columns["level"], 3, "buffer")


def read_hold_edge(folder, cases):
    times, columns = model_fit.read_table(os.path.join(folder, "model_pedestal.txt"), ["v(src)", "v(vh)", "v(vg)"])
    falls = [fall_time(FIRST_CASE + number) for number in range(len(cases))]
    errors, feedthrough = model_fit.held_errors(times, columns["v(src)"], columns["v(vh)"], cases, falls,
                                                SETTLED_READ, HOLD_READ)
    for (level, slope), error in zip(cases, errors):
        print(f"model: held error at {level:.2f} V, {slope / 1e6:+.2f} V/us: {1e6 * error:.1f} uV")
    params = model_fit.fit_hold_edge([level for level, _ in cases], [slope for _, slope in cases], errors)
    params["feedthrough"] = feedthrough
    return params


# cap_cmim at the kit's passive corners
CAP_SCALE = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# design values where no block run gives the term: the hold node's own load, the switch's
# overdrive and the bias and op-amp start
DESIGN = {"source_res": 50.0, "node_cap": 0.1e-12, "overdrive": 0.3, "overdrive_pedestal": 0.0,
          "bias_tau": 40e-9, "amp_tau": 40e-9}

# the wake deck's bias_en rise, loop_en and the end of its run in track
WAKE_BIAS = 0.5e-6
WAKE_LOOP = WAKE_BIAS + 312.5e-9
WAKE_END = 1.7e-6


def fit_params(folder, cases):
    params = dict(DESIGN)
    try:
        params["hold_cap"] = 2e-12 * CAP_SCALE[os.environ.get("SIGNOFF_CAP", "typ")]
    except KeyError:
        raise BenchError(f"unknown capacitor corner {os.environ.get('SIGNOFF_CAP')}") from None
    params.update(read_ron(folder))
    params.update(read_buffer(folder))
    params.update(read_hold_edge(folder, cases))
    times, columns = model_fit.read_table(os.path.join(folder, "model_wake.txt"), ["v(vg)", "v(vh)", "v(vout)"])
    params.update(model_fit.wake_constants(times, columns["v(vg)"], columns["v(vout)"], WAKE_LOOP, WAKE_END))
    print(f"model: loop_tau {1e9 * params['loop_tau']:.1f} ns, buffer_tau {1e9 * params['buffer_tau']:.1f} ns")
    # the ramps measure k - tau; the model subtracts its own tau, so it is added back to k
    tau = model_fit.tau_coefficients(params, params["source_res"], params["hold_cap"] + params["node_cap"])
    for k in range(5):
        params[f"slope_{k}"] = params.get(f"slope_{k}", 0.0) + tau[k]
    return params


def build_model(root, folder):
    binary = os.path.join(folder, "grulla_sampler_tb.vvp")
    sources = [os.path.join(root, name) for name in ("rtl/grulla_seq.sv", "model/grulla_sampler.sv", "model/grulla_sampler_tb.sv")]
    with open(os.path.join(folder, "model_build.log"), "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError("iverilog failed, see model_build.log")
    return binary


def run_model(binary, folder, name, params_path, level, amplitude, frequency, count, first=4):
    path = os.path.join(folder, f"model_{name}.txt")
    arguments = ["vvp", "-n", binary, f"+grulla_params={params_path}", f"+out={path}", f"+level={level}",
                 f"+amplitude={amplitude}", f"+frequency={frequency}", f"+count={count}", f"+first={first}"]
    with open(os.path.join(folder, f"model_{name}.log"), "w") as log:
        status = subprocess.run(arguments, cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, f"model_{name}.log")) as log:
        text = log.read()
    if status != 0 or "FATAL" in text or "ERROR" in text:
        raise BenchError(f"the model's record {name} failed, see model_{name}.log")
    times, values = sfdr_fft.read_record(path)
    if len(values) != count:
        raise BenchError(f"the model's record {name} has {len(values)} samples, not {count}")
    return values


def sweep_points():
    """(cycles, amplitude) of every point of the datasheet's two sweeps."""
    return [(cycles, 0.5) for cycles in SWEEP_BINS] + [(SWEEP_BIN, amplitude) for amplitude in SWEEP_SWINGS]


def record_name(cycles, amplitude):
    """The long record's name where one has the same bin and swing, else the sweep point's own."""
    for band, long_cycles in LONG_BINS.items():
        for swing, long_amplitude in LONG_SWINGS.items():
            if (cycles, amplitude) == (long_cycles, long_amplitude):
                return f"long_{band}_{swing}"
    return f"sweep_{cycles}_{round(2000 * amplitude)}mvpp"


# pd released 12.5 ns before each of 16 clk_seq rises, a whole clk period of phases
WAKE_RELEASES = [31.25e-9 + 62.5e-9 * (16 + k) - 12.5e-9 for k in range(16)]
WAKE_STOP = 10e-6


def model_wake(binary, folder, params_path):
    """The model's wake-up time at the worst release phase, for DC inputs at both ends of the range
    and a sine crossing its mid-level upwards at the flagged fall."""
    wakes = []
    for number, release in enumerate(WAKE_RELEASES):
        flagged = None
        for label, level, amplitude in (("high", 1.1, 0.0), ("low", 0.1, 0.0), ("sine", 0.6, 0.5)):
            phase = 0.0 if flagged is None else (-360.0 * RECORD_FREQUENCY * flagged) % 360.0
            path = os.path.join(folder, f"model_wake_{number:02d}_{label}.txt")
            arguments = ["vvp", "-n", binary, f"+grulla_params={params_path}", f"+trace={path}",
                         f"+stop={WAKE_STOP * 1e9:.3f}", f"+release={release * 1e9:.4f}", f"+level={level}",
                         f"+amplitude={amplitude}", f"+frequency={RECORD_FREQUENCY}", f"+phase={phase:.4f}"]
            result = subprocess.run(arguments, cwd=folder, capture_output=True, text=True)
            if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
                raise BenchError(f"the model's wake-up case {number} {label} failed: {result.stdout[-300:]}")
            try:
                wake, fall, deviation = wakeup_settle.wake_time(wakeup_settle.read_case(path), release)
            except wakeup_settle.WakeError as error:
                raise BenchError(f"the model's wake-up case {number} {label}: {error}") from None
            flagged = fall if flagged is None else flagged
            print(f"model: wake-up, release {release * 1e6:.4f} us, {label}: settled {wake * 1e6:.3f} us, "
                  f"flagged fall {fall * 1e6:.3f} us, {deviation * 1e3:.3f} mV off steady state")
            wakes.append((f"{number:02d}_{label}", wake))
    return worst(wakes, largest=True)


def worst(figures, largest=False):
    """The lowest of (name, value) pairs, or the highest with largest."""
    if not figures:
        raise BenchError("nothing to pick the worst of")
    values = [value for _, value in figures]
    return max(values) if largest else min(values)


def transistor_deck(root):
    with open(os.path.join(root, "benches", "sfdr.sp")) as handle:
        return fill_deck(handle.read(), root)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    corner = os.environ["SIGNOFF_CORNER"]
    simulator = Simulator(folder)
    try:
        return measure(root, folder, corner, simulator)
    finally:
        simulator.stop()


OUTPUTS = ["vout.txt", "vh.txt", "transient.txt", "model_params.txt", "model_pedestal.txt", "model_wake.txt",
           "model_ron.txt", "model_buffer.txt"]


def measure(root, folder, corner, simulator):
    # a run folder used before must not lend its results to this run
    for name in OUTPUTS:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))

    # the transistors' record runs beside everything else
    transistors = simulator.start("transistors", transistor_deck(root)) if corner == "typ" else None

    cases = level_cases()
    include, stop = levels_include(cases)
    with open(os.path.join(folder, "levels.inc"), "w") as handle:
        handle.write(include)
    # one characterisation run at a time beside the transistors
    for name in ("model_pedestal", "model_wake", "model_ron", "model_buffer"):
        with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
            deck = fill_deck(handle.read(), root)
        if name == "model_pedestal":
            deck = set_stop(deck, stop)
        wait(simulator.start(name, deck), name)

    params = fit_params(folder, cases)
    params_path = os.path.join(folder, "model_params.txt")
    model_fit.write_params(params_path, params)

    binary = build_model(root, folder)
    samples = run_model(binary, folder, "record", params_path, 0.6, 0.5, RECORD_FREQUENCY, RECORD["count"])
    sfdr, hd2, hd3 = sfdr_fft.spectrum(samples, RECORD["cycles"])
    figures = [("sfdr_db", sfdr), ("hd2_db", hd2), ("hd3_db", hd3)]

    long_figures = []
    for band, cycles in LONG_BINS.items():
        for swing, amplitude in LONG_SWINGS.items():
            name = f"long_{band}_{swing}"
            values = run_model(binary, folder, name, params_path, 0.6, amplitude, cycles * 1e6 / LONG_COUNT, LONG_COUNT)
            sfdr_long, hd2_long, hd3_long = sfdr_fft.spectrum(values, cycles)
            long_figures.append((f"sfdr_{name}_db", sfdr_long))
            print(f"model: {name}: hd2 {hd2_long:.2f} dB, hd3 {hd3_long:.2f} dB")
    figures += long_figures
    figures.append(("sfdr_long_db", worst(long_figures)))

    # the sweep points that no long record holds, kept for the datasheet's curves
    for cycles, amplitude in sweep_points():
        name = record_name(cycles, amplitude)
        if name.startswith("sweep_"):
            values = run_model(binary, folder, name, params_path, 0.6, amplitude, cycles * 1e6 / LONG_COUNT, LONG_COUNT)
            print(f"model: {name}: sfdr {sfdr_fft.spectrum(values, cycles)[0]:.2f} dB")

    figures.append(("wake_us", 1e6 * model_wake(binary, folder, params_path)))

    if transistors is not None:
        wait(transistors, "transistors")
        times, values = sfdr_fft.read_record(os.path.join(folder, "vout.txt"))
        measured = sfdr_fft.spectrum(sfdr_fft.sample(times, values, RECORD["first"], RECORD["period"], RECORD["count"]),
                                     RECORD["cycles"])
        figures += [("transistor_sfdr_db", measured[0]), ("transistor_hd2_db", measured[1]),
                    ("transistor_hd3_db", measured[2]), ("sfdr_error_db", abs(sfdr - measured[0]))]

    print("model: every figure below but the transistor_ ones is the real-number model's")
    for name, value in figures:
        if not math.isfinite(value) or value < 0 or (value == 0 and name != "sfdr_error_db"):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.3f}" if name == "wake_us" else f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, model_fit.FitError, sfdr_fft.RecordError, KeyError) as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
