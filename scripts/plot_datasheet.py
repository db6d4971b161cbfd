#!/usr/bin/env python3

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


def save(figure, path, commit):
    figure.tight_layout()
    figure.text(0.995, 0.005, f"signoff run on commit {commit}", ha="right", va="bottom", fontsize=6, color="0.4")
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def ron_curves(run):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(spec_folder(run, "ron", corner), "ron.txt"), skiprows=1)
        axis.plot(table[:, 0], table[:, 1], label=corner)
    axis.set_xlabel("vin (V)")
    axis.set_ylabel("Ron of M1 (ohm)")
    axis.set_title("Ron against the input, code 8, extracted core, op-amp and R2")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    return figure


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


def wakeup_curve(run, corner="typ"):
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
    return figure


def spectrum_db(samples):
    """Bins 0 to N/2 of a coherent record in dB against its largest bin, DC left out."""
    magnitude = np.abs(np.fft.rfft(samples - np.mean(samples)))
    magnitude[0] = 0.0
    return 20 * np.log10(np.maximum(magnitude / np.max(magnitude), 1e-12))


def spectra(run):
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
    return figure


def sweep(run, corner, points):
    """SFDR of the model bench's own records at each (cycles, amplitude) point."""
    folder = spec_folder(run, "model", corner)
    figures = []
    for cycles, amplitude in points:
        path = os.path.join(folder, f"model_{model_run.record_name(cycles, amplitude)}.txt")
        _, values = sfdr_fft.read_record(path)
        if len(values) != model_run.LONG_COUNT:
            raise sfdr_fft.RecordError(f"{path} has {len(values)} samples, not {model_run.LONG_COUNT}")
        figures.append(sfdr_fft.spectrum(values, cycles)[0])
    return figures


def sfdr_sweeps(run):
    figure, axes = plt.subplots(1, 2, figsize=(SIZE[0], SIZE[1] * 1.1), sharey=True)
    by_frequency = [(cycles, 0.5) for cycles in model_run.SWEEP_BINS]
    by_swing = [(model_run.SWEEP_BIN, amplitude) for amplitude in model_run.SWEEP_SWINGS]
    for corner in CORNERS:
        axes[0].plot([cycles * 1e3 / model_run.LONG_COUNT for cycles, _ in by_frequency], sweep(run, corner, by_frequency),
                     marker="o", markersize=3, label=corner)
        axes[1].plot([2 * amplitude for _, amplitude in by_swing], sweep(run, corner, by_swing), marker="o",
                     markersize=3, label=corner)
    axes[0].set_xlabel("input frequency (kHz), 1.0 Vpp")
    axes[1].set_xlabel(f"input swing (Vpp), {model_run.SWEEP_BIN * 1e3 / model_run.LONG_COUNT:.1f} kHz")
    axes[0].set_ylabel("SFDR (dB)")
    for axis in axes:
        axis.axhline(66, color="tab:red", linestyle="--", linewidth=0.8)
        axis.grid(alpha=0.3)
    axes[1].legend(fontsize=8)
    figure.suptitle("SFDR of the model, 4096 samples at 1 MS/s", fontsize=10)
    return figure


PLOTS = {"ron": (ron_curves, "ron_corners.png"), "wakeup": (wakeup_curve, "wakeup.png"),
         "spectrum": (spectra, "spectrum_typ.png"), "sfdr": (sfdr_sweeps, "sfdr_model.png")}
COMMIT = re.compile(r"[0-9a-f]{7,40}(-dirty)?")


def main(argv=None):
    parser = argparse.ArgumentParser(description="the datasheet's curves from one signoff run of signoff/grulla.toml")
    parser.add_argument("run", help="the run's folder, for example build/signoff/grulla")
    parser.add_argument("out", help="folder for the pictures")
    parser.add_argument("--commit", required=True, help="the commit that the run was made on, stamped on each picture")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="draw only these")
    arguments = parser.parse_args(argv)
    if not COMMIT.fullmatch(arguments.commit):
        print(f"plot_datasheet: not a commit: {arguments.commit!r}", file=sys.stderr)
        return 1
    for name in arguments.only or PLOTS:
        draw, file_name = PLOTS[name]
        try:
            figure = draw(arguments.run)
        except (OSError, ValueError, sfdr_fft.RecordError, wakeup_settle.WakeError) as error:
            print(f"plot_datasheet: {name}: {error}", file=sys.stderr)
            return 1
        save(figure, os.path.join(arguments.out, file_name), arguments.commit)
    return 0


if __name__ == "__main__":
    sys.exit(main())
