"""Manhattan wiring: Metal2 tracks along each row, Metal3 trunks beside or over the rows, vias where they meet."""

import math
from dataclasses import dataclass

import klayout.db as db

from meshsizer.layout import layers
from meshsizer.layout.sizing import LayoutError
from meshsizer.layout.tiler import layer


@dataclass
class Track:
    net: str
    y: int
    xs: list


def square(center, size):
    return db.Box(center.x - size // 2, center.y - size // 2, center.x + size // 2, center.y + size // 2)


def via(layout, cell, center, cut, below, above):
    cell.shapes(layer(layout, cut)).insert(square(center, layers.VIA_SIZE))
    for metal in (below, above):
        cell.shapes(layer(layout, metal)).insert(square(center, layers.VIA_PAD))


def in_order(names):
    seen = []
    for name in names:
        if name not in seen:
            seen.append(name)
    return seen


def track_order(names, supply, pairs):
    """Track nets from the devices outward. The two nets of a pair get a supply track on either side, so
    that they see the same neighbours and do not couple to each other."""
    present = supply in names
    names = [name for name in in_order(names) if name != supply]
    split = []
    for first, second in partners(pairs):
        if first in names and second in names:
            split.append((first, second))
    order = [supply] if split or present else []
    for first, second in split:
        order += [first, supply, second, supply]
    return order + [name for name in names if not any(name in pair for pair in split)]


def connect_row(layout, cell, pins, supply, pairs):
    """Bring every pin of a row to its net's track: diffusions above the devices, gates below."""
    diffusions = [pin for pin in pins if not pin.gate]
    gates = [pin for pin in pins if pin.gate]
    top = max(pin.box.top for pin in diffusions)
    top = max(top, db.Region(cell.begin_shapes_rec(layer(layout, layers.GATPOLY))).bbox().top)
    bottom = min(pin.box.bottom for pin in gates)
    metal1 = cell.shapes(layer(layout, layers.METAL1))
    half = layers.TRACK_WIDTH // 2
    tracks = []

    # diffusion tracks, the supply first
    order = track_order([pin.net for pin in sorted(diffusions, key=lambda pin: pin.box.left)], supply, pairs)
    if order[:1] != [supply]:
        order.insert(0, supply)
    for index, net in enumerate(order):
        y = top + layers.TRACK_CLEARANCE + half + index * layers.TRACK_PITCH
        xs = []
        for pin in diffusions:
            if pin.net != net or order.index(net) != index:
                continue
            x = pin.box.center().x
            metal1.insert(db.Box(pin.box.left, pin.box.top - 100, pin.box.right, y))
            via(layout, cell, db.Point(x, y), layers.VIA1, layers.METAL1, layers.METAL2)
            xs.append(x)
        tracks.append(Track(net, y, xs))

    # gate tracks
    order = track_order([pin.net for pin in sorted(gates, key=lambda pin: pin.box.left)], supply, pairs)
    for index, net in enumerate(order):
        y = bottom - layers.TRACK_CLEARANCE - half - index * layers.TRACK_PITCH
        xs = []
        for pin in gates:
            if pin.net != net or order.index(net) != index:
                continue
            x = pin.box.center().x
            metal1.insert(db.Box(x - layers.STUB_WIDTH // 2, y, x + layers.STUB_WIDTH // 2, pin.box.bottom + 50))
            via(layout, cell, db.Point(x, y), layers.VIA1, layers.METAL1, layers.METAL2)
            xs.append(x)
        tracks.append(Track(net, y, xs))
    return tracks


def partners(pairs):
    """The two nets that every terminal of a matched pair splits into, first device first. A cross-coupled
    pair gives the same two nets at its drains and its gates, and they are listed once."""
    found = []
    for first, second in pairs:
        for terminal in ("drain", "gate", "source"):
            pair = (getattr(first, terminal), getattr(second, terminal))
            if pair[0] != pair[1] and pair not in found and pair[::-1] not in found:
                found.append(pair)
    return found


def columns(trunked, pairs):
    """Channel column of every trunked net: {net: (column, sides)}. The nets of a pair take the same
    column, the first in the left channel and the second in the right one; other nets run in both."""
    found = {}
    for first, second in partners(pairs):
        if first in trunked and second in trunked and first not in found and second not in found:
            column = len({column for column, _ in found.values()})
            found[first], found[second] = (column, (-1,)), (column, (1,))
    for net in trunked:
        if net not in found:
            found[net] = (len({column for column, _ in found.values()}), (-1, 1))
    return found


def snap(value, grid=10):
    return int(round(value / grid)) * grid


def stretch(low, high):
    """The wire from low to high, lengthened about its middle to at least WIRE_MIN. Two ends on the 5 nm
    grid can have their middle between grid points, so the middle is snapped before the wire grows."""
    if high - low >= layers.WIRE_MIN:
        return low, high
    middle = snap((low + high) / 2, layers.GRID)
    return middle - layers.WIRE_MIN // 2, middle + layers.WIRE_MIN // 2


def span(found_tracks):
    """Bottom and top of the trunk that joins the tracks of one net."""
    half = layers.TRACK_WIDTH // 2
    ys = [track.y for _, _, track in found_tracks]
    return stretch(min(ys) - half, max(ys) + half)


def reaches(row, place, net, track):
    """Left and right end of a track before it is brought to its trunk, supply taps included."""
    xs = list(track.xs)
    if net == row.supply:
        xs += [x + place.disp.x for x in row.ring_sides]
    return min(xs), max(xs)


def groups_over(trunked, pairs):
    """The pairs whose nets both have trunks, then every other trunked net on its own."""
    groups, taken = [], set()
    for pair in partners(pairs):
        if all(net in trunked and net not in taken for net in pair):
            groups.append(pair)
            taken.update(pair)
    return groups + [(net,) for net in trunked if net not in taken]


def overhead(tracks, groups):
    """x of one trunk over the rows for every net: {net: x}. The two nets of a pair mirror each other,
    the first at -x and the second at x. Each group goes where its tracks need the least Metal2 to
    reach it, and the longest trunks are placed first."""
    pitch = layers.TRUNK_PITCH
    gap = layers.TRACK_PITCH - layers.TRACK_WIDTH
    placed = []
    found = {}

    def length(group):
        spans = [span(tracks[net]) for net in group]
        return max(high for _, high in spans) - min(low for low, _ in spans)

    for group in sorted(groups, key=lambda group: -length(group)):
        signs = (1,) if len(group) == 1 else (-1, 1)
        ends, blocked = [], []
        for sign, net in zip(signs, group):
            low, high = span(tracks[net])
            for row, place, track in tracks[net]:
                ends.append(sorted(sign * x for x in reaches(row, place, net, track)))
            for x, bottom, top in placed:
                if bottom < high + gap and top > low - gap:
                    blocked.append(tuple(sorted((sign * (x - pitch), sign * (x + pitch)))))

        # the first net of a pair stays on the left, a trunk pitch from the second
        least = pitch // 2 if len(group) == 2 else -math.inf
        middle = max(snap(sum(left + right for left, right in ends) / (2 * len(ends))), least)

        def cost(x):
            return sum(max(0, left - x) + max(0, x - right) for left, right in ends), abs(x - middle)

        def free(x):
            return x >= least and not any(left < x < right for left, right in blocked)

        candidates = [middle] + [x for pair in ends + blocked for x in pair]
        x = min(filter(free, candidates), key=cost)
        for sign, net in zip(signs, group):
            found[net] = sign * x
            placed.append((sign * x, *span(tracks[net])))
    return found


def wire(layout, top, rows, places, ports, pairs, over_rows=False):
    """Draw the tracks, trunks and supply taps in the top cell; returns the trunk boxes of every net.
    The trunks run in the channels beside the rows or, with over_rows set, over the rows above the pins."""
    half = layers.TRACK_WIDTH // 2
    tracks = {}
    for row, place in zip(rows, places):
        for track in row.tracks:
            moved = Track(track.net, track.y + place.disp.y, [x + place.disp.x for x in track.xs])
            tracks.setdefault(track.net, []).append((row, place, moved))

    for port in ports:
        if port not in tracks:
            raise LayoutError(f"port {port} reaches no device")
    trunked = [net for net in tracks if net in ports or len(tracks[net]) > 1]

    if over_rows:
        over = overhead(tracks, groups_over(trunked, pairs))

        def trunk_xs(net):
            return [over[net]] if net in over else []
    else:
        found = columns(trunked, pairs)
        edge = max(max(abs(row.ring.left + place.disp.x), abs(row.ring.right + place.disp.x))
                   for row, place in zip(rows, places))
        origin = edge + layers.CHANNEL_CLEARANCE + half

        def trunk_xs(net):
            if net not in found:
                return []
            column, sides = found[net]
            return [side * (origin + column * layers.TRACK_PITCH) for side in sides]

    # The two tracks of a pair in a row are drawn as mirror images: each runs from its own
    # trunk to as far across the row as the farther of the two reaches.
    partner = {}
    for first, second in partners(pairs):
        partner[first], partner[second] = second, first
    reach = {}
    for net, found_tracks in tracks.items():
        for row, _, track in found_tracks:
            key = (id(row), net)
            reach[key] = max([reach.get(key, 0)] + [abs(x) for x in track.xs])

    metal2 = top.shapes(layer(layout, layers.METAL2))
    metal3 = top.shapes(layer(layout, layers.METAL3))
    trunks = {}
    for net, found_tracks in tracks.items():
        xs_trunk = trunk_xs(net)
        for row, place, track in found_tracks:
            xs = track.xs + xs_trunk
            if len(xs_trunk) == 1 and (id(row), partner.get(net)) in reach:
                far = max(reach[(id(row), net)], reach[(id(row), partner[net])])
                xs.append(far if xs_trunk[0] < 0 else -far)
            taps = [x + place.disp.x for x in row.ring_sides] if net == row.supply else []
            xs += taps
            left, right = stretch(min(xs) - half, max(xs) + half)
            metal2.insert(db.Box(left, track.y - half, right, track.y + half))
            for x in xs_trunk:
                via(layout, top, db.Point(x, track.y), layers.VIA2, layers.METAL2, layers.METAL3)
            for x in taps:
                via(layout, top, db.Point(x, track.y), layers.VIA1, layers.METAL1, layers.METAL2)
        low, high = span(found_tracks)
        for x in xs_trunk:
            box = db.Box(x - half, low, x + half, high)
            metal3.insert(box)
            trunks.setdefault(net, []).append(box)
    return trunks


def label(layout, top, trunks, ports):
    for port in ports:
        box = trunks[port][0]
        center = box.center()
        pin = db.Box(box.left, center.y - layers.TRACK_WIDTH, box.right, center.y + layers.TRACK_WIDTH)
        top.shapes(layer(layout, layers.METAL3_PIN)).insert(pin)
        top.shapes(layer(layout, layers.METAL3_TEXT)).insert(db.Text(port, db.Trans(center)))
