# ---------------------------------------------------------------------------
# layout_png.py    picture of a GDS cell for the documents
# ---------------------------------------------------------------------------
# Run through KLayout, which supplies pya:
#   klayout -zz -rd gds=build/gds/kasgyr_core.gds -rd png=doc/core_layout.png \
#       -rd lyp=$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp -r tools/layout_png.py
import sys

import pya

SIZE = 900
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20),
         (70, 20), (71, 20), (89, 44), (86, 20), (125, 44)}


def main():
    for key in ("gds", "png", "lyp"):
        if key not in globals() or not globals()[key]:
            sys.exit(f"layout_png: -rd {key}=... is missing")
    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()

    # Keep the drawing layers; hide labels, markers and implants
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = int(SIZE * box.height() / box.width())
    view.save_image(png, SIZE, height)


main()
