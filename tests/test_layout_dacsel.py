"""Layout of the dacsel cell, built from the sizing example and from a wider sizing."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from meshsizer.layout import dacsel, layers, sizing
from meshsizer.layout.tiler import DEVICE_KEY

EXAMPLE = Path(__file__).parent / "cases" / "dacsel_sizing_example.json"

# series devices of each gate: the NAND2 pull-downs and the NOR2 pull-ups
STACKS = (("M0", "M1"), ("M4", "M5"), ("M10", "M11"), ("M14", "M15"))


def edited(folder, change):
    data = json.loads(EXAMPLE.read_text())
    change(data)
    path = folder / "edited.json"
    path.write_text(json.dumps(data))
    return path


def widen(data):
    for device in data["devices"]:
        pmos = device["model"].endswith("pmos")
        if device["role"] == "nand" and not pmos:
            device["w_um"] = 2.0
        elif device["role"] == "nor" and pmos:
            device["w_um"] = 4.0
        elif device["role"] == "nor":
            device["l_um"] = 1.0


@pytest.fixture(scope="module", params=["example", "wide"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    source = EXAMPLE if request.param == "example" else edited(folder, widen)
    output = folder / "dacsel.gds"
    assert dacsel.main([str(source), str(output)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    return sizing.read(source), layout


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
    cell, layout = built
    drawn = {}
    for _, instance, name in instances(layout):
        assert name not in drawn, name
        boxes = [gate.bbox() for gate in gates(layout, layout.cell(instance.cell_index)).each()]
        drawn[name] = (len(boxes), sum(box.height() for box in boxes), {box.width() for box in boxes})
    assert sorted(drawn) == sorted(device.name for device in cell.devices)
    for device in cell.devices:
        assert drawn[device.name] == (device.ng, round(device.w * 1000), {round(device.l * 1000)}), device.name


def test_no_gate_is_drawn_outside_a_device(built):
    cell, layout = built
    assert gates(layout, layout.top_cell()).count() == sum(device.ng for device in cell.devices)


def test_pmos_in_the_well_and_all_under_thick_oxide(built):
    cell, layout = built
    top = layout.top_cell()
    oxide = region(layout, top, layers.THICK_OXIDE)
    assert oxide.count() == 1
    assert (region(layout, top, layers.ACTIV) - oxide).is_empty()
    pfets = gates(layout, top) & region(layout, top, layers.NWELL)
    assert pfets.count() == sum(device.ng for device in cell.devices if device.pmos)


def test_one_row_per_polarity(built):
    cell, layout = built
    rows = {}
    for row, _, name in instances(layout):
        rows.setdefault(cell.device(name).pmos, set()).add(row.name)
    assert {pmos: len(names) for pmos, names in rows.items()} == {True: 1, False: 1}


def test_one_trunk_per_port_over_the_rows(built):
    cell, layout = built
    top = layout.top_cell()
    trunks = [polygon.bbox() for polygon in region(layout, top, layers.METAL3).each()]
    assert len(trunks) == len(cell.ports)
    rows = region(layout, top, layers.ACTIV).bbox()
    for trunk in trunks:
        assert rows.left < trunk.left and trunk.right < rows.right, trunk


def test_series_devices_share_a_diffusion(built):
    cell, layout = built
    active = {}
    for _, instance, name in instances(layout):
        variant = layout.cell(instance.cell_index)
        active[name] = region(layout, variant, layers.ACTIV).moved(instance.trans.disp)
    for upper, lower in STACKS:
        assert (active[upper] + active[lower]).merged().count() == 1, (upper, lower)


def test_every_row_has_a_closed_ring(built):
    cell, layout = built
    for row in layout.top_cell().each_child_cell():
        row_cell = layout.cell(row)
        rings = [polygon for polygon in region(layout, row_cell, layers.ACTIV).each() if polygon.holes() == 1]
        assert len(rings) == 1, row_cell.name
        inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
        assert (gates(layout, row_cell) - inside).is_empty(), row_cell.name


def test_missing_sizing_file(tmp_path, capsys):
    output = tmp_path / "dacsel.gds"
    assert dacsel.main([str(tmp_path / "absent.json"), str(output)]) == 1
    assert "missing" in capsys.readouterr().err
    assert not output.exists()


def test_garbled_sizing_file(tmp_path, capsys):
    source = tmp_path / "garbled.json"
    source.write_text('{"cell": "dacsel", "devices": [')
    output = tmp_path / "dacsel.gds"
    assert dacsel.main([str(source), str(output)]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert not output.exists()


def test_role_without_a_row(tmp_path, capsys):
    source = edited(tmp_path, lambda data: data["devices"][0].update(role="bias"))
    output = tmp_path / "dacsel.gds"
    assert dacsel.main([str(source), str(output)]) == 1
    assert "M0 (nmos, role 'bias') has no row" in capsys.readouterr().err
    assert not output.exists()
