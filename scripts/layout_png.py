#!/usr/bin/env python3
"""Render a GDS to a PNG with a caption: layout_png.py GDS PNG CAPTION."""
import sys

import os
import tempfile

import klayout.lay as lay
import matplotlib
matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402

# kit layer numbers drawn, bottom to top
LAYERS = [
    (1, 0, "#2f7d32", "Activ"), (31, 0, "#b0b0b0", "NWell"), (5, 0, "#d32f2f", "GatPoly"),
    (8, 0, "#1565c0", "Metal1"), (10, 0, "#6a1b9a", "Metal2"), (30, 0, "#00838f", "Metal3"),
    (50, 0, "#ef6c00", "Metal4"), (67, 0, "#5d4037", "Metal5"), (126, 0, "#9e9d24", "TopMetal1"),
    (128, 0, "#f06292", "PolyRes"),
]


def main(gds, png, caption, width=1100):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    with tempfile.TemporaryDirectory() as tmp:
        raw = os.path.join(tmp, "raw.png")
        view.save_image(raw, width, height)
        image = mpimg.imread(raw)
    fig_h = 10 * height / width + 0.4
    fig = plt.figure(figsize=(10, fig_h), dpi=110)
    ax = fig.add_axes([0, 0.4 / fig_h, 1, 1 - 0.4 / fig_h])
    ax.imshow(image)
    ax.axis("off")
    cell = view.active_cellview().layout().top_cell().name
    fig.text(0.01, 0.1 / fig_h, f"{cell}, {box.width():.1f} x {box.height():.1f} um: {caption}", fontsize=8)
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__.strip())
    main(*sys.argv[1:4])
