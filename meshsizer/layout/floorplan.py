"""A cell as a stack of transistor rows, with the PMOS rows in n-wells and Metal3 trunks joining the rows."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from meshsizer.kit import KitError
from meshsizer.layout import layers, pcells, routes, sizing, tiler
from meshsizer.layout.sizing import LayoutError


def row_keys(rows):
    """{(polarity, role): index of its row} for rows given as (polarity, role) or (polarity, (role, ...))."""
    keys = {}
    for index, (polarity, roles) in enumerate(rows):
        if polarity not in ("pmos", "nmos"):
            raise LayoutError(f"row {index} is of polarity {polarity!r}, not pmos or nmos")
        for role in (roles,) if isinstance(roles, str) else roles:
            keys[(polarity, role)] = index
    return keys


def assign(cell, rows, fallback=None, chain=False):
    """Rows as (pmos, [group, ...]), each group a list of runs. A device whose role no row names goes to the
    row of the fallback role of its polarity. With chain set, the unmatched devices of one size in a row
    share a group and, where their nets allow, their diffusions."""
    keys = row_keys(rows)
    partner = {}
    for first, second in cell.matched:
        partner[first], partner[second] = second, first

    groups = [[] for _ in rows]
    singles = [{} for _ in rows]
    done = set()
    for device in cell.devices:
        if device.name in done:
            continue
        polarity = "pmos" if device.pmos else "nmos"
        key = (polarity, device.role)
        if key not in keys and fallback is not None:
            key = (polarity, fallback)
        if key not in keys:
            raise LayoutError(f"device {device.name} ({polarity}, role {device.role!r}) has no row in {cell.name}")
        index = keys[key]
        if device.name in partner:
            other = cell.device(partner[device.name])
            if other.pmos != device.pmos:
                raise LayoutError(f"matched devices {device.name} and {other.name} are of opposite type")
            groups[index].append(tiler.pair_runs(device, other))
            done.add(other.name)
        elif chain:
            size = (device.model, device.finger, device.l)
            if size not in singles[index]:
                singles[index][size] = []
                groups[index].append(size)
            singles[index][size].append(device)
        else:
            groups[index].append([tiler.Run(device, device.ng)])
        done.add(device.name)

    # chained devices take the place of the first of their size
    for index, found in enumerate(groups):
        expanded = []
        for group in found:
            expanded += tiler.chain_runs(singles[index][group]) if isinstance(group, tuple) else [group]
        groups[index] = expanded

    return [(polarity == "pmos", found) for (polarity, _), found in zip(rows, groups) if found]


def supply(groups):
    bulks = {run.device.bulk for runs in groups for run in runs}
    if len(bulks) != 1:
        raise LayoutError(f"a row holds devices with the bulks {', '.join(sorted(bulks))}")
    return bulks.pop()


def extent(row):
    """The ring, stretched over any shield track that lies beyond it."""
    half = layers.TRACK_WIDTH // 2
    box = db.Box(row.ring)
    for track in row.tracks:
        box += db.Box(row.ring.left, track.y - half, row.ring.right, track.y + half)
    return box


def wells(rows, rings):
    """One n-well box over every unbroken run of PMOS rows."""
    found = []
    well = db.Box()
    for row, ring in zip(rows, rings):
        if row.pmos:
            well += ring
        elif not well.empty():
            found.append(well)
            well = db.Box()
    if not well.empty():
        found.append(well)
    return found


def stack(layout, top, drawn):
    """Place the rows top to bottom, centred on x = 0, with the n-wells and the thick oxide over them;
    returns the placements."""
    places = []
    y = 0
    for index, row in enumerate(drawn):
        if index:
            y -= layers.WELL_GAP if drawn[index - 1].pmos != row.pmos else layers.ROW_GAP
        box = extent(row)
        place = db.Trans(routes.snap(-row.ring.center().x), y - box.top)
        top.insert(db.CellInstArray(row.cell.cell_index(), place))
        places.append(place)
        y = box.bottom + place.disp.y

    # wells and thick oxide
    rings = [row.ring.moved(place.disp) for row, place in zip(drawn, places)]
    for well in wells(drawn, rings):
        top.shapes(tiler.layer(layout, layers.NWELL)).insert(well.enlarged(layers.WELL_MARGIN, layers.WELL_MARGIN))
    oxide = db.Box()
    for ring in rings:
        oxide += ring
    top.shapes(tiler.layer(layout, layers.THICK_OXIDE)).insert(oxide.enlarged(layers.OXIDE_MARGIN, layers.OXIDE_MARGIN))
    return places


def build(cell, rows, kit_name="ihp-sg13g2", fallback=None, chain=False, over_rows=False):
    pcells.library(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    cache = {}

    pairs = [(cell.device(first), cell.device(second)) for first, second in cell.matched]

    # rows
    drawn = []
    for index, (pmos, groups) in enumerate(assign(cell, rows, fallback, chain)):
        row_cell = layout.create_cell(f"{cell.name}_row{index}")
        row = tiler.Row(row_cell, pmos, supply(groups))
        pins = tiler.draw_devices(layout, row_cell, groups, cache)
        row.tracks = routes.connect_row(layout, row_cell, pins, row.supply, pairs)
        row.ring, row.ring_sides = tiler.guard_ring(layout, row_cell, pmos)
        drawn.append(row)

    places = stack(layout, top, drawn)
    trunks = routes.wire(layout, top, drawn, places, cell.ports, pairs, over_rows)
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


def main(argv, name, rows, fallback=None, chain=False, over_rows=False, builder=None):
    """Command line of one cell's floorplan: sizing JSON in, GDS out. A builder, called with the cell and
    the kit's name, takes the place of build."""
    program = f"meshsizer.layout.{name}"
    parser = argparse.ArgumentParser(prog=program, description=f"lay out the {name} cell from its sizing")
    parser.add_argument("sizing", help=f"sizing JSON, such as build/sizing/{name}.json")
    parser.add_argument("output", help=f"GDS to write, such as build/gds/{name}.gds")
    parser.add_argument("--kit", default="ihp-sg13g2")
    args = parser.parse_args(argv)
    try:
        cell = sizing.read(args.sizing)
        if builder is None:
            layout, top = build(cell, rows, args.kit, fallback, chain, over_rows)
        else:
            layout, top = builder(cell, args.kit)
        write(layout, top, args.output)
    except (LayoutError, KitError) as error:
        print(f"{program}: error: {error}", file=sys.stderr)
        return 1
    box = top.dbbox()
    print(f"{args.output}: {cell.name}, {len(cell.devices)} devices, {box.width():.2f} x {box.height():.2f} um")
    return 0
