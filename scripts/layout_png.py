#!/usr/bin/env python3
# ============================================================================
# layout_png.py      small PNG of a drawn layout
# ============================================================================
"""Render a GDS file to a PNG with KLayout's layout view (run under $PYTHON_EXE)."""

import argparse
import os
import sys
from pathlib import Path

try:
    import klayout.db as kdb
    import klayout.lay as klay
except ImportError:
    sys.exit("layout_png.py needs the klayout module: run it with $PYTHON_EXE")

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------

# GDS layer, datatype, fill colour, name
LAYERS = [
    (1,   0, 0x40c040, "Activ"),
    (5,   0, 0xd04040, "GatPoly"),
    (8,   0, 0x4060ff, "Metal1"),
    (10,  0, 0xb060ff, "Metal2"),
    (30,  0, 0xff8020, "Metal3"),
    (50,  0, 0x20c0c0, "Metal4"),
    (67,  0, 0xc0c020, "Metal5"),
    (36,  0, 0xff40a0, "MIM"),
    (126, 0, 0x808080, "TopMetal1"),
]


def render(gds, png, width, height):
    if not Path(gds).is_file():
        sys.exit(f"no layout: {gds}")
    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.clear_layers()
    for layer, datatype, colour, name in LAYERS:
        props = klay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/bank.gds")
    parser.add_argument("png", nargs="?", default="doc/plots/bank_layout.png")
    parser.add_argument("--size", type=int, nargs=2, default=(800, 600), metavar=("W", "H"))
    args = parser.parse_args()
    Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    render(args.gds, args.png, *args.size)
    size = os.path.getsize(args.png)
    print(f"{args.png}: {size // 1024} kB")


if __name__ == "__main__":
    main()
