# ----------------------------------------------------------------------------
# nyash_core_layout.py : draws doc/nyash_core_layout.png from the core GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

GDS    = "build/nyash_core.gds"
PNG    = "doc/nyash_core_layout.png"
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH  = 1000


def main():
    for path in (GDS, LAYERS):
        if not os.path.isfile(path):
            print(f"error: {path} does not exist (run make layout first)", file=sys.stderr)
            return 1
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width()) + 60
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
