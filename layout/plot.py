"""Plots the lewsc_ota layout to a PNG and prints its area."""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern, transparent)
LAYERS = [
    (31, 0, 0xd8d0a0, 0, False),   # NWell
    (1, 0, 0x40b050, 0, False),    # Activ
    (5, 0, 0xd03030, 4, False),    # GatPoly
    (128, 0, 0xff8020, 0, False),  # PolyRes
    (8, 0, 0x3060d0, 8, True),     # Metal1
    (10, 0, 0x9040c0, 4, True),    # Metal2
    (30, 0, 0x10a0a0, 7, True),    # Metal3
    (50, 0, 0xc08000, 4, True),    # Metal4
    (67, 0, 0x707070, 1, True),    # Metal5
    (36, 0, 0xe04080, 3, True),    # MIM
    (126, 0, 0x202020, 1, True),   # TopMetal1
]
WIDTH_PX = 900


def main(gds, png):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    print(f"{top.name}: {box.width():.2f} x {box.height():.2f} um, area {box.width() * box.height():.0f} um2")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()
    view.clear_layers()
    for number, datatype, colour, pattern, transparent in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        node.transparent = transparent
        node.width = 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(1.0, 1.0))
    height = round(WIDTH_PX * (box.height() + 2) / (box.width() + 2))
    view.save_image(png, WIDTH_PX, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
