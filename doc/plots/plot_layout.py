#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py   drawn buffer rendered to a PNG
# ==============================================================================

import os
import pathlib
import sys

import pya

ROOT = pathlib.Path(__file__).resolve().parents[2]
GDS = ROOT / "build/gds/rrbuf.gds"
OUTPUT = pathlib.Path(__file__).resolve().parent / "rrbuf_layout.png"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
LAYERS = KIT / "tech/sg13g2.lyp"

# drawing layers shown; fill, text and marker layers only clutter the picture
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (31, 0), (36, 0), (67, 0), (126, 0), (128, 0)}

WIDTH_PX  = 1400
HEIGHT_PX = 1000


def main():
    if not GDS.exists():
        print(f"plot_layout: {GDS} is missing; run 'make layout' first", file=sys.stderr)
        return 1
    if not LAYERS.exists():
        print(f"plot_layout: layer properties {LAYERS} are missing", file=sys.stderr)
        return 1

    view = pya.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    shown = 0
    layers = view.begin_layers()
    while not layers.at_end():
        properties = layers.current()
        visible = (properties.source_layer, properties.source_datatype) in SHOWN
        properties.visible = visible
        shown += visible
        view.set_layer_properties(layers, properties)
        layers.next()
    if shown == 0:
        print(f"plot_layout: no drawing layer found in {LAYERS}", file=sys.stderr)
        return 1

    view.zoom_fit()
    view.save_image(str(OUTPUT), WIDTH_PX, HEIGHT_PX)
    print(f"plot_layout: wrote {OUTPUT.relative_to(ROOT)} ({OUTPUT.stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
