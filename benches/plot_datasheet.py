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


PLOTS = {"ron": ron_curves, "wakeup": wakeup_curve}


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
