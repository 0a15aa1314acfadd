# Block GDS reader for the block drawing tests

# Run as "block_gds.py boxes GDS..." for each primitive's box, or as
# "block_gds.py summary BLOCK_GDS NAME PRIM=GDS..." for what a block holds.
import sys

import klayout.db as db

CUTS = {(29, 0): "via2", (49, 0): "via3"}
PINS = {(30, 2): "m3", (50, 2): "m4"}
TEXTS = {(30, 25): "m3", (50, 25): "m4"}


def read(path):
    layout = db.Layout()
    layout.read(path)
    return layout


def flat(layout, cell):
    """Give each layer of a cell's whole tree as one merged region."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index))
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region.merged()
    return regions


def boxes(paths):
    for path in paths:
        layout = read(path)
        for cell in layout.top_cells():
            box = cell.bbox()
            print(f"box {cell.name} {box.left} {box.bottom} {box.right} {box.top}")


def summary(path, name, prims):
    layout = read(path)
    print("top " + " ".join(sorted(cell.name for cell in layout.top_cells())))
    print(f"cells {layout.cells()}")
    top = layout.cell(name)
    if top is None:
        print(f"missing {name}")
        return

    # compare each placed primitive with its own GDS, layer by layer
    for instance in top.each_inst():
        child = layout.cell(instance.cell_index)
        x, y = instance.trans.disp.x, instance.trans.disp.y
        print(f"instance {child.name} {x} {y}")
        if child.name not in prims:
            continue
        source = read(prims[child.name])
        own = flat(source, source.cell(child.name))
        placed = flat(layout, child)
        differing = sorted(key for key in set(own) | set(placed)
                           if key not in own or key not in placed or not (own[key] ^ placed[key]).is_empty())
        print(f"same {child.name}" if not differing else
              f"differs {child.name} " + " ".join(f"{layer}/{datatype}" for layer, datatype in differing))

    # list the cuts, pins and texts that the top cell draws itself
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                kind = "text" if key in TEXTS else "pintext" if key in PINS else "other"
                print(f"{kind} {info.layer}/{info.datatype} {shape.text_string} {shape.text_pos.x} {shape.text_pos.y}")
                continue
            box = shape.bbox()
            if key in CUTS:
                print(f"cut {CUTS[key]} {box.width()} {box.height()} {box.center().x} {box.center().y}")
            elif key in PINS:
                print(f"pin {PINS[key]} {box.left} {box.bottom} {box.right} {box.top}")


if len(sys.argv) >= 3 and sys.argv[1] == "boxes":
    boxes(sys.argv[2:])
elif len(sys.argv) >= 4 and sys.argv[1] == "summary":
    summary(sys.argv[2], sys.argv[3], dict(item.split("=", 1) for item in sys.argv[4:]))
else:
    sys.stderr.write("usage: block_gds.py boxes GDS... | summary BLOCK_GDS NAME PRIM=GDS...\n")
    sys.exit(2)
