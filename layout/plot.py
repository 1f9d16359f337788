# Generator of doc/pixel_layout.png and doc/tile_corner.png (make layout-png); the PNGs are
# committed, the GDS is not.
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = [  # (layer, datatype, name, colour)
    (31, 0, "NWell", 0xd8d8a0),
    (1, 0, "Activ", 0x2e9e3e),
    (5, 0, "GatPoly", 0xd23c3c),
    (8, 0, "Metal1", 0x3c64dc),
    (10, 0, "Metal2", 0xb450dc),
    (30, 0, "Metal3", 0x22b4b4),
    (50, 0, "Metal4", 0xe08c1e),
    (67, 0, "Metal5", 0x7a7a7a),
    (36, 0, "MIM", 0xe6c800),
    (126, 0, "TopMetal1", 0x8c3c14),
]
LEGEND = (255, 0)
SIZE = 900  # pixels along the longer side


def legend(layout, top, box):
    text_layer = layout.layer(*LEGEND)
    step = box.height() / 40
    x = box.right + 2 * step
    y = box.top - step
    for layer, datatype, name, _ in LAYERS:
        swatch = db.DBox(x, y - 0.6 * step, x + step, y + 0.4 * step)
        top.shapes(layout.layer(layer, datatype)).insert(swatch)
        text = db.DText(name, db.DTrans(db.DVector(x + 1.5 * step, y - 0.1 * step)))
        text.size = 0.6 * step
        text.halign = db.HAlign.HAlignLeft
        text.valign = db.VAlign.VAlignCenter
        top.shapes(text_layer).insert(text)
        y -= 1.6 * step
    return db.DBox(box.left, box.bottom, x + 7 * step, box.top)


def main(arguments):
    if len(arguments) not in (2, 6):
        sys.exit("usage: plot.py LAYOUT.gds OUT.png [LEFT BOTTOM RIGHT TOP]")
    source, target = arguments[:2]
    try:
        window = [float(value) for value in arguments[2:]]
    except ValueError:
        sys.exit(f"plot: the window must be four numbers in um: {' '.join(arguments[2:])}")
    layout = db.Layout()
    try:
        layout.read(source)
    except RuntimeError as error:
        sys.exit(f"plot: cannot read {source}: {error}")
    top = layout.top_cell()
    top.flatten(True)
    box = top.dbbox()
    if window:
        box = db.DBox(*window) & box
        if box.empty() or box.width() <= 0 or box.height() <= 0:
            sys.exit(f"plot: the window misses the layout, which spans {top.dbbox()}")
        clipped = layout.clip(top.cell_index(), box.to_itype(layout.dbu))
        layout.delete_cell(top.cell_index())
        top = layout.cell(clipped)
    frame = legend(layout, top, box)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "1")
    view.set_config("apply-text-trans", "true")
    index = view.show_layout(layout, False)
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = 9 if layer in (31, 67) else 5
        properties.name = name
        view.insert_layer(view.end_layers(), properties)
    properties = lay.LayerPropertiesNode()
    properties.source = f"{LEGEND[0]}/{LEGEND[1]}@{index + 1}"
    properties.frame_color = 0x000000
    view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    scale = SIZE / max(frame.width(), frame.height())
    view.save_image_with_options(target, int(frame.width() * scale), int(frame.height() * scale),
                                 0, 1, 0, frame.enlarged(0.5, 0.5), False)


if __name__ == "__main__":
    main(sys.argv[1:])
