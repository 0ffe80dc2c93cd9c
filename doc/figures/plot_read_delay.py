"""Plot the model's read delay against supply beside the transistor-level benches.

Usage: plot_read_delay.py SWEEP_VALUES BENCH_VALUES [PNG]. SWEEP_VALUES is spec/values.csv of a
signoff sim run of model with reference=0, and BENCH_VALUES is spec/values.csv of a signoff run.
values.csv holds only the rows of the specification, so the model's read_delay_ns is read from
each command.log under spec/model/ and the far cell's rd1_sout15_ns from each run.log under
spec/far_cell_fast/ and spec/far_cell_slow/. The read_delay rows come from values.csv itself.
This script generated doc/figures/read_delay_supply.png.
"""

import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
ERROR = re.compile(r"^error: (.*)$", re.MULTILINE)
HEADER_TEMP = re.compile(r"^\.temp (\S+)\s*$", re.MULTILINE)
DECK_TEMP = re.compile(r"^\* run at \w+, [\d.]+ V, (-?[\d.]+) C\b")
WHERE = re.compile(r"^(\w+)((?: \w+=[\d.]+)*)$")
SWEEP_RUN = re.compile(r"^(tt|ss|ff|sf|fs)_(.*)$")
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
OTHER = "tab:gray"
TARGET = Path(__file__).resolve().parent / "read_delay_supply.png"


def parameters(words):
    return {name: float(value) for name, value in (word.split("=") for word in words.split())}


def temperature(path, pattern):
    found = pattern.search(path.read_text(errors="replace")) if path.is_file() else None
    if not found:
        raise SystemExit(f"{path} gives no temperature")
    return float(found.group(1))


def model_points(values):
    """(corner, vdd, temp, delay ns or None, reason) for every model run beside values."""
    runs = sorted(folder for folder in (Path(values).parent / "model").glob("*") if folder.is_dir())
    if not runs:
        raise SystemExit(f"no model run beside {values}")
    points = []
    for run in runs:
        log = run / "command.log"
        match = SWEEP_RUN.match(run.name)
        if not match:
            raise SystemExit(f"{run} is not named after a corner")
        words = match.group(2).split("_")
        at = {words[index]: float(words[index + 1]) for index in range(0, len(words), 2)}
        if at.get("reference") != 0:
            raise SystemExit(f"{run} ran the reference read, not a sweep")
        temp = temperature(run / "header.spice", HEADER_TEMP)
        text = log.read_text(errors="replace") if log.is_file() else "error: no command.log"
        figures = dict(FIGURE.findall(text))
        if "read_delay_ns" in figures:
            points.append((match.group(1), at["vdd"], temp, float(figures["read_delay_ns"]), ""))
        else:
            reason = ERROR.search(text)
            points.append((match.group(1), at["vdd"], temp, None,
                           reason.group(1) if reason else "no read_delay_ns printed"))
    return points


def bench_rows(values, row):
    """(corner, parameters, value, netlist, run folder) of one row of values.csv."""
    found = []
    with open(values) as stream:
        for line in csv.DictReader(stream):
            if line["row"] != row:
                continue
            match = WHERE.match(line["where"])
            if not match:
                raise SystemExit(f"{values}: cannot read where {line['where']!r}")
            folder = line["where"].replace(" ", "_").replace("=", "_")
            found.append((match.group(1), parameters(match.group(2)), float(line["value"]), line["netlist"], folder))
    if not found:
        raise SystemExit(f"{values} holds no {row} row")
    return found


def far_cell_points(values, bench):
    """(corner, vdd, temp, rd1_sout15_ns, netlist) of every run of a far-cell bench."""
    points = []
    for corner, at, _, netlist, folder in bench_rows(values, bench):
        run = Path(values).parent / bench / folder
        log = run / "run.log"
        if not log.is_file():
            raise SystemExit(f"{log} does not exist")
        figures = dict(FIGURE.findall(log.read_text(errors="replace")))
        if "rd1_sout15_ns" not in figures:
            raise SystemExit(f"{log} printed no rd1_sout15_ns")
        temp = temperature(run / "run.sp", DECK_TEMP)
        points.append((corner, at["vdd"], temp, float(figures["rd1_sout15_ns"]), netlist))
    return points


def netlist_of_array(run, netlist):
    """values.csv names the periphery's netlist; the array in the same run is the extraction
    when the run's cells.spice says so."""
    cells = run / "cells.spice"
    if not cells.is_file():
        raise SystemExit(f"{cells} does not exist")
    with open(cells) as stream:
        head = "".join(stream.readline() for _ in range(5))
    return "extracted array" if "sram_array, extracted by Magic" in head else netlist


def one_netlist(points, source):
    netlists = {point[-1] for point in points}
    if len(netlists) != 1:
        raise SystemExit(f"{source} ran on {', '.join(sorted(netlists))}")
    return netlists.pop()


def main(sweep_values, bench_values, target=TARGET):
    model = model_points(sweep_values)
    slices = far_cell_points(bench_values, "far_cell_slow") + far_cell_points(bench_values, "far_cell_fast")
    arrays = [(corner, at["vdd"], at["temp"], value, netlist_of_array(Path(bench_values).parent / "read_delay" / folder, netlist))
              for corner, at, value, netlist, folder in bench_rows(bench_values, "read_delay")]
    slice_netlist, array_netlist = one_netlist(slices, "far_cell"), one_netlist(arrays, "read_delay")

    print("source,corner,vdd,temp,read_delay_ns,note")
    for corner, vdd, temp, delay, reason in model:
        print(f"model,{corner},{vdd:g},{temp:g},{'' if delay is None else f'{delay:.4g}'},{reason}")
    for name, points in (("far_cell rd1_sout15_ns", slices), ("read_delay delay_ns", arrays)):
        for corner, vdd, temp, delay, netlist in points:
            print(f"{name},{corner},{vdd:g},{temp:g},{delay:.4g},{netlist}")

    figure, axis = plt.subplots(figsize=(5.2, 3.6))

    # model curves
    for corner in COLOURS:
        runs = [point for point in model if point[0] == corner and point[3] is not None]
        temps = sorted({point[2] for point in runs})
        if runs:
            curve = sorted((vdd, delay) for _, vdd, _, delay, _ in runs)
            axis.plot(*zip(*curve), "-o", color=COLOURS[corner], markersize=3, linewidth=1.2,
                      label=f"model, {corner} {', '.join(f'{temp:g}' for temp in temps)} C")

    # bench points
    for points, marker, label in ((slices, "s", f"slice, far_cell_fast and _slow ({slice_netlist}, extracted line loads)"),
                                  (arrays, "^", f"whole macro, read_delay ({array_netlist})")):
        for corner, vdd, _, delay, _ in points:
            axis.plot(vdd, delay, marker, markerfacecolor="none", color=COLOURS.get(corner, OTHER), markersize=6)
        axis.plot([], [], marker, markerfacecolor="none", color="black", label=label)
    axis.plot([], [], "s", markerfacecolor="none", color=OTHER, label="slice and array, sf and fs")

    # failed model points stay on the figure, named at the foot of the axes
    failed = [f"{corner} {vdd:g} V" for corner, vdd, _, delay, _ in model if delay is None]
    if failed:
        axis.text(0.02, 0.02, "model failed at " + ", ".join(failed), transform=axis.transAxes, fontsize=7)

    axis.axvline(1.04, color="black", linewidth=0.5, linestyle=":")
    axis.text(1.035, 0.97, "slow mode", transform=axis.get_xaxis_transform(), ha="right", va="top", fontsize=7)
    axis.text(1.045, 0.97, "fast mode", transform=axis.get_xaxis_transform(), ha="left", va="top", fontsize=7)
    axis.set_xlabel("vdd (V)", fontsize=8)
    axis.set_ylabel("clock edge to sout15 (ns)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(linewidth=0.3)
    axis.legend(fontsize=6.5, loc="upper right", bbox_to_anchor=(1.0, 0.92))
    figure.tight_layout()
    figure.savefig(target, dpi=100)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
