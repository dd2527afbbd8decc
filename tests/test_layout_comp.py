"""Layout of the comp cell, built from the sizing example and from a wider sizing."""

from pathlib import Path

import klayout.db as db
import pytest

from layout_checks import (Command, edited, fixtures, gates, instances, refused, region,
                           test_every_device_is_drawn_once_at_its_size, test_every_port_is_labelled_on_metal3,
                           test_every_row_has_a_closed_ring, test_garbled_sizing_file, test_missing_sizing_file,
                           test_no_gate_is_drawn_outside_a_device, test_one_top_cell_named_after_the_sizing,
                           test_pmos_in_the_well_and_all_under_thick_oxide, test_role_without_a_row)
from meshsizer.layout import comp, layers, mirror, sizing
from meshsizer.layout.sizing import LayoutError
from meshsizer.layout.tiler import DEVICE_KEY

EXAMPLE = Path(__file__).parent / "cases" / "comp_sizing_example.json"


def widen(data):
    widths = {"M0": 4.0, "M1": 4.0, "M2": 4.0, "M3": 2.0, "M4": 2.0, "M5": 1.5, "M6": 1.5, "M7": 0.8,
              "M8": 0.8, "M9": 0.8, "M11": 1.2, "M13": 1.2, "M14": 3.0, "M15": 3.0}
    for device in data["devices"]:
        device["w_um"] = widths.get(device["name"], device["w_um"])


command, built = fixtures(Command(comp.main, "comp", EXAMPLE), wide=widen)


def mirrored(found):
    return found.transformed(db.Trans(db.Trans.M90, db.Vector(0, 0)))


def gate_centres(layout):
    """Centres of every device's gates in the top cell's coordinates: {device: [(x, y), ...]}."""
    found = {}
    for row in layout.top_cell().each_inst():
        for instance in layout.cell(row.cell_index).each_inst():
            name = instance.property(DEVICE_KEY)
            if name is None:
                continue
            for gate in gates(layout, layout.cell(instance.cell_index)).each():
                centre = gate.bbox().center() + instance.trans.disp + row.trans.disp
                found.setdefault(name, []).append((centre.x, centre.y))
    return found


def test_input_pair_is_interdigitated_between_dummies(built):
    cell, layout = built
    pair = {"M1", "M2"}
    row = next(row for row, _, name in instances(layout) if name == "M1")
    placed = [(instance, name) for found, instance, name in instances(layout) if found is row and name in pair]
    assert sorted(name for _, name in placed) == sorted(pair)

    # one diffusion for both devices
    active = db.Region()
    fingers = []
    for instance, name in placed:
        variant = layout.cell(instance.cell_index)
        active += region(layout, variant, layers.ACTIV).moved(instance.trans.disp)
        fingers += [(gate.bbox().moved(instance.trans.disp), name)
                    for gate in gates(layout, variant).each()]
    active.merge()
    assert active.count() == 1
    span = active.bbox()

    # poly that crosses the pair's height but no diffusion is a dummy
    poly = region(layout, row, layers.GATPOLY)
    dummies = [polygon.bbox() for polygon in poly.not_interacting(region(layout, row, layers.ACTIV)).each()
               if polygon.bbox().bottom <= span.bottom and polygon.bbox().top >= span.top]
    sequence = sorted([(box.center().x, "dummy") for box in dummies]
                      + [(box.center().x, name) for box, name in fingers])
    names = [name for _, name in sequence]
    first = min(names.index(name) for name in pair)
    length = sum(device.ng for device in cell.devices if device.name in pair)
    assert names[first - 1] == "dummy" and names[first + length] == "dummy"
    assert set(names[first:first + length]) == pair
    assert all(left != right for left, right in zip(names[first:first + length], names[first + 1:first + length]))


def test_input_pair_is_inside_a_closed_ring(built):
    cell, layout = built
    row = next(row for row, _, name in instances(layout) if name == "M1")
    rings = [polygon for polygon in region(layout, row, layers.ACTIV).each() if polygon.holes() == 1]
    assert len(rings) == 1
    inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
    assert (gates(layout, row) - inside).is_empty()
    assert (region(layout, row, layers.GATPOLY) - inside).is_empty()


def test_drawn_layers_are_their_own_mirror_image(built):
    cell, layout = built
    top = layout.top_cell()
    for pair in (layers.ACTIV, layers.GATPOLY, layers.CONT, layers.PSD, layers.NWELL, layers.THICK_OXIDE,
                 layers.METAL2, layers.METAL3):
        found = region(layout, top, pair)
        assert (found ^ mirrored(found)).is_empty(), pair


def test_metal1_differs_from_its_mirror_only_at_via_pads(built):
    cell, layout = built
    top = layout.top_cell()
    metal1 = region(layout, top, layers.METAL1)
    margin = (layers.VIA_PAD - layers.VIA_SIZE) // 2
    pads = region(layout, top, layers.VIA1).sized(margin)
    assert ((metal1 ^ mirrored(metal1)) - pads - mirrored(pads)).is_empty()


def test_matched_devices_face_each_other(built):
    cell, layout = built
    centres = gate_centres(layout)
    for first, second in cell.matched:
        assert sorted(centres[first]) == sorted((-x, y) for x, y in centres[second]), (first, second)
        assert all(x != 0 for x, _ in centres[first]), first


def test_unmatched_devices_sit_on_the_axis(built):
    cell, layout = built
    centres = gate_centres(layout)
    matched = {name for pair in cell.matched for name in pair}
    for device in cell.devices:
        if device.name not in matched:
            assert sum(x for x, _ in centres[device.name]) == 0, device.name


def test_sides_of_the_pair_nets():
    found = mirror.halves(sizing.read(EXAMPLE))
    assert sorted(net for net, side in found.net_side.items() if side == mirror.LEFT) == ["DP", "INP", "ON", "QB", "SN"]
    assert found.mirror["QB"] == "Q" and found.mirror["ON"] == "OP"
    assert found.device_side["M18"] == found.device_side["M14"] == -found.device_side["M16"]


def test_two_unmatched_devices_in_a_row(command, tmp_path, capsys):
    def change(data):
        data["matched"] = [pair for pair in data["matched"] if pair != ["M14", "M15"]]
    refused(command, edited(EXAMPLE, tmp_path, change), tmp_path, capsys, "holds the unmatched devices M14, M15")


def test_net_paired_twice(tmp_path):
    def change(data):
        for device in data["devices"]:
            if device["name"] == "M4":
                device["source"] = "SN"
    with pytest.raises(LayoutError, match="no mirror image"):
        comp.build(sizing.read(edited(EXAMPLE, tmp_path, change)))
