"""Picture of a GDS file: python3 tools/layout_png.py [--metal] IN.gds OUT.png [WIDTH]."""

import os
import sys

import klayout.lay as lay

LYP = os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp")

# li1, met1 to met5 and their vias
METAL = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20),
         (68, 44), (69, 44), (70, 44), (71, 44)}


def main(argv):
    metal_only = "--metal" in argv
    argv = [word for word in argv if word != "--metal"]
    if len(argv) not in (3, 4):
        print(__doc__, file=sys.stderr)
        return 1
    source, target = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else (700 if metal_only else 1000)
    view = lay.LayoutView()
    view.load_layout(source, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)

    # A routed block of standard cells turns to noise at this size unless only its metal is shown.
    if metal_only:
        layers = view.begin_layers()
        while not layers.at_end():
            node = layers.current()
            node.visible = (node.source_layer, node.source_datatype) in METAL
            layers.next()
        view.set_config("text-visible", "false")

    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-9)))
    view.save_image(target, width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
