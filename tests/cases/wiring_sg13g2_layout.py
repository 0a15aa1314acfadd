# Wiring capacitance test layout on SG13G2

# Run as "python wiring_sg13g2_layout.py GDS". It writes the block tiny of
# tests/wiring_layout.py with the same shapes on SG13G2's layers.
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import wiring_layout  # noqa: E402

# take metal 2, metal 3 and the metal 3 labels of SG13G2
wiring_layout.METAL2 = (10, 0)
wiring_layout.METAL3 = (30, 0)
wiring_layout.LABEL3 = (30, 25)

if __name__ == "__main__":
    wiring_layout.main(sys.argv[1:])
