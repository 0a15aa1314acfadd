# SG13G2 unit probe

# Run as klayout -zz -r probe.py -rd request=FILE -rd folder=DIR. Each request
# line is "name pcell w l" in nanometres; each unit gets NAME.gds and NAME.tcl.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import abstract
import sg13g2

ABSTRACT_LAYERS = {"diff": (1, 0), "poly": (5, 0), "m1": (8, 0), "nwell": (31, 0)}
RESISTOR_LAYERS = {"m1": (8, 0), "resbody": (128, 0)}
RESISTORS = ("rppd",)


def probe():
    with open(request) as handle:
        lines = [line.split() for line in handle if line.strip()]
    for fields in lines:
        if len(fields) != 4:
            raise SystemExit(f"probe: bad request line {' '.join(fields)}")
        name, pcell, w, l = fields
        layout = sg13g2.new_layout()
        sg13g2.UNIT_CELLS.get(pcell, sg13g2.unit_cell)(layout, name, pcell, int(w), int(l))
        gds = os.path.join(folder, name + ".gds")
        layout.write(gds)
        if pcell in RESISTORS:
            text = abstract.resistor(gds, name, RESISTOR_LAYERS)
        else:
            text = abstract.abstract(gds, name, ABSTRACT_LAYERS)
        with open(os.path.join(folder, name + ".tcl"), "w") as handle:
            handle.write(text)
        print(f"probe: {name}")


sg13g2.guarded(probe)
