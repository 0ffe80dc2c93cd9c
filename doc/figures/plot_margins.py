"""Draw the margin and failure-probability figures of the datasheet.

This script generated margin_sweep.png and failure_sweep.png in doc/figures from the runs that
benches/sweep_margins.sh leaves in build/model_margins: model_margins at every corner, 0 and 70 C
(cold/, hot/ and low/, each run's "name = number" lines in its command.log), and the hold_snm,
write_margin and retention_hold_snm rows (rows/spec/values.csv). P_bit and P_array are drawn only
where model_margins gives them as numbers; where it gives a bound, a triangle marks the bound, and
where it finds a tail heavier than normal and gives neither, a square sits on the lower edge.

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
TEMPS = [0.0, 70.0]
STYLES = {0.0: "-", 70.0: "--"}
SUPPLIES = [0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.9, 1.0, 1.08, 1.2, 1.32]
WRITE_SUPPLIES = [0.8, 0.9, 1.0, 1.08, 1.2, 1.32]
SAMPLES = 2
SWEEPS = ["cold", "hot", "low"]
ROWS = {"hold_snm": "hold", "retention_hold_snm": "hold", "write_margin": "write"}
RETENTION_SUPPLY = 0.45
LINE = re.compile(r"^(\w+) = (-?\d+(\.\d*)?([eE][-+]?\d+)?)$")
TITLE = re.compile(r"^\* (?P<corner>[a-z]+) (?P<settings>.*) sample (?P<sample>\d+)$")
GENERATOR = {"Software": "doc/figures/plot_margins.py"}


def read_figures(path):
    found = {}
    for line in path.read_text().splitlines():
        match = LINE.match(line.strip())
        if not match:
            raise SystemExit(f"{path}: unparsed line {line!r}")
        found[match.group(1)] = float(match.group(2))
    for name in ("sigma_limit", "hold_mean_mv", "hold_sigma_mv"):
        if name not in found:
            raise SystemExit(f"{path} lacks {name}")
    return found


def run_point(header):
    """(corner, temp, vdd) from the title line of a run's header.spice."""
    match = TITLE.match(header.read_text().splitlines()[0])
    if not match:
        raise SystemExit(f"{header} has no title line of corner, settings and sample")
    settings = dict(word.split("=", 1) for word in match["settings"].split())
    if "temp" not in settings or "vdd" not in settings:
        raise SystemExit(f"{header} names no temp or vdd")
    return match["corner"], float(settings["temp"]), float(settings["vdd"])


def read_runs(folder):
    """Figures of every run, keyed by (corner, temp, vdd), one dictionary a sample."""
    runs = defaultdict(list)
    for sweep in SWEEPS:
        bench = folder / sweep / "spec" / "model_margins"
        if not bench.is_dir():
            raise SystemExit(f"{bench} does not exist; run benches/sweep_margins.sh first")
        for run in sorted(bench.iterdir()):
            runs[run_point(run / "header.spice")].append(read_figures(run / "command.log"))
    return runs


def figure(sample, population, name):
    """(value, below) of log10 P_bit or P_array: below is set where the run gives only a bound,
    and both are None where the run finds a heavy tail."""
    number, bound = sample.get(f"{population}_{name}"), sample.get(f"{population}_{name}_below")
    heavy = sample.get(f"{population}_heavy_tail")
    if heavy not in (0, 1) or (heavy == 1) != (number is None and bound is None) or None not in (number, bound):
        raise SystemExit(f"a run gives {population}_{name} as neither one number, one bound, nor a heavy tail")
    if heavy:
        return None, None
    return (number, False) if bound is None else (bound, True)


def points(runs, population, temp, supplies):
    """Per corner, each supply's mean over samples of mean - 4 sigma, log10 P_bit and P_array, with
    the logarithms set to nan where any sample gives only a bound (kept apart) or none at all
    (flagged in the last column)."""
    table = {}
    for corner in CORNERS:
        rows = []
        for vdd in supplies:
            samples = runs.get((corner, temp, vdd), [])
            if len(samples) != SAMPLES or any(f"{population}_mean_mv" not in sample for sample in samples):
                raise SystemExit(f"{population} at {corner}, {temp:g} C, {vdd} V: {len(samples)} samples "
                                 f"with that population, not {SAMPLES}")
            margin = np.mean([s[f"{population}_mean_mv"] - 4 * s[f"{population}_sigma_mv"] for s in samples])
            row = [margin]
            heavy = False
            for name in ("log10_p_bit", "log10_p_array"):
                found = [figure(sample, population, name) for sample in samples]
                if any(value is None for value, _ in found):
                    row += [np.nan, np.nan]
                    heavy = True
                    continue
                bounded = any(below for _, below in found)
                values = [value for value, _ in found]
                row += [np.nan if bounded else np.mean(values), max(values) if bounded else np.nan]
            rows.append(row + [heavy])
        table[corner] = np.array(rows)
    return table


def read_rows(path):
    rows = defaultdict(list)
    if not path.is_file():
        raise SystemExit(f"{path} does not exist")
    with open(path, newline="") as stream:
        for record in csv.DictReader(stream):
            if record["row"] in ROWS:
                where = record["where"].split()
                vdd = next((float(word[4:]) for word in where if word.startswith("vdd=")), 0.9)
                rows[(ROWS[record["row"]], where[0])].append((vdd, float(record["value"])))
    for corner in CORNERS:
        # hold_snm and retention_hold_snm at two temperatures, two samples each
        for population, count in (("hold", 3 * SAMPLES), ("write", SAMPLES)):
            if len(rows[(population, corner)]) != count:
                raise SystemExit(f"{path} holds {len(rows[(population, corner)])} {population} rows at {corner}, "
                                 f"not {count}")
    return rows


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


def plot_margins(data, read, rows, target):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    hold, write = axes
    for corner in CORNERS:
        for temp in TEMPS:
            hold.plot(SUPPLIES, data[("hold", temp)][corner][:, 0], color=COLOURS[corner], linewidth=1,
                      linestyle=STYLES[temp], label=corner if temp == 0 else None)
        hold.plot(WRITE_SUPPLIES, read[corner][:, 0], linestyle="none", marker="x", markersize=4, color=COLOURS[corner])
        write.plot(WRITE_SUPPLIES, data[("write", 0.0)][corner][:, 0], color=COLOURS[corner], linewidth=1)
        for axis, population in ((hold, "hold"), (write, "write")):
            vdd, value = zip(*rows[(population, corner)])
            axis.plot(np.array(vdd) + 0.01, value, linestyle="none", marker="o", markersize=4,
                      markerfacecolor="none", color=COLOURS[corner])
    for axis in axes:
        axis.axhline(100, color="grey", linewidth=0.8, linestyle=":")
    hold.axvline(RETENTION_SUPPLY, color="grey", linewidth=0.8, linestyle=":")
    finish(figure, axes, ["hold, 0 C solid, 70 C dashed", "write, 0 C"], "mean - 4 sigma (mV)",
           "lines: model_margins, x: read square at 0 C, o: hold_snm, retention_hold_snm and write_margin rows",
           target)


def plot_failure(data, limit, target):
    figure, axes = plt.subplots(1, 2, sharey=True, figsize=(7, 3.4))
    for axis, column in zip(axes, (1, 3)):
        # every bound is the same tail at the limit, so it is drawn once a supply
        bounds = {}
        for corner in CORNERS:
            for key, supplies, style in ((("hold", 0.0), SUPPLIES, "-"), (("hold", 70.0), SUPPLIES, "--"),
                                         (("write", 0.0), WRITE_SUPPLIES, ":")):
                values = data[key][corner]
                axis.plot(supplies, values[:, column], color=COLOURS[corner], linewidth=1, linestyle=style,
                          marker=".", markersize=4, label=corner if key == ("hold", 0.0) else None)
                for vdd, bound in zip(supplies, values[:, column + 1]):
                    if not np.isnan(bound):
                        bounds[vdd] = max(bound, bounds.get(vdd, -np.inf))
                heavy = values[:, 5] == 1
                axis.plot(np.array(supplies)[heavy], np.full(heavy.sum(), -9.8), linestyle="none", marker="s",
                          markersize=4, markerfacecolor="none", color=COLOURS[corner])
        axis.plot(list(bounds), list(bounds.values()), linestyle="none", marker="v", markersize=4, color="grey")
        axis.set_ylim(-10, 0.3)
    finish(figure, axes, ["one bit", "256-bit array"], "log10 failure probability",
           f"hold 0 C solid, 70 C dashed, write 0 C dotted; v: bound, beyond {limit:.2f} sigma; "
           "square: heavy tail, no figure", target)


def main(sweep="build/model_margins", figures="doc/figures"):
    sweep, figures = Path(sweep), Path(figures)
    runs = read_runs(sweep)
    limits = {sample["sigma_limit"] for samples in runs.values() for sample in samples}
    if len(limits) != 1:
        raise SystemExit(f"the runs give {len(limits)} different sigma limits")
    data = {("hold", temp): points(runs, "hold", temp, SUPPLIES) for temp in TEMPS}
    data[("write", 0.0)] = points(runs, "write", 0.0, WRITE_SUPPLIES)
    read = points(runs, "read", 0.0, WRITE_SUPPLIES)
    rows = read_rows(sweep / "rows" / "spec" / "values.csv")
    plot_margins(data, read, rows, figures / "margin_sweep.png")
    plot_failure(data, limits.pop(), figures / "failure_sweep.png")

    for (population, temp), table in data.items():
        supplies = WRITE_SUPPLIES if population == "write" else SUPPLIES
        for corner in CORNERS:
            print(f"{population} {temp:g} C {corner}: " + ", ".join(
                f"{vdd} V {margin:.1f} mV " + ("heavy tail" if heavy else f"{bit:.2f} {array:.2f}"
                                               if np.isnan(bit_bound) else f"below {bit_bound:.2f} {array_bound:.2f}")
                for vdd, (margin, bit, bit_bound, array, array_bound, heavy) in zip(supplies, table[corner])))


if __name__ == "__main__":
    main(*sys.argv[1:])
