"""Draws a built layout to PNG with KLayout, showing only the layers that tell its floorplan."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

from obelo import load_kit

# MIM and TopMetal1 show where the capacitors are, the wells and Activ where the switches are, and Metal2 and
# Metal3 how they are joined. Metal4, Metal5 and TopMetal2 would cover the rest.
LAYERS = ["MIM", "TopMetal1", "nBuLay", "NWell", "Activ", "Metal2", "Metal3"]
PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1600)
    parser.add_argument("--height", type=int, default=900)
    options = parser.parse_args(argv)

    kit = load_kit()
    if not os.path.isfile(options.gds):
        sys.exit(f"render: no layout at {options.gds}")
    view = lay.LayoutView()
    view.load_layout(options.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], PROPERTIES))
    view.max_hier()
    shown = {kit.layer(name) for name in LAYERS}
    found = set()
    for layer in view.each_layer():
        source = (layer.source_layer, layer.source_datatype)
        layer.visible = source in shown
        found |= {source} & shown
    missing = [name for name in LAYERS if kit.layer(name) not in found]
    if missing:
        sys.exit(f"render: the layer properties have no entry for {', '.join(missing)}")
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(options.png, options.width, options.height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
