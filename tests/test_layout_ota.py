"""Layout of the ota cell, built from the sizing example and from a corner case of small and odd sizes."""

import json
from pathlib import Path

import klayout.db as db
import pytest

from meshsizer.kit import KitError, kit_root
from meshsizer.layout import layers, ota, sizing
from meshsizer.layout.tiler import DEVICE_KEY

EXAMPLE = Path(__file__).parent / "cases" / "ota_sizing_example.json"

try:
    kit_root()
except KitError as error:
    pytest.skip(f"no kit: {error}", allow_module_level=True)


def corner_case(folder):
    """The example with minimum fingers, odd finger counts, unequal rows and one role that no row names."""
    data = json.loads(EXAMPLE.read_text())
    sizes = {"M0": (0.9, 0.4, 3), "M1": (0.3, 0.4, 1), "M2": (0.3, 0.4, 1), "M3": (1.2, 0.45, 2),
             "M4": (1.2, 0.45, 2), "M5": (3.3, 0.45, 3), "M6": (3.3, 0.45, 3), "M9": (35.0, 5.0, 5),
             "M10": (35.0, 5.0, 5), "MB5": (0.3, 0.4, 1), "MB7": (0.31, 0.45, 1)}
    for device in data["devices"]:
        if device["name"] in sizes:
            device["w_um"], device["l_um"], device["ng"] = sizes[device["name"]]
    data["devices"].append({"name": "MB8", "model": "sg13_hv_nmos", "drain": "VBN", "gate": "VBN", "source": "VSS",
                            "bulk": "VSS", "w_um": 0.3, "l_um": 10.0, "ng": 1, "role": "startup"})
    path = folder / "corner.json"
    path.write_text(json.dumps(data))
    return path


@pytest.fixture(scope="module", params=["example", "corner"])
def built(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp(request.param)
    source = EXAMPLE if request.param == "example" else corner_case(folder)
    output = folder / "ota.gds"
    assert ota.main([str(source), str(output)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    return sizing.read(source), layout


def region(layout, cell, pair):
    return db.Region(cell.begin_shapes_rec(layout.layer(*pair))).merged()


def gates(layout, cell):
    return (region(layout, cell, layers.GATPOLY) & region(layout, cell, layers.ACTIV)).merged()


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


def test_devices_match_the_sizing(built):
    cell, layout = built
    drawn = {}
    for row in layout.top_cell().each_child_cell():
        for instance in layout.cell(row).each_inst():
            name = instance.property(DEVICE_KEY)
            if name is None:
                continue
            for gate in gates(layout, layout.cell(instance.cell_index)).each():
                box = gate.bbox()
                fingers, width, lengths = drawn.get(name, (0, 0, set()))
                drawn[name] = (fingers + 1, width + box.height(), lengths | {box.width()})
    assert sorted(drawn) == sorted(device.name for device in cell.devices)
    for device in cell.devices:
        fingers, width, lengths = drawn[device.name]
        assert fingers == device.ng, device.name
        assert width == round(device.w * 1000), device.name
        assert lengths == {round(device.l * 1000)}, device.name


def test_no_gate_is_drawn_outside_a_device(built):
    cell, layout = built
    count = gates(layout, layout.top_cell()).count()
    assert count == sum(device.ng for device in cell.devices)


def test_wells_and_thick_oxide(built):
    cell, layout = built
    top = layout.top_cell()
    well = region(layout, top, layers.NWELL)
    oxide = region(layout, top, layers.THICK_OXIDE)
    assert oxide.count() == 1
    assert (region(layout, top, layers.ACTIV) - oxide).is_empty()
    pfets = gates(layout, top) & well
    pmos_fingers = sum(device.ng for device in cell.devices if device.pmos)
    assert pfets.count() == pmos_fingers


def test_matched_pairs_share_a_centre(built):
    cell, layout = built
    centres = {}
    for row in layout.top_cell().each_child_cell():
        for instance in layout.cell(row).each_inst():
            name = instance.property(DEVICE_KEY)
            for gate in gates(layout, layout.cell(instance.cell_index)).each():
                centres.setdefault(name, []).append(gate.bbox().center().x + instance.trans.disp.x)
    for first, second in cell.matched:
        a, b = centres[first], centres[second]
        if len(a) % 2 or len(a) < 4:
            continue
        pitch = abs(a[1] - a[0]) or 1000
        assert abs(sum(a) / len(a) - sum(b) / len(b)) <= pitch, (first, second)


def test_every_row_has_a_closed_ring(built):
    cell, layout = built
    for row in layout.top_cell().each_child_cell():
        row_cell = layout.cell(row)
        rings = [polygon for polygon in region(layout, row_cell, layers.ACTIV).each() if polygon.holes() == 1]
        assert len(rings) == 1, row_cell.name
        inside = db.Region(db.Polygon(list(rings[0].each_point_hull())))
        assert (gates(layout, row_cell) - inside).is_empty(), row_cell.name
