"""Picture of the drawn leaves of bgr, side by side, for the datasheet (docs/bgr_layout.png).

    bgr_png.py build/layout/bgr_mirror.gds ... docs/bgr_layout.png

Each GDS's top cell is placed left to right on a common baseline with its name above it; the
picture shows wells, diffusion, poly, li, metal1 to metal4 and the MIM plates, drawn as outlines
with a light fill so that the file stays small.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

# (GDS layer, datatype), colour, fill pattern (1 solid, 5 sparse hatch, 0 none)
LAYERS = [
    ((64, 20), 0x9080c0, 0),   # nwell
    ((65, 20), 0x40a060, 5),   # diffusion
    ((65, 44), 0x40a060, 5),   # taps
    ((66, 20), 0xd04040, 5),   # poly
    ((67, 20), 0x909090, 0),   # li
    ((68, 20), 0x4060ff, 0),   # metal1
    ((69, 20), 0xe0a000, 0),   # metal2
    ((70, 20), 0x20b0b0, 0),   # metal3
    ((71, 20), 0xc040c0, 0),   # metal4
    ((89, 44), 0xc040c0, 5),   # MIM top plate
]
TEXT = (255, 0)                # a layer of this picture alone, for the leaves' names


def main(argv):
    gds, out = argv[1:-1], argv[-1]
    view = lay.LayoutView()
    cv = view.cellview(view.create_layout(True))
    layout = cv.layout()
    layout.dbu = 0.001
    top = layout.create_cell("bgr_leaves")
    text = layout.layer(*TEXT)
    x = 0.0
    for path in gds:
        src = db.Layout()
        src.read(path)
        cell = layout.create_cell(src.top_cell().name)
        cell.copy_tree(src.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        name = os.path.basename(path).rsplit(".", 1)[0]
        top.shapes(text).insert(db.DText(name, db.DTrans(x, box.height() + 4.0)))
        x += box.width() + 15.0
    cv.cell = top

    view.clear_layers()
    for (ln, dt), colour, pattern in LAYERS + [(TEXT, 0x000000, 0)]:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@1" % (ln, dt)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "6")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(out, 1600, 700, 0, 1, 0, db.DBox(), False)
    print("%s: %d bytes" % (out, os.path.getsize(out)))


if __name__ == "__main__":
    main(sys.argv)
