"""Plot the model's standby current against temperature beside the standby bench.

Usage: plot_leakage.py PNG FOLDER... Each FOLDER is the --out folder of a signoff sim run of
model_power or standby. The model's curves are the exponentials of the two-temperature fit that
model_power prints into command.log for each corner and supply, and the bench's points are the
standby_current rows of values.csv. This script generated doc/figures/leakage.png.
"""

import csv
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from veescaledsram import model  # noqa: E402

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$", re.MULTILINE)
RUN = re.compile(r"^(tt|ff|ss|sf|fs)_(?:temp_[\d.]+_)?vdd_([\d.]+)$")
# other keys (max_step, settle_ns) may stand between the corner and temp
WHERE = re.compile(r"^(\w+) (?:\w+=\S+ )*temp=([\d.]+) vdd=([\d.]+)$")
PARTS = ("cell_zero", "cell_one", "periphery")
SCALE = {"cell_zero": 1e-12, "cell_one": 1e-12, "periphery": 1e-6}
UNIT = {"cell_zero": "pa", "cell_one": "pa", "periphery": "ua"}
COLOURS = {0.9: "tab:blue", 1.2: "tab:green", 1.32: "tab:red"}
STYLES = {"tt": "-", "ff": "--"}


def fits(folder):
    """(corner, vdd) to the three Leakage fits, from every model_power run under folder."""
    found = {}
    for log in sorted(Path(folder).glob("spec/model_power/*/command.log")):
        match = RUN.match(log.parent.name)
        if not match:
            raise SystemExit(f"{log.parent} is not named corner_vdd_V")
        values = dict(FIGURE.findall(log.read_text()))
        parts = []
        for part in PARTS:
            names = [f"{part}_0c_{UNIT[part]}", f"{part}_70c_{UNIT[part]}"]
            if any(name not in values for name in names):
                raise SystemExit(f"{log} lacks {' or '.join(names)}")
            low, high = (float(values[name]) * SCALE[part] for name in names)
            parts.append(model.Leakage.from_two(0.0, low, 70.0, high))
        found[(match.group(1), float(match.group(2)))] = parts
    return found


def points(folder):
    """(corner, vdd) to (temp, uA) of the standby bench's rows under folder."""
    found = {}
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        return found
    with open(table) as stream:
        for row in csv.DictReader(stream):
            if row["row"] != "standby_current":
                continue
            match = WHERE.match(row["where"])
            if not match:
                raise SystemExit(f"{table}: cannot read where {row['where']!r}")
            key = (match.group(1), float(match.group(3)))
            found.setdefault(key, []).append((float(match.group(2)), float(row["value"])))
    return found


def main(target, folders):
    curves, measured = {}, {}
    for folder in folders:
        curves.update(fits(folder))
        for key, values in points(folder).items():
            measured.setdefault(key, []).extend(values)
    if not curves:
        raise SystemExit("no model_power run found")

    temps = np.linspace(0.0, 70.0, 71)
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    for (corner, vdd), parts in sorted(curves.items()):
        current = [1e6 * model.worst_standby_current(*parts, temp) for temp in temps]
        axis.plot(temps, current, STYLES.get(corner, ":"), color=COLOURS.get(vdd, "black"), linewidth=1.2,
                  label=f"model {corner} {vdd:g} V")
    for (corner, vdd), values in sorted(measured.items()):
        temp, current = zip(*sorted(values))
        axis.plot(temp, current, "o" if corner == "tt" else "s", color=COLOURS.get(vdd, "black"), markersize=4,
                  fillstyle="full" if corner == "tt" else "none", linestyle="none", label=f"bench {corner} {vdd:g} V")
    axis.set_yscale("log")
    axis.set_xlabel("temperature (C)", fontsize=8)
    axis.set_ylabel("standby current (uA)", fontsize=8)
    axis.set_title("standby current, worst data, clock stopped", fontsize=9)
    axis.tick_params(labelsize=7)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(target, dpi=120)
    print(f"wrote {target}")


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2:])
