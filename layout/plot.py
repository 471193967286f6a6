"""Draws a built layout into a PNG: by default the core, build/layout/wendra_rect.gds into
doc/wendra_rect_layout.png; `plot.py build/layout/wendra.gds doc/wendra_layout.png` draws the macro."""

import os
import sys

import klayout.lay as lay

GDS = "build/layout/wendra_rect.gds"
PNG = "doc/wendra_rect_layout.png"
PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 1000


def main(argv):
    gds = argv[1] if len(argv) > 1 else GDS
    png = argv[2] if len(argv) > 2 else PNG
    if not os.path.isfile(gds):
        print(f"plot: no {gds}; run make layout first", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(PROPERTIES):
        view.load_layer_props(PROPERTIES)
    view.max_hier()
    outline = view.active_cellview().layout().top_cell().dbbox()
    margin = 0.02 * max(outline.width(), outline.height())
    box = outline.enlarged(margin, margin)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
    print(f"plot: wrote {png}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
