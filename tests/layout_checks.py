"""Helpers and tests shared by the layout tests of every cell."""

import json
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import klayout.db as db
import pytest

from meshsizer.layout import layers, sizing
from meshsizer.layout.tiler import DEVICE_KEY


@dataclass(frozen=True)
class Command:
    main: Callable
    name: str
    example: Path

    def run(self, source, output):
        return self.main([str(source), str(output)])


def edited(example, folder, change):
    data = json.loads(Path(example).read_text())
    change(data)
    path = folder / "edited.json"
    path.write_text(json.dumps(data))
    return path


def fixtures(command, **variants):
    """Module fixtures `command` and `built`, the layout drawn from the example and from each variant.

    A variant edits the example's JSON data in place. The test module assigns both to any names it
    likes, because pytest registers them under their fixture names.
    """
    @pytest.fixture(scope="module", name="command")
    def command_fixture():
        return command

    @pytest.fixture(scope="module", name="built", params=["example", *variants])
    def built_fixture(request, tmp_path_factory):
        folder = tmp_path_factory.mktemp(request.param)
        if request.param == "example":
            source = command.example
        else:
            source = edited(command.example, folder, variants[request.param])
        output = folder / f"{command.name}.gds"
        assert command.run(source, output) == 0
        layout = db.Layout()
        layout.read(str(output))
        return sizing.read(source), layout

    return command_fixture, built_fixture


# shapes
def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def gates(layout, cell):
    return (region(layout, cell, layers.GATPOLY) & region(layout, cell, layers.ACTIV)).merged()


def instances(layout):
    """(row cell, instance, device name) of every drawn transistor."""
    found = []
    for row in layout.top_cell().each_child_cell():
        for instance in layout.cell(row).each_inst():
            name = instance.property(DEVICE_KEY)
            if name is not None:
                found.append((layout.cell(row), instance, name))
    return found


# checks
def check_device_sizes(cell, layout, once=True):
    """Fingers, total width and lengths of each device's gates against the sizing.

    With once=False a device may be drawn as several instances, and their gates are summed.
    """
    drawn = {}
    for _, instance, name in instances(layout):
        if once:
            assert name not in drawn, name
        fingers, width, lengths = drawn.get(name, (0, 0, set()))
        for gate in gates(layout, layout.cell(instance.cell_index)).each():
            box = gate.bbox()
            fingers, width, lengths = fingers + 1, width + box.height(), lengths | {box.width()}
        drawn[name] = (fingers, width, lengths)
    assert sorted(drawn) == sorted(device.name for device in cell.devices)
    for device in cell.devices:
        fingers, width, lengths = drawn[device.name]
        assert fingers == device.ng, device.name
        assert width == round(device.w * 1000), device.name
        assert lengths == {round(device.l * 1000)}, device.name


def check_wells_and_oxide(cell, layout):
    top = layout.top_cell()
    oxide = region(layout, top, layers.THICK_OXIDE)
    assert oxide.count() == 1
    assert (region(layout, top, layers.ACTIV) - oxide).is_empty()
    pfets = gates(layout, top) & region(layout, top, layers.NWELL)
    assert pfets.count() == sum(device.ng for device in cell.devices if device.pmos)


def check_series_share_diffusion(layout, stacks):
    active = {}
    for _, instance, name in instances(layout):
        variant = layout.cell(instance.cell_index)
        active[name] = region(layout, variant, layers.ACTIV).moved(instance.trans.disp)
    for upper, lower in stacks:
        assert upper in active and lower in active, (upper, lower)
        assert (active[upper] + active[lower]).merged().count() == 1, (upper, lower)


def refused(command, source, folder, capsys, message):
    output = folder / f"{command.name}.gds"
    assert command.run(source, output) == 1
    assert message in capsys.readouterr().err
    assert not output.exists()


# tests of every cell
def test_one_top_cell_named_after_the_sizing(built):
    cell, layout = built
    assert [top.name for top in layout.top_cells()] == [cell.name]


def test_every_port_is_labelled_on_metal3(built):
    cell, layout = built
    top = layout.top_cell()
    metal = region(layout, top, layers.METAL3)
    found = {}
    for shape in top.shapes(layout.layer(*layers.METAL3_TEXT)).each():
        if shape.is_text():
            found[shape.text.string] = shape.text.trans.disp
    assert sorted(found) == sorted(cell.ports)
    for name, point in found.items():
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1, 1))).count() == 1, name


def test_every_device_is_drawn_once_at_its_size(built):
    check_device_sizes(*built)


def test_no_gate_is_drawn_outside_a_device(built):
    cell, layout = built
    assert gates(layout, layout.top_cell()).count() == sum(device.ng for device in cell.devices)


def test_pmos_in_the_well_and_all_under_thick_oxide(built):
    check_wells_and_oxide(*built)


def test_every_row_has_a_closed_ring(built):
    cell, layout = built
    for row in layout.top_cell().each_child_cell():
        row_cell = layout.cell(row)
        rings = [polygon for polygon in region(layout, row_cell, layers.ACTIV).each() if polygon.holes() == 1]
        assert len(rings) == 1, row_cell.name
        inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
        assert (gates(layout, row_cell) - inside).is_empty(), row_cell.name


# errors of the layout command
def test_missing_sizing_file(command, tmp_path, capsys):
    refused(command, tmp_path / "absent.json", tmp_path, capsys, "missing")


def test_garbled_sizing_file(command, tmp_path, capsys):
    source = tmp_path / "garbled.json"
    source.write_text(f'{{"cell": "{command.name}", "devices": [')
    refused(command, source, tmp_path, capsys, "not valid JSON")


def test_role_without_a_row(command, tmp_path, capsys):
    source = edited(command.example, tmp_path, lambda data: data["devices"][0].update(role="bias"))
    refused(command, source, tmp_path, capsys, "M0 (nmos, role 'bias') has no row")
