#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# dilfd_layout.py   Generates doc/dilfd_layout.png from the drawn DILFD
# ---------------------------------------------------------------------------
"""Run from the project root after `make layout`, with the Python that has
the klayout module:

    $PYTHON_EXE doc/plots/dilfd_layout.py [build/layout/dilfd.gds] [doc/dilfd_layout.png]
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
LAYOUT = os.path.join(ROOT, "build", "layout", "dilfd.gds")
OUTPUT = os.path.join(ROOT, "doc", "dilfd_layout.png")
WIDTH, HEIGHT = 1200, 900

# ---------------------------------------------------------------- layers
# GDS layer, name, colour, dither pattern (0 solid, 1 hollow, 5 sparse)
LAYERS = [
    ("64/20", "nwell", 0xB0D8B0, 5),
    ("65/20", "diff",  0x2E9E3E, 0),
    ("66/20", "poly",  0xD03030, 0),
    ("68/20", "met1",  0x3050E0, 5),
    ("69/20", "met2",  0xC040C0, 5),
    ("70/20", "met3",  0x20B0B0, 5),
    ("89/44", "capm",  0x206020, 1),
    ("71/20", "met4",  0xE09020, 5),
    ("72/20", "met5",  0xA07010, 1),
]
LABELS = ["68/5", "69/5", "70/5", "71/5", "72/5"]


def main():
    layout = sys.argv[1] if len(sys.argv) > 1 else LAYOUT
    output = sys.argv[2] if len(sys.argv) > 2 else OUTPUT
    if not os.path.isfile(layout):
        sys.exit(f"{layout} is missing; run `make layout` first")

    view = lay.LayoutView()
    view.load_layout(layout, True)
    view.max_hier()
    view.clear_layers()

    # drawn layers
    for source, name, colour, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)

    # port labels
    for source in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = f"{source}@1"
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        view.insert_layer(view.end_layers(), node)

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "2.5")
    view.set_config("text-color", "#000000")
    view.set_config("text-font", "0")
    view.zoom_fit()
    view.save_image_with_options(output, WIDTH, HEIGHT, 0, 0, 0, db.DBox(), False)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()
