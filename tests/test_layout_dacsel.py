"""Layout of the dacsel cell, built from the sizing example and from a wider sizing."""

from pathlib import Path

from layout_checks import (Command, check_series_share_diffusion, fixtures, instances, region,
                           test_every_device_is_drawn_once_at_its_size, test_every_port_is_labelled_on_metal3,
                           test_every_row_has_a_closed_ring, test_garbled_sizing_file, test_missing_sizing_file,
                           test_no_gate_is_drawn_outside_a_device, test_one_top_cell_named_after_the_sizing,
                           test_pmos_in_the_well_and_all_under_thick_oxide, test_role_without_a_row)
from meshsizer.layout import dacsel, layers

EXAMPLE = Path(__file__).parent / "cases" / "dacsel_sizing_example.json"

# series devices of each gate: the NAND2 pull-downs and the NOR2 pull-ups
STACKS = (("M0", "M1"), ("M4", "M5"), ("M10", "M11"), ("M14", "M15"))


def widen(data):
    for device in data["devices"]:
        pmos = device["model"].endswith("pmos")
        if device["role"] == "nand" and not pmos:
            device["w_um"] = 2.0
        elif device["role"] == "nor" and pmos:
            device["w_um"] = 4.0
        elif device["role"] == "nor":
            device["l_um"] = 1.0


command, built = fixtures(Command(dacsel.main, "dacsel", EXAMPLE), wide=widen)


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
    _, layout = built
    check_series_share_diffusion(layout, STACKS)
