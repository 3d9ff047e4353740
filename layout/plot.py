import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # GDS layer, datatype, colour, dither pattern
    (64, 18, 0xc8b8f0, 0),   # deep n-well
    (64, 20, 0xf0e2c0, 0),   # n-well
    (65, 20, 0x2e9e3e, 0),   # diffusion
    (66, 20, 0xd03030, 0),   # poly
    (67, 20, 0x6080ff, 9),   # li
    (68, 20, 0x1090b0, 5),   # metal 1
    (69, 20, 0xd08010, 3),   # metal 2
    (70, 20, 0x9040c0, 13),  # metal 3
    (71, 20, 0x20a0a0, 14),  # metal 4
]
OUTLINE = (235, 0, 0x000000)  # leaf outlines and names, drawn into a copy only


def mark_leaves(layout):
    # Each leaf placed in the top cell gets its outline and its name.
    top = layout.top_cell()
    layer = layout.layer(OUTLINE[0], OUTLINE[1])
    for instance in top.each_inst():
        box = instance.dbbox()
        top.shapes(layer).insert(db.DPath([box.p1, db.DPoint(box.left, box.top), box.p2,
                                           db.DPoint(box.right, box.bottom), box.p1], 0.3))
        top.shapes(layer).insert(db.DText(instance.cell.name, box.left + 1.0, box.top - 3.0))


def render(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    layout = view.cellview(0).layout()
    mark_leaves(layout)
    for layer, datatype, colour, pattern in LAYERS + [(*OUTLINE[:2], OUTLINE[2], 1)]:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "3")
    view.set_config("text-color", "#000000")
    view.zoom_fit()
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    render(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:4]))
