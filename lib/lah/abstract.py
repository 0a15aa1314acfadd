# Unit device abstract

# Reads one unit transistor from a GDS file and writes its box and terminals
# as a Tcl dict in nanometres. Runs under $PYTHON_EXE or inside klayout -zz.
import os
import sys

try:
    import klayout.db as db
except ImportError:
    import pya as db


def nm(value, dbu):
    return int(round(value * dbu * 1000))


def box_nm(box, dbu):
    return [nm(box.left, dbu), nm(box.bottom, dbu), nm(box.right, dbu), nm(box.top, dbu)]


def read_cell(gds, cell_name, tool):
    """Read a GDS file and find one cell in it, naming the tool in the refusal."""
    layout = db.Layout()
    layout.read(gds)
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"{tool}: no cell {cell_name} in {gds}")
    return layout, cell


def merged_region(layout, cell, layer):
    """Merge the shapes of one layer of a cell and its children, empty where the layout lacks the layer."""
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def extent_of(layout, cell, skipped=()):
    """Bound the shapes of every layer but the skipped ones."""
    extent = db.Box()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) in skipped:
            continue
        extent += db.Region(cell.begin_shapes_rec(index)).bbox()
    return extent


def tcl_dict(items):
    """Write boxes in nanometres as the words of a Tcl dict."""
    return " ".join(f"{key} {{{' '.join(str(v) for v in value)}}}" for key, value in items.items())


def abstract(gds, cell_name, layers):
    well_names = {name for name in layers if name.endswith("well")}
    wells = {layers[name] for name in well_names}
    layout, cell = read_cell(gds, cell_name, "abstract")
    dbu = layout.dbu

    # collect each named layer, merged
    regions = {name: merged_region(layout, cell, layer) for name, layer in layers.items()}
    for name in ("diff", "poly", "m1"):
        if regions[name].is_empty():
            raise SystemExit(f"abstract: cell {cell_name} has no {name} shapes")

    # find source, drain and gate contact on metal 1
    diff = regions["diff"].bbox()
    middle = (diff.left + diff.right) / 2
    terminals = {}
    for polygon in regions["m1"].each():
        box = polygon.bbox()
        if box.bottom >= diff.top:
            key = "g"
        elif box.top <= diff.bottom:
            raise SystemExit(f"abstract: cell {cell_name} has metal 1 below its diffusion")
        elif box.right <= middle:
            key = "s"
        elif box.left >= middle:
            key = "d"
        else:
            raise SystemExit(f"abstract: cell {cell_name} has metal 1 across its gate")
        if key in terminals:
            raise SystemExit(f"abstract: cell {cell_name} has two metal 1 shapes for terminal {key}")
        terminals[key] = box
    for key in ("s", "d", "g"):
        if key not in terminals:
            raise SystemExit(f"abstract: cell {cell_name} has no metal 1 for terminal {key}")

    # bound every shape but the wells
    extent = extent_of(layout, cell, wells)

    items = {
        "diff": box_nm(diff, dbu),
        "poly": box_nm(regions["poly"].bbox(), dbu),
        "m1": box_nm(regions["m1"].bbox(), dbu),
        "ext": box_nm(extent, dbu),
    }
    for key, box in terminals.items():
        items[key] = box_nm(box, dbu)
    spans = []
    for name, region in regions.items():
        if name not in well_names and not region.is_empty():
            box = box_nm(region.bbox(), dbu)
            spans.append(f"{name} {{{box[0]} {box[2]}}}")
    return f"{tcl_dict(items)} span {{{' '.join(spans)}}}\n"


def resistor(gds, cell_name, layers):
    """Read one unit resistor: its body, its two heads on metal 1 and its box."""
    layout, cell = read_cell(gds, cell_name, "abstract")
    dbu = layout.dbu
    body = merged_region(layout, cell, layers["resbody"])
    metal = merged_region(layout, cell, layers["m1"])
    if body.count() != 1 or metal.count() != 2:
        raise SystemExit(f"abstract: cell {cell_name} needs one resistor body and two heads on metal 1, "
                         f"found {body.count()} and {metal.count()}")

    # tell the heads apart by their side of the body
    box = body.bbox()
    heads = sorted((polygon.bbox() for polygon in metal.each()), key=lambda head: head.bottom)
    if heads[0].center().y >= box.bottom or heads[1].center().y <= box.top:
        raise SystemExit(f"abstract: cell {cell_name} has its heads beside its body, not below and above it")
    extent = extent_of(layout, cell)
    items = {"body": box_nm(box, dbu), "bottom": box_nm(heads[0], dbu), "top": box_nm(heads[1], dbu),
             "m1": box_nm(metal.bbox(), dbu), "ext": box_nm(extent, dbu)}
    return f"{tcl_dict(items)}\n"


def parse_layer(text):
    try:
        name, pair = text.split("=")
        number, datatype = pair.split("/")
        return name, (int(number), int(datatype))
    except ValueError:
        raise SystemExit(f"abstract: layer argument {text!r} is not name=L/D")


def read_arguments(tool, usage):
    """Take the GDS file, the cell, the output and the layers from the command line."""
    if len(sys.argv) < 5:
        raise SystemExit(f"usage: {usage}")
    gds, cell_name, out = sys.argv[1:4]
    layers = dict(parse_layer(item) for item in sys.argv[4:])
    if not os.path.isfile(gds):
        raise SystemExit(f"{tool}: no GDS file {gds}")
    return gds, cell_name, out, layers


if __name__ == "__main__":
    gds, cell_name, out, layers = read_arguments(
        "abstract", "abstract.py GDS CELL OUT name=L/D ... (names ending in well are wells; resbody=L/D reads a unit resistor)")

    # write the abstract only once it is whole
    if "resbody" in layers:
        text = resistor(gds, cell_name, layers)
    else:
        text = abstract(gds, cell_name, layers)
    with open(out, "w") as handle:
        handle.write(text)
