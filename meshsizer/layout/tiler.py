"""Rows of transistors: interdigitated pairs, poly dummies, gate straps and guard rings."""

from dataclasses import dataclass, field

import klayout.db as db

from meshsizer.layout import layers, pcells
from meshsizer.layout.sizing import LayoutError

# GDS property naming the schematic device of each transistor instance
DEVICE_KEY = 1


@dataclass
class Run:
    device: object
    fingers: int
    source_left: bool = True

    def nets(self):
        """Net of every diffusion strip, left to right."""
        return [self.device.source if (index % 2 == 0) == self.source_left else self.device.drain
                for index in range(self.fingers + 1)]


@dataclass
class Pin:
    net: str
    box: db.Box
    gate: bool


@dataclass
class Row:
    cell: db.Cell
    pmos: bool
    supply: str
    tracks: list = field(default_factory=list)
    ring: db.Box = None
    ring_sides: tuple = ()


@dataclass
class Geometry:
    activ: db.Box
    strips: list
    gates: list


def um(value):
    return int(round(value * 1000))


def layer(layout, pair):
    return layout.layer(*pair)


def boxes(layout, cell, pair):
    region = db.Region(cell.begin_shapes_rec(layer(layout, pair))).merged()
    return sorted((polygon.bbox() for polygon in region.each()), key=lambda box: box.left)


def geometry(layout, cell):
    activ = db.Region(cell.begin_shapes_rec(layer(layout, layers.ACTIV))).bbox()
    strips = [box for box in boxes(layout, cell, layers.METAL1) if box.top >= activ.top and box.bottom <= activ.bottom]
    gates = [box for box in boxes(layout, cell, layers.GATPOLY) if box.top > activ.top and box.bottom < activ.bottom]
    return Geometry(activ, strips, gates)


# finger patterns

def pair_runs(first, second):
    same = (first.model, first.finger, first.l, first.ng) == (second.model, second.finger, second.l, second.ng)
    if not same:
        return [Run(first, first.ng), Run(second, second.ng)]
    # ABBA units of two fingers where that is still common-centroid, else of one
    unit = 2 if first.ng % 4 == 0 else 1
    order = [first if index % 4 in (0, 3) else second for index in range(2 * (first.ng // unit))]
    runs = []
    for device in order:
        if runs and runs[-1].device is device:
            runs[-1].fingers += unit
        else:
            runs.append(Run(device, unit))
    return runs


def chain_runs(devices):
    """Groups of runs in which each device shares a net with the one before it wherever the devices allow.
    A run with an even finger count ends on the net it starts with."""
    groups = []
    left = list(devices)
    while left:
        count = {}
        for device in left:
            for net in {device.source, device.drain}:
                count[net] = count.get(net, 0) + 1

        # start where a net leads nowhere else, so that the chain does not end early
        start = min(left, key=lambda device: min(count[device.source], count[device.drain]))
        end = start.source if count[start.source] <= count[start.drain] else start.drain
        chain = [start]
        left.remove(start)
        while True:
            last = chain[-1]
            if last.ng % 2:
                end = last.drain if end == last.source else last.source
            found = next((device for device in left if end in (device.source, device.drain)), None)
            if found is None:
                break
            chain.append(found)
            left.remove(found)
        groups.append([Run(device, device.ng) for device in chain])
    return groups


def orient(runs):
    """Turn the runs so that neighbours share a diffusion wherever their nets allow; returns the shared flags."""
    best = None
    for first_source_left in (True, False):
        shared = [False]
        runs[0].source_left = first_source_left
        for previous, run in zip(runs, runs[1:]):
            right = previous.nets()[-1]
            run.source_left = run.device.source == right or run.device.drain != right
            shared.append(run.nets()[0] == right)
        choice = ([run.source_left for run in runs], shared)
        if best is None or sum(shared) > sum(best[1]):
            best = choice
    for run, source_left in zip(runs, best[0]):
        run.source_left = source_left
    return best[1]


# drawing

def gate_strap(layout, cell, gates, net):
    """Poly bar under the fingers of one run, contacted to a Metal1 pad; returns the pad as the gate pin."""
    bottom = min(gate.bottom for gate in gates)
    bar = db.Box(gates[0].left, bottom - layers.BAR_SPACE - layers.POLY_BAR, gates[-1].right, bottom - layers.BAR_SPACE)
    poly = cell.shapes(layer(layout, layers.GATPOLY))
    poly.insert(bar)
    for gate in gates:
        poly.insert(db.Box(gate.left, bar.top - 10, gate.right, gate.bottom + 10))

    size, pitch = layers.CONT_SIZE, layers.CONT_SIZE + layers.CONT_SPACE
    count = max(1, (bar.width() - 2 * 100 - size) // pitch + 1)
    start = bar.center().x - ((count - 1) * pitch + size) // 2
    middle = bar.center().y
    contacts = cell.shapes(layer(layout, layers.CONT))
    for index in range(count):
        left = start + index * pitch
        contacts.insert(db.Box(left, middle - size // 2, left + size, middle + size // 2))

    pad = db.Box(bar.left, middle - size // 2 - 50, bar.right, middle + size // 2 + 50)
    cell.shapes(layer(layout, layers.METAL1)).insert(pad)
    return Pin(net, pad, True)


def dummy(layout, cell, left, length, span):
    box = db.Box(left, span[0], left + length, span[1])
    cell.shapes(layer(layout, layers.GATPOLY)).insert(box)
    return box


def draw_group(layout, cell, runs, left, cache, shared=None):
    """Place the runs of one group from x = left with a poly dummy at each end; returns (pins, right edge).
    Given the shared flags, the runs keep the orientation they have."""
    if shared is None:
        shared = orient(runs)
    pins = []
    length = um(runs[0].device.l)
    previous = None
    dummy_span = None
    x = left + length + layers.DUMMY_SPACE

    for run, joined in zip(runs, shared):
        device = run.device
        key = (device.model, device.finger, device.l, run.fingers)
        if key not in cache:
            variant = pcells.transistor(layout, device.model, device.finger * run.fingers, device.l, run.fingers)
            shape = geometry(layout, variant)
            if len(shape.gates) != run.fingers or len(shape.strips) != run.fingers + 1:
                raise LayoutError(f"the PCell of {device.name} drew {len(shape.gates)} gates and "
                                  f"{len(shape.strips)} contacted strips for {run.fingers} fingers")
            cache[key] = (variant, shape)
        variant, shape = cache[key]
        if previous is None:
            shift = x - shape.activ.left
        elif joined:
            shift = previous.strips[-1].left - shape.strips[0].left
        else:
            shift = previous.activ.right + layers.RUN_GAP - shape.activ.left
        instance = cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(shift, 0)))
        instance.set_property(DEVICE_KEY, device.name)

        moved = Geometry(shape.activ.moved(shift, 0), [box.moved(shift, 0) for box in shape.strips],
                         [box.moved(shift, 0) for box in shape.gates])
        nets = run.nets()
        for index, (strip, net) in enumerate(zip(moved.strips, nets)):
            if index == 0 and joined:
                continue
            pins.append(Pin(net, strip, False))
        pins.append(gate_strap(layout, cell, moved.gates, device.gate))
        if dummy_span is None:
            dummy_span = (moved.gates[0].bottom, moved.gates[0].top)
            dummy(layout, cell, left, length, dummy_span)
        previous = moved

    # One implant over the whole PMOS group, because the PCells' own stop 0.18 um
    # short of the active and would leave gaps narrower than pSD.b between runs.
    if runs[0].device.pmos:
        across, along = layers.PFET_IMPLANT
        height = max(run.device.finger for run in runs)
        cell.shapes(layer(layout, layers.PSD)).insert(
            db.Box(x - across, -along, previous.activ.right + across, um(height) + along))

    right = previous.activ.right + layers.DUMMY_SPACE
    dummy(layout, cell, right, length, (previous.gates[0].bottom, previous.gates[0].top))
    return pins, right + length


def draw_devices(layout, cell, groups, cache):
    """Every group of the row, left to right, from x = 0."""
    pins = []
    x = 0
    for runs in groups:
        found, x = draw_group(layout, cell, runs, x, cache)
        pins += found
        x += layers.GROUP_GAP
    return pins


def content(layout, cell):
    box = db.Box()
    for pair in (layers.ACTIV, layers.GATPOLY, layers.METAL1, layers.PSD):
        box += db.Region(cell.begin_shapes_rec(layer(layout, pair))).bbox()
    return box


def contact_line(start, stop, size, pitch):
    """Lower-left coordinates of contacts spread evenly from start to stop."""
    count = max(1, (stop - start - size) // pitch + 1)
    first = (start + stop) // 2 - ((count - 1) * pitch + size) // 2
    return [first + index * pitch for index in range(count)]


def guard_ring(layout, cell, pmos):
    """Closed tap ring around what the cell holds: p+ for NMOS, n+ for PMOS (the well is drawn by the caller)."""
    inner = content(layout, cell).enlarged(layers.RING_CLEARANCE, layers.RING_CLEARANCE)
    outer = inner.enlarged(layers.RING_WIDTH, layers.RING_WIDTH)
    ring = db.Region(outer) - db.Region(inner)
    cell.shapes(layer(layout, layers.ACTIV)).insert(ring)
    cell.shapes(layer(layout, layers.METAL1)).insert(ring)
    if not pmos:
        margin = layers.IMPLANT_MARGIN
        implant = db.Region(outer.enlarged(margin, margin)) - db.Region(inner.enlarged(-margin, -margin))
        cell.shapes(layer(layout, layers.PSD)).insert(implant)

    size, pitch, edge = layers.CONT_SIZE, layers.CONT_SIZE + layers.CONT_SPACE, 100
    half = layers.RING_WIDTH // 2
    contacts = cell.shapes(layer(layout, layers.CONT))
    for y in (inner.bottom - half, inner.top + half):
        for left in contact_line(outer.left + edge, outer.right - edge, size, pitch):
            contacts.insert(db.Box(left, y - size // 2, left + size, y + size // 2))
    for x in (inner.left - half, inner.right + half):
        for bottom in contact_line(inner.bottom + edge, inner.top - edge, size, pitch):
            contacts.insert(db.Box(x - size // 2, bottom, x + size // 2, bottom + size))
    return outer, (inner.left - half, inner.right + half)
