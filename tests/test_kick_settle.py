import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import kick_settle  # noqa: E402

STEP = 0.5e-9
END = 3e-6
TAU = 20e-9
VDD = 3.3
CLOSE = 0.52e-6
OPEN = 0.99e-6
HALF = 0.5 * kick_settle.LSB


def gate_pulse(time, start, stop):
    return VDD * np.clip((time - start) / 1e-9, 0, 1) * np.clip((stop + 1e-9 - time) / 1e-9, 0, 1)


def record(level=0.1, kicks=(0.0, -0.4, 0.5), tau=TAU, ringing=0.0, tail=0.0, tail_tau=1e-6, end=END):
    """An ideal buffer whose vout each closing kicks by the given step, decaying with tau, with an
    optional 10 MHz ringing and a slow tail that outlasts the hold."""
    time = np.arange(0, end, STEP)
    gate = np.zeros_like(time)
    vout = np.full_like(time, level)
    for period, kick in enumerate(kicks):
        start, stop = period * 1e-6 + CLOSE, period * 1e-6 + OPEN
        gate += gate_pulse(time, start, stop)
        after = (time >= start) & (time < stop + 2e-9)
        elapsed = time[after] - start
        vout[after] += kick * np.exp(-elapsed / tau) + ringing * np.sin(2 * math.pi * 10e6 * elapsed) * np.exp(-elapsed / (4 * tau))
        later = time >= start
        vout[later] += tail * np.exp(-(time[later] - start) / tail_tau)
    return time, vout, gate


def long_hold(level=0.1, hold=4e-6, drift=0.0, end=5e-6):
    """One closing held for hold, vout settling to level and drifting linearly by drift per us."""
    time = np.arange(0, end, 1e-9)
    gate = gate_pulse(time, CLOSE, CLOSE + hold)
    vout = level - 0.3 * np.exp(-np.clip(time - CLOSE, 0, None) / TAU) * (time >= CLOSE) + drift * time * 1e6
    return time, vout, gate


def expected(kick, tau=TAU):
    return tau * math.log(abs(kick) / HALF) if abs(kick) > HALF else 0.0


def write(path, time, vout, gate):
    with open(path, "w") as table:
        table.write(" time              v(vout)           v(dac_on)\n")
        for row in zip(time, vout, gate):
            table.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def write_level(folder, level, kicks, settled=None, tail=0.0):
    write(folder / f"kick_vin{level}.txt", *record(level=level, kicks=kicks, tail=tail))
    write(folder / f"kick_settled_vin{level}.txt", *long_hold(level=level if settled is None else settled))


def run(folder, count=2, kicks=3):
    return kick_settle.main([str(folder / "kick_vin*.txt"), "--settled", str(folder / "kick_settled_vin*.txt"),
                             "--count", str(count), "--kicks", str(kicks)])


def figures(out):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if " = " in line}


def test_settling_of_each_closing():
    time, vout, gate = record()
    found = kick_settle.kicks(time, vout, gate, 0.1)
    assert len(found) == 3
    for (closing, settle, residual, peak), kick, period in zip(found, (0.0, -0.4, 0.5), range(3)):
        assert closing == pytest.approx(period * 1e-6 + CLOSE + 0.5e-9, abs=0.1e-9)
        assert abs(residual) < 1e-9
        # the closing is the gate's mid-swing, half a nanosecond into its 1 ns edge
        assert peak == pytest.approx(abs(kick) * math.exp(-0.5e-9 / TAU), abs=1e-4)
        assert settle == pytest.approx(max(expected(kick) - 0.5e-9, 0.0), abs=0.6e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_tail_is_measured_toward_the_settled_value(sign):
    # a 0.4 mV tail of 1 us stays inside the band and leaves 0.25 mV at the read
    time, vout, gate = record(kicks=(0.0, 0.0, 0.0), tail=sign * 0.4e-3)
    found = kick_settle.kicks(time, vout, gate, 0.1)
    for closing, settle, residual, peak in found[:1]:
        read = OPEN - kick_settle.READ_BEFORE_OPEN
        assert residual == pytest.approx(sign * 0.4e-3 * math.exp(-(read - CLOSE) / 1e-6), rel=0.01)
        assert settle == 0.0
    # a tail of 0.7 mV stays outside the band until 0.36 us after the closing
    time, vout, gate = record(kicks=(0.0, 0.0, 0.0), tail=sign * 0.7e-3)
    closing, settle, residual, _ = kick_settle.kicks(time, vout, gate, 0.1)[0]
    assert settle == pytest.approx(1e-6 * math.log(0.7e-3 / HALF) - 0.5e-9, abs=1e-9)
    # measured toward the value at the read, the same tail would look settled at once
    read_value = 0.1 + residual
    assert kick_settle.kicks(time, vout, gate, read_value)[0][1] < 0.1e-6


def test_slower_settling_reads_longer():
    fast = kick_settle.kicks(*record(tau=20e-9), 0.1)
    slow = kick_settle.kicks(*record(tau=40e-9), 0.1)
    assert max(k[1] for k in slow) > max(k[1] for k in fast) + 50e-9


def test_late_overshoot_counts():
    plain = kick_settle.kicks(*record(kicks=(0.0, 0.0, 0.0)), 0.1)
    assert max(k[1] for k in plain) == 0.0
    ringing = kick_settle.kicks(*record(kicks=(0.0, 0.0, 0.0), ringing=2e-3), 0.1)
    assert max(k[1] for k in ringing) > 50e-9


def test_read_is_before_the_opening():
    time, vout, gate = record(kicks=(0.0, 0.0, 0.0))
    # a step on vout while the switch opens must not reach the residual
    vout = vout + np.where((time % 1e-6) > OPEN - 1e-9, 0.1, 0.0)
    found = kick_settle.kicks(time, vout, gate, 0.1)
    assert all(abs(residual) < 1e-9 for _, _, residual, _ in found)


def test_closing_without_an_opening_is_left_out():
    time, vout, gate = record(end=2.8e-6)
    assert len(kick_settle.kicks(time, vout, gate, 0.1)) == 2


def test_settled_value_of_a_long_hold():
    assert kick_settle.settled_value(*long_hold(level=0.1234)) == pytest.approx(0.1234, abs=1e-9)
    # 5 uV per us stays inside the drift limit, 20 uV per us does not
    assert kick_settle.settled_value(*long_hold(drift=5e-6)) == pytest.approx(0.1 + 5e-6 * (CLOSE + 4e-6) * 1e6, abs=1e-7)
    with pytest.raises(kick_settle.KickError, match="still moves"):
        kick_settle.settled_value(*long_hold(drift=-20e-6))


@pytest.mark.parametrize("hold, end", [(2e-6, 5e-6), (6e-6, 5e-6)])
def test_short_or_unfinished_long_hold_fails(hold, end):
    with pytest.raises(kick_settle.KickError):
        kick_settle.settled_value(*long_hold(hold=hold, end=end))


def test_long_file_with_several_holds_fails():
    with pytest.raises(kick_settle.KickError, match="expected one long hold"):
        kick_settle.settled_value(*record())


@pytest.mark.parametrize("order", [0, 1])
def test_main_prints_worst_in_both_orders(tmp_path, capsys, order):
    cases = [((0.0, -0.05, 0.8), 0.0), ((0.0, -0.5, 0.02), 0.3e-3)]
    if order:
        cases.reverse()
    for level, (kicks, tail) in zip((0.1, 1.1), cases):
        write_level(tmp_path, level, kicks, tail=tail)
    assert run(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert found["kick_ns"] == pytest.approx(expected(0.8) * 1e9, abs=1.0)
    read = OPEN - kick_settle.READ_BEFORE_OPEN
    # the tail of each closing adds at the last read
    residual = 0.3e-3 * sum(math.exp(-(2e-6 + read - (k * 1e-6 + CLOSE)) / 1e-6) for k in range(3))
    assert found["kick_residual_uv"] == pytest.approx(residual * 1e6, rel=0.02)


def test_settled_value_moves_the_figure(tmp_path, capsys):
    write_level(tmp_path, 0.1, (0.0, 0.0, 0.0), settled=0.1 + 0.6e-3)
    write_level(tmp_path, 1.1, (0.0, 0.0, 0.0))
    assert run(tmp_path) == 0
    found = figures(capsys.readouterr().out)
    assert found["kick_residual_uv"] == pytest.approx(600.0, abs=1.0)
    assert found["kick_ns"] == pytest.approx((OPEN - kick_settle.READ_BEFORE_OPEN - CLOSE - 0.5e-9) * 1e9, abs=1.0)


def test_main_counts_files_and_kicks(tmp_path, capsys):
    write_level(tmp_path, 0.1, (0.0, -0.4, 0.5))
    assert run(tmp_path) == 1
    assert "expected 2" in capsys.readouterr().err
    write(tmp_path / "kick_vin1.1.txt", *record(end=2.8e-6))
    write(tmp_path / "kick_settled_vin1.1.txt", *long_hold(level=1.1))
    assert run(tmp_path) == 1
    assert "2 closings" in capsys.readouterr().err


def test_missing_or_mismatched_settled_file(tmp_path, capsys):
    write(tmp_path / "kick_vin0.1.txt", *record())
    assert run(tmp_path, count=1) == 1
    assert "expected 1" in capsys.readouterr().err
    write(tmp_path / "kick_settled_vin0.6.txt", *long_hold())
    assert run(tmp_path, count=1) == 1
    assert "does not match" in capsys.readouterr().err


def test_gate_that_never_moves(tmp_path, capsys):
    time, vout, gate = record()
    write(tmp_path / "kick_vin0.1.txt", time, vout, np.zeros_like(gate))
    write(tmp_path / "kick_settled_vin0.1.txt", *long_hold())
    assert run(tmp_path, count=1) == 1
    assert "never moves" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["kick_vin0.1.txt", "kick_settled_vin0.1.txt"])
def test_garbled_table(tmp_path, capsys, name):
    write_level(tmp_path, 0.1, (0.0, -0.4, 0.5))
    (tmp_path / name).write_text(" time v(vout)\n 0 0.1\n 1e-9 0.1\n")
    assert run(tmp_path, count=1) == 1
    assert "unexpected columns" in capsys.readouterr().err
