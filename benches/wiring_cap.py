# Wiring capacitance from drawn shapes

# Run as "python wiring_cap.py KIT GDS CELL NET|NET:LAYER:X:Y ..." with the
# coefficient table on standard input, one line each of
#   area LAYER VALUE                 aF/um2 to the substrate
#   perimeter LAYER VALUE            aF/um of fringe to the substrate
#   sidewall LAYER VALUE OFFSET      aF/um at VALUE / (space + OFFSET) um
#   overlap UPPER LOWER VALUE        aF/um2 between two layers
# A bare NET is found by its label in the top cell, and NET:LAYER:X:Y by a
# point in nanometres on a layer. For each net and layer it prints
#   layer NET LAYER AREA PERIMETER FACING GROUND OVERLAP FRINGE SIDE
# with the area in um2, the lengths in um and the four parts in fF.
import sys

import klayout.db as db


def sky130_conductors(drawn):
    """SKY130's conductors and cuts, the joints between them, and the poly of its devices."""
    # Gates and resistor bodies are devices, so poly conducts only outside
    # resistor bodies and diffusion only outside poly. A via3 on the MIM top
    # plate lands on capm, and the rest on metal 3.
    layers = {
        "active": (drawn["diff"] + drawn["tap"]) - drawn["poly"],
        "poly": drawn["poly"] - drawn["resistor"],
        "via3_plate": drawn["via3"] & drawn["capm"],
        "via3_metal": drawn["via3"] - drawn["capm"],
    }
    plain = ("li", "m1", "m2", "m3", "m4", "m5", "licon", "mcon", "via", "via2", "via4", "capm")
    joints = [("active", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "m1"), ("m1", "via", "m2"),
              ("m2", "via2", "m3"), ("m3", "via3_metal", "m4"), ("capm", "via3_plate", "m4"), ("m4", "via4", "m5")]

    # Poly over diffusion is a gate, whose capacitance is the transistor's.
    # Magic takes poly under a resistor implant for the resistor's contact
    # head, which has no wire capacitance either.
    devices = drawn["diff"] + drawn["rpm"] + drawn["urpm"]
    return layers, plain, joints, devices


def sg13g2_conductors(drawn):
    """SG13G2's conductors and cuts, the joints between them, and the poly of its devices."""
    # Magic's cifin takes poly under PolyRes, RES or SalBlock with EXTBlock for
    # a resistor body, and a metal's pin shapes for the metal. A TopVia1 or
    # Vmim on the MIM top plate lands on the plate, and the rest on metal 5.
    metals = ("m1", "m2", "m3", "m4", "m5", "tm1", "tm2")
    layers = {name: drawn[name] + drawn[name + "_pin"] for name in metals}
    layers.update({
        "active": drawn["diff"] - drawn["poly"],
        "poly": drawn["poly"] - drawn["polyres"] - drawn["resdef"] - (drawn["salblock"] & drawn["extblock"]),
        "topvia1_plate": (drawn["topvia1"] + drawn["vmim"]) & drawn["mim"],
        "topvia1_metal": drawn["topvia1"] - drawn["mim"],
    })
    plain = ("cont", "via1", "via2", "via3", "via4", "topvia2", "mim")
    joints = [("active", "cont", "m1"), ("poly", "cont", "m1"), ("m1", "via1", "m2"), ("m2", "via2", "m3"),
              ("m3", "via3", "m4"), ("m4", "via4", "m5"), ("m5", "topvia1_metal", "tm1"),
              ("mim", "topvia1_plate", "tm1"), ("tm1", "topvia2", "tm2")]

    # Poly over diffusion is a gate, whose capacitance is the transistor's.
    # A resistor's contact heads are plain poly to Magic here.
    return layers, plain, joints, drawn["diff"]


# Each kit gives its drawing layers, the label layer of each metal, its
# conductors from the bottom as Magic's plane order has them, and the wires
# among them. Diffusion and SG13G2's MIM top plate carry no wire
# capacitance but shield the layers above them from those below.
KITS = {
    "sky130": {
        "layers": {
            "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "resistor": (66, 13),
            "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
            "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
            "via3": (70, 44), "capm": (89, 44), "m4": (71, 20), "via4": (71, 44),
            "m5": (72, 20), "rpm": (86, 20), "urpm": (79, 20),
        },
        "labels": {(67, 5): "li", (68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4", (72, 5): "m5"},
        "stack": ["active", "poly", "li", "m1", "m2", "m3", "m4", "m5"],
        "wires": ["poly", "li", "m1", "m2", "m3", "m4", "m5"],
        "conductors": sky130_conductors,
    },
    "sg13g2": {
        "layers": {
            "diff": (1, 0), "poly": (5, 0), "polyres": (128, 0), "resdef": (24, 0), "salblock": (28, 0),
            "extblock": (111, 0), "cont": (6, 0), "m1": (8, 0), "m1_pin": (8, 2), "via1": (19, 0),
            "m2": (10, 0), "m2_pin": (10, 2), "via2": (29, 0), "m3": (30, 0), "m3_pin": (30, 2),
            "via3": (49, 0), "m4": (50, 0), "m4_pin": (50, 2), "via4": (66, 0), "m5": (67, 0),
            "m5_pin": (67, 2), "mim": (36, 0), "vmim": (129, 0), "topvia1": (125, 0), "tm1": (126, 0),
            "tm1_pin": (126, 2), "topvia2": (133, 0), "tm2": (134, 0), "tm2_pin": (134, 2),
        },
        "labels": {(8, 25): "m1", (10, 25): "m2", (30, 25): "m3", (50, 25): "m4", (67, 25): "m5",
                   (126, 25): "tm1", (134, 25): "tm2"},
        "stack": ["active", "poly", "m1", "m2", "m3", "m4", "m5", "mim", "tm1", "tm2"],
        "wires": ["poly", "m1", "m2", "m3", "m4", "m5", "tm1", "tm2"],
        "conductors": sg13g2_conductors,
    },
}


def fail(message):
    raise SystemExit(f"wiring_cap: {message}")


def read_table(lines, wires):
    table = {"area": {}, "perimeter": {}, "sidewall": {}, "overlap": {}}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            kind = fields[0]
            if kind in ("area", "perimeter") and len(fields) == 3:
                table[kind][fields[1]] = float(fields[2])
            elif kind == "sidewall" and len(fields) == 4:
                table[kind][fields[1]] = (float(fields[2]), float(fields[3]))
            elif kind == "overlap" and len(fields) == 4:
                table[kind][(fields[1], fields[2])] = float(fields[3])
            else:
                raise ValueError
        except ValueError:
            fail(f"coefficient line {number} is garbled: {line.strip()}")
    for kind in ("area", "perimeter", "sidewall"):
        missing = [layer for layer in wires if layer not in table[kind]]
        if missing:
            fail(f"no {kind} coefficient for {', '.join(missing)}")
    return table


def extract(layout, top, kit):
    """Connect the conductors of the flattened cell and return them by name, with the poly of devices."""
    # flatten first, because the shapes of a net that lies inside one
    # instance come back in that instance's coordinates
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*pair), "drawn_" + name)
             for name, pair in kit["layers"].items()}
    layers, plain, joints, devices = kit["conductors"](drawn)
    for name, region in layers.items():
        l2n.register(region, name)
    for name in plain:
        layers[name] = drawn[name]
    for lower, cut, upper in joints:
        for name in (lower, cut, upper):
            l2n.connect(layers[name])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers, devices


def locate(layout, top, labels, request):
    """The layer and point of a net, from its label in the top cell or from a given point."""
    parts = request.split(":")
    if len(parts) == 4:
        net, layer, x, y = parts
        if layer not in labels.values():
            fail(f"no layer {layer} for net {net}")
        try:
            return net, layer, db.Point(int(x), int(y))
        except ValueError:
            fail(f"the point of net {net} is garbled: {request}")
    if len(parts) != 1:
        fail(f"give NET or NET:LAYER:X:Y, not {request}")
    for pair, layer in labels.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == request:
                return request, layer, shape.text_pos
    fail(f"no label {request} in cell {top.name}")


def measure(l2n, layers, devices, kit, net, layer, point, table):
    probe = l2n.probe_net(layers[layer], point)
    if probe is None:
        fail(f"net {net} has no {layer} at ({point.x}, {point.y})")

    # take every conductor of the net, and of every net, merged
    stack = kit["stack"]
    full = {name: l2n.shapes_of_net(probe, layers[name], True).merged() for name in stack}
    every = {name: layers[name].merged() for name in stack}
    others = {name: every[name] - full[name] for name in stack}

    # leave out the poly of devices
    own = dict(full)
    own["poly"] = full["poly"] - devices

    rows = []
    for level, name in enumerate(stack):
        if name not in kit["wires"] or own[name].is_empty():
            continue
        region = own[name]

        # go down through the layers below, each shielding what lies above it
        remaining = region
        overlap = 0.0
        for lower in reversed(stack[:level]):
            overlap += (remaining & others[lower]).area() / 1e6 * table["overlap"].get((name, lower), 0.0)
            remaining = remaining - every[lower]
        ground = remaining.area() / 1e6 * table["area"][name]

        # add the other nets' wires above, under no layer in between
        shield = db.Region()
        for upper in stack[level + 1:]:
            covered = (region & others[upper]) - shield
            overlap += covered.area() / 1e6 * table["overlap"].get((upper, name), 0.0)
            shield = shield + every[upper]

        # An edge that faces another net couples to it, as Magic's sidewall
        # term, and loses its fringe to the substrate. Past the space where
        # the two are equal, the edge keeps its fringe alone.
        fringe_per, (sidewall, offset) = table["perimeter"][name], table["sidewall"][name]
        reach = int(1000 * (sidewall / fringe_per - offset))
        side = 0.0
        facing = 0.0
        if reach > 0:
            pairs = region.separation_check(others[name], reach, False, db.Metrics.Projection)
            for pair in pairs.each():
                side += pair.first.length() / 1e3 * sidewall / (pair.distance() / 1e3 + offset)
            facing = pairs.first_edges().merged().length() / 1e3
        perimeter = region.perimeter() / 1e3
        fringe = max(0.0, perimeter - facing) * fringe_per
        rows.append((net, name, region.area() / 1e6, perimeter, facing,
                     ground / 1e3, overlap / 1e3, fringe / 1e3, side / 1e3))
    if not rows:
        fail(f"net {net} has no wire outside its devices")
    return rows


def main(arguments):
    if len(arguments) < 4:
        fail("usage: wiring_cap.py KIT GDS CELL NET|NET:LAYER:X:Y ...")
    if arguments[0] not in KITS:
        fail(f"no layer table for kit {arguments[0]}")
    kit = KITS[arguments[0]]
    path, name = arguments[1:3]
    table = read_table(sys.stdin.read().splitlines(), kit["wires"])
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        fail(f"{path} has no cell {name}")
    # find the nets before the instances' own labels are flattened into the cell
    found = [locate(layout, top, kit["labels"], request) for request in arguments[3:]]
    l2n, layers, devices = extract(layout, top, kit)
    for net, layer, point in found:
        print(f"traced {net} from {layer} at ({point.x / 1000:g}, {point.y / 1000:g}) um", file=sys.stderr)
        for row in measure(l2n, layers, devices, kit, net, layer, point, table):
            print("layer %s %s %.4f %.4f %.4f %.5f %.5f %.5f %.5f" % row)


if __name__ == "__main__":
    main(sys.argv[1:])
