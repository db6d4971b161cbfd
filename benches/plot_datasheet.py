#!/usr/bin/env python3
"""Draws the datasheet's curves from the run folders of one signoff run of signoff/grulla.toml."""

import argparse
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_run  # noqa: E402
import sfdr_fft  # noqa: E402
import wakeup_settle  # noqa: E402

CORNERS = ["typ", "slow", "fast"]
SIZE = (6.4, 3.4)
DPI = 100


def spec_folder(run, bench, corner):
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise SystemExit(f"plot_datasheet: {folder} is missing")
    return folder


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def ron_curves(run, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(spec_folder(run, "ron", corner), "ron.txt"), skiprows=1)
        axis.plot(table[:, 0], table[:, 1], label=corner)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("Ron of M1 (ohm)")
    axis.set_title("Ron against the input, code 8, extracted core, op-amp and R2")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, os.path.join(out, "ron_corners.png"))


def worst_wake_case(folder):
    """The case of the run whose flagged sample settled last, by the bench's own log."""
    with open(os.path.join(folder, "command.log")) as log:
        settled = re.findall(r"^(wake_\w+)\.txt: settled ([\d.]+) us after release", log.read(), re.M)
    if not settled:
        raise SystemExit(f"plot_datasheet: no settled case in {folder}/command.log")
    name, _ = max(settled, key=lambda item: float(item[1]))
    with open(os.path.join(folder, name.replace("wake_", "wakeup_") + ".sp")) as deck:
        release = float(re.search(r"t_pd = (\S+)", deck.read()).group(1))
    return name, release


def wakeup_curve(run, out, corner="typ"):
    folder = spec_folder(run, "wakeup", corner)
    name, release = worst_wake_case(folder)
    case = wakeup_settle.read_case(os.path.join(folder, name + ".txt"))
    wake, flagged, _ = wakeup_settle.wake_time(case, release)
    time = case["time"]
    window = (time >= release - 0.1e-6) & (time <= flagged + wakeup_settle.HOLD_READ + 0.1e-6)
    figure, axis = plt.subplots(figsize=SIZE)
    scale = 1e6 * (time[window] - release)
    axis.plot(scale, case["v(vin)"][window], label="vin", linewidth=0.8)
    axis.plot(scale, case["v(vout)"][window], label="vout", linewidth=1)
    axis.plot(scale, case["v(clk)"][window], label="clk", linewidth=0.6, color="0.6")
    axis.plot(scale, case["v(ready)"][window], label="ready", linewidth=1)
    axis.axvline(1e6 * (flagged - release), color="0.3", linestyle=":", linewidth=0.8)
    axis.axvline(1e6 * wake, color="tab:red", linestyle="--", linewidth=0.8)
    axis.set_xlabel("time after pd falls (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title(f"wake-up at {corner}, case {name[5:]}: flagged fall, settled at {wake * 1e6:.3f} us")
    axis.legend(fontsize=8, loc="upper left")
    save(figure, os.path.join(out, "wakeup.png"))


def spectrum_db(samples):
    """Bins 0 to N/2 of a coherent record in dB against its largest bin, DC left out."""
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))
    magnitude[0] = 0.0
    return 20 * np.log10(np.maximum(magnitude / np.max(magnitude), 1e-12))


def spectra(run, out):
    folder = spec_folder(run, "sfdr", "typ")
    times, values = sfdr_fft.read_record(os.path.join(folder, "vout.txt"))
    record = model_run.RECORD
    transistors = sfdr_fft.sample(times, values, record["first"], record["period"], record["count"])
    long_name = "long_490khz_1000mvpp"
    _, model = sfdr_fft.read_record(os.path.join(spec_folder(run, "model", "typ"), f"model_{long_name}.txt"))
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1] * 1.1), sharey=True)
    for axis, samples, title in ((axes[0], transistors, "transistors, 64 samples, 484.375 kHz"),
                                 (axes[1], model, "model, 4096 samples, 490.0 kHz")):
        level = spectrum_db(samples)
        frequency = np.arange(len(level)) / len(samples) * 1e3
        sfdr, _, _ = sfdr_fft.spectrum(samples, round(np.argmax(level) * 1.0))
        axis.plot(frequency, level, linewidth=0.8, marker="." if len(samples) < 100 else None, markersize=3)
        axis.set_title(f"{title}\nSFDR {sfdr:.1f} dB", fontsize=9)
        axis.set_xlabel("frequency (kHz)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("dB below the carrier")
    axes[0].set_ylim(-160, 5)
    figure.suptitle("output spectrum at typical, 1.0 Vpp, 1 MS/s", fontsize=10)
    save(figure, os.path.join(out, "spectrum_typ.png"))


# the sweeps rerun the model's own testbench of the run with each corner's fitted parameters
SWEEP_BINS = [41, 101, 201, 401, 601, 801, 1025, 1201, 1401, 1601, 1801, 2007]
SWEEP_SWINGS = [0.05, 0.1, 0.15, 0.25, 0.35, 0.5]
SWEEP_BIN = 2007


def sweep(run, work, corner, bins, amplitudes):
    folder = os.path.abspath(spec_folder(run, "model", corner))
    binary = os.path.join(folder, "model_tb.vvp")
    params = os.path.join(folder, "model_params.txt")
    target = os.path.abspath(os.path.join(work, corner))
    os.makedirs(target, exist_ok=True)
    figures = []
    for cycles, amplitude in zip(bins, amplitudes):
        name = f"sweep_{cycles}_{round(2000 * amplitude)}mvpp"
        values = model_run.run_model(binary, target, name, params, 0.6, amplitude,
                                     cycles * 1e6 / model_run.LONG_COUNT, model_run.LONG_COUNT)
        figures.append(sfdr_fft.spectrum(values, cycles)[0])
    return figures


def sfdr_sweeps(run, out, work="build/datasheet"):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1] * 1.1), sharey=True)
    for corner in CORNERS:
        by_frequency = sweep(run, work, corner, SWEEP_BINS, [0.5] * len(SWEEP_BINS))
        by_swing = sweep(run, work, corner, [SWEEP_BIN] * len(SWEEP_SWINGS), SWEEP_SWINGS)
        axes[0].plot([cycles * 1e3 / model_run.LONG_COUNT for cycles in SWEEP_BINS], by_frequency,
                     marker="o", markersize=3, label=corner)
        axes[1].plot([2 * amplitude for amplitude in SWEEP_SWINGS], by_swing, marker="o", markersize=3,
                     label=corner)
    axes[0].set_xlabel("input frequency (kHz), 1.0 Vpp")
    axes[1].set_xlabel(f"input swing (Vpp), {SWEEP_BIN * 1e3 / model_run.LONG_COUNT:.1f} kHz")
    axes[0].set_ylabel("SFDR (dB)")
    for axis in axes:
        axis.axhline(66, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    figure.suptitle("SFDR of the model, 4096 samples at 1 MS/s", fontsize=10)
    save(figure, os.path.join(out, "sfdr_model.png"))


PLOTS = {"ron": ron_curves, "wakeup": wakeup_curve, "spectrum": spectra, "sfdr": sfdr_sweeps}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the run's folder, for example build/signoff/grulla")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="draw only these")
    arguments = parser.parse_args(argv)
    for name in arguments.only or PLOTS:
        PLOTS[name](arguments.run, arguments.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
