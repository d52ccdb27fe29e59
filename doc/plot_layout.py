import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 900
MAX_HEIGHT = 1100

# SKY130 LAYERS: name, GDS layer/datatype, colour, KLayout dither pattern
# Each entry is painted over the ones before it, so the list climbs the stack.
LAYERS = [
    ("nwell", "64/20", 0xa08c00, 1),
    ("diff", "65/20", 0x00b050, 0),
    ("tap", "65/44", 0x3a7d00, 2),
    ("poly", "66/20", 0xe00000, 0),
    ("li", "67/20", 0x9c4dcc, 3),
    ("met1", "68/20", 0x2f5fff, 5),
    ("met2", "69/20", 0xd81b9a, 9),
    ("met3", "70/20", 0x00a0a0, 11),
    ("mimcap", "89/44", 0xff8c00, 15),
    ("met4", "71/20", 0x8f6a00, 7),
]

# Magic writes each port's label as text on its metal's label purpose
LABELS = ["67/5", "68/5", "69/5", "70/5", "71/5", "72/5"]


def check(path):
    layout = db.Layout()
    layout.read(path)
    tops = [cell for cell in layout.top_cells() if cell.name == "la_first"]
    if not tops:
        raise SystemExit(f"{path}: no top cell la_first")
    box = tops[0].dbbox()
    if box.empty():
        raise SystemExit(f"{path}: la_first holds no shapes")
    return box


def main(source, target):
    box = check(source)
    height = max(200, min(MAX_HEIGHT, round(WIDTH * box.height() / box.width())))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("text-lazy-rendering", "false")
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "false")
    view.load_layout(source, False)
    view.select_cell_path([view.active_cellview().layout().cell("la_first").cell_index()], 0)
    view.clear_layers()

    for name, source_layer, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source_layer
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)

    # port labels
    for label in LABELS:
        node = lay.LayerPropertiesNode()
        node.source = label
        node.frame_color = 0x000000
        node.fill_color = 0x000000
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)

    view.max_hier()
    frame = box.enlarged(box.width() * 0.02, box.height() * 0.02)
    view.save_image_with_options(target, WIDTH, height, 1, 1, 0, frame, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py GDS PNG")
    main(sys.argv[1], sys.argv[2])
