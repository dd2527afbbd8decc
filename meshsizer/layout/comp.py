"""Floorplan of the comp cell, the StrongARM comparator and its SR latch."""

import sys

from meshsizer.layout import floorplan, mirror

# top to bottom; the latch core stacks from the cross-coupled PMOS down to the tail, with the output
# stages above and below it. The tail device has a row of its own on the axis, because its drain and
# source differ and would unbalance the input pair beside it.
ROWS = [
    ("pmos", ("buffer", "latch")),
    ("pmos", ("reset", "pcross")),
    ("nmos", "ncross"),
    ("nmos", "input"),
    ("nmos", "tail"),
    ("nmos", ("buffer", "set", "latch")),
]


def build(cell, kit_name="ihp-sg13g2"):
    return mirror.build(cell, ROWS, kit_name)


def main(argv=None):
    return floorplan.main(argv, "comp", ROWS, builder=build)


if __name__ == "__main__":
    sys.exit(main())
