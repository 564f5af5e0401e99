"""Draws a cell's GDS to PNG with the kit's layer colours: python3 doc/figures/layout_png.py GDS PNG [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# layers shown, in the kit's colours; wells, implants and marker layers only clutter a small picture
SHOWN = ("Activ", "GatPoly", "NWell", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "PolyRes")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 2
    gds, png = Path(argv[1]), Path(argv[2])
    width = int(argv[3]) if len(argv) == 4 else 1200
    if not gds.is_file():
        print(f"layout_png: no such layout {gds}", file=sys.stderr)
        return 2
    tech = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(tech))
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = node.source_name in SHOWN or node.name.split(".")[0] in SHOWN
        layers.next()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.set_config("background-color", "#ffffff")
    view.save_image(str(png), width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
