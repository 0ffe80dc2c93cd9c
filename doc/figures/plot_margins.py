"""Draw the margin and failure-probability figures of the datasheet.

This script generated margin_sweep.png and failure_sweep.png in doc/figures from the runs that
benches/sweep_margins.sh leaves in build/model_margins: model_margins at every corner and supply
(corner/ and cold/, each run's "name = number" lines in its command.log), and the hold_snm and
write_margin rows at 0.9 V (rows/spec/values.csv).

Usage: plot_margins.py [SWEEP_FOLDER] [FIGURE_FOLDER]
"""

import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
COLOURS = dict(zip(CORNERS, ["black", "tab:blue", "tab:red", "tab:green", "tab:orange"]))
SUPPLIES = [0.8, 0.9, 1.0, 1.08, 1.2, 1.32]
SAMPLES = 2
POPULATIONS = ["hold", "read", "write"]
FIGURES = ["mean_mv", "sigma_mv", "log10_p_bit", "log10_p_array"]
ROWS = {"hold_snm": "hold", "write_margin": "write"}
RUN = re.compile(r"^(?P<corner>[a-z]+)(_temp_(?P<temp>-?[\d.]+))?_vdd_(?P<vdd>[\d.]+)_sample_(?P<sample>\d+)$")
LINE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")
GENERATOR = {"Software": "doc/figures/plot_margins.py"}


def read_figures(path):
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    wanted = {f"{population}_{figure}" for population in POPULATIONS for figure in FIGURES}
    if missing := wanted - set(found):
        raise SystemExit(f"{path} lacks {', '.join(sorted(missing))}")
    return found


def read_runs(folder):
    """Figures of every run, keyed by (corner, temp, vdd), one dictionary a sample."""
    runs = defaultdict(list)
    bench = folder / "spec" / "model_margins"
    if not bench.is_dir():
        raise SystemExit(f"{bench} does not exist; run benches/sweep_margins.sh first")
    for run in sorted(bench.iterdir()):
        match = RUN.match(run.name)
        if not match:
            raise SystemExit(f"{run} is not a run folder")
        temp = re.search(r"^\.temp\s+(\S+)", (run / "header.spice").read_text(), re.MULTILINE)
        if not temp:
            raise SystemExit(f"{run}/header.spice sets no temperature")
        key = (match["corner"], float(temp.group(1)), float(match["vdd"]))
        runs[key].append(read_figures(run / "command.log"))
    return runs


def series(runs, population, cold):
    """Per corner, each supply's samples as (mean - 4 sigma, log10 P_bit, log10 P_array)."""
    table = {}
    for corner in CORNERS:
        points = []
        for vdd in SUPPLIES:
            keys = [key for key in runs if key[0] == corner and key[2] == vdd and (key[1] == 0 or not cold)]
            if len(keys) != 1 or len(runs[keys[0]]) != SAMPLES:
                raise SystemExit(f"{population} at {corner} {vdd} V: {len(keys)} points, not one of "
                                 f"{SAMPLES} samples")
            samples = runs[keys[0]]
            points.append([[sample[f"{population}_mean_mv"] - 4 * sample[f"{population}_sigma_mv"],
                            sample[f"{population}_log10_p_bit"],
                            sample[f"{population}_log10_p_array"]] for sample in samples])
        table[corner] = np.array(points)
    return table


def read_rows(path):
    rows = defaultdict(list)
    if not path.is_file():
        raise SystemExit(f"{path} does not exist")
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] in ROWS:
                rows[(ROWS[record["row"]], record["where"].split()[0])].append(float(record["value"]))
    for population in ROWS.values():
        for corner in CORNERS:
            if len(rows[(population, corner)]) != SAMPLES:
                raise SystemExit(f"{path} holds {len(rows[(population, corner)])} {population} rows at {corner}")
    return rows


TITLES = ["hold and read, own temperature", "write, 0 C"]


def plot_margins(data, rows, target):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7, 3.4))
    for axis, population in zip(axes, ["hold", "write"]):
        for corner in CORNERS:
            values = data[population][corner][:, :, 0]
            axis.plot(SUPPLIES, values.mean(axis=1), color=COLOURS[corner], linewidth=1, label=corner)
            if population == "hold":
                read = data["read"][corner][:, :, 0].mean(axis=1)
                axis.plot(SUPPLIES, read, linestyle="none", marker="x", markersize=4, color=COLOURS[corner])
            bench = rows[(population, corner)]
            axis.plot([0.9 + 0.01] * len(bench), bench, linestyle="none", marker="o", markersize=4,
                      markerfacecolor="none", color=COLOURS[corner])
        axis.axhline(100, color="grey", linewidth=0.8, linestyle=":")
    finish(figure, axes, TITLES, "mean - 4 sigma (mV)",
           "lines: model_margins, x: read square, o: hold_snm and write_margin rows", target)


def finish(figure, axes, titles, ylabel, legend, target):
    for axis, title in zip(axes, titles):
        axis.set_title(title, fontsize=8)
        axis.set_xlabel("vdd (V)", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel(ylabel, fontsize=8)
    figure.legend(*axes[0].get_legend_handles_labels(), loc="lower center", ncol=5, fontsize=7, frameon=False,
                  title=legend, title_fontsize=7)
    figure.tight_layout(rect=(0, 0.14, 1, 1))
    figure.savefig(target, dpi=90, metadata=GENERATOR)


def plot_failure(data, target):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.4))
    for axis, population in zip(axes, ["hold", "write"]):
        for corner in CORNERS:
            values = data[population][corner].mean(axis=1)
            axis.plot(SUPPLIES, values[:, 1], color=COLOURS[corner], linewidth=1, label=corner)
            axis.plot(SUPPLIES, values[:, 2], color=COLOURS[corner], linewidth=1, linestyle="--")
    finish(figure, axes, TITLES, "log10 failure probability",
           "solid: one bit, dashed: the 256-bit array", target)


def main(sweep="build/model_margins", figures="doc/figures"):
    sweep, figures = Path(sweep), Path(figures)
    own = read_runs(sweep / "corner")
    cold = {**read_runs(sweep / "cold"), **{key: value for key, value in own.items() if key[1] == 0}}
    data = {
        "hold": series(own, "hold", cold=False),
        "read": series(own, "read", cold=False),
        "write": series(cold, "write", cold=True),
    }
    rows = read_rows(sweep / "rows" / "spec" / "values.csv")
    plot_margins(data, rows, figures / "margin_sweep.png")
    plot_failure(data, figures / "failure_sweep.png")

    for population in POPULATIONS:
        for corner in CORNERS:
            values = data[population][corner].mean(axis=1)
            print(f"{population} {corner}: " + ", ".join(
                f"{vdd} V {margin:.1f} mV {bit:.1f} {array:.1f}" for vdd, (margin, bit, array) in zip(SUPPLIES, values)))


if __name__ == "__main__":
    main(*sys.argv[1:])
