import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import wakeup_settle  # noqa: E402

STEP = 1e-9
END = 10e-6
DELAY = 4e-9
TAU = 30e-9
OFFSET = 3e-3
FIN = 484.375e3


def waveform(release=0.3e-6, ready_after=2, dc=None, wrong_by=0.0, tau=TAU, end=END):
    """An ideal sampler that holds 0 V until the flagged hold edge."""
    time = np.arange(0, end, STEP)
    phase = time % 1e-6
    clk = 1.2 * np.clip(0.5 + (0.5e-6 - phase) / (2 * STEP), 0, 1) * (phase > 2 * STEP)
    vin = np.full_like(time, dc) if dc is not None else 0.6 + 0.5 * np.sin(2 * math.pi * FIN * time)
    falls = 0.5e-6 + 1e-6 * np.arange(10)
    flagged = falls[ready_after]
    ready = np.where(time > flagged + 0.15e-6, 1.2, 0.0)
    vout = np.where(time < flagged, 0.0, vin + OFFSET)
    for fall in falls[ready_after:]:
        hold = (time >= fall) & (time < fall + 0.5e-6)
        vout[hold] = np.interp(fall + DELAY, time, vin) + OFFSET
    value = np.interp(flagged + DELAY, time, vin) + OFFSET + wrong_by
    hold = (time >= flagged) & (time < flagged + 0.5e-6)
    vout[hold] = value * (1 - np.exp(-(time[hold] - flagged) / tau))
    return {"time": time, "v(clk)": clk, "v(ready)": ready, "v(vin)": vin, "v(vout)": vout}, flagged


def steady_end(ready_after, samples):
    """A record that ends just after the read of the given number of samples past the flagged one."""
    return 0.5e-6 + 1e-6 * (ready_after + samples) + wakeup_settle.HOLD_READ + 5e-9


def expected_wake(case, fall, release):
    step = abs(np.interp(fall + wakeup_settle.HOLD_READ, case["time"], case["v(vout)"]))
    return fall + TAU * math.log(step / (0.5 * wakeup_settle.LSB)) - release


def write_case(path, case):
    with open(path, "w") as table:
        table.write(" " + " ".join(wakeup_settle.COLUMNS) + "\n")
        for row in zip(*(case[name] for name in wakeup_settle.COLUMNS)):
            table.write(" " + " ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("dc", [0.1, 1.1, None])
def test_settled_flagged_sample(dc):
    case, flagged = waveform(dc=dc)
    wake, edge, deviation = wakeup_settle.wake_time(case, 0.3e-6)
    assert edge == pytest.approx(flagged, abs=2e-9)
    assert abs(deviation) < 0.1e-3
    assert wake == pytest.approx(expected_wake(case, flagged, 0.3e-6), abs=5e-9)


def test_slower_settling_reads_longer():
    fast, _ = waveform(dc=1.1)
    slow, _ = waveform(dc=1.1, tau=2 * TAU)
    assert wakeup_settle.wake_time(slow, 0.3e-6)[0] > wakeup_settle.wake_time(fast, 0.3e-6)[0] + 50e-9


@pytest.mark.parametrize("dc", [1.1, None])
@pytest.mark.parametrize("wrong_by", [2e-3, -2e-3, 0.6e-3])
def test_wrong_flagged_sample_fails(dc, wrong_by):
    case, _ = waveform(dc=dc, wrong_by=wrong_by)
    with pytest.raises(wakeup_settle.WakeError, match="flagged sample"):
        wakeup_settle.wake_time(case, 0.3e-6)


def test_sample_within_half_an_lsb_passes():
    case, _ = waveform(dc=0.6, wrong_by=0.3e-3)
    assert abs(wakeup_settle.wake_time(case, 0.3e-6)[2] - 0.3e-3) < 0.1e-3


def test_wrong_sample_in_one_file_fails_the_run(tmp_path):
    write_case(tmp_path / "wake_a.txt", waveform(dc=0.6)[0])
    write_case(tmp_path / "wake_b.txt", waveform(dc=0.6, wrong_by=2e-3)[0])
    assert wakeup_settle.main([str(tmp_path / "wake_*.txt"), "--release", "0.3e-6", "0.3e-6"]) == 1


def test_ready_never_rising_fails():
    case, _ = waveform(dc=0.6)
    case["v(ready)"] = np.zeros_like(case["time"])
    with pytest.raises(wakeup_settle.WakeError):
        wakeup_settle.wake_time(case, 0.3e-6)


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_worst_case_in_both_orders(tmp_path, capsys, order):
    for name, ready_after in zip(("a", "b"), order):
        write_case(tmp_path / f"wake_{name}.txt", waveform(dc=0.6, ready_after=ready_after)[0])
    assert wakeup_settle.main([str(tmp_path / "wake_*.txt"), "--release", "0.3e-6", "0.3e-6"]) == 0
    worst = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    case, flagged = waveform(dc=0.6, ready_after=2)
    assert worst == pytest.approx(1e6 * expected_wake(case, flagged, 0.3e-6), abs=0.01)


def test_missing_and_garbled_files_fail(tmp_path):
    path = tmp_path / "wake_a.txt"
    assert wakeup_settle.main([str(path), "--release", "0.3e-6"]) == 1
    write_case(path, waveform(dc=0.6)[0])
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:20]
    path.write_text("\n".join(lines) + "\n")
    assert wakeup_settle.main([str(path), "--release", "0.3e-6"]) == 1


@pytest.mark.parametrize("dc, samples", [(0.1, 1), (1.1, 1), (None, 3)])
def test_shortest_record_for_the_input(dc, samples):
    long, flagged = waveform(dc=dc)
    short, _ = waveform(dc=dc, end=steady_end(2, samples))
    wake, edge, deviation = wakeup_settle.wake_time(short, 0.3e-6)
    assert edge == pytest.approx(flagged, abs=2e-9)
    assert wake == pytest.approx(wakeup_settle.wake_time(long, 0.3e-6)[0], abs=1e-12)
    assert abs(deviation) < 0.1e-3


@pytest.mark.parametrize("wrong_by", [0.3e-3, -0.3e-3])
def test_sine_deviation_from_three_samples(wrong_by):
    case, _ = waveform(wrong_by=wrong_by, end=steady_end(2, 3))
    assert wakeup_settle.wake_time(case, 0.3e-6)[2] == pytest.approx(wrong_by, abs=0.05e-3)


@pytest.mark.parametrize("wrong_by", [0.6e-3, -0.6e-3])
def test_wrong_sample_fails_with_one_steady_sample(wrong_by):
    case, _ = waveform(dc=0.1, wrong_by=wrong_by, end=steady_end(2, 1))
    with pytest.raises(wakeup_settle.WakeError, match="flagged sample"):
        wakeup_settle.wake_time(case, 0.3e-6)


@pytest.mark.parametrize("dc, samples", [(0.1, 0), (None, 2), (None, 1)])
def test_too_few_steady_samples_fail(dc, samples):
    case, _ = waveform(dc=dc, end=steady_end(2, samples))
    with pytest.raises(wakeup_settle.WakeError, match="steady-state samples"):
        wakeup_settle.wake_time(case, 0.3e-6)
