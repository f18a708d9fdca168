# ------------------------------------------------------------------------------
# layout_png.py    Small PNG picture of a GDS cell
# ------------------------------------------------------------------------------

import sys

import klayout.lay as lay

SIDE   = 900    # longer side of the picture, px
MARGIN = 0.03   # of the cell's larger dimension, each side

# KLayout's dither patterns (5 and 9 are its light hatches)
SOLID, HOLLOW, LEFT_HATCH, RIGHT_HATCH = 0, 1, 5, 9

# name, source, colour, pattern; later entries are drawn on top
PALETTE = [
    ("NWell",     "31/0",  0x9ccc9c, HOLLOW),
    ("Activ",     "1/0",   0x7cc47c, SOLID),
    ("GatPoly",   "5/0",   0xd04040, SOLID),
    ("Cont",      "6/0",   0x202020, SOLID),
    ("Metal1",    "8/0",   0x3060d0, LEFT_HATCH),
    ("Metal2",    "10/0",  0xe08020, RIGHT_HATCH),
    ("Metal3",    "30/0",  0x9040b0, LEFT_HATCH),
    ("Metal4",    "50/0",  0x20a0a0, RIGHT_HATCH),
    ("Metal5",    "67/0",  0x808080, HOLLOW),
    ("MIM",       "36/0",  0xa08000, HOLLOW),
    ("TopMetal1", "126/0", 0x606060, HOLLOW),
    ("Via1",      "19/0",  0x1030a0, SOLID),
    ("Via2",      "29/0",  0xa05000, SOLID),
    ("Via3",      "49/0",  0x602080, SOLID),
    ("Via4",      "66/0",  0x106060, SOLID),
]
LABEL_LAYERS = ["8/2", "10/2", "30/2", "8/25", "10/25", "30/25"]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.max_hier()
    for key, value in (("background-color", "#ffffff"), ("grid-visible", "false"),
                       ("inst-visible", "false"), ("text-visible", "true"),
                       ("text-color", "#000000"), ("default-text-size", "0.3")):
        view.set_config(key, value)

    # Own palette in place of the one KLayout makes up for every layer
    view.clear_layers()
    for name, source, colour, pattern in PALETTE:
        node = lay.LayerPropertiesNode()
        node.name, node.source = name, source
        node.fill_color = node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    for source in LABEL_LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.frame_color = 0x000000
        node.dither_pattern = HOLLOW
        view.insert_layer(view.end_layers(), node)

    cell = view.cellview(0).cell
    bbox = cell.dbbox()
    bbox = bbox.enlarged(MARGIN * max(bbox.width(), bbox.height()))
    scale = SIDE / max(bbox.width(), bbox.height())
    width, height = round(bbox.width() * scale), round(bbox.height() * scale)
    view.save_image_with_options(png, width, height, 0, 2, 0, bbox, False)
    print(f"{png}: {cell.name}, {width} x {height} px")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py CELL.gds PICTURE.png")
    main(*sys.argv[1:])
