# Assemble a test block from built primitives

# Run as "python assemble_block.py SOURCE FOLDER KIT BLOCK M2 M3 LABEL ROW ...",
# with the layers as L/D and each ROW a comma list of primitives. It writes
# the files that lah::block writes into FOLDER/KIT. The routing is a metal 2
# branch from each top pin and a labelled metal 3 trunk in each channel, drawn
# to put metal at the boxes' edges and labels outside them, not to join nets.
import os
import shutil
import sys

import klayout.db as db

GAP = 2000
CHANNEL = 4000
MARGIN = 3000
TRUNK = 300


def layer_of(layout, text):
    number, datatype = (int(part) for part in text.split("/"))
    return layout.layer(number, datatype)


def top_pins(path):
    """The boxes of a record's pins at the top edge, in nanometres."""
    pins = []
    with open(path, encoding="ascii") as handle:
        for line in handle:
            words = line.split()
            if words[:1] == ["pin"] and words[3] == "top":
                pins.append([int(value) for value in words[4:8]])
    return pins


def main(arguments):
    if len(arguments) < 8:
        raise SystemExit("usage: assemble_block.py SOURCE FOLDER KIT BLOCK M2 M3 LABEL ROW ...")
    source, folder, kit, name, metal2, metal3, label = arguments[:7]
    rows = [row.split(",") for row in arguments[7:]]
    out = os.path.join(folder, kit)
    os.makedirs(os.path.join(out, "gds"), exist_ok=True)
    os.makedirs(os.path.join(out, name, "gds"), exist_ok=True)

    # copy each primitive's files beside the block
    for prim in (prim for row in rows for prim in row):
        shutil.copy(os.path.join(source, kit, "gds", prim + ".gds"), os.path.join(out, name, "gds"))
        for suffix in (".lah", ".spice"):
            shutil.copy(os.path.join(source, kit, prim + suffix), os.path.join(out, name))

    block = db.Layout()
    block.dbu = 0.001
    top = block.create_cell(name)
    wire, trunk_layer, text_layer = (layer_of(block, text) for text in (metal2, metal3, label))

    # place the rows from the bottom up, the first row at the top
    places = {}
    base = 0
    for index, row in enumerate(reversed(rows)):
        x, height, boxes = MARGIN, 0, []
        for prim in row:
            layout = db.Layout()
            layout.read(os.path.join(out, name, "gds", prim + ".gds"))
            if abs(layout.dbu - block.dbu) > 1e-12:
                raise SystemExit(f"assemble_block: {prim} is drawn on a grid of {layout.dbu} um, not 0.001 um")
            cell = block.create_cell(prim)
            cell.copy_tree(layout.cell(prim))
            box = cell.bbox()
            origin = (x - box.left, base - box.bottom)
            top.insert(db.CellInstArray(cell.cell_index(), db.Trans(*origin)))
            places[prim] = (origin, box.moved(*origin))
            boxes.append((prim, origin, box.moved(*origin)))
            x += box.width() + GAP
            height = max(height, box.height())

        # draw the channel's trunk and a branch from each top pin up to it
        middle = base + height + CHANNEL // 2
        top.shapes(trunk_layer).insert(db.Box(0, middle - TRUNK // 2, x, middle + TRUNK // 2))
        top.shapes(text_layer).insert(db.Text(f"trunk{index}", db.Trans(TRUNK // 2, middle)))
        for prim, origin, placed in boxes:
            for x0, y0, x1, y1 in top_pins(os.path.join(out, name, prim + ".lah")):
                top.shapes(wire).insert(db.Box(origin[0] + x0, placed.top, origin[0] + x1, middle))
        base += height + CHANNEL
    block.write(os.path.join(out, "gds", name + ".gds"))

    # write the block's record
    floorplan = " ".join("{" + " ".join(row) + "}" for row in rows)
    lines = [f"# block record of {name} on {kit}, written by tests/assemble_block.py from a test build",
             f"kit {kit}", "grid 5", f"call lah::block {name} -floorplan {{{floorplan}}}", f"block {name}"]
    for prim in (prim for row in rows for prim in row):
        (x, y), box = places[prim]
        lines.append(f"place {prim} {name}/{prim}.lah {x} {y} {box.left} {box.bottom} {box.right} {box.top}")
    with open(os.path.join(out, name + ".lah"), "w", encoding="ascii") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"assemble_block: wrote {name} on {kit} with {len(places)} primitives in {len(rows)} rows")


if __name__ == "__main__":
    main(sys.argv[1:])
