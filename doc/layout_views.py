# ----------------------------------------------------------------------------
# layout_views.py : draws doc/CELL_layout.png from each drawn block's GDS
# ----------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH  = 1000


def draw(cell):
    gds, png = f"build/{cell}.gds", f"doc/{cell}_layout.png"
    if not os.path.isfile(gds):
        print(f"error: {gds} does not exist (run make layout first)", file=sys.stderr)
        return False
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = round(WIDTH * box.height() / box.width()) + 60
    view.save_image(png, WIDTH, height)
    print(f"wrote {png}")
    return True


def main(cells):
    if not cells:
        print("usage: layout_views.py CELL ...", file=sys.stderr)
        return 1
    if not os.path.isfile(LAYERS):
        print(f"error: {LAYERS} does not exist", file=sys.stderr)
        return 1
    return 0 if all([draw(cell) for cell in cells]) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
