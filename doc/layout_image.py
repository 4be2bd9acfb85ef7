"""Render the top cell of a GDS file to a PNG with the kit's layer colours.

usage: layout_image.py GDS LYP PNG WIDTH

The image covers exactly the cell's bounding box, so its height follows from
WIDTH and the cell's aspect. The box is printed as "x0 y0 x1 y1 width height"
(um, pixels) for the plot that frames it.
"""
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) != 5:
        sys.exit("usage: layout_image.py GDS LYP PNG WIDTH")
    gds, lyp, png, width = argv[1], argv[2], argv[3], int(argv[4])

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(lyp)
    view.max_hier()
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"error: {gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        sys.exit(f"error: {gds} has an empty top cell")

    # text and cell frames would cover the devices at this size
    view.set_config("text-visible", "false")
    view.set_config("cell-box-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 1, 0, box, False)
    print(f"{box.left} {box.bottom} {box.right} {box.top} {width} {height}")


if __name__ == "__main__":
    main(sys.argv)
