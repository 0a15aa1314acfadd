# SG13G2 back end in KLayout

# Imported by the probe run and by each cell script that the placer writes.
# Lengths are in nanometres.
import hashlib
import os
import sys

import pya

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "psd": (14, 0),
    "nwell": (31, 0), "substrate": (40, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0),
}
GRID = 5
PINS = {"m1": (8, 2), "m2": (10, 2), "m3": (30, 2)}
CUT = {"cont": 160, "via1": 190, "via2": 190}
CUT_SPACE = {"cont": 180, "via1": 220, "via2": 220}
HEAD = {"cont_space_activ": 140, "poly_enclose": 70, "metal": 290, "metal_enclose": 50,
        "metal_space": 180}


def guarded(body):
    """Run a script's body, and fail the KLayout run on any refusal."""
    # klayout -zz exits with code 0 and prints nothing on SystemExit("text")
    try:
        body()
    except SystemExit as stop:
        if stop.code is None or isinstance(stop.code, int):
            raise
        sys.stderr.write(f"{stop.code}\n")
        sys.exit(1)


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


def layer(layout, name):
    number, datatype = LAYERS[name]
    return layout.layer(number, datatype)


def add_box(cell, layout, name, x0, y0, x1, y1):
    cell.shapes(layer(layout, name)).insert(pya.Box(x0, y0, x1, y1))


def unit_cell(layout, name, pcell, w, l):
    """Draw one finger from the kit's PCell with a gate contact above it."""
    cell = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", {
        "w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "ng": "1"})
    if device is None:
        raise SystemExit(f"sg13g2: the kit has no PCell {pcell}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

    # put the gate contact above the diffusion
    activ = pya.Region(device.begin_shapes_rec(layer(layout, "activ"))).bbox()
    poly = pya.Region(device.begin_shapes_rec(layer(layout, "gatpoly"))).bbox()
    if activ.empty() or poly.empty():
        raise SystemExit(f"sg13g2: PCell {pcell} w={w} l={l} drew no diffusion or gate")
    cx = (poly.left + poly.right) // 2 // GRID * GRID
    cut = CUT["cont"]
    half_metal = HEAD["metal"] // 2
    y0 = activ.top + HEAD["cont_space_activ"]

    # lift the contact clear of the source and drain metal, which a short
    # gate brings within the metal 1 space of the contact's metal
    space = HEAD["metal_space"]
    for metal in pya.Region(device.begin_shapes_rec(layer(layout, "m1"))).each():
        box = metal.bbox()
        if box.right > cx - half_metal - space and box.left < cx + half_metal + space:
            y0 = max(y0, box.top + space + HEAD["metal_enclose"])
    half_poly = cut // 2 + HEAD["poly_enclose"]
    add_box(cell, layout, "gatpoly", min(cx - half_poly, poly.left),
            min(y0 - HEAD["poly_enclose"], poly.top),
            max(cx + half_poly, poly.right), y0 + cut + HEAD["poly_enclose"])
    add_box(cell, layout, "cont", cx - cut // 2, y0, cx + cut // 2, y0 + cut)
    add_box(cell, layout, "m1", cx - half_metal, y0 - HEAD["metal_enclose"],
            cx + half_metal, y0 + cut + HEAD["metal_enclose"])
    return cell


def resistor_cell(layout, name, pcell, w, l):
    """Draw one unit resistor from the kit's PCell, straight and with no bend."""
    cell = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", {
        "w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u", "b": 0})
    if device is None:
        raise SystemExit(f"sg13g2: the kit has no PCell {pcell}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    return cell


# draw each PCell's unit by its own maker, transistors by default
UNIT_CELLS = {"rppd": resistor_cell}


def cuts(cell, layout, name, x0, y0, x1, y1):
    """Fill a rectangle with as many cuts as fit, centred."""
    size = CUT[name]
    pitch = size + CUT_SPACE[name]
    columns = max(1, (x1 - x0 - size) // pitch + 1)
    rows = max(1, (y1 - y0 - size) // pitch + 1)
    left = (x0 + x1 - (columns - 1) * pitch - size) // 2 // GRID * GRID
    bottom = (y0 + y1 - (rows - 1) * pitch - size) // 2 // GRID * GRID
    for column in range(columns):
        for row in range(rows):
            x = left + column * pitch
            y = bottom + row * pitch
            add_box(cell, layout, name, x, y, x + size, y + size)


def ring(cell, layout, kind, outer, width, metal):
    """Draw a closed tap ring with contacts and metal 1 all round."""
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x1, y0 + width, True), (x0, y1 - width, x1, y1, True),
             (x0, y0, x0 + width, y1, False), (x1 - width, y0, x1, y1, False)]
    inset = (width - metal) // 2
    cut_inset = (width - CUT["cont"]) // 2

    # start the side cuts a cut space past the top and bottom cuts, because
    # the corners would otherwise bring two cuts too close on the diagonal
    corner = cut_inset + CUT["cont"] + CUT_SPACE["cont"]
    for sx0, sy0, sx1, sy1, horizontal in sides:
        add_box(cell, layout, "activ", sx0, sy0, sx1, sy1)
        if kind == "ptap":
            add_box(cell, layout, "psd", sx0 - 30, sy0 - 30, sx1 + 30, sy1 + 30)
            add_box(cell, layout, "substrate", sx0, sy0, sx1, sy1)
        add_box(cell, layout, "m1", sx0 + inset, sy0 + inset, sx1 - inset, sy1 - inset)
        if horizontal:
            cuts(cell, layout, "cont", sx0 + width, sy0 + cut_inset, sx1 - width, sy1 - cut_inset)
        else:
            cuts(cell, layout, "cont", sx0 + cut_inset, sy0 + corner, sx1 - cut_inset, sy1 - corner)


def draw(plan, unit_spec, rules, gds):
    """Draw a placed primitive and write its GDS."""
    layout = new_layout()
    top = layout.create_cell(plan["name"])
    unit = UNIT_CELLS.get(unit_spec[1], unit_cell)(layout, *unit_spec)

    # place the unit fingers
    for role, orient, x, dy in plan["units"]:
        rotation = pya.Trans.M0 if orient == "MX" else pya.Trans.R0
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(rotation, x, dy)))

    # draw wells, wires, vias and rings
    if plan["well"]:
        add_box(top, layout, "nwell", *plan["well"])
    for name, x0, y0, x1, y1 in plan["rects"]:
        add_box(top, layout, name, x0, y0, x1, y1)
    for name, cx, cy in plan["vias"]:
        half = CUT[name] // 2
        add_box(top, layout, name, cx - half, cy - half, cx + half, cy + half)
    for kind, net, x0, y0, x1, y1 in plan["rings"]:
        ring(top, layout, kind, (x0, y0, x1, y1), rules["ring_width"], rules["ring_metal"])

    # label every port on its metal's pin layer
    for name, x, y, text in plan["labels"]:
        number, datatype = PINS[name]
        index = layout.layer(number, datatype)
        top.shapes(index).insert(pya.Box(x - 50, y - 50, x + 50, y + 50))
        top.shapes(index).insert(pya.Text(text, pya.Trans(x, y)))
    layout.write(gds)


def cap_unit_cell(layout, name, pcell, w, l):
    """Draw one unit capacitor from the kit's PCell in a cell of its own."""
    cell = layout.create_cell(name)
    device = layout.create_cell(pcell, "SG13_dev", {"w": f"{w / 1000:g}u", "l": f"{l / 1000:g}u"})
    if device is None:
        raise SystemExit(f"sg13g2: the kit has no PCell {pcell}")
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    return cell


def draw_cap(plan, unit_spec, table, gds):
    """Draw a placed capacitor array and write its GDS."""
    layout = new_layout()
    top = layout.create_cell(plan["name"])
    unit = cap_unit_cell(layout, *unit_spec)

    # place the unit capacitors
    for cell, column, row, x, y in plan["units"]:
        top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(x, y)))

    # draw wires and vias on the layers that the table names
    for metal, x0, y0, x1, y1 in plan["rects"]:
        top.shapes(layout.layer(*table["metals"][metal])).insert(pya.Box(x0, y0, x1, y1))
    for kind, cx, cy in plan["vias"]:
        (number, datatype), size = table["vias"][kind]
        half = size // 2
        top.shapes(layout.layer(number, datatype)).insert(pya.Box(cx - half, cy - half, cx + half, cy + half))

    # label every port over its whole pin, on its metal's pin layer
    for metal, x0, y0, x1, y1, text in plan["labels"]:
        index = layout.layer(*table["pins"][metal])
        top.shapes(index).insert(pya.Box(x0, y0, x1, y1))
        top.shapes(index).insert(pya.Text(text, pya.Trans((x0 + x1) // 2, (y0 + y1) // 2)))
    layout.write(gds)


def signatures(layout, top):
    """Describe each cell under a top cell by its shapes and its children's descriptions."""
    described = {}
    tree = set(top.called_cells()) | {top.cell_index()}
    for index in layout.each_cell_bottom_up():
        if index not in tree:
            continue
        cell = layout.cell(index)
        shapes = []
        for layer_index in layout.layer_indexes():
            info = layout.get_info(layer_index)
            found = sorted(shape.to_s() for shape in cell.shapes(layer_index).each())
            if found:
                shapes.append((info.layer, info.datatype, tuple(found)))
        children = sorted((described[instance.cell_index], str(instance.cplx_trans), str(instance.a),
                           str(instance.b), instance.na, instance.nb) for instance in cell.each_inst())
        text = repr((cell.name, tuple(shapes), tuple(children)))
        described[index] = hashlib.sha1(text.encode()).hexdigest()
    return described


def copy_primitive(block, path, name, copies):
    """Copy a primitive's cell tree from its own GDS, and reuse every cell copied before.

    A cell of an earlier file is reused only where its name and contents agree.
    A PCell variant takes the PCell's name in every file, whatever its
    parameters, so a cell of the same name but other contents is copied under a
    new name."""
    if not os.path.isfile(path):
        raise SystemExit(f"sg13g2: the GDS {path} of primitive {name} does not exist")
    source = pya.Layout()
    source.read(path)
    top = source.cell(name)
    if top is None:
        raise SystemExit(f"sg13g2: {path} holds no cell {name}")
    described = signatures(source, top)

    # copy from the leaves up, so that each parent finds its children copied
    mapped = {}
    for index in source.each_cell_bottom_up():
        if index not in described:
            continue
        cell = source.cell(index)
        key = (cell.name, described[index])
        if key not in copies:
            if index == top.cell_index() and block.has_cell(name):
                raise SystemExit(f"sg13g2: a cell named {name} is in the block already, with other contents")
            target = block.create_cell(block.unique_cell_name(cell.name))
            for layer_index in source.layer_indexes():
                target.shapes(block.layer(source.get_info(layer_index))).insert(cell.shapes(layer_index))
            for instance in cell.each_inst():
                array = instance.cell_inst.dup()
                array.cell_index = mapped[instance.cell_index]
                target.insert(array)
            copies[key] = target.cell_index()
        mapped[index] = copies[key]
    return mapped[top.cell_index()]


def box_of(layer_name, what, x0, y0, x1, y1):
    if x0 >= x1 or y0 >= y1 or any(value % GRID for value in (x0, y0, x1, y1)):
        raise SystemExit(f"sg13g2: {what} on {layer_name} ({x0} {y0} {x1} {y1}) is empty or off the {GRID} nm grid")
    return pya.Box(x0, y0, x1, y1)


def draw_block(plan, table, gds):
    """Place a block's primitive cells, draw its routing and pins, and write its GDS."""
    layout = new_layout()
    top = layout.create_cell(plan["name"])

    # place each primitive at its offset
    copies = {}
    for name, path, x, y in plan["cells"]:
        index = copy_primitive(layout, path, name, copies)
        top.insert(pya.CellInstArray(index, pya.Trans(x, y)))

    # draw the wires and the via cuts
    metals = table["metals"]
    for metal, x0, y0, x1, y1 in plan["rects"]:
        if metal not in metals:
            raise SystemExit(f"sg13g2: a block wire is on {metal}, not on one of {', '.join(metals)}")
        top.shapes(layout.layer(*metals[metal])).insert(box_of(metal, "a wire", x0, y0, x1, y1))
    for kind, cx, cy in plan["vias"]:
        if kind not in table["vias"]:
            raise SystemExit(f"sg13g2: a block via is a {kind}, not one of {', '.join(table['vias'])}")
        pair, size = table["vias"][kind]
        half = size // 2
        top.shapes(layout.layer(*pair)).insert(box_of(kind, "a cut", cx - half, cy - half, cx + half, cy + half))

    # draw each port as a pin with its text on the pin layer, which Magic reads
    # as a port, and again on the text layer, which the kit's LVS deck reads
    for metal, x0, y0, x1, y1, text in plan["labels"]:
        if metal not in table["pins"]:
            raise SystemExit(f"sg13g2: the pin {text} is on {metal}, not on one of {', '.join(table['pins'])}")
        pin = layout.layer(*table["pins"][metal])
        top.shapes(pin).insert(box_of(metal, f"the pin {text}", x0, y0, x1, y1))
        centre = pya.Trans((x0 + x1) // 2, (y0 + y1) // 2)
        top.shapes(pin).insert(pya.Text(text, centre))
        top.shapes(layout.layer(*table["texts"][metal])).insert(pya.Text(text, centre))
    layout.write(gds)
