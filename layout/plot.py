import sys

import klayout.lay as lay

LAYERS = {  # GDS layer, datatype: fill colour
    (64, 18): 0x9a7fd1,  # deep n-well
    (64, 20): 0xd9c7a0,  # n-well
    (65, 20): 0x44aa44,  # diffusion
    (66, 20): 0xd04040,  # poly
    (67, 20): 0x6080ff,  # li
    (68, 20): 0x30c0d0,  # metal 1
    (69, 20): 0xe0a020,  # metal 2
}


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    for (layer, datatype), colour in LAYERS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
