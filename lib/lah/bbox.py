# Bounding boxes of built cells

# Run as "python bbox.py GDS CELL ..."; prints "CELL x0 y0 x1 y1" in nanometres for each.
import sys

import klayout.db as db


def main(arguments):
    if len(arguments) < 2:
        sys.stderr.write("usage: bbox.py GDS CELL ...\n")
        return 2
    layout = db.Layout()
    try:
        layout.read(arguments[0])
    except RuntimeError as error:
        sys.stderr.write(f"bbox.py: cannot read {arguments[0]}: {error}\n")
        return 1
    scale = layout.dbu * 1000
    for name in arguments[1:]:
        cell = layout.cell(name)
        if cell is None or cell.bbox().empty():
            sys.stderr.write(f"bbox.py: {arguments[0]} has no drawn cell {name}\n")
            return 1
        box = cell.bbox()
        values = [round(value * scale) for value in (box.left, box.bottom, box.right, box.top)]
        print(name, *values)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
