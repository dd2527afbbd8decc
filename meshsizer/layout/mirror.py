"""Mirror-symmetric floorplan: matched devices face their partners across x = 0, unmatched ones sit on it."""

from dataclasses import dataclass, field

import klayout.db as db

from meshsizer.layout import floorplan, layers, pcells, routes, tiler
from meshsizer.layout.sizing import LayoutError

LEFT, AXIS = -1, 0


@dataclass
class Level:
    net: str
    y: int
    xs: list
    kind: str
    reach: int = 0


@dataclass
class Halves:
    device_side: dict = field(default_factory=dict)
    net_side: dict = field(default_factory=dict)
    mirror: dict = field(default_factory=dict)
    partner: dict = field(default_factory=dict)
    crossings: dict = field(default_factory=dict)

    def side(self, net):
        return self.net_side.get(net, AXIS)


def halves(cell):
    """Side of every matched device and paired net. A device takes the side of its drain net, or of its
    source or gate net where the drain has none yet, and hands its side on to its nets that have none."""
    found = Halves()
    pairs = [(cell.device(first), cell.device(second)) for first, second in cell.matched]
    for first, second in pairs:
        found.partner[first.name], found.partner[second.name] = second.name, first.name

    # nets of a pair
    for first, second in pairs:
        for terminal in ("drain", "gate", "source"):
            one, other = getattr(first, terminal), getattr(second, terminal)
            if one == other:
                continue
            for net, partner in ((one, other), (other, one)):
                if found.mirror.setdefault(net, partner) != partner:
                    raise LayoutError(f"net {net} pairs with both {found.mirror[net]} and {partner}, "
                                      f"so {cell.name} has no mirror image")
    for first, second in pairs:
        for terminal in ("drain", "gate", "source"):
            net = getattr(first, terminal)
            if net == getattr(second, terminal) and net in found.mirror:
                raise LayoutError(f"net {net} is shared by {first.name} and {second.name} and also paired "
                                  f"with {found.mirror[net]}, so {cell.name} has no mirror image")

    # sides, spreading from the first pair
    waiting = list(pairs)
    while waiting:
        for first, second in waiting:
            known = [found.net_side[net] * sign for terminal in ("drain", "source", "gate")
                     for net, sign in ((getattr(first, terminal), 1), (getattr(second, terminal), -1))
                     if net in found.net_side]
            if known:
                break
        else:
            first, second = waiting[0]
            known = [LEFT]
        waiting.remove((first, second))
        side = known[0]
        found.device_side[first.name], found.device_side[second.name] = side, -side
        for terminal in ("drain", "source", "gate"):
            one, other = getattr(first, terminal), getattr(second, terminal)
            if one != other and one not in found.net_side:
                found.net_side[one], found.net_side[other] = side, -side
    return found


def mirrored(run, found, cell):
    """The run of the partner device that is the mirror image of the given one."""
    return tiler.Run(cell.device(found.partner[run.device.name]), run.fingers,
                     run.source_left == (run.fingers % 2 == 0))


def ending(device, net):
    """A run of the device whose last diffusion is the given net."""
    for source_left in (True, False):
        run = tiler.Run(device, device.ng, source_left)
        if run.nets()[-1] == net:
            return run
    return None


def arrange(cell, devices, found, index):
    """Groups of one row left to right as (runs, shared flags), the right half the mirror image of the left.
    The middle group is the row's unmatched device, or else a pair that shares a diffusion on the axis."""
    singles = [device for device in devices if device.name not in found.device_side]
    lefts = [device for device in devices if found.device_side.get(device.name) == LEFT]
    if len(singles) > 1:
        names = ", ".join(device.name for device in singles)
        raise LayoutError(f"row {index} of {cell.name} holds the unmatched devices {names}, "
                          "and only one of them can sit on the axis")

    middle = None
    if singles:
        device = singles[0]
        run = tiler.Run(device, device.ng)
        run.source_left = found.side(device.source) <= found.side(device.drain)
        middle = ([run], [False])
    else:
        for device in lefts:
            partner = cell.device(found.partner[device.name])
            common = {device.source, device.drain} & {partner.source, partner.drain}
            run = ending(device, common.pop()) if len(common) == 1 else None
            if run is not None and run.nets()[-1] not in found.mirror:
                middle = ([run, mirrored(run, found, cell)], [False, True])
                lefts.remove(device)
                break

    # Left half from the axis outward, then drawn outermost first. Only devices of one size share a
    # diffusion, because the PCells of two widths joined on one strip break the contact rules.
    sizes = {}
    for device in lefts:
        sizes.setdefault((device.model, device.finger, device.l), []).append(device)
    inner = []
    for same in sizes.values():
        for runs in tiler.chain_runs(same):
            inner.append((runs, tiler.orient(runs)))
    groups = list(reversed(inner))
    if middle is not None:
        groups.append(middle)
    for runs, shared in inner:
        groups.append(([mirrored(run, found, cell) for run in reversed(runs)], [False] + shared[:0:-1]))
    return groups


def draw_row(layout, cell, groups, cache):
    """Draw the groups left to right and move them so that the row's axis is x = 0; returns the pins."""
    pins = []
    x = 0
    for index, (runs, shared) in enumerate(groups):
        if index:
            x += layers.GROUP_GAP
        found, x = tiler.draw_group(layout, cell, runs, x, cache, shared)
        pins += found
    if x % 10:
        raise LayoutError(f"row {cell.name} is {x} nm wide, which puts its axis off the 5 nm grid")
    shift = db.Trans(-x // 2, 0)
    cell.transform(shift)
    return [tiler.Pin(pin.net, pin.box.transformed(shift), pin.gate) for pin in pins]


def plan(pins, supply, found, with_supply):
    """Nets of each level from the devices outward, as lists of (net, kind). The two nets of a pair share a
    level, each on its own side, unless their pins cross the axis. Then each gets a level the whole width
    of the row, and supply levels around both give them the same neighbours."""
    xs = {}
    for pin in sorted(pins, key=lambda pin: pin.box.center().x):
        xs.setdefault(pin.net, []).append(pin.box.center().x)

    levels = [[(supply, "axis")]] if with_supply else []
    crossing = []
    for net in xs:
        if net == supply or any(net == name for level in levels for name, _ in level):
            continue
        if net not in found.mirror:
            levels.append([(net, "axis")])
            continue
        partner = found.mirror[net]
        if net in [name for pair in crossing for name in pair]:
            continue
        if partner not in xs:
            raise LayoutError(f"net {net} has pins in a row where its partner {partner} has none")
        left, right = (net, partner) if found.side(net) == LEFT else (partner, net)
        if max(xs[left]) < 0 < min(xs[right]):
            levels.append([(left, "left"), (right, "right")])
        else:
            crossing.append((left, right))

    # The nearer level sees the devices a little more than the farther one, so the two nets of a pair
    # take turns at it from one crossing to the next.
    for left, right in crossing:
        count = found.crossings.get(left, 0)
        found.crossings[left] = count + 1
        nearer, farther = (left, right) if count % 2 == 0 else (right, left)
        levels += [[(supply, "axis")], [(nearer, "cross")], [(supply, "axis")], [(farther, "cross")]]
    if crossing:
        levels.append([(supply, "axis")])
    return levels, crossing


def connect(layout, cell, pins, supply, found):
    """Bring every pin of a row to its level: diffusions above the devices, gates below."""
    diffusions = [pin for pin in pins if not pin.gate]
    gates = [pin for pin in pins if pin.gate]
    top = max(pin.box.top for pin in diffusions)
    top = max(top, db.Region(cell.begin_shapes_rec(tiler.layer(layout, layers.GATPOLY))).bbox().top)
    bottom = min(pin.box.bottom for pin in gates)
    metal1 = cell.shapes(tiler.layer(layout, layers.METAL1))
    half = layers.TRACK_WIDTH // 2
    found_levels = []

    for region, start, step in ((diffusions, top + layers.TRACK_CLEARANCE + half, layers.TRACK_PITCH),
                                (gates, bottom - layers.TRACK_CLEARANCE - half, -layers.TRACK_PITCH)):
        gate = region is gates
        levels, crossing = plan(region, supply, found, not gate)
        ys = {}
        drawn = []
        for index, level in enumerate(levels):
            y = start + index * step
            for net, kind in level:
                ys.setdefault(net, y)
                xs = []
                for pin in region:
                    if pin.net != net or ys[net] != y:
                        continue
                    x = pin.box.center().x
                    if gate:
                        metal1.insert(db.Box(x - layers.STUB_WIDTH // 2, y, x + layers.STUB_WIDTH // 2,
                                             pin.box.bottom + 50))
                    else:
                        metal1.insert(db.Box(pin.box.left, pin.box.top - 100, pin.box.right, y))
                    routes.via(layout, cell, db.Point(x, y), layers.VIA1, layers.METAL1, layers.METAL2)
                    xs.append(x)
                drawn.append(Level(net, y, xs, kind))

        # Each pin's wire runs on as far as its mirror image's, so that the two cross the same levels.
        # This lengthens the wires of the nearer net of a crossing pair and those of a device on the axis.
        for pin in region:
            x = pin.box.center().x
            for other in region:
                if other.box.center().x != -x or other.net == pin.net:
                    continue
                far = (min if gate else max)(ys[pin.net], ys[other.net])
                if far == ys[pin.net]:
                    continue
                if gate:
                    metal1.insert(db.Box(x - layers.STUB_WIDTH // 2, far, x + layers.STUB_WIDTH // 2, ys[pin.net]))
                else:
                    metal1.insert(db.Box(pin.box.left, ys[pin.net], pin.box.right, far))

        for left, right in crossing:
            reach = max(abs(x) for level in drawn if level.net in (left, right) for x in level.xs)
            for level in drawn:
                if level.net in (left, right) and level.kind == "cross":
                    level.reach = reach
        found_levels += drawn
    return found_levels


def reach(level, row, place, supply):
    """How far the level's wire must reach from the axis before it meets a trunk."""
    xs = [abs(x) for x in level.xs]
    if level.net == supply:
        xs += [abs(x + place.disp.x) for x in row.ring_sides]
    return max(xs + [level.reach], default=0)


def trunk_places(levels, groups, rows, supplies):
    """x >= 0 of the trunks of every group: the left net of a pair runs at -x and the right one at x, and a
    single net runs on the axis (x = 0) or at both -x and x. Each goes where its levels need the least Metal2
    to reach it. Short trunks are placed first, because a long one has to reach across the rows anyway,
    and the supplies come last and go out to the rings, where their levels end."""
    pitch = layers.TRUNK_PITCH
    gap = layers.TRACK_PITCH - layers.TRACK_WIDTH
    placed = []
    found = {}

    def span(group):
        return routes.span([(None, None, level) for net in group for level in levels[net]])

    def order(group):
        low, high = span(group)
        return group[0] in supplies, high - low

    for group in sorted(groups, key=order):
        low, high = span(group)
        near = [x for x, bottom, top in placed if bottom < high + gap and top > low - gap]
        single = len(group) == 1
        supply = group[0] in supplies

        # nearest and farthest |x| of each level; a level across the axis reaches from the axis
        ends = []
        for net in group:
            for level in levels[net]:
                far = reach(level, *rows[id(level)])
                inner = min(abs(x) for x in level.xs) if level.kind in ("left", "right") and level.xs else 0
                ends.append((inner, far))
        middle = routes.snap(sum(inner + far for inner, far in ends) / (2 * len(ends)))

        def cost(x):
            extra = sum(max(0, inner - x) + max(0, x - far) for inner, far in ends)
            return extra, -x if supply else x if single else abs(x - middle)

        # The placed trunks are symmetric about the axis, so testing the right one of a new pair is
        # enough. Pairs keep a pitch from the axis, to leave it to a single net.
        def free(x):
            if x == 0:
                return single and all(abs(other) >= pitch for other in near)
            return x >= pitch and all(abs(x - other) >= pitch for other in near)

        candidates = {0, pitch, middle} | {routes.snap(value) for pair in ends for value in pair}
        candidates |= {abs(other) + step for other in near for step in (-pitch, pitch)}
        x = min(filter(free, candidates), key=cost)
        xs = [0] if x == 0 else [-x, x]
        for sign, net in zip((-1, 1), group):
            found[net] = [sign * x] if len(group) == 2 else xs
        for value in xs:
            placed.append((value, low, high))
    return found


def wire(layout, top, rows, places, ports, found):
    """Draw the levels, trunks and supply taps in the top cell; returns the trunk boxes of every net."""
    half = layers.TRACK_WIDTH // 2
    levels = {}
    owners = {}
    for row, place in zip(rows, places):
        for level in row.tracks:
            moved = Level(level.net, level.y + place.disp.y, [x + place.disp.x for x in level.xs], level.kind,
                          level.reach)
            levels.setdefault(level.net, []).append(moved)
            owners[id(moved)] = (row, place, row.supply)

    for port in ports:
        if port not in levels:
            raise LayoutError(f"port {port} reaches no device")
    trunked = [net for net in levels if net in ports or len(levels[net]) > 1]
    groups = []
    for net in trunked:
        partner = found.mirror.get(net)
        if partner is None:
            groups.append((net,))
        elif found.side(net) == LEFT:
            if partner not in trunked:
                raise LayoutError(f"net {net} needs a trunk and its partner {partner} does not")
            groups.append((net, partner))
    xs_trunk = trunk_places(levels, groups, owners, {row.supply for row in rows})

    metal2 = top.shapes(tiler.layer(layout, layers.METAL2))
    metal3 = top.shapes(tiler.layer(layout, layers.METAL3))
    trunks = {}
    for net, found_levels in levels.items():
        trunk = xs_trunk.get(net, [])
        for level in found_levels:
            row, place, supply = owners[id(level)]
            taps = [x + place.disp.x for x in row.ring_sides] if net == supply else []
            xs = level.xs + trunk + taps
            if level.kind in ("left", "right"):
                sign = -1 if level.kind == "left" else 1
                inner, outer = min(sign * x for x in xs) - half, max(sign * x for x in xs) + half
                outer = max(outer, inner + layers.WIRE_MIN)
                if inner < (layers.TRACK_PITCH - layers.TRACK_WIDTH) // 2:
                    raise LayoutError(f"the wire of {net} comes within {inner} nm of the axis")
                left, right = sorted((sign * inner, sign * outer))
            else:
                extent = max([abs(x) for x in xs] + [level.reach]) + half
                extent = max(extent, layers.WIRE_MIN // 2)
                left, right = -extent, extent
            metal2.insert(db.Box(left, level.y - half, right, level.y + half))
            for x in trunk:
                routes.via(layout, top, db.Point(x, level.y), layers.VIA2, layers.METAL2, layers.METAL3)
            for x in taps:
                routes.via(layout, top, db.Point(x, level.y), layers.VIA1, layers.METAL1, layers.METAL2)

    # the two trunks of a pair span the levels of both nets
    for group in groups:
        low, high = routes.span([(None, None, level) for net in group for level in levels[net]])
        for net in group:
            for x in xs_trunk[net]:
                box = db.Box(x - half, low, x + half, high)
                metal3.insert(box)
                trunks.setdefault(net, []).append(box)
    return trunks


def build(cell, rows, kit_name="ihp-sg13g2"):
    pcells.library(kit_name)
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell.name)
    cache = {}
    found = halves(cell)

    # devices of each row
    keys = floorplan.row_keys(rows)

    def row_of(device):
        key = ("pmos" if device.pmos else "nmos", device.role)
        if key not in keys:
            raise LayoutError(f"device {device.name} ({key[0]}, role {device.role!r}) has no row in {cell.name}")
        return keys[key]

    members = [[] for _ in rows]
    for device in cell.devices:
        members[row_of(device)].append(device)
    for first, second in cell.matched:
        if row_of(cell.device(first)) != row_of(cell.device(second)):
            raise LayoutError(f"matched devices {first} and {second} fall in different rows")

    # rows
    drawn = []
    for index, devices in enumerate(members):
        if not devices:
            continue
        groups = arrange(cell, devices, found, index)
        row_cell = layout.create_cell(f"{cell.name}_row{len(drawn)}")
        row = tiler.Row(row_cell, devices[0].pmos, floorplan.supply([runs for runs, _ in groups]))
        pins = draw_row(layout, row_cell, groups, cache)
        row.tracks = connect(layout, row_cell, pins, row.supply, found)
        row.ring, row.ring_sides = tiler.guard_ring(layout, row_cell, row.pmos)
        drawn.append(row)

    places = floorplan.stack(layout, top, drawn)
    trunks = wire(layout, top, drawn, places, cell.ports, found)
    routes.label(layout, top, trunks, cell.ports)
    return layout, top
