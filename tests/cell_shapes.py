# Print the shapes and labels of a built cell

# Run as "python cell_shapes.py GDS CELL L/D ...". It flattens the cell and
# prints, in nanometres, "box X0 Y0 X1 Y1" for the whole cell, "reach L/D Y"
# for the top of every layer that holds a shape, "shape L/D X0 Y0 X1 Y1" for
# each merged polygon of the layers named, and "text L/D NAME X Y" for every
# label.
import sys

import klayout.db as db


def main(arguments):
    if len(arguments) < 2:
        raise SystemExit("usage: cell_shapes.py GDS CELL L/D ...")
    path, name = arguments[:2]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        raise SystemExit(f"cell_shapes: {path} has no cell {name}")
    top.flatten(-1, True)
    scale = round(layout.dbu * 1000)
    box = top.bbox()
    print(f"box {box.left * scale} {box.bottom * scale} {box.right * scale} {box.top * scale}")
    named = {tuple(int(part) for part in text.split("/")) for text in arguments[2:]}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = f"{info.layer}/{info.datatype}"
        region = db.Region(top.shapes(index))
        if not region.is_empty():
            print(f"reach {key} {region.bbox().top * scale}")
        if (info.layer, info.datatype) in named:
            for polygon in region.merged().each():
                part = polygon.bbox()
                print(f"shape {key} {part.left * scale} {part.bottom * scale} {part.right * scale} {part.top * scale}")
        for shape in top.shapes(index).each(db.Shapes.STexts):
            point = shape.text_trans.disp
            print(f"text {key} {shape.text_string} {point.x * scale} {point.y * scale}")


if __name__ == "__main__":
    main(sys.argv[1:])
