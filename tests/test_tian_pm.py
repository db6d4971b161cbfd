import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import tian_pm  # noqa: E402

FREQUENCY = np.logspace(0, 10, 301)


def two_pole(dc_gain, first_pole, second_pole):
    s = 2j * math.pi * FREQUENCY
    return dc_gain / ((1 + s / (2 * math.pi * first_pole)) * (1 + s / (2 * math.pi * second_pole)))


def probe_runs(gain):
    """Tian probe readings of an ideal loop: a driver with no output impedance into an open load."""
    return {"vv": 1 / (1 + gain), "iv": np.zeros_like(gain), "vi": np.zeros_like(gain), "ii": np.ones_like(gain)}


def exact_margin(dc_gain, first_pole, second_pole):
    crossing = FREQUENCY[0]
    for _ in range(200):
        magnitude = dc_gain / math.sqrt((1 + (crossing / first_pole) ** 2) * (1 + (crossing / second_pole) ** 2))
        crossing *= magnitude ** 0.5
    return 180 - math.degrees(math.atan(crossing / first_pole) + math.atan(crossing / second_pole))


def write_probe(path, gain):
    runs = probe_runs(gain)
    with open(path, "w") as table:
        table.write(" frequency " + " ".join(f"{name} {name}" for name in tian_pm.COLUMNS) + "\n")
        for k, frequency in enumerate(FREQUENCY):
            fields = [f"{frequency:.8e}"]
            for name in tian_pm.COLUMNS:
                fields += [f"{runs[name][k].real:.8e}", f"{runs[name][k].imag:.8e}"]
            table.write(" " + " ".join(fields) + "\n")


def test_reads_back_the_loop_gain():
    gain = two_pole(3000, 5e3, 40e6)
    assert np.allclose(tian_pm.loop_gain(**probe_runs(gain)), gain)


@pytest.mark.parametrize("second_pole", [15e6, 40e6, 200e6])
def test_margin_of_a_two_pole_loop(second_pole):
    gain = two_pole(3000, 5e3, second_pole)
    margin, crossing, dc_gain = tian_pm.phase_margin(FREQUENCY, tian_pm.loop_gain(**probe_runs(gain)))
    assert margin == pytest.approx(exact_margin(3000, 5e3, second_pole), abs=0.5)
    assert dc_gain == pytest.approx(20 * math.log10(abs(gain[0])), abs=0.01)


def test_positive_feedback_is_refused():
    with pytest.raises(tian_pm.ProbeError):
        tian_pm.phase_margin(FREQUENCY, tian_pm.loop_gain(**probe_runs(-two_pole(3000, 5e3, 40e6))))


def test_loop_gain_below_one_is_refused():
    with pytest.raises(tian_pm.ProbeError):
        tian_pm.phase_margin(FREQUENCY, tian_pm.loop_gain(**probe_runs(two_pole(0.5, 5e3, 40e6))))


@pytest.mark.parametrize("order", [(15e6, 200e6), (200e6, 15e6)])
def test_worst_of_unequal_margins_in_both_orders(tmp_path, capsys, order):
    for name, pole in zip(("a", "b"), order):
        write_probe(tmp_path / f"tian_{name}.txt", two_pole(3000, 5e3, pole))
    assert tian_pm.main([str(tmp_path / "tian_*.txt"), "--count", "2"]) == 0
    worst = float(capsys.readouterr().out.splitlines()[-1].split(" = ")[1])
    assert worst == pytest.approx(exact_margin(3000, 5e3, 15e6), abs=0.5)


def test_missing_probe_file_fails(tmp_path):
    write_probe(tmp_path / "tian_a.txt", two_pole(3000, 5e3, 40e6))
    assert tian_pm.main([str(tmp_path / "tian_*.txt"), "--count", "2"]) == 1


def test_garbled_probe_file_fails(tmp_path):
    path = tmp_path / "tian_a.txt"
    write_probe(path, two_pole(3000, 5e3, 40e6))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    assert tian_pm.main([str(path), "--count", "1"]) == 1
    path.write_text("")
    assert tian_pm.main([str(path), "--count", "1"]) == 1


def test_swapped_columns_fail(tmp_path):
    path = tmp_path / "tian_a.txt"
    write_probe(path, two_pole(3000, 5e3, 40e6))
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("iv iv vi vi", "vi vi iv iv")
    path.write_text("\n".join(lines) + "\n")
    assert tian_pm.main([str(path), "--count", "1"]) == 1


def test_frequency_running_backwards_fails(tmp_path):
    path = tmp_path / "tian_a.txt"
    write_probe(path, two_pole(3000, 5e3, 40e6))
    lines = path.read_text().splitlines()
    lines[50], lines[51] = lines[51], lines[50]
    path.write_text("\n".join(lines) + "\n")
    assert tian_pm.main([str(path), "--count", "1"]) == 1
