import math
import os
import sys

import matplotlib.pyplot as plt
import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import model_run  # noqa: E402
import plot_datasheet  # noqa: E402
import sfdr_fft  # noqa: E402


def write_record(folder, cycles, amplitude, hd2_db, count=model_run.LONG_COUNT):
    n = np.arange(count)
    angle = 2 * math.pi * cycles * n / model_run.LONG_COUNT
    values = 0.6 + amplitude * np.sin(angle) + amplitude * 10 ** (-hd2_db / 20) * np.sin(2 * angle + 0.4)
    path = folder / f"model_{model_run.record_name(cycles, amplitude)}.txt"
    path.write_text("".join(f"{1e-6 * (k + 4):.9e} {value:.12e}\n" for k, value in enumerate(values)))


def model_folder(tmp_path, corner):
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def test_sweep_names_reuse_the_long_records():
    assert model_run.record_name(2007, 0.5) == "long_490khz_1000mvpp"
    assert model_run.record_name(41, 0.5) == "long_10khz_1000mvpp"
    assert model_run.record_name(2007, 0.1) == "long_490khz_200mvpp"
    assert model_run.record_name(101, 0.5) == "sweep_101_1000mvpp"
    assert model_run.record_name(2007, 0.05) == "sweep_2007_100mvpp"
    points = model_run.sweep_points()
    assert len(points) == len(model_run.SWEEP_BINS) + len(model_run.SWEEP_SWINGS)
    assert sum(model_run.record_name(*point).startswith("sweep_") for point in set(points)) == 12


@pytest.mark.parametrize("levels", [(70.0, 76.0), (76.0, 70.0)])
def test_sweep_reads_each_records_sfdr(tmp_path, levels):
    folder = model_folder(tmp_path, "slow")
    points = [(101, 0.5), (2007, 0.05)]
    for (cycles, amplitude), level in zip(points, levels):
        write_record(folder, cycles, amplitude, level)
    assert plot_datasheet.sweep(str(tmp_path), "slow", points) == pytest.approx(list(levels), abs=0.01)


def test_sweep_fails_on_a_missing_or_short_record(tmp_path):
    folder = model_folder(tmp_path, "typ")
    with pytest.raises(sfdr_fft.RecordError):
        plot_datasheet.sweep(str(tmp_path), "typ", [(101, 0.5)])
    write_record(folder, 101, 0.5, 70.0, count=64)
    with pytest.raises(sfdr_fft.RecordError):
        plot_datasheet.sweep(str(tmp_path), "typ", [(101, 0.5)])


def test_sweep_plot_from_the_records_alone(tmp_path):
    for corner in plot_datasheet.CORNERS:
        folder = model_folder(tmp_path, corner)
        for cycles, amplitude in set(model_run.sweep_points()):
            write_record(folder, cycles, amplitude, 72.0)
    out = tmp_path / "doc"
    out.mkdir()
    argv = [str(tmp_path), str(out), "--only", "sfdr", "--commit", "1a2b3c4"]
    assert plot_datasheet.main(argv) == 0
    assert (out / "sfdr_model.png").stat().st_size > 0
    assert not any(name.endswith(".vvp") or name.endswith(".log") for _, _, names in os.walk(tmp_path) for name in names)

    os.remove(tmp_path / "spec" / "model" / "fast" / "model_sweep_801_1000mvpp.txt")
    os.remove(out / "sfdr_model.png")
    assert plot_datasheet.main(argv) == 1
    assert not (out / "sfdr_model.png").exists()


def test_pictures_carry_the_commit(tmp_path):
    figure, _ = plt.subplots()
    plot_datasheet.save(figure, str(tmp_path / "a.png"), "1a2b3c4-dirty")
    assert figure.texts[-1].get_text() == "signoff run on commit 1a2b3c4-dirty"


@pytest.mark.parametrize("commit", ["", "run 1", "1a2b3c4 x"])
def test_garbled_commit_fails(tmp_path, commit):
    assert plot_datasheet.main([str(tmp_path), str(tmp_path), "--only", "sfdr", "--commit", commit]) == 1
