# ==============================================================================
# png.py  Small PNG plot of a drawn block's GDS
# ==============================================================================
# Run with the Python that carries the klayout module:
#   $PYTHON_EXE layout/png.py build/layout/bias.gds doc/layout_bias.png [PIXELS]

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Layers shown, bottom first: GDS layer, datatype, fill colour
SHOWN = [
    (31, 0, 0xd0e8d0),   # NWell
    (1, 0, 0x40b040),    # Activ
    (14, 0, 0xe0c060),   # pSD
    (5, 0, 0xd03030),    # GatPoly
    (128, 0, 0x903090),  # PolyRes
    (6, 0, 0x202020),    # Cont
    (8, 0, 0x3060e0),    # Metal1
    (19, 0, 0x101010),   # Via1
    (10, 0, 0xe08020),   # Metal2
    (29, 0, 0x303030),   # Via2
    (30, 0, 0x20a0a0),   # Metal3
    (50, 0, 0x8080c0),   # Metal4
    (67, 0, 0xc0a0c0),   # Metal5
    (36, 0, 0x606060),   # MIM
    (126, 0, 0xb08060),  # TopMetal1
]

SIZE = 1200


def main(gds, png, size=SIZE):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    view.max_hier()

    view.clear_layers()
    for layer, datatype, colour in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if layer in (31, 14) else 5
        node.transparent = True
        view.insert_layer(view.end_layers(), node)

    # the longer side of the block gets SIZE pixels
    box = top.dbbox()
    scale = size / max(box.width(), box.height())
    width = max(100, int(box.width() * scale))
    height = max(100, int(box.height() * scale))
    view.zoom_box(box.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} from {os.path.basename(gds)}, "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: layout_png.py LAYOUT.gds PLOT.png [PIXELS]")
    main(sys.argv[1], sys.argv[2], *(int(value) for value in sys.argv[3:]))
