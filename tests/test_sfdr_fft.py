import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import sfdr_fft  # noqa: E402

COUNT = 64
CYCLES = 31


def tone(spurs=(), amplitude=0.5, offset=0.6, phase=0.3):
    """Samples of a carrier plus harmonics given as (order, dBc, phase)."""
    n = np.arange(COUNT)
    angle = 2 * math.pi * CYCLES * n / COUNT
    samples = offset + amplitude * np.sin(angle + phase)
    for order, dbc, spur_phase in spurs:
        samples += amplitude * 10 ** (-dbc / 20) * np.sin(order * angle + spur_phase)
    return samples


def write_record(path, samples, first=5e-6, period=1e-6):
    times = np.linspace(0, first + period * (COUNT + 1), 20000)
    instants = first + period * np.arange(COUNT)
    # a staircase that holds each sample for most of the period, so linear interpolation lands exactly
    values = np.interp(times, np.repeat(instants, 2) + np.tile([-0.4e-6, 0.4e-6], COUNT),
                       np.repeat(samples, 2))
    exact = np.concatenate([times, instants])
    order = np.argsort(exact)
    exact_values = np.concatenate([values, samples])[order]
    exact, keep = np.unique(exact[order], return_index=True)
    with open(path, "w") as record:
        for time, value in zip(exact, exact_values[keep]):
            record.write(f" {time:.12e} {value:.12e}\n")
    return first, period


def test_known_third_harmonic():
    sfdr, hd2, hd3 = sfdr_fft.spectrum(tone([(3, 70.0, 1.0)]), CYCLES)
    assert sfdr == pytest.approx(70.0, abs=0.5)
    assert hd3 == pytest.approx(70.0, abs=0.5)
    assert hd2 > 150


def test_factor_of_two_in_spur_is_seen():
    sfdr_small, _, _ = sfdr_fft.spectrum(tone([(2, 72.0, 0.2)]), CYCLES)
    sfdr_large, _, _ = sfdr_fft.spectrum(tone([(2, 72.0 - 20 * math.log10(2), 0.2)]), CYCLES)
    assert sfdr_small == pytest.approx(72.0, abs=0.5)
    assert sfdr_large == pytest.approx(66.0, abs=0.5)


def test_sign_of_result_is_below_carrier():
    sfdr, hd2, _ = sfdr_fft.spectrum(tone([(2, 66.0, 0.0)]), CYCLES)
    assert sfdr == pytest.approx(66.0, abs=0.5)
    assert hd2 == pytest.approx(66.0, abs=0.5)


def test_inverted_record_reads_the_same():
    samples = tone([(2, 68.0, 0.4), (3, 75.0, 1.1)])
    assert sfdr_fft.spectrum(1.2 - samples, CYCLES)[0] == pytest.approx(68.0, abs=0.5)


@pytest.mark.parametrize("hd2_dbc, hd3_dbc", [(68.0, 75.0), (75.0, 68.0)])
def test_unequal_spurs_in_both_orders(hd2_dbc, hd3_dbc):
    sfdr, hd2, hd3 = sfdr_fft.spectrum(tone([(2, hd2_dbc, 0.4), (3, hd3_dbc, 1.1)]), CYCLES)
    assert sfdr == pytest.approx(min(hd2_dbc, hd3_dbc), abs=0.5)
    assert hd2 == pytest.approx(hd2_dbc, abs=0.5)
    assert hd3 == pytest.approx(hd3_dbc, abs=0.5)


def test_harmonic_folding():
    assert sfdr_fft.fold(2 * CYCLES, COUNT) == 2
    assert sfdr_fft.fold(3 * CYCLES, COUNT) == 29


def test_record_round_trip(tmp_path, capsys):
    path = tmp_path / "vout.txt"
    first, period = write_record(path, tone([(3, 71.0, 0.7)]))
    status = sfdr_fft.main([str(path), "--first", str(first), "--period", str(period),
                            "--count", str(COUNT), "--cycles", str(CYCLES)])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["sfdr_db"]) == pytest.approx(71.0, abs=0.5)
    assert float(figures["hd3_db"]) == pytest.approx(71.0, abs=0.5)


def test_named_record_is_judged_apart(tmp_path, capsys):
    out = tmp_path / "vout.txt"
    hold = tmp_path / "vh.txt"
    first, period = write_record(out, tone([(2, 68.0, 0.2)]))
    write_record(hold, tone([(2, 75.0, 0.2)]))
    status = sfdr_fft.main([str(out), f"vh={hold}", "--first", str(first), "--period", str(period),
                            "--count", str(COUNT), "--cycles", str(CYCLES)])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["hd2_db"]) == pytest.approx(68.0, abs=0.5)
    assert float(figures["hd2_vh_db"]) == pytest.approx(75.0, abs=0.5)
    assert float(figures["sfdr_vh_db"]) == pytest.approx(75.0, abs=0.5)


def test_missing_named_record_fails(tmp_path, capsys):
    out = tmp_path / "vout.txt"
    first, period = write_record(out, tone())
    status = sfdr_fft.main([str(out), f"vh={tmp_path / 'none.txt'}", "--first", str(first),
                            "--period", str(period), "--count", str(COUNT), "--cycles", str(CYCLES)])
    assert status == 1
    assert "sfdr_db" not in capsys.readouterr().out


def run_on(path):
    return sfdr_fft.main([str(path), "--first", "5e-6", "--period", "1e-6",
                          "--count", str(COUNT), "--cycles", str(CYCLES)])


def test_missing_record_fails(tmp_path):
    assert run_on(tmp_path / "absent.txt") == 1


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "vout.txt"
    write_record(path, tone())
    lines = path.read_text().splitlines()
    lines[500] = " 1.2e-06 nan"
    path.write_text("\n".join(lines) + "\n")
    assert run_on(path) == 1
    lines[500] = " 1.2e-06 0.6 junk"
    path.write_text("\n".join(lines) + "\n")
    assert run_on(path) == 1


def test_short_record_fails(tmp_path):
    path = tmp_path / "vout.txt"
    write_record(path, tone())
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    assert run_on(path) == 1


def test_empty_record_fails(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text("")
    assert run_on(path) == 1


def test_wrong_carrier_bin_fails():
    with pytest.raises(sfdr_fft.RecordError):
        sfdr_fft.spectrum(tone(), 29)


def test_repeated_time_point_is_read(tmp_path):
    path = tmp_path / "vout.txt"
    write_record(path, tone([(3, 71.0, 0.7)]))
    lines = path.read_text().splitlines()
    lines.insert(300, lines[300])
    path.write_text("\n".join(lines) + "\n")
    assert run_on(path) == 0


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "vout.txt"
    write_record(path, tone())
    lines = path.read_text().splitlines()
    lines[300], lines[301] = lines[301], lines[300]
    path.write_text("\n".join(lines) + "\n")
    assert run_on(path) == 1
