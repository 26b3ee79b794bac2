"""Picture of a GDS file for the README: python3 tools/layout_png.py IN.gds OUT.png [WIDTH]."""

import os
import sys

import klayout.lay as lay

LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 1
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 1000
    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
