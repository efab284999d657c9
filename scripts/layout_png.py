# ============================================================================
# layout_png.py  picture of a GDS layout for the datasheet
# ============================================================================
# Run as: klayout -zz -r scripts/layout_png.py -rd gds=IN.gds -rd png=OUT.png
#         [-rd width=PIXELS]

import os
import sys

import pya

LAYERS = {
    # (layer, datatype): (fill, frame, dither)
    (64, 18): (0x9a9a9a, 0x707070, 1),    # deep n-well
    (64, 20): (0xc8c8ff, 0x8080c0, 1),    # n-well
    (65, 20): (0x40c040, 0x208020, 5),    # diffusion
    (66, 20): (0xff4040, 0xc00000, 5),    # poly
    (66, 13): (0xff9020, 0xc06000, 1),    # high-resistance poly marker
    (67, 20): (0xb080ff, 0x8040ff, 9),    # local interconnect
    (68, 20): (0x4080ff, 0x2040c0, 9),    # metal 1
    (69, 20): (0xff60c0, 0xc02080, 9),    # metal 2
    (70, 20): (0x30d0d0, 0x109090, 9),    # metal 3
    (71, 20): (0xe0c020, 0xa08000, 9),    # metal 4
    (89, 44): (0xffffff, 0xffffff, 1),    # MIM top plate
}


def main():
    source = globals().get("gds")
    target = globals().get("png")
    if not source or not target:
        sys.exit("layout_png.py: give -rd gds=FILE -rd png=FILE")
    if not os.path.isfile(source):
        sys.exit("layout_png.py: no layout %s" % source)
    width = int(globals().get("width", "900"))

    view = pya.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    layout = view.cellview(0).layout()
    if layout.top_cell() is None:
        sys.exit("layout_png.py: %s holds no cell" % source)

    view.clear_layers()
    for (layer, datatype), (fill, frame, dither) in LAYERS.items():
        node = pya.LayerPropertiesNode()
        node.source = "%d/%d@1" % (layer, datatype)
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    box = layout.top_cell().dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    view.save_image(target, width, height)
    print("layout_png.py: wrote %s (%d x %d)" % (target, width, height))


main()
