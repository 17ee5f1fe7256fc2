"""Renders the drawn core's GDS to doc/core_layout.png with KLayout's layout view.

Run with the kit's Python, which has the klayout module: make doc/core_layout.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PROPERTIES = os.path.join(PDK_ROOT, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
WIDTH = 900


def main(gds, png):
    if not os.path.isfile(gds):
        print(f"no layout at {gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    else:
        view.add_missing_layers()
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
