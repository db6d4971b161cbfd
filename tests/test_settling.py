import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import settling  # noqa: E402


def test_crossings_of_a_square_wave():
    time = np.arange(0, 4e-6, 1e-9)
    signal = np.where((time % 1e-6) < 0.3e-6, 1.2, 0.0)
    rises = settling.crossings(time, signal, rising=True)
    falls = settling.crossings(time, signal, rising=False)
    assert rises == pytest.approx([1e-6 - 0.5e-9, 2e-6 - 0.5e-9, 3e-6 - 0.5e-9], abs=1e-12)
    assert falls == pytest.approx([0.3e-6 - 0.5e-9 + k * 1e-6 for k in range(4)], abs=1e-12)
    assert len(settling.crossings(time, np.zeros_like(time), rising=True)) == 0


@pytest.mark.parametrize("sign", [1, -1])
def test_last_point_outside_the_band(sign):
    time = np.arange(0, 1e-6, 0.1e-9)
    tau = 20e-9
    signal = 0.5 + sign * 0.1 * np.exp(-time / tau)
    settled = settling.last_outside(time, signal, 0.0, 0.9e-6, 0.5)
    assert settled == pytest.approx(tau * math.log(0.1 / settling.BAND), abs=0.2e-9)
    # a step outside the window does not count
    signal[time > 0.95e-6] = 0.6
    assert settling.last_outside(time, signal, 0.0, 0.9e-6, 0.5) == pytest.approx(settled, abs=1e-15)
    assert settling.last_outside(time, signal, 0.0, 0.99e-6, 0.5) == pytest.approx(0.99e-6, abs=0.1e-9)


def test_inside_the_band_from_the_start():
    time = np.arange(0, 1e-6, 1e-9)
    assert settling.last_outside(time, np.full_like(time, 0.1001), 0.2e-6, 0.8e-6, 0.1) == 0.2e-6
