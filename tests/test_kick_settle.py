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


def record(level=0.1, kicks=(0.0, -0.4, 0.5), tau=TAU, ringing=0.0, end=END):
    """vout and the switch gate of an ideal buffer: each closing kicks vout by the given step, which
    decays with tau, with an optional overshoot of the given size ringing at 10 MHz."""
    time = np.arange(0, end, STEP)
    gate = np.zeros_like(time)
    vout = np.full_like(time, level)
    for period, kick in enumerate(kicks):
        start, stop = period * 1e-6 + CLOSE, period * 1e-6 + OPEN
        gate += VDD * np.clip((time - start) / 1e-9, 0, 1) * np.clip((stop + 1e-9 - time) / 1e-9, 0, 1)
        after = (time >= start) & (time < stop + 2e-9)
        elapsed = time[after] - start
        vout[after] += kick * np.exp(-elapsed / tau) + ringing * np.sin(2 * math.pi * 10e6 * elapsed) * np.exp(-elapsed / (4 * tau))
    return time, vout, gate


def expected(kick, tau=TAU):
    return tau * math.log(abs(kick) / (0.5 * kick_settle.LSB)) if abs(kick) > 0.5 * kick_settle.LSB else 0.0


def write(path, time, vout, gate):
    with open(path, "w") as table:
        table.write(" time              v(vout)           v(dac_on)\n")
        for row in zip(time, vout, gate):
            table.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def test_settling_of_each_closing():
    time, vout, gate = record()
    found = kick_settle.kicks(time, vout, gate)
    assert len(found) == 3
    for (closing, settle, final, peak), kick, period in zip(found, (0.0, -0.4, 0.5), range(3)):
        assert closing == pytest.approx(period * 1e-6 + CLOSE + 0.5e-9, abs=0.1e-9)
        assert final == pytest.approx(0.1, abs=1e-6)
        # the closing is the gate's mid-swing, half a nanosecond into its 1 ns edge
        assert peak == pytest.approx(abs(kick) * math.exp(-0.5e-9 / TAU), abs=1e-4)
        assert settle == pytest.approx(max(expected(kick) - 0.5e-9, 0.0), abs=0.6e-9)


def test_slower_settling_reads_longer():
    fast = kick_settle.kicks(*record(tau=20e-9))
    slow = kick_settle.kicks(*record(tau=40e-9))
    assert max(k[1] for k in slow) > max(k[1] for k in fast) + 50e-9


def test_late_overshoot_counts():
    plain = kick_settle.kicks(*record(kicks=(0.0, 0.0, 0.0)))
    assert max(k[1] for k in plain) == 0.0
    ringing = kick_settle.kicks(*record(kicks=(0.0, 0.0, 0.0), ringing=2e-3))
    assert max(k[1] for k in ringing) > 50e-9


def test_final_value_is_read_before_the_opening():
    time, vout, gate = record(kicks=(0.0, 0.0, 0.0))
    # a step on vout while the switch opens must not move the final value
    vout = vout + np.where((time % 1e-6) > OPEN - 1e-9, 0.1, 0.0)
    found = kick_settle.kicks(time, vout, gate)
    assert all(final == pytest.approx(0.1, abs=1e-6) for _, _, final, _ in found)


def test_closing_without_an_opening_is_left_out():
    time, vout, gate = record(end=2.8e-6)
    assert len(kick_settle.kicks(time, vout, gate)) == 2


def test_main_prints_worst(tmp_path, capsys):
    for level, kicks in ((0.1, (0.0, -0.05, 0.8)), (1.1, (0.0, -0.5, 0.02))):
        write(tmp_path / f"kick_vin{level}.txt", *record(level=level, kicks=kicks))
    assert kick_settle.main([str(tmp_path / "kick_vin*.txt"), "--count", "2", "--kicks", "3"]) == 0
    out = capsys.readouterr().out
    value = float(out.strip().splitlines()[-1].split("=")[1])
    assert value == pytest.approx(expected(0.8) * 1e9, abs=1.0)


def test_main_counts_files_and_kicks(tmp_path, capsys):
    write(tmp_path / "kick_vin0.1.txt", *record())
    assert kick_settle.main([str(tmp_path / "kick_vin*.txt"), "--count", "2", "--kicks", "3"]) == 1
    assert "expected 2" in capsys.readouterr().err
    write(tmp_path / "kick_vin1.1.txt", *record(end=2.8e-6))
    assert kick_settle.main([str(tmp_path / "kick_vin*.txt"), "--count", "2", "--kicks", "3"]) == 1
    assert "2 closings" in capsys.readouterr().err


def test_gate_that_never_moves(tmp_path, capsys):
    time, vout, gate = record()
    write(tmp_path / "kick_vin0.1.txt", time, vout, np.zeros_like(gate))
    assert kick_settle.main([str(tmp_path / "kick_vin*.txt"), "--count", "1", "--kicks", "3"]) == 1
    assert "never moves" in capsys.readouterr().err


def test_garbled_table(tmp_path, capsys):
    (tmp_path / "kick_vin0.1.txt").write_text(" time v(vout)\n 0 0.1\n 1e-9 0.1\n")
    assert kick_settle.main([str(tmp_path / "kick_vin*.txt"), "--count", "1", "--kicks", "3"]) == 1
    assert "unexpected columns" in capsys.readouterr().err
