"""Draws a GDS cell to a PNG with the kit's layer colours, as panels stacked top to bottom.

    $PYTHON_EXE layout/plot_layout.py GDS PNG [--width 1200] [--cell NAME] [--place GDS2:dx,dy ...]
        [--panel x1,y1,x2,y2 ...]

Each --panel is a window drawn at the full width: x1,y1,x2,y2 in um, f1:f2 for a part of the cell's
width (fractions, whole height), or all (the default; drawn without labels). Each --place adds the
top cell of another GDS at dx,dy um, beside the first cell in a new top cell (for a block drawn over
another, such as the sampler column over the delay line). Needs the klayout Python module (the kit's
$PYTHON_EXE has it).
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

GAP = 6  # pixels of white between panels


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="image width in pixels")
    parser.add_argument("--cell", help="cell to draw; default the top cell")
    parser.add_argument("--panel", action="append", default=[], help="x1,y1,x2,y2 in um, f1:f2, or all")
    parser.add_argument("--place", action="append", default=[], metavar="GDS:DX,DY",
                        help="another GDS's top cell placed at dx,dy um beside the first cell")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(layers):
        view.load_layer_props(layers)
    layout = view.cellview(index).layout()
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"no cell {args.cell} in {args.gds}")
    if args.place:
        # a new top cell holding the first cell and the placed ones; copy_tree brings each other
        # layout's hierarchy along as new cells
        combined = layout.create_cell(cell.name + "_with_placed")
        combined.insert(db.DCellInstArray(cell.cell_index(), db.DTrans()))
        for spec in args.place:
            path, offset = spec.rsplit(":", 1)
            dx, dy = (float(v) for v in offset.split(","))
            other = db.Layout()
            other.read(path)
            copy = layout.create_cell(other.top_cell().name)
            copy.copy_tree(other.top_cell())
            combined.insert(db.DCellInstArray(copy.cell_index(), db.DTrans(dx, dy)))
        cell = combined
    view.select_cell(cell.cell_index(), index)
    view.max_hier()

    panels = []
    whole = cell.dbbox()
    for spec in args.panel or ["all"]:
        if spec == "all":
            box = whole
        elif ":" in spec:
            f1, f2 = (float(v) for v in spec.split(":"))
            box = db.DBox(whole.left + f1 * whole.width(), whole.bottom, whole.left + f2 * whole.width(), whole.top)
        else:
            x1, y1, x2, y2 = (float(v) for v in spec.split(","))
            box = db.DBox(x1, y1, x2, y2)
        view.set_config("text-visible", "false" if spec == "all" else "true")
        height = max(1, round(args.width * box.height() / box.width()))
        view.zoom_box(box)
        panels.append(view.get_pixels_with_options(args.width, height, 0, 0, 0, box))

    if len(panels) == 1:
        panels[0].write_png(args.png)
        return
    total = sum(p.height() for p in panels) + GAP * (len(panels) - 1)
    image = lay.PixelBuffer(args.width, total)
    image.fill(0xffffffff)
    top = 0
    for panel in panels:
        for y in range(panel.height()):
            for x in range(args.width):
                image.set_pixel(x, top + y, panel.pixel(x, y))
        top += panel.height() + GAP
    image.write_png(args.png)


if __name__ == "__main__":
    main()
