# Marker layers of a block's cells

# Run as "python markers.py BLOCK_GDS LAYER/DATATYPE CELL=GDS ...". Copies each
# layer's shapes from a cell's own GDS into the cell of the same name in the
# block's GDS, where the block's copy lacks them, and rewrites the block's GDS.
import sys

import klayout.db as db


def main(arguments):
    if len(arguments) < 3:
        sys.stderr.write("usage: markers.py BLOCK_GDS LAYER/DATATYPE CELL=GDS ...\n")
        return 2
    block_path, layer_text = arguments[0], arguments[1]
    try:
        number, datatype = (int(part) for part in layer_text.split("/"))
    except ValueError:
        sys.stderr.write(f"markers.py: cannot read layer {layer_text}\n")
        return 2
    block = db.Layout()
    block.read(block_path)
    target = block.layer(number, datatype)

    for argument in arguments[2:]:
        name, _, path = argument.partition("=")
        cell = block.cell(name)
        if cell is None:
            sys.stderr.write(f"markers.py: {block_path} has no cell {name}\n")
            return 1
        if not cell.shapes(target).is_empty():
            continue

        # copy the cell's own marker shapes, which sit in its top cell
        own = db.Layout()
        own.read(path)
        own_cell = own.cell(name)
        source = own.find_layer(number, datatype)
        if own_cell is None or source is None or own_cell.shapes(source).is_empty():
            sys.stderr.write(f"markers.py: {path} holds no {layer_text} in cell {name}\n")
            return 1
        scale = own.dbu / block.dbu
        for shape in own_cell.shapes(source).each():
            cell.shapes(target).insert(shape.polygon.transformed(db.ICplxTrans(scale)))
        print(f"markers.py: copied {own_cell.shapes(source).size()} shapes of {layer_text} into {name}")
    block.write(block_path)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
