# Wiring capacitance test layout

# Run as "python wiring_layout.py GDS". It writes the block tiny for the
# wiring_cap tests, in nanometres on SKY130's layers:
#   vout  a metal 3 wire 100 um by 0.37 um, with no neighbour
#   vfb   the same wire between two unlabelled wires 0.32 um away
#   vinn  a metal 2 wire 0.14 um by 50.37 um in the instance of cell in,
#         reached through the pin ga of in's record
import sys

import klayout.db as db

METAL2 = (69, 20)
METAL3 = (70, 20)
LABEL3 = (70, 5)


def main(arguments):
    if len(arguments) != 1:
        raise SystemExit("usage: wiring_layout.py GDS")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tiny")
    metal3 = layout.layer(*METAL3)
    label3 = layout.layer(*LABEL3)

    # draw vout alone
    top.shapes(metal3).insert(db.Box(0, 0, 100000, 370))
    top.shapes(label3).insert(db.Text("vout", db.Trans(185, 185)))

    # draw vfb between its two neighbours
    for bottom in (9310, 10000, 10690):
        top.shapes(metal3).insert(db.Box(0, bottom, 100000, bottom + 370))
    top.shapes(label3).insert(db.Text("vfb", db.Trans(185, 10185)))

    # place the primitive that carries vinn
    pair = layout.create_cell("in")
    pair.shapes(layout.layer(*METAL2)).insert(db.Box(-70, -370, 70, 50000))
    top.insert(db.CellInstArray(pair.cell_index(), db.Trans(50000, 20000)))

    layout.write(arguments[0])
    print(f"wiring_layout: wrote {arguments[0]}")


if __name__ == "__main__":
    main(sys.argv[1:])
