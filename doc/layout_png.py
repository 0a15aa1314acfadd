# Picture of a built layout

# Run as "$PYTHON_EXE doc/layout_png.py GDS CELL PNG [WIDTH [X0 Y0 X1 Y1]]": draws
# every layer of the flattened cell, or of the window given in um, in
# KLayout's layout view and writes a PNG of WIDTH pixels.
import sys

import klayout.db as db
import klayout.lay as lay


def main(arguments):
    if len(arguments) not in (3, 4, 8):
        sys.stderr.write("usage: layout_png.py GDS CELL PNG [WIDTH [X0 Y0 X1 Y1]]\n")
        return 2
    gds, name, png = arguments[:3]
    width = int(arguments[3]) if len(arguments) > 3 else 1600

    # load the layout and pick the cell
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds)
    layout = view.cellview(index).layout()
    cell = layout.cell(name)
    if cell is None:
        sys.stderr.write(f"layout_png.py: {gds} has no cell {name}\n")
        return 1
    view.select_cell(cell.cell_index(), index)
    view.add_missing_layers()
    view.max_hier()
    box = cell.dbbox()
    if len(arguments) == 8:
        box = db.DBox(*(float(value) for value in arguments[4:]))
    view.zoom_box(box)

    # keep the picture's aspect to the window's
    height = max(200, int(width * box.height() / box.width()))
    view.save_image(png, width, height)
    print(f"layout_png.py: wrote {png} ({width} x {height}) of {name} from {gds}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
