import sys

import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour, dither pattern
    (64, 18, 0xc8b8f0, 0),   # deep n-well
    (64, 20, 0xf0e2c0, 0),   # n-well
    (65, 20, 0x2e9e3e, 0),   # diffusion
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x6080ff, 9),   # li
    (68, 20, 0x1090b0, 5),   # metal 1
    (69, 20, 0xd08010, 3),   # metal 2
]


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for layer, datatype, colour, pattern in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
