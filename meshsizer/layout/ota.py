"""Floorplan of the ota cell, with the PMOS rows in one n-well above the NMOS rows and the trunks beside them."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from meshsizer.kit import KitError
from meshsizer.layout import layers, pcells, routes, sizing, tiler
from meshsizer.layout.sizing import LayoutError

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


def floorplan(cell):
    """Rows as (pmos, [group, ...]), each group a list of runs."""
    partner = {}
    for first, second in cell.matched:
        partner[first], partner[second] = second, first

    rows = {key: [] for key in ROWS}
    done = set()
    for device in cell.devices:
        if device.name in done:
            continue
        polarity = "pmos" if device.pmos else "nmos"
        key = (polarity, device.role) if (polarity, device.role) in rows else (polarity, "bias")
        if device.name in partner:
            other = cell.device(partner[device.name])
            if other.pmos != device.pmos:
                raise LayoutError(f"matched devices {device.name} and {other.name} are of opposite type")
            rows[key].append(tiler.pair_runs(device, other))
            done.add(other.name)
        else:
            rows[key].append([tiler.Run(device, device.ng)])
        done.add(device.name)

    return [(key[0] == "pmos", rows[key]) for key in ROWS if rows[key]]


def supply(groups):
    bulks = {run.device.bulk for runs in groups for run in runs}
    if len(bulks) != 1:
        raise LayoutError(f"a row holds devices with the bulks {', '.join(sorted(bulks))}")
    return bulks.pop()


def snap(value, grid=10):
    return int(round(value / grid)) * grid


def build(cell, kit_name="ihp-sg13g2"):
    pcells.library(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    cache = {}

    pairs = [(cell.device(first), cell.device(second)) for first, second in cell.matched]

    # rows
    rows = []
    for index, (pmos, groups) in enumerate(floorplan(cell)):
        row_cell = layout.create_cell(f"{cell.name}_row{index}")
        row = tiler.Row(row_cell, pmos, supply(groups))
        pins = tiler.draw_devices(layout, row_cell, groups, cache)
        row.tracks = routes.connect_row(layout, row_cell, pins, row.supply, pairs)
        row.ring, row.ring_sides = tiler.guard_ring(layout, row_cell, pmos)
        rows.append(row)

    # stacking
    places = []
    y = 0
    for index, row in enumerate(rows):
        if index:
            y -= layers.WELL_GAP if rows[index - 1].pmos != row.pmos else layers.ROW_GAP
        place = db.Trans(snap(-row.ring.center().x), y - row.ring.top)
        top.insert(db.CellInstArray(row.cell.cell_index(), place))
        places.append(place)
        y = row.ring.bottom + place.disp.y

    # wells and thick oxide
    rings = [row.ring.moved(place.disp) for row, place in zip(rows, places)]
    well = db.Box()
    for row, ring in zip(rows, rings):
        if row.pmos:
            well += ring
    if not well.empty():
        top.shapes(tiler.layer(layout, layers.NWELL)).insert(well.enlarged(layers.WELL_MARGIN, layers.WELL_MARGIN))
    oxide = db.Box()
    for ring in rings:
        oxide += ring
    top.shapes(tiler.layer(layout, layers.THICK_OXIDE)).insert(oxide.enlarged(layers.OXIDE_MARGIN, layers.OXIDE_MARGIN))

    # wiring
    trunks = routes.wire(layout, top, rows, places, cell.ports, pairs)
    routes.label(layout, top, trunks, cell.ports)
    return layout, top


def write(layout, top, output):
    output = Path(output)
    output.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.write_context_info = False
    options.select_cell(top.cell_index())
    layout.write(str(output), options)
    return output


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.layout.ota", description="lay out the ota cell from its sizing")
    parser.add_argument("sizing", help="sizing JSON, such as build/sizing/ota.json")
    parser.add_argument("output", help="GDS to write, such as build/gds/ota.gds")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        cell = sizing.read(args.sizing)
        layout, top = build(cell, args.kit)
        write(layout, top, args.output)
    except (LayoutError, KitError) as error:
        print(f"meshsizer.layout.ota: error: {error}", file=sys.stderr)
        return 1
    box = top.dbbox()
    print(f"{args.output}: {cell.name}, {len(cell.devices)} devices, {box.width():.2f} x {box.height():.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
