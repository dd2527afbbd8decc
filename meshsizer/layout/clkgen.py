"""Floorplan of the clkgen cell, the two-phase non-overlapping clock generator."""

import sys

from meshsizer.layout import floorplan

# top to bottom; the long-channel PMOS of the delay stages share a row of their own
ROWS = [
    ("pmos", "slow"),
    ("pmos", ("driver", "clock", "fast")),
    ("nmos", ("slow", "clock", "nor", "fast", "driver")),
]


def build(cell, kit_name="ihp-sg13g2"):
    return floorplan.build(cell, ROWS, kit_name, chain=True, over_rows=True)


def main(argv=None):
    return floorplan.main(argv, "clkgen", ROWS, chain=True, over_rows=True)


if __name__ == "__main__":
    sys.exit(main())
