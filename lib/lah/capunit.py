# Unit capacitor abstract

# Reads one unit capacitor from a GDS file and writes the boxes of its
# dielectric, its bottom and top plate and all its shapes as a Tcl dict in
# nanometres. Runs under $PYTHON_EXE or inside klayout -zz.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from abstract import box_nm, extent_of, merged_region, read_arguments, read_cell, tcl_dict  # noqa: E402


def abstract(gds, cell_name, layers):
    layout, cell = read_cell(gds, cell_name, "capunit")
    dbu = layout.dbu

    # take the one capacitor and the plates that cover it
    items = {}
    cap = None
    for name in ("cap", "bottom", "top"):
        if name not in layers:
            raise SystemExit(f"capunit: no layer given for the {name}")
        region = merged_region(layout, cell, layers[name])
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
    items["ext"] = box_nm(extent_of(layout, cell), dbu)
    return tcl_dict(items) + "\n"


if __name__ == "__main__":
    gds, cell_name, out, layers = read_arguments("capunit", "capunit.py GDS CELL OUT cap=L/D bottom=L/D top=L/D")
    text = abstract(gds, cell_name, layers)
    with open(out, "w") as handle:
        handle.write(text)
