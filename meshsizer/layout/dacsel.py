"""Floorplan of the dacsel cell, the NAND2 and NOR2 gates that select the reference switches."""

import sys

from meshsizer.layout import floorplan

# top to bottom; one row per polarity with the four gates side by side, which came out smaller and
# with less wiring than a row per gate type
ROWS = [
    ("pmos", ("nand", "nor")),
    ("nmos", ("nand", "nor")),
]


def build(cell, kit_name="ihp-sg13g2"):
    return floorplan.build(cell, ROWS, kit_name, chain=True, over_rows=True)


def main(argv=None):
    return floorplan.main(argv, "dacsel", ROWS, chain=True, over_rows=True)


if __name__ == "__main__":
    sys.exit(main())
