import copy
import json

import pytest

from meshsizer import spec
from meshsizer.size import dacsel, stages

KEYS = {"clkgen": ("fast_nmos_length_um", "fast_pmos_length_um", "min_width_um", "slowest", "edge_s", "wire_cap_f")}
DESIGN = spec.load("design/dsm2.toml", KEYS)
SETTINGS = DESIGN["clkgen"]


def fixed_design():
    """The design with the line figures that the hand values below take."""
    targets = copy.deepcopy(DESIGN)
    targets["clkgen"].update(wire_cap_f=50e-15, edge_s=0.6e-9, min_width_um=0.3,
                             slowest={"corner": "ss", "temp_c": 125, "vdd": 3.0})
    return targets


class Flat:
    """Devices without gate capacitance, with their own current per um for each model."""

    def __init__(self, nmos, pmos):
        self.per_um = {"sg13_hv_nmos": nmos, "sg13_hv_pmos": pmos}

    def gate(self, at, model, width, length):
        return 0.0

    def current(self, at, model, width, length):
        return width * self.per_um[model]


@pytest.fixture(scope="module")
def capacitors(build_file):
    return json.loads(build_file("sizing/capacitors.json").read_text())


@pytest.fixture(scope="module")
def sizing(build_file):
    return json.loads(build_file("sizing/dacsel.json").read_text())


def gates(sizing):
    """Devices of each gate by output, as (nmos, pmos) lists."""
    found = {}
    for output, *_ in dacsel.GATES:
        members = [device for device in sizing["devices"] if output in (device["drain"], device["source"])
                   or device["drain"] == f"{output}_S"]
        found[output] = ([device for device in members if device["model"].endswith("nmos")],
                         [device for device in members if device["model"].endswith("pmos")])
    return found


def test_series_pair_is_twice_the_parallel_width(capacitors):
    # Only the 50 fF of wiring loads each line, so every line needs 50 fF * 0.8 * 3.0 V / 0.6 ns = 200 uA.
    # At 100 and 50 uA/um a single nmos is 2 um and a single pmos 4 um.
    result = dacsel.size(fixed_design(), capacitors, Flat(1e-4, 0.5e-4))
    for output, (nmos, pmos) in gates(result).items():
        assert len(nmos) == 2 and len(pmos) == 2, output
        nand = output.startswith("SELP")
        assert {device["w_um"] for device in nmos} == {4.0 if nand else 2.0}, output
        assert {device["w_um"] for device in pmos} == {4.0 if nand else 8.0}, output


def test_gates_are_wired_as_nand_and_nor(sizing):
    for output, kind, phase, bit, _, _ in dacsel.GATES:
        nmos, pmos = gates(sizing)[output]
        series, parallel = (nmos, pmos) if kind == "nand" else (pmos, nmos)
        rail = "VSS" if kind == "nand" else "VDD"
        assert {device["gate"] for device in nmos} == {device["gate"] for device in pmos} == {phase, bit}
        assert all(device["drain"] == output for device in parallel), output
        assert {device["source"] for device in parallel} == {"VDD" if kind == "nand" else "VSS"}, output
        assert sorted((device["drain"], device["source"]) for device in series) == sorted(
            [(output, f"{output}_S"), (f"{output}_S", rail)]), output


def test_narrow_load_takes_the_minimum_width(capacitors):
    result = dacsel.size(fixed_design(), capacitors, Flat(1.0, 1.0))
    assert {device["w_um"] for device in result["devices"]} == {0.3}


def test_built_select(sizing, capacitors, build_file):
    assert sizing["ports"] == ["VDD", "VSS", "P2D", "P2DB", "Q", "QB", "SELPP", "SELPN", "SELNP", "SELNN"]
    assert len(sizing["devices"]) == 16
    assert len({device["name"] for device in sizing["devices"]}) == 16
    devices = stages.Devices(build_file("sizing/logic_sweep.json"))
    slowest = (SETTINGS["slowest"]["corner"], SETTINGS["slowest"]["temp_c"], SETTINGS["slowest"]["vdd"])
    switches = {switch["name"]: switch for switch in capacitors["switches"]}
    for output, kind, _, _, switch_kind, roles in dacsel.GATES:
        model = f"sg13_hv_{switch_kind}"
        load = sum(devices.gate(slowest, model, switches[role]["w_um"][switch_kind], switches[role]["l_um"][switch_kind])
                   for role in roles) + SETTINGS["wire_cap_f"]
        assert sizing["line_loads_f"][output] == pytest.approx(load, rel=1e-9, abs=0), output

        # the series pair of each gate is twice as wide per unit of load as the same devices in parallel
        current = load * 0.8 * slowest[2] / SETTINGS["edge_s"]
        nmos, pmos = gates(sizing)[output]
        single_n = current / devices.current(slowest, "sg13_hv_nmos", 1.0, SETTINGS["fast_nmos_length_um"])
        single_p = current / devices.current(slowest, "sg13_hv_pmos", 1.0, SETTINGS["fast_pmos_length_um"])
        factor_n, factor_p = (2, 1) if kind == "nand" else (1, 2)
        for device in nmos:
            assert device["w_um"] == pytest.approx(max(0.3, factor_n * single_n), abs=0.01), output
            assert device["w_um"] >= factor_n * single_n - 1e-6, output
        for device in pmos:
            assert device["w_um"] == pytest.approx(max(0.3, factor_p * single_p), abs=0.01), output
            assert device["w_um"] >= factor_p * single_p - 1e-6, output


@pytest.mark.parametrize("role", ["int1_refp", "int2_refn"])
def test_capacitor_sizing_without_a_switch_fails(capacitors, role):
    broken = copy.deepcopy(capacitors)
    broken["switches"] = [switch for switch in broken["switches"] if switch["name"] != role]
    with pytest.raises(dacsel.SizingError, match=role):
        dacsel.size(DESIGN, broken, Flat(1e-4, 1e-4))


def test_switch_without_its_device_fails(capacitors):
    broken = copy.deepcopy(capacitors)
    for switch in broken["switches"]:
        if switch["name"] == "int2_refp":
            switch["w_um"] = {"nmos": switch["w_um"]["pmos"]}
    with pytest.raises(dacsel.SizingError, match="pmos switch int2_refp"):
        dacsel.size(DESIGN, broken, Flat(1e-4, 1e-4))
