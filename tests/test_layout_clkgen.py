"""Layout of the clkgen cell, built from the sizing example and from a wider sizing."""

from pathlib import Path

from layout_checks import (Command, check_series_share_diffusion, fixtures, test_every_device_is_drawn_once_at_its_size,
                           test_every_port_is_labelled_on_metal3, test_every_row_has_a_closed_ring,
                           test_garbled_sizing_file, test_missing_sizing_file, test_no_gate_is_drawn_outside_a_device,
                           test_one_top_cell_named_after_the_sizing, test_pmos_in_the_well_and_all_under_thick_oxide,
                           test_role_without_a_row)
from meshsizer.layout import clkgen

EXAMPLE = Path(__file__).parent / "cases" / "clkgen_sizing_example.json"


def widen(data):
    for device in data["devices"]:
        if device["role"] == "driver":
            device["w_um"] = 6.0 if device["model"].endswith("pmos") else 3.0
        elif device["role"] == "clock":
            device["w_um"] *= 2
        elif device["role"] == "slow":
            device["l_um"] = 4.0


command, built = fixtures(Command(clkgen.main, "clkgen", EXAMPLE), wide=widen)


def test_series_devices_share_a_diffusion(built):
    _, layout = built
    check_series_share_diffusion(layout, (("M4", "M5"), ("M18", "M19")))
