# Unit capacitor abstract

# Reads one unit capacitor from a GDS file and writes the boxes of its
# dielectric, its bottom and top plate and all its shapes as a Tcl dict in
# nanometres. Runs under $PYTHON_EXE or inside klayout -zz.
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from abstract import box_nm, parse_layer  # noqa: E402


def abstract(gds, cell_name, layers):
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"capunit: no cell {cell_name} in {gds}")
    dbu = layout.dbu

    # take the one capacitor and the plates that cover it
    items = {}
    cap = None
    for name in ("cap", "bottom", "top"):
        if name not in layers:
            raise SystemExit(f"capunit: no layer given for the {name}")
        index = layout.find_layer(*layers[name])
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        if name == "cap":
            if region.count() != 1:
                raise SystemExit(f"capunit: cell {cell_name} has {region.count()} capacitors, not one")
            cap = region
        else:
            region = region.interacting(cap)
            if region.count() != 1:
                raise SystemExit(f"capunit: cell {cell_name} has no single {name} plate over its capacitor")
        items[name] = box_nm(region.bbox(), dbu)

    # bound every shape
    extent = db.Box()
    for index in layout.layer_indexes():
        extent += db.Region(cell.begin_shapes_rec(index)).bbox()
    items["ext"] = box_nm(extent, dbu)
    return " ".join(f"{key} {{{' '.join(str(v) for v in value)}}}" for key, value in items.items()) + "\n"


if __name__ == "__main__":
    if len(sys.argv) < 5:
        raise SystemExit("usage: capunit.py GDS CELL OUT cap=L/D bottom=L/D top=L/D")
    gds, cell_name, out = sys.argv[1:4]
    layers = dict(parse_layer(item) for item in sys.argv[4:])
    if not os.path.isfile(gds):
        raise SystemExit(f"capunit: no GDS file {gds}")
    text = abstract(gds, cell_name, layers)
    with open(out, "w") as handle:
        handle.write(text)
