"""Layout plot."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 600

# SKY130 drawing layers in stacking order: name, GDS layer/datatype, colour, stipple
LAYERS = [
    ("nwell", "64/20", "#7fbf7f", 1),
    ("diff", "65/20", "#3fa03f", 2),
    ("tap", "65/44", "#a0a03f", 2),
    ("poly", "66/20", "#d04040", 2),
    ("li1", "67/20", "#b070e0", 5),
    ("mcon", "67/44", "#503080", 0),
    ("met1", "68/20", "#4060e0", 9),
    ("via", "68/44", "#203080", 0),
    ("met2", "69/20", "#e040c0", 10),
    ("via2", "69/44", "#802070", 0),
    ("met3", "70/20", "#30b0c0", 11),
    ("li1.label", "67/5", "#000000", 1),
    ("met1.label", "68/5", "#000000", 1),
    ("met2.label", "69/5", "#000000", 1),
    ("met3.label", "70/5", "#000000", 1),
]


def main():
    parser = argparse.ArgumentParser(description="Render one cell of a layout GDS to a PNG.")
    parser.add_argument("cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    args = parser.parse_args()

    # read the layout
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: {args.gds} does not exist; draw the cell first (make layout)")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        sys.exit(f"plot_layout: cannot read {args.gds}: {error}")
    if not layout.has_cell(args.cell):
        sys.exit(f"plot_layout: {args.gds} has no cell {args.cell}")
    if layout.cell(args.cell).dbbox().empty():
        sys.exit(f"plot_layout: cell {args.cell} in {args.gds} is empty")

    # keep only the top cell's labels, which name its ports
    top = layout.cell(args.cell)
    for cell in top.called_cells():
        for layer in layout.layer_indexes():
            layout.cell(cell).shapes(layer).clear(db.Shapes.STexts)

    # show the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("apply-text-trans", "false")
    view.set_config("default-text-size", "1.2")
    view.set_config("text-font", "1")
    view.set_config("text-color", "#000000")
    index = view.create_layout(False)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell(args.cell)
    view.clear_layers()
    for name, source, colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = f"{source}@{index + 1}"
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # write the image at the cell's aspect ratio
    box = view.cellview(index).cell.dbbox()
    height = max(1, round(WIDTH * box.height() / box.width()))
    os.makedirs(os.path.dirname(os.path.abspath(args.png)), exist_ok=True)
    margin = 0.02 * box.width()
    view.save_image_with_options(args.png, WIDTH, height, 0, 2, 0, box.enlarged(margin, margin), False)
    print(f"plot_layout: wrote {args.png} ({WIDTH} x {height} px) for {args.cell}")


if __name__ == "__main__":
    main()
