# writes doc/figures/sequencer_block.png from the flow's GDS of the sequencer (make sequencer)

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Rectangle

from plot_layout import outlines, save

SOURCE = "build/flow/results/ihp-sg13g2/sequencer/base/6_final.gds"
TARGET = "doc/figures/sequencer_block.png"
DIE = (129.12, 40.32)

LAYERS = [
    ((1, 0), "Activ", "#3c9a4c", 0.8),
    ((5, 0), "GatPoly", "#c8322d", 0.8),
    ((8, 0), "Metal1", "#2a5dba", 0.45),
    ((10, 0), "Metal2", "#9248c8", 0.55),
    ((30, 0), "Metal3", "#e09a1a", 0.55),
]


def main(source=SOURCE, target=TARGET):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell("sequencer")
    if top is None:
        raise SystemExit(f"{source} has no cell sequencer")

    figure, axis = plt.subplots(figsize=(10.0, 4.0))
    for layer, name, colour, alpha in LAYERS:
        axis.add_collection(PolyCollection(outlines(layout, top, layer, source), facecolors=colour, edgecolors="none", alpha=alpha))
    axis.add_patch(Rectangle((0, 0), *DIE, fill=False, edgecolor="black", linewidth=0.6))
    axis.set_xlim(-1, DIE[0] + 1)
    axis.set_ylim(-1, DIE[1] + 1)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(
        f"sequencer as routed: {DIE[0]:.2f} um by {DIE[1]:.2f} um, inputs on the bottom edge, outputs on the top edge",
        fontsize=9,
    )
    save(figure, LAYERS, 0.06, target, "doc/figures/plot_sequencer_block.py", source)


if __name__ == "__main__":
    main(*sys.argv[1:])
