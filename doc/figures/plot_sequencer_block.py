# writes doc/figures/sequencer_block.png from the flow's GDS of the sequencer (make sequencer)

import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

from plot_layout import draw, save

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
    draw(axis, layout, top, LAYERS, source, (-1, DIE[0] + 1), (-1, DIE[1] + 1),
         f"sequencer as routed: {DIE[0]:.2f} um by {DIE[1]:.2f} um, inputs on the bottom edge, outputs on the top edge")
    axis.add_patch(Rectangle((0, 0), *DIE, fill=False, edgecolor="black", linewidth=0.6))
    save(figure, LAYERS, 0.06, target, "doc/figures/plot_sequencer_block.py", source)


if __name__ == "__main__":
    main(*sys.argv[1:])
