#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  render the column strip and four columns to PNG
# ============================================================================
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown, with their fill colours
# ----------------------------------------------------------------------------
STYLE = [
    ((64, 20), 0xc8e6c8, "nwell"),
    ((65, 20), 0x30a030, "diff"),
    ((65, 44), 0x207020, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((66, 13), 0xff8000, "polyres"),
    ((68, 20), 0x3060ff, "met1"),
    ((69, 20), 0xe040e0, "met2"),
    ((70, 20), 0x00b0b0, "met3"),
    ((89, 44), 0x707070, "capm"),
    ((71, 20), 0xc0a000, "met4"),
]


def extract(folder, name):
    """One cell of the four-column array's GDS, with its subcells."""
    source = db.Layout()
    source.read(os.path.join(folder, "column_array4.gds"))
    layout = db.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(name)
    top.copy_tree(source.cell(name))
    return layout


def render(folder, name, path, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    with tempfile.TemporaryDirectory() as scratch:
        cell_path = os.path.join(scratch, name + ".gds")
        extract(folder, name).write(cell_path)
        view.load_layout(cell_path, False)
    view.clear_layers()
    for (layer, datatype), colour, name in STYLE:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, width, height)


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
    plots = sys.argv[2] if len(sys.argv) > 2 else "doc/plots"
    render(folder, "column", os.path.join(plots, "column_strip.png"), 160, 960)
    render(folder, "column_array4", os.path.join(plots, "column_array4.png"), 480, 960)
