"""Plot the far-cell read of the read_delay deck from an ngspice wrdata file.

Usage: plot_read.py WRDATA PNG TITLE. The wrdata file holds, in order, v(clk), v(xsram.pch_b),
v(xsram.rwl15), v(xsram.rbl15), v(xsram.sout15) and v(dout15).
"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

NAMES = ["clk", "pch_b", "rwl15", "rbl15", "sout15", "dout15"]


def main(source, target, title):
    table = np.loadtxt(source, ndmin=2)
    if table.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"{source} holds {table.shape[1]} columns, not {2 * len(NAMES)}")
    time = table[:, 0] * 1e9
    window = (time > 43) & (time < 66)
    figure, axes = plt.subplots(len(NAMES), 1, sharex=True, figsize=(6, 5.5))
    for index, (axis, name) in enumerate(zip(axes, NAMES)):
        axis.plot(time[window], table[window, 2 * index + 1], linewidth=1)
        axis.set_ylabel(name, rotation=0, ha="right", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_ylim(-0.1, 1.2)
    axes[-1].set_xlabel("time (ns)", fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main(*sys.argv[1:])
