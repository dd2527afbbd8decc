import json

import pytest

from meshsizer import kit, spec
from meshsizer.size import capacitors

DESIGN = spec.load("design/dsm2.toml")
ROLE = {"name": "probe", "kind": "nmos", "capacitors": ["cs1"], "potential": "vcm", "plate": "top"}
VALUES = {"cs1": {"typ": 1e-12, "bcs": 0.9e-12, "wcs": 1.1e-12}}


def record(corner, temp, vdd, device, level, resistance, charge):
    return {"corner": corner, "temp_c": temp, "vdd": vdd, "device": device, "level_v": level,
            "resistance_ohm_um": resistance, "charge_c_per_um": charge}


def sweep(resistances, charges):
    """Two corners at the low and the high supply, each with its own resistance and charge."""
    records = []
    for corner, resistance, charge in zip(("ss", "ff"), resistances, charges):
        for vdd in (3.0, 3.6):
            for device in ("nmos", "pmos"):
                for level in (1.0, 2.0):
                    records.append(record(corner, 27, vdd, device, level, resistance, charge))
    return {"records": records}


@pytest.mark.parametrize("resistances", [(8e3, 2e3), (2e3, 8e3)])
def test_width_follows_the_slowest_corner(resistances):
    switch = capacitors.size_switch(ROLE, capacitors.Sweep(sweep(resistances, (1e-15, 1e-15))), DESIGN, VALUES, 0.765)
    assert switch["slowest"]["corner"] == ("ss" if resistances[0] > resistances[1] else "ff")
    assert switch["r_on_ohm"] <= switch["r_on_max_ohm"]
    assert switch["r_on_ohm"] == pytest.approx(8e3 / switch["w_um"]["nmos"])


@pytest.mark.parametrize("charges", [(4e-15, 1e-15), (1e-15, 4e-15)])
def test_charge_follows_the_corner_with_the_most(charges):
    switch = capacitors.size_switch(ROLE, capacitors.Sweep(sweep((3e3, 3e3), charges)), DESIGN, VALUES, 0.765)
    assert switch["most_charge"]["corner"] == ("ss" if charges[0] > charges[1] else "ff")
    assert switch["charge_c"] == pytest.approx(4e-15 * switch["w_um"]["nmos"], rel=1e-9, abs=0)
    assert switch["pedestal_v"] == pytest.approx(0.5 * switch["charge_c"] / 0.9e-12)


def test_settling_budget_by_hand():
    # 10 % of 488 ns less two 14 ns gaps, to 1e-4, shared by two switches on 1.1 pF
    switch = capacitors.size_switch(ROLE, capacitors.Sweep(sweep((3e3, 3e3), (1e-15, 1e-15))), DESIGN, VALUES, 0.765)
    phase = 0.5 / 1.024e6 - 28e-9
    assert switch["r_on_max_ohm"] == pytest.approx(0.1 * phase / 9.2103404 / (2 * 1.1e-12), rel=1e-6)


def test_signal_potentials():
    assert capacitors.potentials(DESIGN, 0.765, "input") == [1.0, 1.25, 1.5, 1.75, 2.0]
    assert capacitors.potentials(DESIGN, 0.765, "int1_output") == pytest.approx([1.1175, 1.25, 1.5, 1.75, 1.8825])
    assert capacitors.potentials(DESIGN, 0.765, "vrefp") == [2.0]
    with pytest.raises(capacitors.CapacitorError, match="unknown switch potential"):
        capacitors.potentials(DESIGN, 0.765, "vbias")


def test_potential_outside_the_sweep_fails():
    with pytest.raises(capacitors.CapacitorError, match="outside the swept levels"):
        capacitors.Sweep(sweep((3e3, 3e3), (1e-15, 1e-15))).at(("ss", 27, 3.0), "nmos", 2.2)


def test_unit_side_just_past_a_grid_step():
    settings = DESIGN["capacitors"]
    exact = kit.mim_capacitance(9.6)
    assert capacitors.unit_side(exact, settings) == pytest.approx(9.6)
    assert capacitors.unit_side(exact * 1.0001, settings) == pytest.approx(9.605)
    assert capacitors.unit_side(1e-18, settings) == settings["min_side_um"]


def test_garbled_sweep_fails():
    data = sweep((3e3, 3e3), (1e-15, 1e-15))
    data["records"][0]["resistance_ohm_um"] = -1.0
    with pytest.raises(capacitors.CapacitorError, match="not positive"):
        capacitors.Sweep(data)
    with pytest.raises(capacitors.CapacitorError, match="no records"):
        capacitors.Sweep({"records": []})


def test_unknown_switch_kind_fails(tmp_path):
    text = open("design/dsm2.toml").read().replace('kind = "tg"', 'kind = "diode"', 1)
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(capacitors.CapacitorError, match="unknown kind"):
        capacitors.read_inputs(tmp_path / "design.toml", *["build/absent.json"] * 4)


def test_missing_sweep_fails():
    with pytest.raises(capacitors.CapacitorError, match="missing"):
        capacitors.read_inputs("design/dsm2.toml", "build/model/dsm2.json", "build/sizing/ota_noise.json",
                               "build/sizing/noise_budget.json", "build/absent.json")


def test_built_arrays_are_whole_units(capacitors):
    units, unit = capacitors["units_per_side"], capacitors["unit"]["typ_f"]
    # a1 = 1/4, a2 = 1/10 and b2 = 1/2 from the measured OTA ranges: Cs1:Ci1 = 4:16,
    # Cs2:Cdac2:Ci2 = 2:1:20 with Cs1 at 4 units
    assert units == {"cs1": 4, "ci1": 16, "cs2": 2, "cdac2": 1, "ci2": 20}
    for name, count in units.items():
        assert capacitors["capacitance_f"][name] == pytest.approx(count * unit, rel=1e-9, abs=0)
    assert capacitors["coefficients"] == pytest.approx({"a1": 1 / 4, "a2": 1 / 10, "b2": 1 / 2})


def test_built_sizing_meets_its_own_minima(capacitors):
    for name, row in capacitors["minima_f"].items():
        assert row["value_f"] >= row["ktc_f"] * (1 - 1e-9), name
        assert row["value_f"] >= row["bottom_plate_f"], name
    for switch in capacitors["switches"]:
        assert switch["r_on_ohm"] <= switch["r_on_max_ohm"], switch["name"]
        assert min(switch["w_um"].values()) >= DESIGN["switches"]["min_width_um"]
    assert capacitors["area"]["array_estimate_um2"] < 80000


def test_roles_missing_a_key_fail(tmp_path):
    text = open("design/dsm2.toml").read().replace(', plate = "top"}', "}", 1)
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(capacitors.CapacitorError, match="has no plate"):
        capacitors.read_inputs(tmp_path / "design.toml", *["build/absent.json"] * 4)



def test_one_step_narrower_switch_misses_its_settling():
    switch = capacitors.size_switch(ROLE, capacitors.Sweep(sweep((8e3, 2e3), (1e-15, 1e-15))), DESIGN, VALUES, 0.765)
    narrower = switch["w_um"]["nmos"] - 0.01
    assert narrower >= DESIGN["switches"]["min_width_um"]
    assert 8e3 / narrower > switch["r_on_max_ohm"]


def test_sampling_path_without_its_switches_fails(capacitors_path):
    sizing = json.loads(capacitors_path.read_text())
    sizing["switches"] = [switch for switch in sizing["switches"] if switch["name"] != "int1_top"]
    with pytest.raises(capacitors.CapacitorError, match="int1_top"):
        capacitors.predictions(DESIGN, sizing, capacitors.Sweep(json.loads(open("build/sizing/switch_sweep.json").read())))
