#!/usr/bin/env python3
# ============================================================================
# plot_layout.py  render the drawn comparator core to PNG
# ============================================================================
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

CELLS = ["preamp", "latch", "sr_latch"]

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


def merged(folder):
    """Place the three cells side by side in one layout."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("comparator_core")
    x = 0.0
    for name in CELLS:
        source = db.Layout()
        source.read(os.path.join(folder, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, 0))))
        x += cell.dbbox().width() + 6.0
    return layout


def render(folder, path, width=640, height=480):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    with tempfile.TemporaryDirectory() as scratch:
        merged_path = os.path.join(scratch, "comparator_core.gds")
        merged(folder).write(merged_path)
        view.load_layout(merged_path, False)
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
    output = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/comparator_core.png"
    render(folder, output)
