"""Draw a GDS cell to a small PNG with KLayout's LayoutView, in batch mode.

usage: layout_png.py GDS CELL PNG [WIDTH]
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): colour, in drawing order
COLOURS = {
    (31, 0): 0xd8e8d0, (1, 0): 0x30a030, (5, 0): 0xd03030, (8, 0): 0x3060e0, (10, 0): 0xc0a020,
    (30, 0): 0x9040c0, (50, 0): 0x20a0a0, (67, 0): 0x808080, (36, 0): 0xe08040, (126, 0): 0x604020, (128, 0): 0xe09090,
}


def main():
    gds, cell, png = sys.argv[1:4]
    width = int(sys.argv[4]) if len(sys.argv) > 4 else 900
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    view.cellview(index).cell = layout.cell(cell)
    view.clear_layers()
    for (number, datatype), colour in COLOURS.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = layout.cell(cell).dbbox().enlarged(2, 2)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(png, width, height, 1, 1, 0, box, False)


if __name__ == "__main__":
    main()
