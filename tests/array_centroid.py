# Centroid rule on a drawn array plan

# Run as "python array_centroid.py CASE". CASE draws a capacitor array as rows
# of unit cells, top row first, each cell named by its bit (0 to 9) or T for
# the terminating unit. The units are placed on a 10 um pitch and handed to
# lah::check's centroid rule, whose findings are printed; the exit code is 1
# when the rule fails and 2 when the case cannot be read.
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib", "lah"))
import check  # noqa: E402

PITCH = 10000
UNIT = 8000


class Flat:
    nm = 1.0

    def um(self, value):
        return value / 1000


def main(path):
    try:
        with open(path, encoding="ascii") as handle:
            rows = [line.split() for line in handle if line.strip() and not line.startswith("#")]
    except OSError as error:
        print(f"array_centroid: cannot read {path}: {error}")
        return 2
    if not rows or any(len(row) != len(rows[0]) for row in rows):
        print(f"array_centroid: {path} has no rows of equal length")
        return 2

    # place each unit cell, the top row highest
    fingers = []
    for index, row in enumerate(rows):
        y = (len(rows) - 1 - index) * PITCH
        for column, role in enumerate(row):
            if role != "T" and not role.isdigit():
                print(f"array_centroid: {path} names an unknown unit '{role}'")
                return 2
            x = column * PITCH
            box = db.Box(x - UNIT // 2, y - UNIT // 2, x + UNIT // 2, y + UNIT // 2)
            fingers.append({"box": box, "x": x, "y": y, "area": box.area(), "role": role})
    roles = {role: {} for role in sorted({finger["role"] for finger in fingers})}
    prim = {"name": os.path.basename(path), "type": "caparray", "roles": roles, "centroid": True}
    failures = []
    check.check_centroid(Flat(), prim, fingers, 5,
                         lambda rule, name, text: failures.append(f"FAIL {rule}: {text}"),
                         lambda text: None)
    for line in failures:
        print(line)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
