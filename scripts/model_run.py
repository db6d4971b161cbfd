#!/usr/bin/env python3

import math
import os
import subprocess
import sys
import time

import numpy as np

# the bench writes nothing outside its run folder, bytecode included
sys.dont_write_bytecode = True
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bench_deck  # noqa: E402
import model_fit  # noqa: E402
import sfdr_fft  # noqa: E402
import wakeup_settle  # noqa: E402

CLK_DELAY = 20e-9
CENTER = 0.6
AMPLITUDE = 0.5

# reads after each clk fall: the held error before the pedestal deck's input moves on at 100 ns,
# the hold's feedthrough, and the converter's sampling instant
SETTLED_READ = 90e-9
HOLD_READ = 0.49e-6
SAMPLE_READ = 0.488e-6

# the sfdr bench's record
RECORD = {"first": 5.008e-6, "period": 1e-6, "count": 64, "cycles": 31}
RECORD_FREQUENCY = 484.375e3

# pedestal deck: DC levels, then sines at the record's frequency and at a lower one, at phases
# spread over the period
FIRST_CASE = 2
DC_LEVELS = [0.1, 0.3, 0.5, 0.7, 0.9, 1.1]
SINES = [(RECORD_FREQUENCY, 12), (234.375e3, 8)]

# settle deck: the record's own samples, read after the buffer's start-up
SETTLE_FIRST = 2
SETTLE_COUNT = 24
TRACK_STEP = 10e-9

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
    return CLK_DELAY + 0.5e-6 + index * 1e-6


def rise_time(index):
    return CLK_DELAY + index * 1e-6


def pedestal_source():
    """Held cases (fall, level, slope, acceleration) and the PWL points of the source's controls: the level, and
    the amplitude and phase of a sine at each frequency of SINES. Each case's input is set 100 ns
    into the hold before it, as a DC level or as a sine that reaches its phase at the fall."""
    frequencies = [frequency for frequency, _ in SINES]
    plan = [(level, None, 0.0) for level in DC_LEVELS]
    for group, (frequency, count) in enumerate(SINES):
        plan += [(CENTER, group, 2 * math.pi * (number + 0.5) / count) for number in range(count)]

    cases = []
    levels = [(0.0, CENTER)]
    amplitudes = [[(0.0, 0.0)] for _ in frequencies]
    phases = [[(0.0, 0.0)] for _ in frequencies]

    def step(points, start, value):
        points += [(start, points[-1][1]), (start + 10e-9, value)]

    for number, (level, group, angle) in enumerate(plan):
        fall = fall_time(FIRST_CASE + number)
        start = fall - 0.9e-6
        step(levels, start, level)
        for other, frequency in enumerate(frequencies):
            if other != group:
                step(amplitudes[other], start, 0.0)
                step(phases[other], start, phases[other][-1][1])
                continue
            omega = 2 * math.pi * frequency
            phase = angle - omega * fall
            phase += 2 * math.pi * round((phases[other][-1][1] - phase) / (2 * math.pi))
            step(amplitudes[other], start, AMPLITUDE)
            step(phases[other], start, phase)
        if group is None:
            cases.append((fall, level, 0.0, 0.0))
        else:
            omega = 2 * math.pi * frequencies[group]
            cases.append((fall, CENTER + AMPLITUDE * math.sin(angle), AMPLITUDE * omega * math.cos(angle),
                          -AMPLITUDE * omega ** 2 * math.sin(angle)))
    return cases, levels, amplitudes, phases, cases[-1][0] + HOLD_READ + 20e-9


def pwl(name, node, points):
    return [f"{name} {node} 0 pwl("] + [f"+ {instant:.6e} {value:.9f}" for instant, value in points] + ["+ )"]


def levels_include():
    cases, levels, amplitudes, phases, stop = pedestal_source()
    lines = ["* written by model_run.py"] + pwl("vlevel", "level", levels)
    sines = []
    for group, (frequency, _) in enumerate(SINES):
        lines += pwl(f"vamplitude{group}", f"amplitude{group}", amplitudes[group])
        lines += pwl(f"vphase{group}", f"phase{group}", phases[group])
        sines.append(f"v(amplitude{group}) * sin({2 * math.pi * frequency:.9e} * time + v(phase{group}))")
    lines.append("bsrc src 0 v = v(level) + " + " + ".join(sines))
    return cases, "\n".join(lines) + "\n", stop


def record_level(instant):
    return CENTER + AMPLITUDE * math.sin(2 * math.pi * RECORD_FREQUENCY * instant)


def settle_source():
    """vh's PWL for the settle deck: the record's sine in track, its value at the fall in hold."""
    points = [(0.0, record_level(0.0))]
    for index in range(SETTLE_FIRST + SETTLE_COUNT):
        rise, fall = rise_time(index), fall_time(index)
        if index > 0:
            points.append((rise + 1e-9, record_level(rise + 1e-9)))
        instant = rise + TRACK_STEP
        while instant < fall - 1e-12:
            points.append((instant, record_level(instant)))
            instant += TRACK_STEP
        points += [(fall, record_level(fall)), (rise_time(index + 1), record_level(fall))]
    return points, fall_time(SETTLE_FIRST + SETTLE_COUNT - 1) + HOLD_READ + 20e-9


def steps_include():
    points, stop = settle_source()
    lines = ["* written by model_run.py", "vsrc src 0 pwl("]
    lines += [f"+ {instant:.6e} {value:.6f}" for instant, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n", stop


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
    """ngspice runs in the run folder; once one of its own runs, a new one waits for a free core."""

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


def clear(folder, names):
    for name in names:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))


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
    errors, feedthrough = model_fit.held_errors(times, columns["v(src)"], columns["v(vh)"], cases,
                                                SETTLED_READ, HOLD_READ)
    for (_, level, slope, _), error in zip(cases, errors):
        print(f"model: held error at {level:.3f} V, {slope / 1e6:+.3f} V/us: {1e6 * error:.1f} uV")
    params = model_fit.fit_hold_edge(*zip(*[case[1:] for case in cases]), errors, RECORD_FREQUENCY, AMPLITUDE)
    params["feedthrough"] = feedthrough
    return params


def read_settle(folder, buffer):
    times, columns = model_fit.read_table(os.path.join(folder, "model_settle.txt"), ["v(vh)", "v(vout)"])
    reads = [fall_time(index) + SAMPLE_READ for index in range(SETTLE_FIRST - 1, SETTLE_FIRST + SETTLE_COUNT)]
    held, output = model_fit.read_at(times, columns["v(vh)"], reads), model_fit.read_at(times, columns["v(vout)"], reads)
    residual = output - held - np.polyval([buffer[f"buffer_{k}"] for k in (3, 2, 1, 0)], held)
    steps = np.diff(held)
    print(f"model: buffer's residual at the read, {1e6 * np.ptp(residual[1:]):.1f} uV peak to peak "
          f"over steps of {np.min(steps):+.3f} to {np.max(steps):+.3f} V")
    return model_fit.fit_settle(steps, residual[1:])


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
    params.update(read_settle(folder, params))
    params.update(read_hold_edge(folder, cases))
    times, columns = model_fit.read_table(os.path.join(folder, "model_wake.txt"), ["v(vg)", "v(vh)", "v(vout)"])
    params.update(model_fit.wake_constants(times, columns["v(vg)"], columns["v(vout)"], WAKE_LOOP, WAKE_END))
    print(f"model: loop_tau {1e9 * params['loop_tau']:.1f} ns, buffer_tau {1e9 * params['buffer_tau']:.1f} ns")

    # the held samples give k - tau, and the model takes its own tau off again
    tau = model_fit.tau_coefficients(params, params["source_res"], params["hold_cap"] + params["node_cap"])
    for k in range(5):
        params[f"slope_{k}"] = params.get(f"slope_{k}", 0.0) + tau[k]
    return params


def build_model(root, folder):
    binary = os.path.join(folder, "grulla_sampler_tb.vvp")
    sources = [os.path.join(root, name) for name in ("rtl/grulla_seq.sv", "model/grulla_sampler.sv", "model/grulla_sampler_tb.sv")]
    with open(os.path.join(folder, "model_build.log"), "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-I", root, "-o", binary, *sources], cwd=root,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError("iverilog failed, see model_build.log")
    return binary


CHARACTERISATION = ["model_pedestal", "model_settle", "model_wake", "model_ron", "model_buffer"]


def characterise(root, folder, simulator):
    """Runs the characterisation decks one at a time, fits the model and builds it: (binary, parameters)."""
    clear(folder, [f"{name}.txt" for name in CHARACTERISATION] + ["model_params.txt", "levels.inc", "steps.inc"])
    cases, include, pedestal_stop = levels_include()
    with open(os.path.join(folder, "levels.inc"), "w") as handle:
        handle.write(include)
    include, settle_stop = steps_include()
    with open(os.path.join(folder, "steps.inc"), "w") as handle:
        handle.write(include)
    stops = {"model_pedestal": pedestal_stop, "model_settle": settle_stop}

    for name in CHARACTERISATION:
        with open(os.path.join(root, "benches", f"{name}.sp")) as handle:
            deck = bench_deck.signoff_deck(handle.read(), root)
        if name in stops:
            deck = bench_deck.set_stop(deck, stops[name])
        wait(simulator.start(name, deck), name)

    params = fit_params(folder, cases)
    params_path = os.path.join(folder, "model_params.txt")
    model_fit.write_params(params_path, params)
    return build_model(root, folder), params_path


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


def model_record(binary, folder, params_path):
    """The model on the sfdr bench's 64 samples, read at the same instants."""
    return run_model(binary, folder, "record", params_path, CENTER, AMPLITUDE, RECORD_FREQUENCY, RECORD["count"],
                     first=round((RECORD["first"] - SAMPLE_READ - fall_time(0)) / RECORD["period"]))


def sweep_points():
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
    """The model's wake-up time at the worst release phase: DC at both ends of the range, and a sine
    crossing its mid-level upwards at the flagged fall."""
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
    if not figures:
        raise BenchError("nothing to pick the worst of")
    values = [value for _, value in figures]
    return max(values) if largest else min(values)


def print_figures(figures, may_be_zero=()):
    for name, value in figures:
        if not math.isfinite(value) or value < 0 or (value == 0 and name not in may_be_zero):
            raise BenchError(f"{name} is {value}")
        print(f"{name} = {value:.3f}" if name == "wake_us" else f"{name} = {value:.2f}")


def measure(root, folder, simulator):
    binary, params_path = characterise(root, folder, simulator)

    figures = []
    long_figures = []
    for band, cycles in LONG_BINS.items():
        for swing, amplitude in LONG_SWINGS.items():
            name = f"long_{band}_{swing}"
            values = run_model(binary, folder, name, params_path, CENTER, amplitude, cycles * 1e6 / LONG_COUNT, LONG_COUNT)
            sfdr_long, hd2_long, hd3_long = sfdr_fft.spectrum(values, cycles)
            long_figures.append((f"sfdr_{name}_db", sfdr_long))
            print(f"model: {name}: hd2 {hd2_long:.2f} dB, hd3 {hd3_long:.2f} dB")
    figures += long_figures
    figures.append(("sfdr_long_db", worst(long_figures)))

    # sweep points that no long record holds, for the datasheet's curves
    for cycles, amplitude in sweep_points():
        name = record_name(cycles, amplitude)
        if name.startswith("sweep_"):
            values = run_model(binary, folder, name, params_path, CENTER, amplitude, cycles * 1e6 / LONG_COUNT, LONG_COUNT)
            print(f"model: {name}: sfdr {sfdr_fft.spectrum(values, cycles)[0]:.2f} dB")

    figures.append(("wake_us", 1e6 * model_wake(binary, folder, params_path)))
    print("model: every figure below is the real-number model's")
    print_figures(figures)
    return 0


def main(measure_with=measure):
    root = os.getcwd()
    simulator = Simulator(os.environ["SIGNOFF_DIR"])
    try:
        return measure_with(root, os.environ["SIGNOFF_DIR"], simulator)
    finally:
        simulator.stop()


ERRORS = (BenchError, bench_deck.DeckError, model_fit.FitError, sfdr_fft.RecordError, KeyError)

if __name__ == "__main__":
    try:
        sys.exit(main())
    except ERRORS as error:
        print(f"model_run: {error}", file=sys.stderr)
        sys.exit(1)
