# SG13G2 unit capacitor probe

# Run as klayout -zz -r probe_cap.py -rd request=FILE -rd folder=DIR. Each
# request line is "name pcell w l" in nanometres followed by the layers of the
# dielectric and the plates as cap=L/D bottom=L/D top=L/D; each unit gets
# NAME.gds and NAME.tcl.
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import abstract  # noqa: E402
import capunit  # noqa: E402
import sg13g2  # noqa: E402


def probe():
    with open(request) as handle:
        lines = [line.split() for line in handle if line.strip()]
    for fields in lines:
        if len(fields) != 7:
            raise SystemExit(f"probe_cap: bad request line {' '.join(fields)}")
        name, pcell, w, l = fields[:4]
        layers = dict(abstract.parse_layer(item) for item in fields[4:])
        layout = sg13g2.new_layout()
        sg13g2.cap_unit_cell(layout, name, pcell, int(w), int(l))
        gds = os.path.join(folder, name + ".gds")
        layout.write(gds)
        with open(os.path.join(folder, name + ".tcl"), "w") as handle:
            handle.write(capunit.abstract(gds, name, layers))
        print(f"probe_cap: {name}")


sg13g2.guarded(probe)
