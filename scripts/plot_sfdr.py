#!/usr/bin/env python3

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

START = 20e-6
CLK_DELAY = 20e-9
PERIODS = 2
TRACES = [("v(vin)", "vin"), ("v(xdut.vg)", "vg"), ("v(xdut.vh)", "vh"), ("v(vout)", "vout")]


def main(run_folder, picture):
    path = os.path.join(run_folder, "transient.txt")
    table = np.loadtxt(path)
    # wrdata writes a time column before each vector
    time = table[:, 0]
    window = (time >= START) & (time <= START + PERIODS * 1e-6)
    figure, axis = plt.subplots(figsize=(7, 3.6), dpi=100)
    for column, (_, label) in enumerate(TRACES):
        axis.plot(1e6 * time[window], table[window, 2 * column + 1], label=label, linewidth=1)
    for edge in np.arange(START + CLK_DELAY, START + PERIODS * 1e-6, 0.5e-6):
        axis.axvline(1e6 * edge, color="0.85", linewidth=0.6, zorder=0)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("sfdr bench, typical corner, extracted core, op-amp and R2")
    axis.legend(loc="center right", fontsize=8)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_sfdr.py RUN_FOLDER PICTURE")
    main(sys.argv[1], sys.argv[2])
