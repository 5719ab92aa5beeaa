# Picture of a layout with the kit's layer colours, for the README and for review.
# Usage: $PYTHON_EXE ota/layout_png.py LAYOUT.gds OUT.png [width_px]
# KLayout Python because the picture needs KLayout's renderer and the kit's .lyp.
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: layout_png.py LAYOUT.gds OUT.png [width_px]\n")
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) > 3 else 900
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    lyp = os.path.join(kit, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if not os.path.exists(lyp):
        sys.stderr.write("nokit: no layer properties at %s\n" % lyp)
        return 3
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    # pin texts and the huge filler layers only clutter a small picture
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # picture size from the cell's extent so the block fills it
    ly = view.cellview(0).layout()
    bb = ly.top_cell().dbbox()
    height = max(200, int(width * bb.height() / max(bb.width(), 1e-9)))
    view.zoom_box(bb.enlarged(0.02 * bb.width(), 0.02 * bb.height()))
    view.save_image(png, width, height)
    print("png %s %dx%d" % (png, width, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
