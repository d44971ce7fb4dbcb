# ------------------------------------------------------------------------------
# layout_png.py  draws a cell's GDS to a small PNG
# ------------------------------------------------------------------------------

import os
import sys

import klayout.db as db
import klayout.lay as lay


# drawing layers of the kit, bottom to top
LAYERS = [
    ("nwell", 64, 20, "#b0b0b0", 1),
    ("diff",  65, 20, "#2ca02c", 5),
    ("tap",   65, 44, "#98df8a", 5),
    ("poly",  66, 20, "#d62728", 5),
    ("li1",   67, 20, "#1f77b4", 9),
    ("met1",  68, 20, "#9467bd", 10),
    ("met2",  69, 20, "#e377c2", 9),
    ("met3",  70, 20, "#ff7f0e", 10),
    ("capm",  89, 44, "#8c564b", 5),
]


def draw(gds, png, caption, width=640):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(160, int(width * box.height() / max(box.width(), 1e-3)))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, color, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = int(color[1:], 16)
        node.frame_color = int(color[1:], 16)
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # the caption names the run that wrote the GDS
    margin = 0.04 * box.width() + 3.0
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - margin)
    ruler.p2 = db.DPoint(box.right, box.bottom - margin)
    ruler.fmt = f"{top.name}  {box.width():.0f} x {box.height():.0f} um  ({caption})"
    ruler.style = lay.Annotation.StyleLine
    ruler.outline = lay.Annotation.OutlineDiag
    view.insert_annotation(ruler)
    view.zoom_box(db.DBox(box.left, box.bottom - 2 * margin, box.right, box.top).enlarged(box.width() * 0.02, 0))
    height = max(160, int(width * (box.height() + 2 * margin) / max(box.width(), 1e-3)))
    view.save_image_with_options(png, width, height, 0, 2, 0, db.DBox(), False)
    print(f"{png}: {top.name} {box.width():.1f} x {box.height():.1f} um, {caption}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: layout_png.py GDS PNG CAPTION")
    draw(*sys.argv[1:])
