# Wiring capacitance from drawn shapes

# Run as "python wiring_cap.py GDS CELL NET|NET:LAYER:X:Y ..." with the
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

# SKY130 drawing layers, and the label layer of each metal
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "resistor": (66, 13),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "m1": (68, 20),
    "via": (68, 44), "m2": (69, 20), "via2": (69, 44), "m3": (70, 20),
    "via3": (70, 44), "capm": (89, 44), "m4": (71, 20), "via4": (71, 44),
    "m5": (72, 20), "rpm": (86, 20), "urpm": (79, 20),
}
LABELS = {(67, 5): "li", (68, 5): "m1", (69, 5): "m2", (70, 5): "m3", (71, 5): "m4", (72, 5): "m5"}

# conductors from the bottom, as Magic's plane order has them
STACK = ["active", "poly", "li", "m1", "m2", "m3", "m4", "m5"]
WIRES = STACK[1:]


def fail(message):
    raise SystemExit(f"wiring_cap: {message}")


def read_table(lines):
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
        missing = [layer for layer in WIRES if layer not in table[kind]]
        if missing:
            fail(f"no {kind} coefficient for {', '.join(missing)}")
    return table


def extract(layout, top):
    """Connect the conductors of the flattened cell and return them by name."""
    # flatten first, because the shapes of a net that lies inside one
    # instance come back in that instance's coordinates
    top.flatten(-1, True)
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    drawn = {name: l2n.make_polygon_layer(layout.layer(*pair), "drawn_" + name) for name, pair in LAYERS.items()}

    # Gates and resistor bodies are devices, so poly conducts only outside
    # resistor bodies and diffusion only outside poly. A via3 on the MIM top
    # plate lands on capm, and the rest on metal 3.
    layers = {
        "active": (drawn["diff"] + drawn["tap"]) - drawn["poly"],
        "poly": drawn["poly"] - drawn["resistor"],
        "via3_plate": drawn["via3"] & drawn["capm"],
        "via3_metal": drawn["via3"] - drawn["capm"],
    }
    for name, region in layers.items():
        l2n.register(region, name)
    for name in ("li", "m1", "m2", "m3", "m4", "m5", "licon", "mcon", "via", "via2", "via4", "capm"):
        layers[name] = drawn[name]
    joints = [("active", "licon", "li"), ("poly", "licon", "li"), ("li", "mcon", "m1"), ("m1", "via", "m2"),
              ("m2", "via2", "m3"), ("m3", "via3_metal", "m4"), ("capm", "via3_plate", "m4"), ("m4", "via4", "m5")]
    for lower, cut, upper in joints:
        for name in (lower, cut, upper):
            l2n.connect(layers[name])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    return l2n, layers, drawn


def locate(layout, top, request):
    """The layer and point of a net, from its label in the top cell or from a given point."""
    parts = request.split(":")
    if len(parts) == 4:
        net, layer, x, y = parts
        if layer not in LABELS.values():
            fail(f"no layer {layer} for net {net}")
        try:
            return net, layer, db.Point(int(x), int(y))
        except ValueError:
            fail(f"the point of net {net} is garbled: {request}")
    if len(parts) != 1:
        fail(f"give NET or NET:LAYER:X:Y, not {request}")
    for pair, layer in LABELS.items():
        index = layout.find_layer(*pair)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string == request:
                return request, layer, shape.text_pos
    fail(f"no label {request} in cell {top.name}")


def measure(l2n, layers, drawn, net, layer, point, table):
    probe = l2n.probe_net(layers[layer], point)
    if probe is None:
        fail(f"net {net} has no {layer} at ({point.x}, {point.y})")

    # take every conductor of the net, and of every net, merged
    full = {name: l2n.shapes_of_net(probe, layers[name], True).merged() for name in STACK}
    every = {name: layers[name].merged() for name in STACK}
    every["poly"] = (drawn["poly"] - drawn["resistor"]).merged()
    others = {name: every[name] - full[name] for name in STACK}

    # Poly over diffusion is a gate, whose capacitance is the transistor's.
    # Magic takes poly under a resistor implant for the resistor's contact
    # head, which has no wire capacitance either.
    own = dict(full)
    own["poly"] = full["poly"] - drawn["diff"] - drawn["rpm"] - drawn["urpm"]

    rows = []
    for level, name in enumerate(STACK):
        if name == "active" or own[name].is_empty():
            continue
        region = own[name]

        # go down through the layers below, each shielding what lies above it
        remaining = region
        overlap = 0.0
        for lower in reversed(STACK[:level]):
            overlap += (remaining & others[lower]).area() / 1e6 * table["overlap"].get((name, lower), 0.0)
            remaining = remaining - every[lower]
        ground = remaining.area() / 1e6 * table["area"][name]

        # add the other nets' wires above, under no layer in between
        shield = db.Region()
        for upper in STACK[level + 1:]:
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
    if len(arguments) < 3:
        fail("usage: wiring_cap.py GDS CELL NET|NET:LAYER:X:Y ...")
    path, name = arguments[:2]
    table = read_table(sys.stdin.read().splitlines())
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"cannot read {path}: {error}")
    top = layout.cell(name)
    if top is None:
        fail(f"{path} has no cell {name}")
    # find the nets before the instances' own labels are flattened into the cell
    found = [locate(layout, top, request) for request in arguments[2:]]
    l2n, layers, drawn = extract(layout, top)
    for net, layer, point in found:
        print(f"traced {net} from {layer} at ({point.x / 1000:g}, {point.y / 1000:g}) um", file=sys.stderr)
        for row in measure(l2n, layers, drawn, net, layer, point, table):
            print("layer %s %s %.4f %.4f %.4f %.5f %.5f %.5f %.5f" % row)


if __name__ == "__main__":
    main(sys.argv[1:])
