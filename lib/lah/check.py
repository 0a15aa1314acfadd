# Layout rules of lah::check

# Run by lah::check as "python check.py GDS RECORD kit=KIT LAYER=L/D ... stack=A:B,...".
# It prints one line per finding and exits 0 when clean, 1 when a rule
# fails and 2 when an input cannot be read.
import collections
import math
import os
import sys

import klayout.db as db

# how far a gap in a ring may reach and still be found, in nanometres
GAP_REACH = 1000


class Unreadable(Exception):
    """An input that cannot be read, which is never a pass."""


def number(text, what, path):
    try:
        return int(text)
    except ValueError:
        raise Unreadable(f"{path}: {what} '{text}' is no whole number") from None


# read a single device as the primitive that places it alike
DEVICE_TYPES = {"mos": "transistor", "res": "resarray", "cap": "caparray"}


def read_record(path):
    """Read a call record into its kit, grid and primitives."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise Unreadable(f"cannot read record {path}: {error}") from None
    record = {"kit": None, "grid": None, "calls": [], "primitives": [], "places": []}
    prim = None
    for index, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key, rest = words[0], words[1:]
        where = f"{path} line {index}"
        if key == "kit" and len(rest) == 1:
            record["kit"] = rest[0]
        elif key == "grid" and len(rest) == 1:
            record["grid"] = number(rest[0], "grid", where)
        elif key == "call" and rest:
            record["calls"].append(" ".join(rest))
        elif key == "block" and len(rest) == 1 and "block" not in record and not record["primitives"]:
            record["block"] = rest[0]
        elif key == "place" and "block" in record:
            record["places"].append(read_place(rest, where, line, record["places"]))
        elif key == "primitive" and len(rest) == 2 and "block" not in record:
            prim = {"name": rest[0], "type": rest[1], "roles": {}, "rings": []}
            record["primitives"].append(prim)
        elif prim is None:
            raise Unreadable(f"{where}: '{line}' comes before any primitive or is unknown")
        elif key == "kind" and prim["type"] == "device" and len(rest) == 1 and rest[0] in DEVICE_TYPES:
            prim["kind"] = rest[0]
            prim["type"] = DEVICE_TYPES[rest[0]]
            if rest[0] == "res":
                prim["taps"] = {}
        elif key == "device" and len(rest) == 2:
            prim["model"], prim["class"] = rest
        elif key == "finger" and len(rest) == 2:
            prim["w"] = number(rest[0], "finger width", where)
            prim["l"] = number(rest[1], "finger length", where)
        elif key == "dummies" and len(rest) == 1:
            prim["dummies"] = number(rest[0], "dummies", where)
        elif key == "centroid" and rest in (["0"], ["1"]):
            prim["centroid"] = rest == ["1"]
        elif key == "row" and len(rest) == 1:
            prim["row"] = rest[0]
        elif key == "role" and len(rest) == 5:
            role, gate, drain, source, count = rest
            prim["roles"][role] = {"gate": gate, "sides": sorted((drain, source)),
                                   "count": number(count, "role count", where)}
        elif key in ("ring", "shield") and len(rest) == 2:
            prim["rings"].append({"what": key, "kind": rest[0], "net": rest[1]})
        elif key == "ports" and rest:
            prim["ports"] = rest
        elif key == "pin" and len(rest) == 7 and rest[2] in ("top", "bottom"):
            net, layer, side = rest[:3]
            box = [number(value, "pin corner", where) for value in rest[3:]]
            prim.setdefault("pins", []).append({"net": net, "layer": layer, "side": side, "box": box})
        elif prim["type"] == "resarray" and key in STRING_KEYS:
            read_string_line(prim, key, rest, where, line)
        elif prim["type"] == "caparray" and key in CAP_KEYS:
            read_cap_line(prim, key, rest, where, line)
        else:
            raise Unreadable(f"{where}: cannot read '{line}'")

    # refuse a record that misses a part
    if record["kit"] is None or record["grid"] is None:
        raise Unreadable(f"{path}: the record names no kit or grid")
    if "block" in record:
        if not record["places"]:
            raise Unreadable(f"{path}: the record of block {record['block']} has no place line")
        return record
    if not record["primitives"]:
        raise Unreadable(f"{path}: the record holds no primitive")
    for prim in record["primitives"]:
        if prim["type"] == "caparray":
            check_cap_record(prim, path)
            continue
        if prim["type"] == "resarray":
            needed, roles = ("model", "w", "l", "dummies", "units", "taps", "ends"), 0
        elif prim["type"] in ("pair", "mirror", "transistor"):
            needed, roles = ("model", "w", "l", "dummies", "centroid", "row"), 1 if "kind" in prim else 2
        else:
            raise Unreadable(f"{path}: primitive {prim['name']} is of no known type '{prim['type']}'")
        for key in needed:
            if key not in prim:
                raise Unreadable(f"{path}: primitive {prim['name']} has no '{key}' line")
        if len(prim["roles"]) < roles or not prim["rings"] or prim["rings"][0]["what"] != "ring":
            raise Unreadable(f"{path}: primitive {prim['name']} needs {roles} roles or more and its ring")
        if prim["type"] == "resarray" and any(not 0 < units < prim["units"] for units in prim["taps"].values()):
            raise Unreadable(f"{path}: primitive {prim['name']} has a tap outside its string of {prim['units']} units")
        if prim["rings"][0]["kind"] not in ("ntap", "ptap"):
            raise Unreadable(f"{path}: ring kind '{prim['rings'][0]['kind']}' is unknown")
    return record


def read_place(rest, where, line, places):
    """Read one place line of a block record: PRIM RECORD X Y X0 Y0 X1 Y1 in nanometres."""
    if len(rest) != 8:
        raise Unreadable(f"{where}: cannot read '{line}', which needs PRIM RECORD X Y X0 Y0 X1 Y1")
    name, record = rest[:2]
    x, y, *box = (number(value, "place coordinate", where) for value in rest[2:])
    if box[0] >= box[2] or box[1] >= box[3]:
        raise Unreadable(f"{where}: the box of {name} {spot(box)} is empty")
    if any(place["name"] == name for place in places):
        raise Unreadable(f"{where}: {name} is placed a second time")
    return {"name": name, "record": record, "x": x, "y": y, "box": box}


def read_layer(argument, name, value, layers, labels):
    """Put one NAME=L/D argument among the layers, or among the labels where NAME ends in .label."""
    try:
        layer, datatype = (int(part) for part in value.split("/"))
    except ValueError:
        raise Unreadable(f"cannot read layer argument '{argument}'") from None
    if name.endswith(".label"):
        labels[name[:-len(".label")]] = (layer, datatype)
    else:
        layers[name] = (layer, datatype)


def read_kit(arguments):
    """Read the kit's layers, label layers and connections from the arguments."""
    layers, labels, stack, kit, devices = {}, {}, [], None, {}
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key == "kit":
            kit = value
            continue
        if key == "stack":
            stack = [tuple(pair.split(":")) for pair in value.split(",")]
            continue
        if key.startswith("cap.") or key in ("capstack", "capcut", "m2_pitch", "tie_reach"):
            continue
        if key.startswith("device."):
            try:
                devices[key[len("device."):]] = [tuple(int(part) for part in pair.split("/"))
                                                 for pair in value.split("+")]
            except ValueError:
                raise Unreadable(f"cannot read device layers '{argument}'") from None
            continue
        read_layer(argument, key, value, layers, labels)
    for needed in ("diff", "poly", "m1", "nwell"):
        if needed not in layers:
            raise Unreadable(f"the kit gives no '{needed}' layer")
    if not stack or kit is None:
        raise Unreadable("the kit gives no name or no stack of connections")
    return kit, layers, labels, stack, devices


def read_length(arguments, name, what):
    """Read a positive length in nanometres of the kit's arguments, or None where they give none."""
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key == name:
            try:
                length = int(value)
            except ValueError:
                raise Unreadable(f"cannot read the {what} '{argument}'") from None
            if length <= 0:
                raise Unreadable(f"the {what} '{argument}' is not positive")
            return length
    return None


def reach_of(region, reach, nm):
    """Grow a region by a polygon of 64 corners inside the circle of radius REACH nanometres.

    Every point of the grown region lies within REACH of the region, and a
    point straight across from a straight side is reached exactly."""
    radius = reach / nm
    corners = []
    for step in range(64):
        angle = 2 * math.pi * step / 64
        corners.append(db.Point(math.trunc(radius * math.cos(angle)), math.trunc(radius * math.sin(angle))))
    return region.minkowski_sum(db.Polygon(corners))


def check_tie_reach(cell, prim, layers, reach, fail, say):
    """Hold every part of the N+ diffusion outside an n-well within reach of a p-tap.

    This is the kit's rule LU.b as its table words it, the channel under a gate
    included."""
    for needed in ("diff", "pimplant", "nwell"):
        if needed not in layers:
            raise Unreadable(f"the kit gives a latch-up reach but no '{needed}' layer")
    diff, implant, nwell = (cell.plain(*layers[key]) for key in ("diff", "pimplant", "nwell"))
    ndiff = (diff - implant) - nwell
    ptap = (diff & implant) - nwell
    far = ndiff - reach_of(ptap, reach, cell.nm)
    if far.is_empty():
        if not ndiff.is_empty():
            say(f"{prim['name']}: every part of its N+ diffusion lies within {reach / 1000:g} um of a p-tap")
        return
    pieces = sorted((polygon.bbox() for polygon in far.each()), key=lambda box: (box.left, box.bottom))
    first = [round(value * cell.nm) for value in (pieces[0].left, pieces[0].bottom, pieces[0].right, pieces[0].top)]
    count = "1 part of its N+ diffusion lies" if len(pieces) == 1 else f"{len(pieces)} parts of its N+ diffusion lie"
    fail("latchup", prim["name"], f"{count} more than {reach / 1000:g} um from every p-tap (LU.b), the first {spot(first)}")


def read_pitch(arguments):
    """Read the kit's metal 2 pitch, on which every pin's centre must lie."""
    pitch = read_length(arguments, "m2_pitch", "metal 2 pitch")
    if pitch is None:
        raise Unreadable("the kit gives no metal 2 pitch")
    return pitch


def flat_copy(region):
    """Copy a region of the netlist store into a plain region."""
    flat = db.Region()
    for polygon in region.each():
        flat.insert(polygon)
    return flat


def open_cell(gds, name):
    """Read a GDS and flatten its cell NAME in place."""
    layout = db.Layout()
    try:
        layout.read(gds)
    except RuntimeError as error:
        raise Unreadable(f"cannot read GDS {gds}: {error}") from None
    top = layout.cell(name)
    if top is None:
        raise Unreadable(f"GDS {gds} has no cell {name}")
    layout.flatten(top.cell_index(), -1, True)
    return layout, top


def cut_out(layout, top, place):
    """Copy the shapes and labels of every layer inside a placed primitive's
    box into a layout of their own, moved back to the primitive's origin.

    A shape that crosses the box is clipped to it. A label on the box's edge
    counts as inside.
    """
    scale = layout.dbu * 1000
    box = db.Box(*(round(value / scale) for value in place["box"]))
    back = db.Trans(-round(place["x"] / scale), -round(place["y"] / scale))
    part = db.Layout()
    part.dbu = layout.dbu
    cell = part.create_cell(place["name"])

    # copy every layer, clipping what crosses the box
    count = 0
    for index in layout.layer_indexes():
        target = cell.shapes(part.layer(layout.get_info(index)))
        for shape in top.shapes(index).each_touching(box):
            if shape.is_text():
                if box.contains(shape.text_pos):
                    target.insert(shape.text.transformed(back))
            elif shape.bbox().inside(box):
                target.insert(shape, back)
                count += 1
            elif shape.bbox().overlaps(box):
                for piece in (db.Region(shape.polygon) & db.Region(box)).each():
                    target.insert(piece.transformed(back))
                    count += 1
    if not count:
        raise Unreadable(f"the box of {place['name']} {spot(place['box'])} holds no shape")
    return part, cell


def spot(box):
    """Give a box in nanometres as its corners in um."""
    return f"at ({box[0] / 1000:.3f}, {box[1] / 1000:.3f}) to ({box[2] / 1000:.3f}, {box[3] / 1000:.3f}) um"


class TracedCell:
    """A built cell, flattened, whose nets are traced from its labels."""

    def read_layers(self, layout, top, layers):
        """Give each layer of a flat cell its region in the netlist store."""
        self.layout = layout
        self.top = top
        self.nm = layout.dbu * 1000
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        regions = {}
        for key, (layer, datatype) in layers.items():
            index = layout.find_layer(layer, datatype)
            if index is None:
                index = layout.layer(layer, datatype)
            regions[key] = self.l2n.make_polygon_layer(index, key)
        return regions

    def trace(self, regions, stack, labels, stack_name):
        """Connect the stack and the labels, and extract the nets."""
        for lower, upper in stack:
            if lower not in regions or upper not in regions:
                raise Unreadable(f"{stack_name} names an unknown layer in {lower}:{upper}")
            self.l2n.connect(regions[lower])
            self.l2n.connect(regions[upper])
            self.l2n.connect(regions[lower], regions[upper])
        for key, (layer, datatype) in labels.items():
            index = self.layout.find_layer(layer, datatype)
            if index is None or key not in regions:
                continue
            self.l2n.connect(regions[key], self.l2n.make_text_layer(index, key + ".label"))
        self.l2n.extract_netlist()
        self.regions = regions

    def plain(self, layer, datatype):
        """A merged flat region of one layer, outside the netlist store."""
        index = self.layout.find_layer(layer, datatype)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def um(self, value):
        return value * self.nm / 1000

    def net_key(self, layer, x, y):
        """Name the net at a point of a layer and tell it apart from others of that name."""
        net = self.l2n.probe_net(self.regions[layer], db.Point(x, y))
        if net is None:
            return ("-", None)
        return (net.name or "?", net.cluster_id)

    def net(self, layer, x, y):
        """Name the net at a point of a layer, '?' where it has no label and '-' where it has no shape."""
        return self.net_key(layer, x, y)[0]


class Cell(TracedCell):
    """One built cell, flattened, with its nets traced from the labels."""

    def __init__(self, layout, top, layers, labels, stack, devices=None):
        regions = self.read_layers(layout, top, layers)
        self.devices = devices or {}

        # take resistor bodies out of the poly, because the poly of a unit
        # resistor runs through its body from one head to the other
        if "resbody" in regions:
            regions["poly"] = regions["poly"] - regions["resbody"]
            self.l2n.register(regions["poly"], "poly_heads")

        # split the diffusion into gates, source and drain, and taps
        diff, poly = regions["diff"], regions["poly"]
        device = diff.interacting(poly)
        regions["sd"] = device - poly
        self.l2n.register(regions["sd"], "sd")
        if "tap" not in regions:
            regions["tap"] = diff.not_interacting(poly)
            self.l2n.register(regions["tap"], "tap")

        # connect the stack and the labels
        self.trace(regions, stack, labels, "the stack")

        # take the geometry from flat copies, because a boolean on a region
        # of the netlist store leaves later probes of that region empty
        self.shapes = {key: flat_copy(region) for key, region in regions.items()}
        self.gates = (self.shapes["diff"].interacting(self.shapes["poly"]) & self.shapes["poly"]).merged()


def fingers_of(cell):
    """List every gate with its size and the nets of its gate and sides."""
    result = []
    for gate in cell.gates.each():
        box = gate.bbox()
        cx, cy = box.center().x, box.center().y
        probe = round(5 / cell.nm)
        keys = [cell.net_key("poly", cx, cy), cell.net_key("sd", box.left - probe, cy),
                cell.net_key("sd", box.right + probe, cy)]
        result.append({
            "box": box, "rectangle": gate.is_box(), "area": gate.area(),
            "x": cx, "y": cy, "keys": keys,
            "gate": keys[0][0], "sides": sorted((keys[1][0], keys[2][0])),
        })
    return sorted(result, key=lambda finger: (finger["x"], finger["y"]))


def place(cell, x, y):
    return f"at ({cell.um(x):.3f}, {cell.um(y):.3f}) um"


def check_fingers(cell, prim, fingers, fail, say):
    """Hold every finger to its role, its size and its row end."""
    name = prim["name"]
    rail = prim["rings"][0]["net"]
    counts = {role: 0 for role in prim["roles"]}
    for finger in fingers:
        finger["role"] = None
        for role, nets in prim["roles"].items():
            if finger["gate"] == nets["gate"] and finger["sides"] == nets["sides"]:
                finger["role"] = role
        if finger["role"] is None and finger["gate"] == rail and finger["sides"] == [rail, rail]:
            finger["role"] = "dummy"
        if finger["role"] is None:
            fail("dummy", name, f"a finger {place(cell, finger['x'], finger['y'])} has its gate on "
                 f"{finger['gate']} and its sides on {' and '.join(finger['sides'])}, so it is no "
                 f"{' or '.join(prim['roles'])} and no dummy tied to {rail}")
        elif finger["role"] != "dummy":
            counts[finger["role"]] += 1

        # hold the drawn size to the call, with L across the gate
        width, length = finger["box"].height(), finger["box"].width()
        if not finger["rectangle"]:
            fail("finger", name, f"the gate {place(cell, finger['x'], finger['y'])} is no rectangle")
        elif (round(width * cell.nm), round(length * cell.nm)) != (prim["w"], prim["l"]):
            fail("finger", name, f"the finger {place(cell, finger['x'], finger['y'])} is drawn "
                 f"W {cell.um(width):g} um, L {cell.um(length):g} um; the call asked for "
                 f"W {prim['w'] / 1000:g} um, L {prim['l'] / 1000:g} um")

    for role, nets in prim["roles"].items():
        if counts[role] != nets["count"]:
            fail("finger", name, f"{role} has {counts[role]} fingers; the call asked for {nets['count']}")

    # count the dummies at each row end
    roles = [finger["role"] for finger in fingers]
    for side, order in (("left", roles), ("right", roles[::-1])):
        ends = next((index for index, role in enumerate(order) if role != "dummy"), len(order))
        if ends < prim["dummies"]:
            finger = fingers[0] if side == "left" else fingers[-1]
            fail("dummy", name, f"the {side} row end {place(cell, finger['x'], finger['y'])} has {ends} "
                 f"of the {prim['dummies']} dummy fingers tied to {rail} that the call asked for")
    tally = ", ".join(f"{role} {count}" for role, count in counts.items())
    say(f"{name}: active fingers {tally}, dummies {roles.count('dummy')}")


def pitch_of(values):
    """The smallest step between distinct unit centres, or None for one column."""
    steps = [b - a for a, b in zip(sorted(set(values)), sorted(set(values))[1:])]
    return min(steps) if steps else None


def check_centroid(cell, prim, fingers, grid, fail, say, pitch=None):
    """Hold each role's gate-area centroid to the centre of the active fingers.

    A capacitor-array bit of one unit, and the terminating unit, cannot sit on
    the centre of an even array, so such a unit must sit in a unit cell next to
    it instead: within one unit pitch of the centre in x and in y.
    """
    name = prim["name"]
    active = [finger for finger in fingers if finger["role"] in prim["roles"]]
    if not active:
        fail("centroid", name, "no active finger was found, so no centroid can be taken")
        return
    left = min(finger["box"].left for finger in active)
    right = max(finger["box"].right for finger in active)
    bottom = min(finger["box"].bottom for finger in active)
    top = max(finger["box"].top for finger in active)
    cx, cy = (left + right) / 2, (bottom + top) / 2
    if pitch is None:
        pitch = (pitch_of([finger["x"] for finger in active]), pitch_of([finger["y"] for finger in active]))
    say(f"{name}: centre of the active fingers {place(cell, cx, cy)}")
    centroids = {}
    for role in prim["roles"]:
        members = [finger for finger in active if finger["role"] == role]
        if not members:
            continue
        area = sum(finger["area"] for finger in members)
        x = sum(finger["area"] * finger["x"] for finger in members) / area
        y = sum(finger["area"] * finger["y"] for finger in members) / area
        dx, dy = (x - cx) * cell.nm, (y - cy) * cell.nm
        say(f"{name}: centroid of {role} {place(cell, x, y)}, off the centre by "
            f"{dx:+.1f} nm in x and {dy:+.1f} nm in y")
        if not prim["centroid"]:
            continue
        if prim["type"] == "caparray" and len(members) == 1:
            reach = [step * cell.nm if step else 0 for step in pitch]
            if abs(dx) > reach[0] or abs(dy) > reach[1]:
                fail("centroid", name, f"the single unit of {role} {place(cell, x, y)} is "
                     f"{dx:+.1f} nm in x and {dy:+.1f} nm in y off the centre, not in a unit "
                     f"cell next to it")
        else:
            centroids[role] = (x, y)
            if abs(dx) > grid or abs(dy) > grid:
                fail("centroid", name, f"the centroid of {role} {place(cell, x, y)} is "
                     f"{dx:+.1f} nm in x and {dy:+.1f} nm in y off the centre; at most {grid} nm is allowed")

    # hold the devices to each other too, because a centre taken from the
    # fingers moves half as far as one device that moves across the row
    roles = list(centroids)
    for index, first in enumerate(roles):
        for second in roles[index + 1:]:
            dx = (centroids[first][0] - centroids[second][0]) * cell.nm
            dy = (centroids[first][1] - centroids[second][1]) * cell.nm
            if abs(dx) > grid or abs(dy) > grid:
                fail("centroid", name, f"the centroids of {first} and {second} are {dx:+.1f} nm in x "
                     f"and {dy:+.1f} nm in y apart; at most {grid} nm is allowed")


# record lines of a resistor string beyond those of every primitive
STRING_KEYS = ("unit", "string", "rows", "tap", "ends")


def read_string_line(prim, key, rest, where, line):
    """Read one line of a resistor string's record."""
    if key == "unit" and len(rest) == 3:
        prim["w"] = number(rest[0], "unit width", where)
        prim["l"] = number(rest[1], "unit length", where)
    elif key == "string" and len(rest) == 1:
        prim["units"] = number(rest[0], "string units", where)
    elif key == "rows" and len(rest) == 1:
        prim["rows"] = number(rest[0], "string rows", where)
    elif key == "tap" and len(rest) == 2:
        prim.setdefault("taps", {})[rest[0]] = number(rest[1], "tap units", where)
    elif key == "ends" and len(rest) == 2:
        prim["ends"] = rest
    else:
        raise Unreadable(f"{where}: cannot read '{line}'")


def units_of(cell):
    """List every resistor body with the nets at its two ends, left to right."""
    result = []
    if "resbody" not in cell.shapes:
        return result
    reach = round(50 / cell.nm)
    for body in cell.shapes["resbody"].merged().each():
        box = body.bbox()
        cx = box.center().x
        keys = [cell.net_key("poly", cx, box.bottom - reach), cell.net_key("poly", cx, box.top + reach)]
        result.append({"box": box, "rectangle": body.is_box(), "area": body.area(),
                       "x": cx, "y": box.center().y, "keys": keys})
    return sorted(result, key=lambda unit: (unit["x"], unit["y"]))


def fold_counts(prim):
    """Count the units of each row of a string, folded as lah::resarray folds it."""
    total, rows = prim["units"], prim.get("rows", 1)
    if rows < 1 or rows > total:
        raise Unreadable(f"primitive {prim['name']} records {rows} rows for a string of {total} units")
    if rows == 1:
        return [total]
    full = -(-total // rows)
    if rows > 2 and full % 2 == 0:
        full += 1
    last = total - (rows - 1) * full
    if last < 1:
        raise Unreadable(f"primitive {prim['name']} records {rows} rows, which leave the last row of "
                         f"{total} units empty")
    return [full] * (rows - 1) + [last]


def string_rows(units):
    """Group the unit bodies into rows by their height, the top row first."""
    rows = {}
    for unit in units:
        rows.setdefault(unit["y"], []).append(unit)
    return [sorted(rows[y], key=lambda unit: unit["x"]) for y in sorted(rows, reverse=True)]


def check_string(cell, prim, units, fail, say):
    """Hold a resistor string to its unit size, its rows, its dummies, its links and its order of taps."""
    name = prim["name"]
    rail = prim["rings"][0]["net"]
    total, dummies = prim["units"], prim["dummies"]
    counts = fold_counts(prim)
    folded = len(counts) > 1
    margin = dummies if len(counts) > 2 else 0
    columns = counts[0] + 2 * dummies

    # hold each body to the call's size, W across the string
    for unit in units:
        width, length = unit["box"].width(), unit["box"].height()
        if not unit["rectangle"]:
            fail("finger", name, f"the resistor body {place(cell, unit['x'], unit['y'])} is no rectangle")
        elif (round(width * cell.nm), round(length * cell.nm)) != (prim["w"], prim["l"]):
            fail("finger", name, f"the unit {place(cell, unit['x'], unit['y'])} is drawn W {cell.um(width):g} um, "
                 f"L {cell.um(length):g} um; the call asked for W {prim['w'] / 1000:g} um, L {prim['l'] / 1000:g} um")
    drawn = len(counts) + 2 * margin
    if len(units) != drawn * columns:
        fold = f" in {len(counts)} rows of {columns} bodies and {margin} rows of dummies above and below" if folded else ""
        fail("finger", name, f"the cell holds {len(units)} unit resistors; the call asked for {total} "
             f"and {dummies} dummies at each end{fold}")

    # hold each body to the layers that make the recorded device all over it
    bases = sorted((base for base in cell.devices if prim["model"].startswith(base)), key=len)
    if not bases:
        fail("finger", name, f"the kit names no layers that make a {prim['model']}, so no unit can be "
             f"held to its device")
    else:
        makers = {pair: cell.plain(*pair) for pair in cell.devices[bases[-1]]}
        for unit in units:
            bare = [f"{layer}/{datatype}" for (layer, datatype), region in makers.items()
                    if not (db.Region(unit["box"]) - region).is_empty()]
            if bare:
                fail("finger", name, f"the unit {place(cell, unit['x'], unit['y'])} is not covered all over "
                     f"by layer {', '.join(bare)}, which makes a {prim['model']}")

    # tell dummies, tied to the rail at both ends, from units of the string
    for unit in units:
        ends = [key[0] for key in unit["keys"]]
        unit["role"] = "dummy" if ends == [rail, rail] else "unit"
        if unit["role"] == "unit" and rail in ends:
            fail("dummy", name, f"the unit {place(cell, unit['x'], unit['y'])} has one end on {rail} and the "
                 f"other on {[end for end in ends if end != rail][0]}, so it is no dummy and no unit of the string")
    rows, grid = check_rows(cell, prim, units, drawn, margin, fail)

    # walk the string from its first end and read the net after each unit
    first, last = prim["ends"]
    active = [unit for unit in units if unit["role"] == "unit"]
    starts = [key for unit in active for key in unit["keys"] if key[0] == first]
    if len({key[1] for key in starts}) != 1:
        fail("string", name, f"{len({key[1] for key in starts})} pieces of net {first} end the string, not one")
        return
    key, left, after, walk = starts[0], list(active), {}, []
    for count in range(1, len(active) + 1):
        following = [unit for unit in left if key in unit["keys"]]
        if len(following) != 1:
            fail("string", name, f"the string breaks after unit {count - 1}, where its net {key[0]} leads on to "
                 f"{len(following)} units, not one")
            return
        unit = following[0]
        left.remove(unit)
        key = unit["keys"][1] if unit["keys"][0] == key else unit["keys"][0]
        after[count] = key[0]
        walk.append(unit)
    taps = {units: tap for tap, units in prim["taps"].items()}
    for count, net in after.items():
        wanted = last if count == total else taps.get(count, "?")
        if net != wanted:
            fail("string", name, f"the net after unit {count} of the string is {net}, not {wanted}")
    if len(active) != total:
        fail("string", name, f"the string from {first} holds {len(active)} units; the call asked for {total}")
    if folded and rows is not None and len(walk) == total:
        check_fold(cell, prim, rows, grid, walk, counts, margin, fail)
    listed = ", ".join(f"{tap} {units}" for tap, units in prim["taps"].items())
    fold = f" in {len(counts)} rows" if folded else ""
    say(f"{name}: a string of {len(active)} units{fold} from {first} to {after.get(len(active), '?')}, "
        f"dummies {[unit['role'] for unit in units].count('dummy')}, " + (f"taps at {listed}" if listed else "no taps"))


def check_rows(cell, prim, units, drawn, margin, fail):
    """Hold the bodies to rows on one column grid, each row ended by K dummies, and give the rows and columns."""
    name, dummies = prim["name"], prim["dummies"]
    rows = string_rows(units)
    if len(rows) != drawn:
        fail("string", name, f"the bodies stand in {len(rows)} rows; the record's {prim.get('rows', 1)} rows of "
             f"units and {margin} rows of dummies above and below make {drawn}")
        return None, None

    # take the columns that most rows share, so that a damaged row is the one named
    grids = collections.Counter(tuple(unit["x"] for unit in row) for row in rows)
    grid = list(grids.most_common(1)[0][0])
    steps = sorted({second - first for first, second in zip(grid, grid[1:])})
    if len(steps) > 1:
        fail("string", name, f"the columns stand at {len(steps)} pitches from {cell.um(steps[0]):g} to "
             f"{cell.um(steps[-1]):g} um, not at one, so the units differ in their neighbours")
    for number, row in enumerate(rows, 1):
        if [unit["x"] for unit in row] != grid:
            fail("string", name, f"row {number} {place(cell, row[0]['x'], row[0]['y'])} holds {len(row)} bodies "
                 f"off the {len(grid)} columns that the other rows share")
        roles = [unit["role"] for unit in row]
        where = f"row {number} " if len(rows) > 1 else ""
        if number <= margin or number > len(rows) - margin:
            if "unit" in roles:
                unit = row[roles.index("unit")]
                fail("dummy", name, f"the unit {place(cell, unit['x'], unit['y'])} stands in {where}of the "
                     f"dummy rows above and below the string")
            continue
        for side, order in (("left", roles), ("right", roles[::-1])):
            ends = next((index for index, role in enumerate(order) if role != "dummy"), len(order))
            if ends < dummies:
                unit = row[0] if side == "left" else row[-1]
                fail("dummy", name, f"the {side} end of {where}{place(cell, unit['x'], unit['y'])} has {ends} of the "
                     f"{dummies} dummy units tied to {prim['rings'][0]['net']} that the call asked for")
    return rows, grid


def check_fold(cell, prim, rows, grid, walk, counts, margin, fail):
    """Hold a folded string to its rows, run in turn both ways, and to equal straight links."""
    name, dummies = prim["name"], prim["dummies"]
    full = counts[0]
    index = 0
    for row, count in enumerate(counts):
        for position in range(count):
            column = dummies + (full - 1 - position if row % 2 else position)
            x, y = grid[column], rows[margin + row][0]["y"]
            unit = walk[index]
            if (unit["x"], unit["y"]) != (x, y):
                fail("string", name, f"unit {index + 1} of the string stands {place(cell, unit['x'], unit['y'])}; "
                     f"the fold of {len(counts)} rows puts it {place(cell, x, y)}, in row "
                     f"{row + 1}, which runs {'right to left' if row % 2 else 'left to right'}")
                return
            index += 1

    # hold each link to one straight metal 1 strip across the gap, in the column of its two units, as wide as a head
    pitch = grid[1] - grid[0] if len(grid) > 1 else walk[0]["box"].width()
    head = head_width(cell, walk, pitch)
    sizes = {}
    for row in range(len(counts) - 1):
        count = sum(counts[:row + 1])
        upper, lower = walk[count - 1], walk[count]
        net = cell.l2n.probe_net(cell.regions["poly"], db.Point(upper["x"], upper["box"].bottom - round(50 / cell.nm)))
        metal = cell.l2n.shapes_of_net(net, cell.regions["m1"], True) if net is not None else db.Region()
        band = db.Region(db.Box(upper["box"].left - pitch * len(rows[0]), lower["box"].top,
                                upper["box"].right + pitch * len(rows[0]), upper["box"].bottom))
        column = db.Region(db.Box(upper["x"] - pitch // 2, lower["box"].top, upper["x"] + pitch // 2, upper["box"].bottom))
        strip = (metal & column).merged()
        gap = upper["box"].bottom - lower["box"].top
        middle = (upper["box"].bottom + lower["box"].top) // 2
        label = f"the link from row {row + 1} to row {row + 2} {place(cell, upper['x'], (upper['y'] + lower['y']) // 2)}"
        if not ((metal & band) - column).is_empty():
            fail("string", name, f"{label} strays out of the column of its two units")
        elif (strip.count() != 1 or not next(strip.each()).is_box() or 2 * strip.bbox().height() < gap
              or not strip.bbox().bottom < middle < strip.bbox().top):
            fail("string", name, f"{label} is no straight strip of metal 1 across the gap between the rows")
        elif head is not None and strip.bbox().width() != head:
            fail("string", name, f"{label} is {cell.um(strip.bbox().width()):g} um wide, not the "
                 f"{cell.um(head):g} um of a head")
        else:
            sizes[row] = (strip.bbox().width(), strip.bbox().height())
    if len(set(sizes.values())) > 1:
        listed = ", ".join(f"row {row + 1} {cell.um(width):g} by {cell.um(height):g} um"
                           for row, (width, height) in sizes.items())
        fail("string", name, f"the links between rows differ in size: {listed}")


def head_width(cell, walk, pitch):
    """Measure a head's metal 1 from the plate that joins the first two units, where they share a row."""
    first, second = walk[0], walk[1]
    shared = [index for index, key in enumerate(first["keys"]) if key in second["keys"]]
    if first["y"] != second["y"] or not shared:
        return None
    reach = round(50 / cell.nm)
    y = first["box"].bottom - reach if shared[0] == 0 else first["box"].top + reach
    net = cell.l2n.probe_net(cell.regions["poly"], db.Point(first["x"], y))
    if net is None:
        return None
    return cell.l2n.shapes_of_net(net, cell.regions["m1"], True).merged().bbox().width() - pitch


def loops(region):
    """Every polygon of a region that closes round a hole, with its filled hull.

    Shapes that only touch at a corner stay apart, so a ring closed through
    a single point is no loop.
    """
    result = []
    for polygon in region.merged(True, 0).each():
        if polygon.holes():
            result.append((db.Region(polygon), db.Region(db.Polygon(list(polygon.each_point_hull())))))
    return sorted(result, key=lambda item: item[1].area())


def gap(cell, region):
    """Find where an open ring of a region is cut."""
    reach = round(GAP_REACH / cell.nm)
    closed = region.sized(reach).sized(-reach)
    pieces = list((closed - region).merged().each())
    if not pieces:
        return None

    # take the largest piece, because closing also fills small notches
    return max(pieces, key=lambda piece: piece.area()).bbox().center()


def point_in(region):
    """A point inside a region of rectilinear polygons."""
    for polygon in region.each():
        for piece in polygon.decompose_trapezoids():
            return piece.bbox().center()
    return None


def implant_problem(cell, loop, kind):
    """Say how a tap loop's well and implants disagree with its kind, if they do."""
    shapes = cell.shapes
    wanted, other = ("nimplant", "pimplant") if kind == "ntap" else ("pimplant", "nimplant")
    if kind == "ntap" and not (loop - shapes["nwell"]).is_empty():
        return "is not inside the n-well everywhere"
    if kind == "ptap" and not (loop & shapes["nwell"]).is_empty():
        return "reaches into an n-well"
    if other in shapes and not (loop & shapes[other]).is_empty():
        return f"is drawn with {other[0]}+ implant"
    if wanted in shapes and not (loop - shapes[wanted]).is_empty():
        return f"is not covered by {wanted[0]}+ implant everywhere"
    return None


def check_rings(cell, prim, fingers, fail, say):
    """Find each ring as one closed loop of tap and metal 1 round the fingers."""
    name = prim["name"]
    inside = db.Region()
    for finger in fingers:
        inside.insert(finger["box"])
    tap, metal, nwell = cell.shapes["tap"], cell.shapes["m1"], cell.shapes["nwell"]
    for ring in prim["rings"]:
        kind = ring["kind"]
        label = f"the {'guard' if ring['what'] == 'ring' else 'shield'} ring ({kind} on {ring['net']})"
        taps = tap - nwell if kind == "ptap" else tap & nwell
        found = None
        for loop, filled in loops(taps):
            if (inside - filled).is_empty() and (loop & inside).is_empty():
                found = (loop, filled)
                break
        if found is None:
            where = gap(cell, taps)
            spot = f", cut {place(cell, where.x, where.y)}" if where else ""
            fail("ring", name, f"{label} is no closed loop of tap diffusion round the fingers{spot}")
            continue
        loop, filled = found
        inside = filled
        problem = implant_problem(cell, loop, kind)
        if problem:
            fail("ring", name, f"{label} {problem}")

        # hold every finger inside the n-well that an n-tap ring ties
        if kind == "ntap":
            well = nwell.merged().interacting(loop)
            outside = [finger for finger in fingers if not (db.Region(finger["box"]) - well).is_empty()]
            if outside:
                finger = outside[0]
                count = f"{len(outside)} finger{'s' if len(outside) > 1 else ''}"
                fail("ring", name, f"{label} ties an n-well that leaves {count} outside it, "
                     f"the first {place(cell, finger['x'], finger['y'])}")

        # hold the metal 1 on the taps to a loop of its own
        on_taps = metal & loop
        if not loops(on_taps):
            where = gap(cell, on_taps)
            spot = f", cut {place(cell, where.x, where.y)}" if where else ""
            fail("ring", name, f"{label} has no closed loop of metal 1 on its taps{spot}")
            continue

        # find the ring's net, and every finger terminal named alike on it
        point = point_in(loop)
        net = cell.net("tap", point.x, point.y)
        if net != ring["net"]:
            fail("ring", name, f"{label} is on net {net}, not on {ring['net']}")
            continue
        ring_key = cell.net_key("tap", point.x, point.y)
        apart = [finger for finger in fingers
                 if any(key[0] == net and key != ring_key for key in finger["keys"])]
        if apart:
            finger = apart[0]
            fail("ring", name, f"{label} is apart from the net {net} of {len(apart)} fingers, "
                 f"the first {place(cell, finger['x'], finger['y'])}, although both are labelled {net}")
            continue
        say(f"{name}: {label} is closed round {len(fingers)} {'units' if prim['type'] == 'resarray' else 'fingers'}")


def check_resarray(cell, prim, fail, say):
    """Hold a resistor string to its record."""
    units = units_of(cell)
    if not units:
        fail("finger", prim["name"], "the cell holds no resistor body at all")
        return
    check_string(cell, prim, units, fail, say)
    check_rings(cell, prim, units, fail, say)


def check_transistors(cell, prim, grid, fail, say):
    """Hold a pair or a mirror to its record."""
    fingers = fingers_of(cell)
    if not fingers:
        fail("finger", prim["name"], "the cell holds no gate at all")
        return
    check_fingers(cell, prim, fingers, fail, say)
    check_centroid(cell, prim, fingers, grid, fail, say)
    check_rings(cell, prim, fingers, fail, say)


def outline(cell):
    """Bound every shape of the flattened cell, labels left out."""
    box = db.Box()
    for index in cell.layout.layer_indexes():
        box += db.Region(cell.top.begin_shapes_rec(index)).bbox()
    return box


def texts(cell, pair):
    """Every label of one layer of the flattened cell, as its text and point."""
    index = cell.layout.find_layer(*pair)
    if index is None:
        return []
    return [(shape.text_string, shape.text_pos) for shape in cell.top.shapes(index).each() if shape.is_text()]


def check_pins(cell, prim, metal, labels, pitch, fail, say):
    """Hold every port to one metal 2 pin at the cell's top or bottom edge, labelled on it."""
    name = prim["name"]
    ports, pins = prim["ports"], prim.get("pins", [])
    edge = outline(cell)
    metal2 = cell.plain(*metal)
    on_metal2 = texts(cell, labels["m2"])

    # count the labels of every layer, because an extractor reads text layers
    # that the check does not trace, such as the kits' upper metals
    names = [shape.text_string for index in cell.layout.layer_indexes()
             for shape in cell.top.shapes(index).each() if shape.is_text()]

    for pin in pins:
        if pin["net"] not in ports:
            fail("pin", name, f"the pin of {pin['net']} {spot(pin['box'])} is the pin of no port")
    for port in ports:
        mine = [pin for pin in pins if pin["net"] == port]
        if len(mine) != 1:
            fail("pin", name, f"port {port} has {len(mine)} pins in the record, not one")
            continue
        pin = mine[0]
        where = spot(pin["box"])
        x0, y0, x1, y1 = pin["box"]
        if x0 >= x1 or y0 >= y1:
            fail("pin", name, f"the pin of {port} {where} is an empty box")
            continue
        if pin["layer"] != "m2":
            fail("pin", name, f"the pin of {port} {where} is recorded on {pin['layer']}, not on m2")
        if (x0 + x1) % (2 * pitch):
            fail("pin", name, f"the pin of {port} {where} has its centre x at {(x0 + x1) / 2000:g} um, "
                 f"off the {pitch / 1000:g} um metal 2 pitch")

        # find the metal 2 shape that covers the pin, its label and its edge
        box = db.Box(*(round(value / cell.nm) for value in pin["box"]))
        shapes = [polygon for polygon in metal2.interacting(db.Region(box)).each()
                  if (db.Region(box) - db.Region(polygon)).is_empty()]
        if not shapes:
            fail("pin", name, f"no metal 2 shape covers the pin of {port} {where}")
            continue
        shape = shapes[0]
        if not any(text == port and shape.inside(point) for text, point in on_metal2):
            fail("pin", name, f"the pin of {port} {where} carries no label {port} on its metal 2")
        reach = shape.bbox()
        end, limit = (reach.top, edge.top) if pin["side"] == "top" else (reach.bottom, edge.bottom)
        if end != limit:
            fail("pin", name, f"the pin of {port} {where} ends at y {cell.um(end):.3f} um, not at the "
                 f"cell's {pin['side']} edge at y {cell.um(limit):.3f} um")

        # allow the net no label but its pin's, which could join broken pieces by name
        count = names.count(port)
        if count > 1:
            fail("pin", name, f"net {port} carries {count} labels; only the label on its pin {where} may name it")
    say(f"{name}: {len(pins)} pins for the {len(ports)} ports")


# record lines of a capacitor array beyond those of every primitive
CAP_KEYS = ("unit", "dummyring", "top", "bit", "dummy", "plan")


def read_cap_line(prim, key, rest, where, line):
    """Read one line of a capacitor array's record."""
    if key == "unit" and len(rest) == 2:
        prim["w"] = number(rest[0], "unit width", where)
        prim["l"] = number(rest[1], "unit length", where)
    elif key == "dummyring" and len(rest) == 1:
        prim["dummyring"] = number(rest[0], "dummy rings", where)
    elif key == "top" and len(rest) == 1:
        prim["top"] = rest[0]
    elif key == "bit" and len(rest) == 2:
        prim.setdefault("bits", {})[rest[0]] = number(rest[1], "bit units", where)
    elif key == "dummy" and len(rest) == 1:
        prim["dummy"] = rest[0]
    elif key == "plan" and rest:
        prim.setdefault("plan", []).append(rest)
    else:
        raise Unreadable(f"{where}: cannot read '{line}'")


def check_cap_record(prim, path):
    """Refuse a capacitor array's record that misses a part or disagrees with itself."""
    for key in ("model", "w", "l", "dummyring", "centroid", "top", "bits", "plan"):
        if key not in prim:
            raise Unreadable(f"{path}: capacitor array {prim['name']} has no '{key}' line")
    if prim["dummyring"] > 0 and "dummy" not in prim:
        raise Unreadable(f"{path}: capacitor array {prim['name']} asks for dummy rings but names no dummy net")
    plan = prim["plan"]
    if any(len(row) != len(plan[0]) for row in plan):
        raise Unreadable(f"{path}: the plan of {prim['name']} has rows of unequal length")
    counts = {}
    for cell in (cell for row in plan for cell in row):
        if cell == "D":
            continue
        net = cell_net(prim, cell)
        if net not in prim["bits"]:
            raise Unreadable(f"{path}: the plan of {prim['name']} names a unit '{cell}' of no bit")
        counts[net] = counts.get(net, 0) + 1
    if counts != prim["bits"]:
        raise Unreadable(f"{path}: the plan of {prim['name']} does not hold each bit's units")


def cell_net(prim, cell):
    """Name the net of a plan cell: a bit's number, T for the terminating
    unit, or a single device's own net."""
    if cell == "T":
        return "bt"
    return cell if cell in prim["bits"] else f"b{cell}"


def read_cap_kit(arguments):
    """Read the capacitor array's layers, labels, connections and the cut that the dielectric takes."""
    layers, labels, stack, cut = {}, {}, [], None
    for argument in arguments:
        key, _, value = argument.partition("=")
        if key == "capstack":
            stack = [tuple(pair.split(":")) for pair in value.split(",") if pair]
        elif key == "capcut":
            cut = value or None
        elif key.startswith("cap."):
            read_layer(argument, key[len("cap."):], value, layers, labels)
    for needed in ("cap", "stub", "plate"):
        if needed not in layers:
            raise Unreadable(f"the kit gives no capacitor array layer '{needed}'")
    if not stack or not labels:
        raise Unreadable("the kit gives no connections or no labels for a capacitor array")
    return layers, labels, stack, cut


class CapCell(TracedCell):
    """One built capacitor array, flattened, with its nets traced from the labels."""

    def __init__(self, layout, top, kit):
        layers, labels, stack, cut = kit
        regions = self.read_layers(layout, top, layers)

        # split the cuts on and off the dielectric, because on some kits the
        # top plate's contacts share their layer with the vias between metals
        if cut:
            regions["top_via"] = regions[cut] & regions["cap"]
            self.l2n.register(regions["top_via"], "top_via")
            regions[cut] = regions[cut] - regions["cap"]
            self.l2n.register(regions[cut], cut + "_off_cap")
        if "top_via" not in regions:
            raise Unreadable("the kit gives no via between the dielectric and the top plate's metal")

        # join each unit's top electrode to its metal only through its own vias
        self.trace(regions, stack + [("cap", "top_via"), ("top_via", "plate")], labels,
                   "the capacitor array's stack")

        # merge a flat copy of the dielectric into one polygon a unit
        self.caps = flat_copy(regions["cap"])
        self.caps.merge()
        self.bottoms = flat_copy(regions["stub"])
        self.bottoms.merge()


def cap_units(cell):
    """List every unit capacitor with its size and the nets of its plates."""
    result = []
    for polygon in cell.caps.each():
        box = polygon.bbox()
        cx, cy = box.center().x, box.center().y
        top, bottom = cell.net_key("cap", cx, cy), cell.net_key("stub", cx, cy)
        uncovered = (db.Region(polygon) - cell.bottoms).area()
        result.append({
            "box": box, "rectangle": polygon.is_box(), "area": polygon.area(), "x": cx, "y": cy,
            "top": top[0], "bottom": bottom[0], "keys": (top, bottom), "uncovered": uncovered,
        })
    return sorted(result, key=lambda unit: (unit["x"], unit["y"]))


def check_cap_units(cell, prim, units, fail, say):
    """Give each unit its bit or make it a dummy, and hold its size to the record."""
    name = prim["name"]
    dummy = prim.get("dummy")
    counts = {net: 0 for net in prim["bits"]}
    for unit in units:
        unit["role"] = None
        if unit["top"] == prim["top"] and unit["bottom"] in prim["bits"]:
            unit["role"] = unit["bottom"]
            counts[unit["bottom"]] += 1
        elif dummy is not None and unit["top"] == dummy and unit["bottom"] == dummy:
            unit["role"] = "dummy"
        else:
            fail("dummy", name, f"a unit {place(cell, unit['x'], unit['y'])} has its top plate on "
                 f"{unit['top']} and its bottom plate on {unit['bottom']}, so it is no unit of a bit "
                 f"and no dummy with both plates on {dummy or 'a dummy net'}")

        # hold the drawn size to the record, W across and L along the rows
        width, length = unit["box"].width(), unit["box"].height()
        unit["unit_size"] = unit["rectangle"] and (round(width * cell.nm), round(length * cell.nm)) == (prim["w"], prim["l"])
        if not unit["rectangle"]:
            fail("finger", name, f"the unit {place(cell, unit['x'], unit['y'])} is no rectangle")
        elif not unit["unit_size"]:
            fail("finger", name, f"the unit {place(cell, unit['x'], unit['y'])} is drawn "
                 f"W {cell.um(width):g} um, L {cell.um(length):g} um; the call asked for "
                 f"W {prim['w'] / 1000:g} um, L {prim['l'] / 1000:g} um")
        # hold the bottom plate under the whole dielectric
        if unit["uncovered"]:
            fail("finger", name, f"the bottom plate of the unit {place(cell, unit['x'], unit['y'])} leaves "
                 f"{cell.um(cell.um(unit['uncovered'])):g} um2 of its dielectric bare")
    for net, count in counts.items():
        if count != prim["bits"][net]:
            fail("finger", name, f"bit {net} has {count} units; the call asked for {prim['bits'][net]}")

    # hold every net of the array to one piece, whatever its labels say
    pieces = {}
    for unit in units:
        for net, cluster in unit["keys"]:
            pieces.setdefault(net, set()).add(cluster)
    for net in [prim["top"], *prim["bits"], dummy]:
        if net is not None and len(pieces.get(net, ())) > 1:
            fail("dummy" if net == dummy else "finger", name,
                 f"the net {net} of the units lies in {len(pieces[net])} pieces that are not joined")
    tally = ", ".join(f"{net} {count}" for net, count in counts.items())
    say(f"{name}: units {tally}, dummies {sum(unit['role'] == 'dummy' for unit in units)}")


def cap_pitch(cell, prim, units):
    """The unit pitch in x and y: the smallest step between unit centres that
    is no shorter than the unit, so that a unit moved a little adds no step."""
    result = []
    for key, side in (("x", prim["w"]), ("y", prim["l"])):
        values = sorted({unit[key] for unit in units})
        steps = [b - a for a, b in zip(values, values[1:]) if (b - a) * cell.nm >= side]
        result.append(min(steps) if steps else None)
    return tuple(result)


def check_cap_rings(cell, prim, units, fail, say):
    """Hold the active units to K complete rings of unit-size dummies round them."""
    name = prim["name"]
    rings = prim["dummyring"]
    active = [unit for unit in units if unit["role"] in prim["bits"]]
    if rings == 0 or not active:
        return
    pitch = cap_pitch(cell, prim, units)
    if None in pitch:
        fail("dummy", name, "the units stand in one row or column, so no ring of dummies surrounds them")
        return

    # put every unit on the grid of unit cells, from the leftmost and lowest
    x0 = min(unit["x"] for unit in units)
    y0 = min(unit["y"] for unit in units)
    cells = {}
    for unit in units:
        cells[(round((unit["x"] - x0) / pitch[0]), round((unit["y"] - y0) / pitch[1]))] = unit
    spots = [key for key, unit in cells.items() if unit["role"] in prim["bits"]]
    left, right = min(key[0] for key in spots), max(key[0] for key in spots)
    bottom, top = min(key[1] for key in spots), max(key[1] for key in spots)

    # walk each ring round the active units and find each cell's dummy
    complete = 0
    for ring in range(1, rings + 1):
        missing = []
        for column in range(left - ring, right + ring + 1):
            for row in range(bottom - ring, top + ring + 1):
                if column not in (left - ring, right + ring) and row not in (bottom - ring, top + ring):
                    continue
                unit = cells.get((column, row))
                if unit is None or unit["role"] != "dummy" or not unit["unit_size"]:
                    missing.append((x0 + column * pitch[0], y0 + row * pitch[1]))
        if missing:
            x, y = missing[0]
            fail("dummy", name, f"ring {ring} of the {rings} dummy rings round the active units lacks "
                 f"{len(missing)} unit-size dummies with both plates on {prim['dummy']}, the first "
                 f"{place(cell, x, y)}")
        else:
            complete += 1
    say(f"{name}: {complete} of {rings} dummy rings complete round the active units")


def check_cap_plan(cell, prim, units, fail, say):
    """Hold every unit to the bit that the record's plan gives its cell."""
    name = prim["name"]
    pitch = cap_pitch(cell, prim, units)
    plan = prim["plan"]
    if len(plan) > 1 and pitch[1] is None or len(plan[0]) > 1 and pitch[0] is None:
        fail("centroid", name, "the units stand in fewer rows or columns than the plan")
        return
    left = min(unit["x"] for unit in units)
    top = max(unit["y"] for unit in units)
    roles = {"D": "dummy", "T": "bt"}
    wrong = []
    for unit in units:
        column = round((unit["x"] - left) / pitch[0]) if pitch[0] else 0
        row = round((top - unit["y"]) / pitch[1]) if pitch[1] else 0
        if not (0 <= row < len(plan) and 0 <= column < len(plan[0])):
            wrong.append((unit, "outside the plan"))
            continue
        wanted = plan[row][column]
        wanted = roles.get(wanted) or cell_net(prim, wanted)
        if unit["role"] != wanted:
            wrong.append((unit, f"{unit['role'] or 'no unit'} where the plan puts {wanted}"))
    for unit, text in wrong[:4]:
        fail("centroid", name, f"the unit {place(cell, unit['x'], unit['y'])} is {text}")
    if len(wrong) > 4:
        fail("centroid", name, f"{len(wrong) - 4} more units stand off the plan")


def check_caparray(cell, prim, grid, fail, say):
    """Hold a capacitor array to its record: units, dummy rings and centroids."""
    units = cap_units(cell)
    if not units:
        fail("finger", prim["name"], "the cell holds no unit capacitor at all")
        return
    check_cap_units(cell, prim, units, fail, say)
    check_cap_rings(cell, prim, units, fail, say)
    check_cap_plan(cell, prim, units, fail, say)

    # take each bit's centroid as the pair's rule takes a device's
    roles = {net: {} for net in prim["bits"]}
    active = [unit for unit in units if unit["role"] in roles]
    check_centroid(cell, {"name": prim["name"], "type": "caparray", "roles": roles,
                          "centroid": prim["centroid"]}, active, grid, fail, say, cap_pitch(cell, prim, units))


class Findings:
    """The failed rules of one run, each printed as it is found."""

    def __init__(self):
        self.rules = []

    def fail(self, rule, prim, text):
        self.rules.append(rule)
        print(f"lah::check: FAIL {rule}: {prim}: {text}")

    def say(self, text):
        print(f"lah::check: {text}")

    def sum_up(self, name, kit, since=0):
        """Print the failed rules of one primitive since a count, and tell whether it failed."""
        rules = self.rules[since:]
        if rules:
            print(f"lah::check: {name} on {kit}: {len(rules)} failures ({', '.join(sorted(set(rules)))})")
        else:
            self.say(f"{name} on {kit}: clean")
        return bool(rules)


def check_cell(layout, top, prim, grid, arguments, findings):
    """Hold one primitive's flat cell to its record by every rule that the record asks for."""
    _, layers, labels, stack, devices = read_kit(arguments)
    pitch = read_pitch(arguments) if "ports" in prim else None
    reach = read_length(arguments, "tie_reach", "latch-up reach")
    if "ports" in prim and ("m2" not in layers or "m2" not in labels):
        raise Unreadable("the kit gives no metal 2 layer or no metal 2 label layer for the pins")

    # trace the cell
    if prim["type"] == "caparray":
        cell = CapCell(layout, top, read_cap_kit(arguments))
    else:
        cell = Cell(layout, top, layers, labels, stack, devices)

    # run the rules of the primitive's type
    fail, say = findings.fail, findings.say
    if prim["type"] == "caparray":
        check_caparray(cell, prim, grid, fail, say)
    elif prim["type"] == "resarray":
        check_resarray(cell, prim, fail, say)
    else:
        check_transistors(cell, prim, grid, fail, say)
    if "ports" in prim:
        check_pins(cell, prim, layers["m2"], labels, pitch, fail, say)
    if reach is not None:
        check_tie_reach(cell, prim, layers, reach, fail, say)


def single(record, path):
    """The one primitive of a primitive's record."""
    if len(record["primitives"]) != 1:
        raise Unreadable(f"{path}: a cell of {len(record['primitives'])} primitives cannot be checked yet")
    return record["primitives"][0]


def read_placed(folder, place, kit):
    """Read the record of a placed primitive, relative to the block record's folder."""
    path = os.path.join(folder, place["record"])
    record = read_record(path)
    if "block" in record:
        raise Unreadable(f"{path} is the record of block {record['block']}, not of a primitive")
    if record["kit"] != kit:
        raise Unreadable(f"{path} records a build on {record['kit']}, not on {kit}")
    prim = single(record, path)
    if prim["name"] != place["name"]:
        raise Unreadable(f"{path} is the record of {prim['name']}, not of {place['name']}")
    return prim, record["grid"]


def check_block(gds, path, record, arguments, findings):
    """Cut every placed primitive out of the flat block and hold it to its own record."""
    block, kit = record["block"], record["kit"]
    layout, top = open_cell(gds, block)
    folder = os.path.dirname(path)

    # check each primitive as if alone, and go on past one that cannot be read
    unread, failed = [], []
    for place in record["places"]:
        name = place["name"]
        findings.say(f"{name} in block {block}, origin at ({place['x'] / 1000:.3f}, "
                     f"{place['y'] / 1000:.3f}) um, box {spot(place['box'])}")
        since = len(findings.rules)
        try:
            prim, grid = read_placed(folder, place, kit)
            part, cell = cut_out(layout, top, place)
            check_cell(part, cell, prim, grid, arguments, findings)
        except Unreadable as error:
            print(f"lah::check: FAIL: {name}: {error}")
            unread.append(name)
            continue
        if findings.sum_up(name, kit, since):
            failed.append(name)

    # sum up the block
    count = len(record["places"])
    if unread or failed:
        listed = ", ".join(unread + failed)
        print(f"lah::check: block {block} on {kit}: {len(unread) + len(failed)} of {count} primitives "
              f"failed ({listed})")
        return 2 if unread else 1
    findings.say(f"block {block} on {kit}: clean, {count} primitives")
    return 0


def main(arguments):
    if len(arguments) < 3:
        sys.stderr.write("usage: check.py GDS RECORD kit=KIT LAYER=L/D ... stack=A:B,...\n")
        return 2
    gds, path = arguments[0], arguments[1]
    findings = Findings()
    try:
        record = read_record(path)
        kit = read_kit(arguments[2:])[0]
        if record["kit"] != kit:
            raise Unreadable(f"{path} records a build on {record['kit']}, not on {kit}")
        if "block" in record:
            return check_block(gds, path, record, arguments[2:], findings)
        prim = single(record, path)
        layout, top = open_cell(gds, prim["name"])
        check_cell(layout, top, prim, record["grid"], arguments[2:], findings)
    except Unreadable as error:
        print(f"lah::check: FAIL: {error}")
        return 2
    return 1 if findings.sum_up(prim["name"], kit) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
