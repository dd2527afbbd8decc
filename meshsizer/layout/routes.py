"""Manhattan wiring: Metal2 tracks along each row, Metal3 trunks beside the rows, vias where they meet."""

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
    """The two nets that every terminal of a matched pair splits into, first device first."""
    found = []
    for first, second in pairs:
        for terminal in ("drain", "gate", "source"):
            pair = (getattr(first, terminal), getattr(second, terminal))
            if pair[0] != pair[1] and pair not in found:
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


def wire(layout, top, rows, places, ports, pairs):
    """Draw the tracks, trunks and supply taps in the top cell; returns the trunk boxes of every net."""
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
    # channel to as far across the row as the farther of the two reaches.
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
            left, right = min(xs) - half, max(xs) + half
            if right - left < layers.WIRE_MIN:
                left, right = (left + right) // 2 - layers.WIRE_MIN // 2, (left + right) // 2 + layers.WIRE_MIN // 2
            metal2.insert(db.Box(left, track.y - half, right, track.y + half))
            for x in xs_trunk:
                via(layout, top, db.Point(x, track.y), layers.VIA2, layers.METAL2, layers.METAL3)
            for x in taps:
                via(layout, top, db.Point(x, track.y), layers.VIA1, layers.METAL1, layers.METAL2)
        ys = [track.y for _, _, track in found_tracks]
        low, high = min(ys) - half, max(ys) + half
        if high - low < layers.WIRE_MIN:
            low, high = (low + high) // 2 - layers.WIRE_MIN // 2, (low + high) // 2 + layers.WIRE_MIN // 2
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
