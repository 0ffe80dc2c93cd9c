# writes doc/figures/sram_array_layout.png from build/layout/sram_array.gds (make layout)

import io
import sys

import klayout.db as db
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.collections import PolyCollection
from matplotlib.patches import Patch
from PIL import Image, PngImagePlugin

SOURCE = "build/layout/sram_array.gds"
TARGET = "doc/figures/sram_array_layout.png"

LAYERS = [
    ((31, 0), "NWell", "#e3d7b8", 1.0),
    ((1, 0), "Activ", "#3c9a4c", 1.0),
    ((5, 0), "GatPoly", "#c8322d", 1.0),
    ((8, 0), "Metal1", "#2a5dba", 0.55),
    ((10, 0), "Metal2", "#9248c8", 0.5),
    ((30, 0), "Metal3", "#e09a1a", 0.45),
]


def outlines(layout, top, layer, source=SOURCE):
    index = layout.find_layer(*layer)
    if index is None:
        raise SystemExit(f"{source} has no layer {layer[0]}/{layer[1]}")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    return [
        [(point.x * layout.dbu, point.y * layout.dbu) for point in polygon.to_simple_polygon().each_point()]
        for polygon in region.each()
    ]


def main(source=SOURCE, target=TARGET):
    layout = db.Layout()
    layout.read(source)
    top = layout.cell("sram_array")
    if top is None:
        raise SystemExit(f"{source} has no cell sram_array")
    box = top.dbbox()

    figure, axis = plt.subplots(figsize=(8.9, 6.3))
    draw(axis, layout, top, LAYERS, source, (box.left - 0.5, box.right + 0.5), (box.bottom - 0.5, box.top + 0.5),
         f"sram_array: 16 by 16 bit cells over the precharge row, {box.width():.1f} um by {box.height():.1f} um")
    save(figure, LAYERS, 0.04, target, "doc/figures/plot_layout.py", source)


def draw(axis, layout, top, layers, source, x_range, y_range, title):
    for layer, name, colour, alpha in layers:
        axis.add_collection(PolyCollection(outlines(layout, top, layer, source), facecolors=colour, edgecolors="none", alpha=alpha))
    axis.set_xlim(*x_range)
    axis.set_ylim(*y_range)
    axis.set_aspect("equal")
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.set_title(title, fontsize=9)


def save(figure, layers, legend_height, target, software, source):
    handles = [Patch(facecolor=colour, alpha=alpha, label=name) for _, name, colour, alpha in layers]
    figure.legend(handles=handles, loc="lower center", ncol=len(layers), fontsize=7, frameon=False)
    figure.tight_layout(rect=(0, legend_height, 1, 1))

    # a palette of 64 colours keeps the file small without visible banding
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=90)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", software)
    text.add_text("Source", source)
    image.save(target, optimize=True, pnginfo=text)


if __name__ == "__main__":
    main(*sys.argv[1:])
