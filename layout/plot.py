# ---------------------------------------------------------------------------
# plot.py  Render a cell of a GDS file to PNG
# ---------------------------------------------------------------------------
"""Renders one cell of a GDS file with the kit's layer colours.

usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png [--cell NAME] [--width PX]

The cell defaults to the file's top cell; all of its hierarchy is shown.
"""

import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
# drawn and label layers worth seeing; markers, implants and pins stay hidden
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (68, 44),
         (69, 20), (69, 44), (70, 20), (125, 44), (68, 5), (69, 5), (70, 5)}


def render(gds, png, cell=None, pixels=1600):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    index = view.load_layout(str(gds), True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"{gds} has no cell {cell}")
    view.cellview(index).cell = top
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = bool(info) and (info.layer, info.datatype) in SHOWN
        it.next()
    view.max_hier()
    view.zoom_box(top.dbbox().enlarged(1, 1))
    box = top.dbbox()
    height = max(200, round(pixels * box.height() / max(box.width(), 1e-3)))
    view.save_image(str(png), pixels, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()
    render(args.gds, args.png, args.cell, args.width)


if __name__ == "__main__":
    main()
