# Damage a built cell

# Run as "python damage.py GDS CELL OPERATION ...". The tests and the planted
# faults use it on copies, to show that lah::check finds each kind of damage.
#   drop INDEX                  delete a unit finger
#   move DX INDEX ...           move unit fingers by DX nanometres
#   lift DY INDEX ...           move unit fingers up by DY nanometres
#   narrow INDEX NM DIFF        make one finger's diffusion NM narrower
#   gap WHICH RING LAYER ...    cut the inner or outer loop of layer RING,
#                               and each LAYER, across its top side
#   corner WHICH RING LAYER ... cut the loop's top left corner, so that its
#                               left and top sides touch at one point only
#   cover WHICH RING LAYER      draw LAYER over the whole loop
#   strip WHICH RING LAYER      delete the shapes of LAYER on the loop
#   stub WHICH RING             add a short tap of layer RING below the loop
#   beside WHICH RING LAYER NM  add a square of LAYER 1 um on a side right of
#                               the loop, its right side NM right of the
#                               loop's, centred on the loop's height
#   unit INDEX BODY LAYER ...   delete each LAYER across the unit resistor
#                               whose body of layer BODY is INDEX-th
#   between INDEX BODY LAYER ...
#                               delete each LAYER in the gap right of it
#   trim INDEX BODY NM          make that body NM shorter at its top
#   unlabel NET                 delete every label of NET
#   slit INDEX BODY NM LAYER ...
#                               delete each LAYER in a band NM tall across
#                               the middle of that body, keeping the body
#   pare INDEX BODY NM LAYER ...
#                               delete each LAYER NM in from the right side
#                               of that body, over the body's height
#   inner INDEX LAYER ...       delete each LAYER inside unit INDEX's box
#   clip INDEX CAP NM LAYER ... delete each LAYER from NM inside the right
#                               side of unit INDEX's shape of layer CAP, out
#                               to the unit's box, over that shape's height
#   sever INDEX CAP NM LAYER NET LABEL
#                               cut LAYER in a band across unit INDEX NM
#                               below its shape of layer CAP, and label the
#                               part above NET on layer LABEL (- for none)
#   window X0 Y0 X1 Y1 LAYER ...
#                               delete each LAYER inside the box, given in
#                               nanometres
#   label NET LAYER X Y         add a label NET on LAYER at the point
#   inward NET LABEL METAL NM   cut METAL NM deep from the cell's edge across
#                               the pin that carries the label NET of layer
#                               LABEL, so that the pin ends short of the edge
#   relabel NET FROM TO         move every label NET from layer FROM to TO
#   stick LAYER SIDE NM         draw LAYER NM past the cell's top or bottom edge
#   twin NET LABEL DX DY        add a second label NET on layer LABEL, moved
#                               by DX and DY nanometres from the first
#   budge CELL DX DY            move the one instance of CELL by DX and DY
#                               nanometres
#   flat X0 Y0 X1 Y1 OPERATION ...
#                               flatten the cell and apply OPERATION to the
#                               shapes and labels inside the box alone
#   pluck SPOT BODY LAYER ...   delete each LAYER across the SPOT-th body of
#                               layer BODY, over the height of its row
#   below SPOT BODY LAYER ...   delete each LAYER in a band 100 nm tall across
#                               the middle of the gap below that body
#   detour SPOT BODY LAYER      cut LAYER as below does, and join the cut by a
#                               LAYER piece that reaches over the body beside
#                               it on the right
#   bridge SPOT BODY LAYER VIA NM METAL
#                               cut LAYER as below does, and join the cut on
#                               METAL through a square of VIA NM wide on
#                               either side of it
#   widen SPOT BODY LAYER NM    widen the LAYER in the gap below that body by
#                               NM on its right
#   column SPOT BODY NM         move every shape that stands wholly inside the
#                               column of that body, in every row, by NM in x
# INDEX counts unit fingers from the left from 0, or from the right from -1.
# SPOT counts the bodies of a folded string row by row from the top left
# from 0, or from the bottom right from -1.
# Layers are given as L/D.
import sys

import klayout.db as db

CUT = 1000
BAND = 100


def layer_of(layout, text):
    number, datatype = (int(part) for part in text.split("/"))
    return layout.layer(number, datatype)


def fingers(top):
    """Every unit instance of the top cell, left to right."""
    found = [inst for inst in top.each_inst()]
    if not found:
        raise SystemExit("damage: the cell has no unit instance")
    return sorted(found, key=lambda inst: (inst.trans.disp.x, inst.trans.disp.y))


def pick(top, index):
    units = fingers(top)
    position = int(index)
    if not -len(units) <= position < len(units):
        raise SystemExit(f"damage: no finger {index} among {len(units)}")
    return units[position]


def drop(layout, top, index):
    pick(top, index).delete()


def shift(top, dx, dy, indices):
    chosen = [pick(top, index) for index in indices]
    for inst in chosen:
        trans = inst.trans
        inst.trans = db.Trans(trans.rot, trans.is_mirror(), trans.disp.x + dx, trans.disp.y + dy)


def move(layout, top, dx, *indices):
    shift(top, int(dx), 0, indices)


def lift(layout, top, dy, *indices):
    shift(top, 0, int(dy), indices)


def narrow(layout, top, index, nanometres, diff):
    inst = pick(top, index)
    box = inst.bbox()
    inst.flatten()
    shapes = top.shapes(layer_of(layout, diff))
    inside = [shape for shape in shapes.each() if shape.bbox().inside(box)]
    if not inside:
        raise SystemExit("damage: the finger has no diffusion to narrow")
    for shape in inside:
        piece = shape.bbox()
        shape.box = db.Box(piece.left, piece.bottom, piece.right, piece.top - int(nanometres))


def loop_of(layout, top, which, ring):
    """The outer box and the hole's box of the inner or outer loop of a layer."""
    loops = [polygon for polygon in db.Region(top.shapes(layer_of(layout, ring))).merged().each()
             if polygon.holes()]
    if not loops:
        raise SystemExit("damage: the cell has no closed ring to cut")
    if which not in ("inner", "outer"):
        raise SystemExit(f"damage: pick the inner or the outer loop, not '{which}'")
    loops.sort(key=lambda polygon: polygon.bbox().area())
    chosen = loops[0] if which == "inner" else loops[-1]
    return chosen.bbox(), db.Polygon(list(chosen.each_point_hole(0))).bbox()


def cut(layout, top, box, layers):
    for text in layers:
        index = layer_of(layout, text)
        kept = db.Region(top.shapes(index)) - db.Region(box)
        top.shapes(index).clear()
        top.shapes(index).insert(kept)


def gap(layout, top, which, ring, *layers):
    outer, hole = loop_of(layout, top, which, ring)
    middle = outer.center().x
    cut(layout, top, db.Box(middle - CUT // 2, hole.top, middle + CUT // 2, outer.top), (ring,) + layers)


def corner(layout, top, which, ring, *layers):
    outer, hole = loop_of(layout, top, which, ring)
    cut(layout, top, db.Box(outer.left, hole.top, hole.left, outer.top), (ring,) + layers)


def cover(layout, top, which, ring, layer):
    outer, hole = loop_of(layout, top, which, ring)
    top.shapes(layer_of(layout, layer)).insert(outer)


def strip(layout, top, which, ring, layer):
    outer, hole = loop_of(layout, top, which, ring)
    shapes = top.shapes(layer_of(layout, layer))
    doomed = [shape for shape in shapes.each() if shape.bbox().overlaps(outer)
              and not shape.bbox().inside(hole)]
    if not doomed:
        raise SystemExit("damage: no shape of that layer sits on the loop")
    for shape in doomed:
        shapes.erase(shape)


def stub(layout, top, which, ring):
    outer, hole = loop_of(layout, top, which, ring)
    left = outer.left + outer.width() // 4
    top.shapes(layer_of(layout, ring)).insert(db.Box(left, outer.bottom - 100, left + 1000, outer.bottom))


def beside(layout, top, which, ring, layer, nanometres):
    outer, hole = loop_of(layout, top, which, ring)
    right = outer.right + int(nanometres)
    middle = outer.center().y // 5 * 5
    top.shapes(layer_of(layout, layer)).insert(db.Box(right - 1000, middle - 500, right, middle + 500))


def body(layout, top, index, layer):
    """The box of a unit resistor's body, counted from the left, in a flat cell."""
    top.flatten(-1, True)
    bodies = sorted((polygon.bbox() for polygon in db.Region(top.shapes(layer_of(layout, layer))).merged().each()),
                    key=lambda box: box.left)
    position = int(index)
    if not -len(bodies) <= position < len(bodies):
        raise SystemExit(f"damage: no resistor body {index} among {len(bodies)}")
    return bodies, position


def unit(layout, top, index, layer, *layers):
    bodies, position = body(layout, top, index, layer)
    box = bodies[position]
    span = top.bbox()
    cut(layout, top, db.Box(box.left, span.bottom, box.right, span.top), (layer,) + layers)


def between(layout, top, index, layer, *layers):
    bodies, position = body(layout, top, index, layer)
    if position in (-1, len(bodies) - 1):
        raise SystemExit("damage: the last body has no gap on its right")

    # reach as far as the layers reach over the two units, leaving out loops
    # so that the ring stays whole
    left, right = bodies[position], bodies[position + 1]
    columns = db.Region(db.Box(left.left, top.bbox().bottom, right.right, top.bbox().top))
    for text in layers:
        pieces = db.Region([polygon for polygon in db.Region(top.shapes(layer_of(layout, text))).merged().each()
                            if not polygon.holes()])
        reach = (pieces & columns).bbox()
        if reach.empty():
            raise SystemExit(f"damage: layer {text} has no shape over units {index} and next")
        cut(layout, top, db.Box(left.right, reach.bottom, right.left, reach.top), (text,))


def trim(layout, top, index, layer, nanometres):
    bodies, position = body(layout, top, index, layer)
    box = bodies[position]
    cut(layout, top, db.Box(box.left, box.top - int(nanometres), box.right, box.top), (layer,))


def slit(layout, top, index, layer, nanometres, *layers):
    bodies, position = body(layout, top, index, layer)
    box, half = bodies[position], int(nanometres) // 2
    middle = box.center().y
    cut(layout, top, db.Box(box.left, middle - half, box.right, middle + half), layers)


def pare(layout, top, index, layer, nanometres, *layers):
    bodies, position = body(layout, top, index, layer)
    box = bodies[position]
    cut(layout, top, db.Box(box.right - int(nanometres), box.bottom, box.right, box.top), layers)


def unit_box(layout, top, index):
    """Flatten one unit instance into the top cell and return its box."""
    inst = pick(top, index)
    box = inst.bbox()
    inst.flatten()
    return box


def inner(layout, top, index, *layers):
    cut(layout, top, unit_box(layout, top, index), layers)


def clip(layout, top, index, cap, nanometres, *layers):
    box = unit_box(layout, top, index)
    plate = (db.Region(top.shapes(layer_of(layout, cap))) & db.Region(box)).bbox()
    if plate.empty():
        raise SystemExit(f"damage: unit {index} has no shape of layer {cap}")
    cut(layout, top, db.Box(plate.right - int(nanometres), plate.bottom, box.right, plate.top), layers)


def sever(layout, top, index, cap, nanometres, layer, net, label):
    """Cut LAYER in a band NM below unit INDEX's shape of layer CAP, and
    label the cut-off part NET on layer LABEL, or leave it unlabelled for -."""
    box = unit_box(layout, top, index)
    plate = (db.Region(top.shapes(layer_of(layout, cap))) & db.Region(box)).bbox()
    if plate.empty():
        raise SystemExit(f"damage: unit {index} has no shape of layer {cap}")
    below = plate.bottom - int(nanometres)
    cut(layout, top, db.Box(box.left, below - 100, box.right, below), (layer,))
    if net != "-":
        middle = plate.center()
        top.shapes(layer_of(layout, label)).insert(db.Text(net, db.Trans(middle.x, middle.y)))


def window(layout, top, x0, y0, x1, y1, *layers):
    box = db.Box(int(x0), int(y0), int(x1), int(y1))
    for text in layers:
        if (db.Region(top.shapes(layer_of(layout, text))) & db.Region(box)).is_empty():
            raise SystemExit(f"damage: layer {text} has no shape in the window")
    cut(layout, top, box, layers)


def label(layout, top, net, layer, x, y):
    top.shapes(layer_of(layout, layer)).insert(db.Text(net, db.Trans(int(x), int(y))))


def unlabel(layout, top, net):
    top.flatten(-1, True)
    found = 0
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        doomed = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]
        for shape in doomed:
            shapes.erase(shape)
        found += len(doomed)
    if not found:
        raise SystemExit(f"damage: no label {net} to delete")


def outline(layout, top):
    """Bound every shape of the cell, labels left out."""
    box = db.Box()
    for index in layout.layer_indexes():
        box += db.Region(top.begin_shapes_rec(index)).bbox()
    return box


def labelled(layout, top, net, label):
    """The points of every label NET of one layer, in a flat cell."""
    top.flatten(-1, True)
    points = [shape.text_pos for shape in top.shapes(layer_of(layout, label)).each()
              if shape.is_text() and shape.text_string == net]
    if not points:
        raise SystemExit(f"damage: no label {net} on layer {label}")
    return points


def inward(layout, top, net, label, metal, nanometres):
    point = labelled(layout, top, net, label)[0]
    edge = outline(layout, top)
    pieces = [polygon for polygon in db.Region(top.shapes(layer_of(layout, metal))).merged().each()
              if polygon.inside(point)]
    if not pieces:
        raise SystemExit(f"damage: the label {net} lies on no shape of layer {metal}")
    reach, depth = pieces[0].bbox(), int(nanometres)
    if reach.top == edge.top:
        band = db.Box(reach.left, edge.top - depth, reach.right, edge.top)
    elif reach.bottom == edge.bottom:
        band = db.Box(reach.left, edge.bottom, reach.right, edge.bottom + depth)
    else:
        raise SystemExit(f"damage: the pin of {net} reaches neither edge of the cell")
    column = (db.Region(pieces[0]) & db.Region(band)).bbox()
    cut(layout, top, column, (metal,))


def relabel(layout, top, net, source, target):
    labelled(layout, top, net, source)
    shapes = top.shapes(layer_of(layout, source))
    moved = [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]
    for shape in moved:
        top.shapes(layer_of(layout, target)).insert(shape.text)
        shapes.erase(shape)


def stick(layout, top, layer, side, nanometres):
    edge = outline(layout, top)
    middle, depth = edge.center().x, int(nanometres)
    if side == "top":
        box = db.Box(middle - 500, edge.top - 500, middle + 500, edge.top + depth)
    elif side == "bottom":
        box = db.Box(middle - 500, edge.bottom - depth, middle + 500, edge.bottom + 500)
    else:
        raise SystemExit(f"damage: pick the top or the bottom edge, not '{side}'")
    top.shapes(layer_of(layout, layer)).insert(box)


def twin(layout, top, net, label, dx, dy):
    point = labelled(layout, top, net, label)[0]
    top.shapes(layer_of(layout, label)).insert(db.Text(net, db.Trans(point.x + int(dx), point.y + int(dy))))


def budge(layout, top, cell, dx, dy):
    found = [inst for inst in top.each_inst() if inst.cell.name == cell]
    if len(found) != 1:
        raise SystemExit(f"damage: {len(found)} instances of {cell}, not one")
    trans = found[0].trans
    found[0].trans = db.Trans(trans.rot, trans.is_mirror(), trans.disp.x + int(dx), trans.disp.y + int(dy))


def flat(layout, top, x0, y0, x1, y1, operation, *arguments):
    if operation not in OPERATIONS or operation == "flat":
        raise SystemExit(f"damage: flat cannot apply '{operation}'")
    top.flatten(-1, True)
    box = db.Box(int(x0), int(y0), int(x1), int(y1))

    # lift the box's shapes into a cell of their own, damage it and flatten it back
    part = layout.create_cell(top.name + "_part")
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        inside = [shape for shape in shapes.each() if shape.bbox().inside(box)]
        for shape in inside:
            part.shapes(index).insert(shape)
        for shape in inside:
            shapes.erase(shape)
    if part.is_empty():
        raise SystemExit("damage: the box holds no shape")
    OPERATIONS[operation](layout, part, *arguments)
    top.insert(db.CellInstArray(part.cell_index(), db.Trans()))
    top.flatten(-1, True)


def spot(layout, top, index, layer):
    """The rows of resistor bodies from the top, each from the left, and
    the row and the place in it of the SPOT-th body, in a flat cell."""
    top.flatten(-1, True)
    rows = {}
    for polygon in db.Region(top.shapes(layer_of(layout, layer))).merged().each():
        box = polygon.bbox()
        rows.setdefault(box.center().y, []).append(box)
    rows = [sorted(rows[y], key=lambda box: box.left) for y in sorted(rows, reverse=True)]
    spots = [(row, place) for row, boxes in enumerate(rows) for place in range(len(boxes))]
    position = int(index)
    if not -len(spots) <= position < len(spots):
        raise SystemExit(f"damage: no resistor body {index} among {len(spots)}")
    row, place = spots[position]
    return rows, row, place


def pluck(layout, top, index, layer, *layers):
    rows, row, place = spot(layout, top, index, layer)
    box, span = rows[row][place], top.bbox()

    # reach halfway to the rows above and below, or out to the cell's edge
    ceiling = (box.top + rows[row - 1][0].bottom) // 2 if row > 0 else span.top
    floor = (box.bottom + rows[row + 1][0].top) // 2 if row < len(rows) - 1 else span.bottom
    cut(layout, top, db.Box(box.left, floor, box.right, ceiling), (layer,) + layers)


def gap_below(layout, top, index, layer):
    """The row of the SPOT-th body, and a band BAND tall across that body's
    width in the middle of the gap between it and the body under it."""
    rows, row, place = spot(layout, top, index, layer)
    if row == len(rows) - 1:
        raise SystemExit("damage: a body of the bottom row has no gap below it")
    box = rows[row][place]
    under = [other for other in rows[row + 1] if other.left < box.right and box.left < other.right]
    if not under:
        raise SystemExit(f"damage: no body stands under body {index}")
    middle = (box.bottom + under[0].top) // 2
    return rows[row], db.Box(box.left, middle - BAND // 2, box.right, middle + BAND // 2)


def below(layout, top, index, layer, *layers):
    row, band = gap_below(layout, top, index, layer)
    cut(layout, top, band, layers)


def detour(layout, top, index, layer, metal):
    row, band = gap_below(layout, top, index, layer)
    beside = [other for other in row if other.left > band.right]
    if not beside:
        raise SystemExit(f"damage: body {index} has no body beside it on the right")
    cut(layout, top, band, (metal,))
    top.shapes(layer_of(layout, metal)).insert(db.Box(band.left, band.bottom - BAND, beside[0].right, band.top + BAND))


def bridge(layout, top, index, layer, lower, via, nanometres, upper):
    row, band = gap_below(layout, top, index, layer)
    cut(layout, top, band, (lower,))

    # stand a via on the lower metal either side of the cut, and join the two on the upper metal
    size, centre = int(nanometres), band.center().x
    left, right = centre - size // 2, centre + size // 2
    for y in (band.bottom - size, band.top):
        top.shapes(layer_of(layout, via)).insert(db.Box(left, y, right, y + size))
    margin = BAND // 2
    top.shapes(layer_of(layout, upper)).insert(db.Box(left - margin, band.bottom - size - margin,
                                                       right + margin, band.top + size + margin))


def widen(layout, top, index, layer, metal, nanometres):
    band = gap_below(layout, top, index, layer)[1]
    rows, place_row, place = spot(layout, top, index, layer)
    under = [other for other in rows[place_row + 1] if other.left < band.right and band.left < other.right][0]
    box = rows[place_row][place]
    metal_region = db.Region(top.shapes(layer_of(layout, metal))) & db.Region(db.Box(band.left, under.top, band.right, box.bottom))
    link = metal_region.merged().bbox()
    if link.empty():
        raise SystemExit(f"damage: no {metal} in the gap below body {index}")
    top.shapes(layer_of(layout, metal)).insert(db.Box(link.right, under.top, link.right + int(nanometres), box.bottom))


def column(layout, top, index, layer, nanometres):
    rows, row, place = spot(layout, top, index, layer)
    x = rows[row][place].center().x
    pitch = rows[row][1].left - rows[row][0].left
    span = top.bbox()
    window = db.Box(x - pitch // 2 + 1, span.bottom, x + pitch // 2 - 1, span.top)
    for layer_index in layout.layer_indexes():
        shapes = top.shapes(layer_index)
        for shape in [shape for shape in shapes.each() if shape.bbox().inside(window)]:
            shape.transform(db.Trans(int(nanometres), 0))


OPERATIONS = {"drop": drop, "move": move, "lift": lift, "narrow": narrow, "gap": gap,
              "corner": corner, "cover": cover, "strip": strip, "stub": stub, "beside": beside,
              "unit": unit, "between": between, "trim": trim, "unlabel": unlabel,
              "slit": slit, "pare": pare, "inner": inner, "clip": clip, "sever": sever,
              "window": window, "label": label,
              "inward": inward, "relabel": relabel, "stick": stick,
              "twin": twin, "budge": budge, "flat": flat,
              "pluck": pluck, "below": below, "detour": detour, "bridge": bridge,
              "widen": widen, "column": column}


def main(arguments):
    if len(arguments) < 3 or arguments[2] not in OPERATIONS:
        raise SystemExit(f"usage: damage.py GDS CELL {'|'.join(OPERATIONS)} ...")
    path, name, operation = arguments[:3]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        raise SystemExit(f"damage: {path} has no cell {name}")
    OPERATIONS[operation](layout, top, *arguments[3:])
    layout.write(path)
    print(f"damage: {operation} {' '.join(arguments[3:])} on {name} in {path}")


if __name__ == "__main__":
    main(sys.argv[1:])
