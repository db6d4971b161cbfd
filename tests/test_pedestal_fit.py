import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import pedestal_fit  # noqa: E402

LEVELS = np.linspace(0.1, 1.1, 11)


def write_table(path, errors, first=2.01e-6, period=1e-6):
    """A staircase of DC levels with the held node offset by the given errors."""
    with open(path, "w") as table:
        table.write(" time v(vin) v(vh)\n")
        for k, (level, error) in enumerate(zip(LEVELS, errors)):
            for time in (first + period * k - 0.4e-6, first + period * k + 0.4e-6):
                table.write(f" {time:.9e} {level:.9e} {level + error:.9e}\n")


def run(path, capsys):
    status = pedestal_fit.main([str(path), "--first", "2.01e-6", "--period", "1e-6", "--count", "11"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, figures


def test_straight_line_has_no_curvature(tmp_path, capsys):
    write_table(tmp_path / "p.txt", 1e-3 + 2e-3 * LEVELS)
    status, figures = run(tmp_path / "p.txt", capsys)
    assert status == 0
    assert float(figures["curvature_uv"]) < 0.1
    assert float(figures["hd2_db"]) > 150


def test_known_quadratic(tmp_path, capsys):
    # 1 mV/V^2 about 0.6 V: HD2 = 1e-3 * 0.5 / 2, 72.04 dB; spread after a line fit 0.25^2 * 1 mV
    write_table(tmp_path / "p.txt", 1e-3 * (LEVELS - 0.6) ** 2 - 0.5e-3)
    status, figures = run(tmp_path / "p.txt", capsys)
    assert status == 0
    assert float(figures["hd2_db"]) == pytest.approx(20 * math.log10(4000), abs=0.01)
    assert float(figures["curvature_uv"]) == pytest.approx(250, abs=1)


def test_factor_of_two_and_sign(tmp_path, capsys):
    write_table(tmp_path / "a.txt", 2e-3 * (LEVELS - 0.6) ** 2)
    write_table(tmp_path / "b.txt", -1e-3 * (LEVELS - 0.6) ** 2)
    _, larger = run(tmp_path / "a.txt", capsys)
    _, smaller = run(tmp_path / "b.txt", capsys)
    assert float(smaller["hd2_db"]) - float(larger["hd2_db"]) == pytest.approx(6.02, abs=0.01)
    assert float(larger["curvature_uv"]) == pytest.approx(2 * float(smaller["curvature_uv"]), rel=1e-3)


def test_missing_table_fails(tmp_path, capsys):
    status, figures = run(tmp_path / "none.txt", capsys)
    assert status == 1
    assert not figures


def test_garbled_table_fails(tmp_path, capsys):
    write_table(tmp_path / "p.txt", np.zeros(11))
    with open(tmp_path / "p.txt", "a") as table:
        table.write(" 1.3e-5 0.5 nonsense\n")
    status, figures = run(tmp_path / "p.txt", capsys)
    assert status == 1
    assert not figures


def test_wrong_columns_fail(tmp_path, capsys):
    write_table(tmp_path / "p.txt", np.zeros(11))
    text = (tmp_path / "p.txt").read_text().replace("v(vh)", "v(vout)")
    (tmp_path / "p.txt").write_text(text)
    status, _ = run(tmp_path / "p.txt", capsys)
    assert status == 1


def test_short_record_fails(tmp_path, capsys):
    write_table(tmp_path / "p.txt", np.zeros(11))
    lines = (tmp_path / "p.txt").read_text().splitlines()
    (tmp_path / "p.txt").write_text("\n".join(lines[:12]) + "\n")
    status, _ = run(tmp_path / "p.txt", capsys)
    assert status == 1
