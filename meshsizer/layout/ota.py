"""Floorplan of the ota cell."""

import sys

from meshsizer.layout import floorplan

# top to bottom; a role that no row names goes to the bias row of its polarity
ROWS = [
    ("pmos", "bias"),
    ("pmos", "tail"),
    ("pmos", "input"),
    ("pmos", "source"),
    ("pmos", "pcascode"),
    ("nmos", "ncascode"),
    ("nmos", "sink"),
    ("nmos", "bias"),
]


def build(cell, kit_name="ihp-sg13g2"):
    return floorplan.build(cell, ROWS, kit_name, fallback="bias")


def main(argv=None):
    return floorplan.main(argv, "ota", ROWS, fallback="bias")


if __name__ == "__main__":
    sys.exit(main())
