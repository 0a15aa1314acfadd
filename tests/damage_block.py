# Damage a routed block

# Run as "python damage_block.py GDS CELL KIT cut|short". It works on the top
# cell's own metal 3, where the router draws every trunk and rail, and writes
# the GDS back in place. Rails run the whole width of the routed area, and the
# via lands are merged into the trunks, so every other piece is a trunk.
#   cut    cut the longest signal trunk of two vias or more, in the widest
#          gap between its vias
#   short  join the first pair from the bottom of signal trunks on
#          neighbouring tracks that run over the same x
import sys

import klayout.db as db

LAYERS = {"sky130": {"m3": (70, 20), "via2": (69, 44)}, "sg13g2": {"m3": (30, 0), "via2": (29, 0)}}
METAL3 = None
VIA2 = None
CUT = 400


def layer_of(layout, pair):
    return layout.layer(*pair)


def microns(box):
    return f"({box.left / 1000:g}, {box.bottom / 1000:g}) to ({box.right / 1000:g}, {box.top / 1000:g}) um"


def trunks(layout, top):
    """The top cell's horizontal metal 3 pieces that are not rails."""
    boxes = [polygon.bbox() for polygon in db.Region(top.shapes(layer_of(layout, METAL3))).merged().each()]
    if not boxes:
        raise SystemExit("damage_block: the cell has no metal 3 of its own")
    span = db.Box()
    for box in boxes:
        span += box
    found = [box for box in boxes if box.width() > box.height()
             and not (box.left == span.left and box.right == span.right)]
    if not found:
        raise SystemExit("damage_block: the cell has no signal trunk")
    return found


def vias_on(layout, top, trunk):
    """The via2 cuts on a trunk, left to right."""
    return sorted((shape.bbox() for shape in top.shapes(layer_of(layout, VIA2)).each()
                   if shape.bbox().inside(trunk)), key=lambda box: box.left)


def cut(layout, top):
    # A port's trunk may reach the edge from one via, and a cut there would
    # leave the port on a part with no device, so it needs two vias.
    candidates = [box for box in trunks(layout, top) if len(vias_on(layout, top, box)) >= 2]
    if not candidates:
        raise SystemExit("damage_block: no signal trunk has two vias")
    trunk = max(candidates, key=lambda box: (box.width(), -box.bottom, -box.left))
    vias = vias_on(layout, top, trunk)
    gaps = [(right.left - left.right, left, right) for left, right in zip(vias, vias[1:])]
    width, left, right = max(gaps, key=lambda gap: gap[0])
    if width < 3 * CUT:
        raise SystemExit(f"damage_block: no gap of {3 * CUT} nm between the vias of trunk {microns(trunk)}")

    # cut the trunk across its whole height in the middle of the gap
    middle = (left.right + right.left) // 2
    window = db.Box(middle - CUT // 2, trunk.bottom, middle + CUT // 2, trunk.top)
    index = layer_of(layout, METAL3)
    kept = db.Region(top.shapes(index)) - db.Region(window)
    top.shapes(index).clear()
    top.shapes(index).insert(kept)
    print(f"damage_block: cut trunk {microns(trunk)}, the longest signal trunk of two vias or more, at x = {middle / 1000:g} um "
          f"between its vias at x = {left.center().x / 1000:g} and {right.center().x / 1000:g} um")


def short(layout, top):
    found = trunks(layout, top)

    # take the track pitch as the least distance between trunks that share an x
    pairs = []
    for lower in found:
        for upper in found:
            if upper.bottom > lower.bottom and min(lower.right, upper.right) > max(lower.left, upper.left):
                pairs.append((upper.bottom - lower.bottom, lower, upper))
    if not pairs:
        raise SystemExit("damage_block: no two signal trunks run over the same x")
    pitch = min(pair[0] for pair in pairs)
    neighbours = sorted((pair for pair in pairs if pair[0] == pitch),
                        key=lambda pair: (pair[1].bottom, pair[1].left))
    distance, lower, upper = neighbours[0]

    # bridge the space between them in the middle of the x they share
    middle = (max(lower.left, upper.left) + min(lower.right, upper.right)) // 2
    half = lower.height() // 2
    bridge = db.Box(middle - half, lower.top, middle + half, upper.bottom)
    top.shapes(layer_of(layout, METAL3)).insert(bridge)
    print(f"damage_block: joined trunk {microns(lower)} to trunk {microns(upper)}, "
          f"{distance / 1000:g} um apart, with metal 3 {microns(bridge)}")


OPERATIONS = {"cut": cut, "short": short}


def main(arguments):
    global METAL3, VIA2
    if len(arguments) != 4 or arguments[2] not in LAYERS or arguments[3] not in OPERATIONS:
        raise SystemExit(f"usage: damage_block.py GDS CELL {'|'.join(LAYERS)} {'|'.join(OPERATIONS)}")
    path, name, kit, operation = arguments
    METAL3 = LAYERS[kit]["m3"]
    VIA2 = LAYERS[kit]["via2"]
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(name)
    if top is None:
        raise SystemExit(f"damage_block: {path} has no cell {name}")
    OPERATIONS[operation](layout, top)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
