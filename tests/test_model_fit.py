import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "scripts"))
import model_fit  # noqa: E402
import model_run  # noqa: E402


def write(path, text):
    path.write_text(text)
    return str(path)


# polynomial fits

def test_polynomial_recovers_terms_and_drops_unresolved_ones():
    generator = np.random.default_rng(1)
    x = np.linspace(-0.5, 0.5, 41)
    y = 200.0 + 4.0 * x + 3.0 * x ** 3 + generator.normal(0, 0.01, x.size)
    fit = model_fit.fit_polynomial(x, y, 4, "ron")
    assert fit["ron_0"] == pytest.approx(200.0, abs=0.01)
    assert fit["ron_1"] == pytest.approx(4.0, rel=0.02)
    assert fit["ron_3"] == pytest.approx(3.0, rel=0.1)
    assert fit["ron_2"] == 0.0 and fit["ron_4"] == 0.0


def test_polynomial_keeps_only_what_few_points_carry():
    x = np.linspace(-0.5, 0.5, 6)
    fit = model_fit.fit_polynomial(x, 1.0 + 2.0 * x + 0.5 * x ** 2 + 1e-6 * np.cos(7 * x), 4, "gate")
    assert [name for name, value in fit.items() if value != 0.0] == ["gate_0", "gate_1"]
    assert fit["gate_1"] == pytest.approx(2.0, rel=0.01)


def test_noise_only_term_is_dropped():
    generator = np.random.default_rng(2)
    x = np.linspace(-0.5, 0.5, 30)
    fit = model_fit.fit_polynomial(x, 5.0 + generator.normal(0, 1e-3, x.size), 3, "buffer")
    assert fit["buffer_0"] == pytest.approx(5.0, abs=1e-3)
    assert all(fit[f"buffer_{k}"] == 0.0 for k in (1, 2, 3))


def test_too_few_points_fail():
    with pytest.raises(model_fit.FitError):
        model_fit.fit_terms({"a": [1.0, 2.0]}, [1.0, 2.0], kept=("a",))


# hold edge: held error = p(x) + k(x) s + q s^2

def cases_and_errors(slope_sign=1.0):
    cases = model_run.pedestal_source()[0]
    x = np.array([case[1] for case in cases]) - 0.6
    s = np.array([case[2] for case in cases])
    a = np.array([case[3] for case in cases])
    noise = np.random.default_rng(4).normal(0, 0.1e-6, x.size)
    errors = (-200e-6 - 1.1e-3 * x + 200e-6 * x ** 2 + slope_sign * (3.6e-9 + 8e-11 * x) * s
              - 2.3e-17 * s ** 2 + 6e-18 * a + noise)
    return cases, errors


def fit(cases, errors):
    return model_fit.fit_hold_edge(*zip(*[case[1:] for case in cases]), errors, model_run.RECORD_FREQUENCY,
                                   model_run.AMPLITUDE)


def test_hold_edge_fit_separates_pedestal_slope_slope_square_and_acceleration():
    fitted = fit(*cases_and_errors())
    assert fitted["pedestal_1"] == pytest.approx(-1.1e-3, rel=1e-3)
    assert fitted["pedestal_2"] == pytest.approx(200e-6, rel=0.02)
    assert fitted["slope_0"] == pytest.approx(3.6e-9, rel=1e-3)
    assert fitted["slope_1"] == pytest.approx(8e-11, rel=0.02)
    assert fitted["slope_square_0"] == pytest.approx(-2.3e-17, rel=0.02)
    assert fitted["acceleration"] == pytest.approx(6e-18, rel=0.05)
    assert fitted["pedestal_4"] == 0.0 and fitted["slope_4"] == 0.0 and fitted["slope_square_1"] == 0.0


def test_hold_edge_fit_sees_the_slope_sign():
    fitted = fit(*cases_and_errors(slope_sign=-1.0))
    assert fitted["slope_0"] == pytest.approx(-3.6e-9, rel=1e-3)
    assert fitted["slope_1"] == pytest.approx(-8e-11, rel=0.02)


def test_chebyshev_terms_are_single_harmonics_on_the_sine():
    angle = np.linspace(0, 2 * math.pi, 64, endpoint=False)
    first, second, t_values, u_values = model_fit.chebyshev(np.sin(angle), 4)
    for n in range(1, 4):
        spectrum = np.abs(np.fft.rfft(t_values[n]))
        assert np.argmax(spectrum) == n and np.sum(spectrum > 1e-9) == 1
        spectrum = np.abs(np.fft.rfft(np.cos(angle) * u_values[n - 1]))
        assert np.argmax(spectrum) == n and np.sum(spectrum > 1e-9) == 1
    assert list(first[3]) == [0.0, -3.0, 0.0, 4.0]
    assert list(second[2]) == [-1.0, 0.0, 4.0]


def source_wave(times):
    cases, levels, amplitudes, phases, _ = model_run.pedestal_source()
    wave = np.interp(times, *zip(*levels))
    for group, (frequency, _) in enumerate(model_run.SINES):
        wave += np.interp(times, *zip(*amplitudes[group])) * np.sin(
            2 * math.pi * frequency * times + np.interp(times, *zip(*phases[group])))
    return wave


def synthetic_pedestal_record(feedthrough=2e-3):
    cases, _, _, _, stop = model_run.pedestal_source()
    times = np.arange(0.0, stop, 1e-9)
    source = source_wave(times)
    hold = source.copy()
    for fall, level, _, _ in cases:
        inside = (times >= fall) & (times < fall + 0.5e-6)
        held = level + 100e-6 * (level - 0.6)
        hold[inside] = held + feedthrough * (source[inside] - level)
    return times, source, hold, cases


def test_held_errors_take_out_the_feedthrough():
    times, source, hold, cases = synthetic_pedestal_record()
    errors, feedthrough = model_fit.held_errors(times, source, hold, cases, 90e-9, 0.49e-6)
    assert feedthrough == pytest.approx(2e-3, rel=1e-3)
    expected = [100e-6 * (case[1] - 0.6) for case in cases]
    assert np.allclose(errors, expected, atol=1e-7)


def test_held_errors_need_the_whole_record():
    times, source, hold, cases = synthetic_pedestal_record()
    short = times < cases[-1][0]
    with pytest.raises(model_fit.FitError):
        model_fit.held_errors(times[short], source[short], hold[short], cases, 90e-9, 0.49e-6)


# source of the pedestal deck

def test_sine_cases_reach_their_level_and_slope_at_the_fall():
    cases = model_run.pedestal_source()[0]
    falls = np.array([case[0] for case in cases])
    assert np.allclose(source_wave(falls), [case[1] for case in cases], atol=1e-9)
    slopes = (source_wave(falls + 0.5e-9) - source_wave(falls - 0.5e-9)) / 1e-9
    assert np.allclose(slopes, [case[2] for case in cases], rtol=1e-4, atol=1.0)
    step = 2e-9
    accelerations = (source_wave(falls + step) - 2 * source_wave(falls) + source_wave(falls - step)) / step ** 2
    assert np.allclose(accelerations, [case[3] for case in cases], rtol=1e-3, atol=1e9)


def test_sine_cases_spread_over_the_phase_at_both_frequencies():
    cases = model_run.pedestal_source()[0]
    assert [case[1] for case in cases if case[2] == 0.0] == model_run.DC_LEVELS
    first = len(model_run.DC_LEVELS)
    for frequency, count in model_run.SINES:
        group = cases[first:first + count]
        first += count
        omega = 2 * math.pi * frequency
        angles = sorted(math.atan2(case[1] - 0.6, case[2] / omega) % (2 * math.pi) for case in group)
        gaps = np.diff(angles + [angles[0] + 2 * math.pi])
        assert np.allclose(gaps, 2 * math.pi / count)
        peak = max(abs(case[2]) for case in group)
        assert peak == pytest.approx(0.5 * omega * math.cos(math.pi / count), rel=1e-6)
    assert first == len(cases)


def test_source_stays_in_range_and_moves_only_early_in_the_hold():
    cases, _, _, _, stop = model_run.pedestal_source()
    times = np.arange(0.0, stop, 0.5e-9)
    wave = source_wave(times)
    assert wave.min() >= 0.1 - 1e-9 and wave.max() <= 1.1 + 1e-9
    # from 10 ns before each fall up to the settled read, each case's input is its own sine or level
    for fall, level, slope, _ in cases:
        near = (times > fall - 10e-9) & (times < fall + 90e-9)
        assert np.allclose(wave[near], level + slope * (times[near] - fall), atol=0.02)


# buffer's settling tail: d = d0 + d1 step + d2 step |step| + d3 step^3

def test_settle_fit_recovers_the_tail_and_drops_what_noise_hides():
    generator = np.random.default_rng(3)
    steps = np.linspace(-1.0, 1.0, 40)
    generator.shuffle(steps)
    residuals = 20e-6 + 30e-6 * steps + 15e-6 * steps * np.abs(steps) + generator.normal(0, 0.2e-6, steps.size)
    fit = model_fit.fit_settle(steps, residuals)
    assert fit["settle_0"] == pytest.approx(20e-6, abs=0.5e-6)
    assert fit["settle_1"] == pytest.approx(30e-6, rel=0.05)
    assert fit["settle_2"] == pytest.approx(15e-6, rel=0.1)
    assert fit["settle_3"] == 0.0
    flipped = model_fit.fit_settle(steps, 20e-6 - 30e-6 * steps + generator.normal(0, 0.2e-6, steps.size))
    assert flipped["settle_1"] == pytest.approx(-30e-6, rel=0.05)


def test_settle_source_holds_each_fall_and_tracks_between():
    points, stop = model_run.settle_source()
    times, values = zip(*points)
    assert all(b > a for a, b in zip(times, times[1:]))
    for index in range(1, model_run.SETTLE_FIRST + model_run.SETTLE_COUNT):
        fall = model_run.fall_time(index)
        held = model_run.record_level(fall)
        for instant in (fall + 1e-9, fall + model_run.SAMPLE_READ, fall + 0.499e-6):
            assert np.interp(instant, times, values) == pytest.approx(held, abs=1e-9)
        middle = fall - 0.25e-6
        assert np.interp(middle, times, values) == pytest.approx(model_run.record_level(middle), abs=1e-4)
    assert stop > model_run.fall_time(model_run.SETTLE_FIRST + model_run.SETTLE_COUNT - 1) + model_run.SAMPLE_READ


# tables and parameter files

def test_table_reader_checks_columns_and_numbers(tmp_path):
    good = write(tmp_path / "good.txt", " v-sweep level ron\n 0.1 0.1 200\n 0.2 0.2 201\n 0.3 0.3 202\n")
    scale, columns = model_fit.read_table(good, ["level", "ron"])
    assert list(columns["ron"]) == [200.0, 201.0, 202.0]
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(good, ["level", "gate"])
    garbled = write(tmp_path / "garbled.txt", " v-sweep level ron\n 0.1 0.1 200\n 0.2 0.2 x\n 0.3 0.3 202\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(garbled, ["level", "ron"])
    short = write(tmp_path / "short.txt", " v-sweep level ron\n 0.1 0.1 200\n 0.2 0.2\n 0.3 0.3 202\n")
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(short, ["level", "ron"])
    with pytest.raises(model_fit.FitError):
        model_fit.read_table(str(tmp_path / "missing.txt"), ["level", "ron"])


def default_params():
    params = {name: 0.0 for name in model_fit.PARAMETER_NAMES}
    params.update(model_run.DESIGN)
    params.update({"ron_0": 200.0, "hold_cap": 2e-12, "gate_0": 1.75, "gate_1": 1.2})
    return params


def test_parameter_file_needs_every_name(tmp_path):
    params = default_params()
    del params["feedthrough"]
    with pytest.raises(model_fit.FitError):
        model_fit.write_params(str(tmp_path / "p.txt"), params)
    params = default_params()
    params["bogus"] = 1.0
    with pytest.raises(model_fit.FitError):
        model_fit.write_params(str(tmp_path / "p.txt"), params)
    params = default_params()
    params["ron_1"] = math.nan
    with pytest.raises(model_fit.FitError):
        model_fit.write_params(str(tmp_path / "p.txt"), params)


def test_worst_in_both_orders():
    assert model_run.worst([("a", 70.0), ("b", 60.0)]) == 60.0
    assert model_run.worst([("a", 60.0), ("b", 70.0)]) == 60.0
    assert model_run.worst([("a", 1.9), ("b", 1.7)], largest=True) == 1.9
    assert model_run.worst([("a", 1.7), ("b", 1.9)], largest=True) == 1.9
    with pytest.raises(model_run.BenchError):
        model_run.worst([])


# wake-up constants

def wake_record(loop_tau=30e-9, buffer_tau=12e-9):
    times = np.arange(0.0, 1.2e-6, 0.1e-9)
    loop_start, switch_on, hold_edge = 0.8e-6, 0.86e-6, 1.2e-6
    gate = np.where(times < loop_start, 0.0, 2.3 * (1 - np.exp(-(times - loop_start) / loop_tau)))
    output = np.where(times < switch_on, 0.2, 1.1 - 0.9 * np.exp(-(times - switch_on) / buffer_tau))
    return times, gate, output, loop_start, hold_edge


def test_wake_constants_recover_the_time_constants():
    times, gate, output, loop_start, hold_edge = wake_record()
    constants = model_fit.wake_constants(times, gate, output, loop_start, hold_edge)
    assert constants["loop_tau"] == pytest.approx(30e-9, rel=0.01)
    assert constants["buffer_tau"] == pytest.approx(12e-9, rel=0.01)
    slower = model_fit.wake_constants(*wake_record(loop_tau=40e-9, buffer_tau=24e-9)[:3], loop_start, hold_edge)
    assert slower["loop_tau"] == pytest.approx(40e-9, rel=0.01)
    assert slower["buffer_tau"] == pytest.approx(24e-9, rel=0.01)
    # a line still settling at the hold edge has no final level to fit to
    with pytest.raises(model_fit.FitError):
        model_fit.wake_constants(*wake_record(loop_tau=100e-9)[:3], loop_start, hold_edge)


def test_wake_constants_fail_on_a_line_that_never_rises():
    times, gate, output, loop_start, hold_edge = wake_record()
    with pytest.raises(model_fit.FitError):
        model_fit.wake_constants(times, 0.0 * gate, output, loop_start, hold_edge)
    with pytest.raises(model_fit.FitError):
        model_fit.wake_constants(times[times > 0.9e-6], gate[times > 0.9e-6], output[times > 0.9e-6],
                                 loop_start, hold_edge)


# the model itself, through its testbench

@pytest.fixture(scope="module")
def model_binary(tmp_path_factory):
    binary = str(tmp_path_factory.mktemp("model") / "grulla_sampler_tb.vvp")
    sources = [os.path.join(ROOT, name) for name in ("rtl/grulla_seq.sv", "model/grulla_sampler.sv",
                                                      "model/grulla_sampler_tb.sv")]
    subprocess.run(["iverilog", "-g2012", "-I", ROOT, "-o", binary, *sources], check=True, cwd=ROOT)
    return binary


def record(binary, folder, params, count=8, amplitude=0.5):
    params_path = str(folder / "params.txt")
    model_fit.write_params(params_path, params)
    return model_run.run_model(binary, str(folder), "test", params_path, 0.6, amplitude, 484.375e3, count)


def expected_samples(count, lag, offset=0.0, first=4):
    omega = 2 * math.pi * 484.375e3
    falls = np.array([20e-9 + 0.5e-6 + 1e-6 * k for k in range(first, first + count)])
    return 0.6 + 0.5 * np.sin(omega * falls) - lag * 0.5 * omega * np.cos(omega * falls) + offset


def test_model_holds_vin_less_its_lag(model_binary, tmp_path):
    samples = record(model_binary, tmp_path, default_params())
    # the buffer's lag behind the feedthrough-free hold is far below a microvolt at the read
    assert np.allclose(samples, expected_samples(8, 250.0 * 2.1e-12), atol=3e-6)


def test_model_adds_the_settling_tail_of_the_step(model_binary, tmp_path):
    params = default_params()
    params["settle_0"] = 20e-6
    params["settle_1"] = 50e-6
    params["settle_2"] = -30e-6
    samples = record(model_binary, tmp_path, params)
    held = expected_samples(8, 250.0 * 2.1e-12)
    steps = held - expected_samples(8, 250.0 * 2.1e-12, first=3)
    assert np.ptp(steps) > 1.5
    tail = 20e-6 + 50e-6 * steps - 30e-6 * steps * np.abs(steps)
    assert np.allclose(samples, held + tail, atol=3e-6)
    assert not np.allclose(samples, held + 20e-6 - 50e-6 * steps - 30e-6 * steps * np.abs(steps), atol=3e-6)


def test_model_applies_pedestal_and_slope_term(model_binary, tmp_path):
    params = default_params()
    params["pedestal_0"] = 1e-3
    params["slope_0"] = 2e-9
    samples = record(model_binary, tmp_path, params)
    assert np.allclose(samples, expected_samples(8, 250.0 * 2.1e-12 - 2e-9, 1e-3), atol=3e-6)


def test_model_applies_the_acceleration_term(model_binary, tmp_path):
    params = default_params()
    params["acceleration"] = 1e-16
    samples = record(model_binary, tmp_path, params)
    held = expected_samples(8, 250.0 * 2.1e-12)
    omega = 2 * math.pi * 484.375e3
    shift = -1e-16 * omega ** 2 * (held - 0.6)
    assert np.ptp(shift) > 0.5e-3
    assert np.allclose(samples, held + shift, atol=5e-6)


def test_model_stops_on_an_unknown_parameter(model_binary, tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(str(path), default_params())
    path.write_text(path.read_text() + "bogus 1\n")
    with pytest.raises(model_run.BenchError):
        model_run.run_model(model_binary, str(tmp_path), "test", str(path), 0.6, 0.5, 484.375e3, 8)


def test_model_stops_on_a_missing_parameter(model_binary, tmp_path):
    path = tmp_path / "params.txt"
    model_fit.write_params(str(path), default_params())
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("loop_tau")))
    with pytest.raises(model_run.BenchError):
        model_run.run_model(model_binary, str(tmp_path), "test", str(path), 0.6, 0.5, 484.375e3, 8)


def test_model_in_power_down_neither_tracks_nor_flags(model_binary, tmp_path):
    path = tmp_path / "trace.txt"
    subprocess.run(["vvp", "-n", model_binary, f"+trace={path}", "+stop=5000", "+release=1e9",
                    "+level=0.6", "+amplitude=0.5"], check=True, capture_output=True)
    rows = np.loadtxt(path, skiprows=1)
    assert rows.shape[0] >= 10
    assert np.all(rows[:, 2] == 0.0)
    assert np.all(np.abs(rows[:, 4]) < 1e-6)


def test_model_wakes_with_its_sequencer(model_binary, tmp_path):
    import wakeup_settle
    path = tmp_path / "trace.txt"
    subprocess.run(["vvp", "-n", model_binary, f"+trace={path}", "+stop=9000", "+release=300",
                    "+level=1.1", "+amplitude=0"], check=True, capture_output=True)
    wake, fall, deviation = wakeup_settle.wake_time(wakeup_settle.read_case(str(path)), 300e-9)
    # the first clk fall after the count's end and its guard, at 1.52 us
    assert fall == pytest.approx(1.52e-6, abs=1e-9)
    assert 0.5e-6 < wake < 2e-6
    assert abs(deviation) < 0.5 / 1024
