# PNG of a drawn cell from its GDS, with KLayout's Python module
#   $PYTHON_EXE layout/plot.py build/layout/ring_core.gds doc/ring_core.png [width_px]
import sys

import klayout.db as db
import klayout.lay as lay

# layer, datatype, colour, dither pattern (0 solid, 1 hollow, others hatched)
STYLE = [
    (31, 0, 0x9EC8A0, 1),   # NWell
    (1, 0, 0x3FA34D, 0),    # Activ
    (5, 0, 0xD64933, 0),    # GatPoly
    (8, 0, 0x3C6FD1, 5),    # Metal1
    (10, 0, 0xC24BD1, 9),   # Metal2
    (30, 0, 0xE0A526, 10),  # Metal3
    (50, 0, 0x26B5C9, 13),  # Metal4
    (67, 0, 0x6B4B2A, 14),  # Metal5
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 1200

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    layout = view.cellview(index).layout()
    for layer, datatype, colour, pattern in STYLE:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.transparent = True
        view.insert_layer(view.end_layers(), props)

    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
