# ============================================================================
# arcif_flash_png.py  --  picture of the drawn flash array
# ============================================================================
# doc/arcif_flash_layout.png is generated: run `make layout`, then
# $PYTHON_EXE layout/arcif_flash_png.py

import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/arcif_flash.gds"
PNG = "doc/arcif_flash_layout.png"
WIDTH = 1800

# GDS layer, fill colour, outline colour, dither pattern (0 solid, 1 hollow)
LAYERS = [
    ((64, 20), 0xE8E0C0, 0xC8B880, 0),  # nwell
    ((65, 20), 0x40A040, 0x40A040, 0),  # diffusion
    ((65, 44), 0x2E7D32, 0x2E7D32, 0),  # tap
    ((66, 20), 0xD03030, 0xD03030, 0),  # poly
    ((68, 20), 0x3060D0, 0x3060D0, 0),  # met1
    ((69, 20), 0xA040C0, 0xA040C0, 0),  # met2
    ((70, 20), 0x30A0A0, 0x30A0A0, 0),  # met3
    ((89, 44), 0xF0A030, 0xF0A030, 0),  # capm
    ((71, 20), 0x804020, 0x804020, 1),  # met4
    ((72, 20), 0x5060A0, 0x303880, 0),  # met5
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, False)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), fill, frame, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    height = round(WIDTH * (box.height() + 4.0) / (box.width() + 4.0))
    view.save_image(PNG, WIDTH, height)


if __name__ == "__main__":
    sys.exit(main())
