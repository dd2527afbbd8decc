"""Layout of the ota cell, built from the sizing example and from a corner case of small and odd sizes."""

from pathlib import Path

import pytest

from layout_checks import (Command, check_device_sizes, check_wells_and_oxide, fixtures, gates,
                           test_every_port_is_labelled_on_metal3, test_every_row_has_a_closed_ring,
                           test_no_gate_is_drawn_outside_a_device, test_one_top_cell_named_after_the_sizing)
from meshsizer.kit import KitError, kit_root
from meshsizer.layout import ota
from meshsizer.layout.tiler import DEVICE_KEY

EXAMPLE = Path(__file__).parent / "cases" / "ota_sizing_example.json"

try:
    kit_root()
except KitError as error:
    pytest.skip(f"no kit: {error}", allow_module_level=True)


def corner_case(data):
    """The example with minimum fingers, odd finger counts, unequal rows and one role that no row names."""
    sizes = {"M0": (0.9, 0.4, 3), "M1": (0.3, 0.4, 1), "M2": (0.3, 0.4, 1), "M3": (1.2, 0.45, 2),
             "M4": (1.2, 0.45, 2), "M5": (3.3, 0.45, 3), "M6": (3.3, 0.45, 3), "M9": (35.0, 5.0, 5),
             "M10": (35.0, 5.0, 5), "MB5": (0.3, 0.4, 1), "MB7": (0.31, 0.45, 1)}
    for device in data["devices"]:
        if device["name"] in sizes:
            device["w_um"], device["l_um"], device["ng"] = sizes[device["name"]]
    data["devices"].append({"name": "MB8", "model": "sg13_hv_nmos", "drain": "VBN", "gate": "VBN", "source": "VSS",
                            "bulk": "VSS", "w_um": 0.3, "l_um": 10.0, "ng": 1, "role": "startup"})


command, built = fixtures(Command(ota.main, "ota", EXAMPLE), corner=corner_case)


def test_devices_match_the_sizing(built):
    check_device_sizes(*built, once=False)


def test_wells_and_thick_oxide(built):
    check_wells_and_oxide(*built)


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
