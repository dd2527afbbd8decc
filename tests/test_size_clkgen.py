import copy
import json
from pathlib import Path

import pytest

from meshsizer.size import clkgen

DESIGN = "design/dsm2.toml"
ROWS = Path("signoff/cells.toml")
FIGURES = ("gap_s", "delay_s", "loss_s", "edge_s")


@pytest.fixture(scope="module")
def inputs(stage_inputs):
    return stage_inputs(clkgen, "sizing/capacitors.json", "sizing/comp.json", "sizing/dacsel.json",
                        "sizing/logic_sweep.json", "gmid")


@pytest.fixture(scope="module")
def base(inputs):
    return clkgen.size(*inputs)


@pytest.fixture(scope="module")
def sizing(build_file):
    return json.loads(build_file("sizing/clkgen.json").read_text())


def sized(inputs, limits=None, **changes):
    """size() with some [clkgen] or [int1] values of the design changed."""
    targets = copy.deepcopy(inputs[0])
    for key, value in changes.items():
        table = "int1" if key == "nonoverlap_s" else "clkgen"
        targets[table][key] = value
    return clkgen.size(targets, limits or inputs[1], *inputs[2:])


# phase line loads
def test_every_phase_carries_both_sides_of_its_switches(inputs):
    targets, _, capacitors, comp, dacsel = inputs[:5]
    loads = clkgen.line_loads(targets, capacitors, comp, dacsel)
    entries = targets["clkgen"]["loads"]
    clock_gates = [device for device in comp["devices"] if device["gate"] == "CK"]
    assert len(loads["P1"]) == 2 * sum(entry["phase"] == "P1" for entry in entries) + len(clock_gates)
    assert len(loads["P1DB"]) == 2 * sum(entry["phase"] == "P1DB" for entry in entries)
    for phase in ("P2D", "P2DB"):
        assert len([device for device in dacsel["devices"] if device["gate"] == phase]) == 4
        assert len(loads[phase]) == 2 * sum(entry["phase"] == phase for entry in entries) + 4


@pytest.mark.parametrize("entry, message", [
    ({"phase": "P3", "role": "int1_top", "device": "nmos"}, "names no phase"),
    ({"role": "int1_top", "device": "nmos"}, "names no phase"),
    ({"phase": "P1", "role": "int3_top", "device": "nmos"}, "of a sized switch"),
    ({"phase": "P1", "role": "int1_top", "device": "pmos"}, "of a sized switch"),
    ({"phase": "P1", "role": "int1_top"}, "of a sized switch"),
])
def test_unknown_load_fails(inputs, entry, message):
    targets = copy.deepcopy(inputs[0])
    targets["clkgen"]["loads"].append(entry)
    with pytest.raises(clkgen.SizingError, match=message):
        clkgen.line_loads(targets, *inputs[2:5])


# rows against the sizing
def test_gap_just_out_of_reach_fails(inputs, base):
    low = inputs[0]["clkgen"]["slow_lengths_um"][0]
    assert sized(inputs, slow_lengths_um=[low, base["slow_length_um"]])["slow_length_um"] == base["slow_length_um"]
    for high in (base["slow_length_um"] - 0.01, 0.6):
        with pytest.raises(clkgen.SizingError, match="gap of .* under"):
            sized(inputs, slow_lengths_um=[low, high])


def test_delay_out_of_reach_fails(inputs):
    with pytest.raises(clkgen.SizingError, match="delay of .* under"):
        sized(inputs, limits={**inputs[1], "delay": 100})


def test_loss_row_just_over_the_nonoverlap_time_fails(inputs):
    nonoverlap = inputs[0]["int1"]["nonoverlap_s"]
    row = nonoverlap * 1e9
    sized(inputs, limits={**inputs[1], "loss": row})
    with pytest.raises(clkgen.SizingError, match="loss row allows"):
        sized(inputs, limits={**inputs[1], "loss": row * (1 + 1e-6)})
    with pytest.raises(clkgen.SizingError, match="loss row allows"):
        sized(inputs, limits={**inputs[1], "loss": row}, nonoverlap_s=nonoverlap * (1 - 1e-6))


def test_loss_just_past_its_margin_fails(inputs, base):
    slowest = inputs[0]["clkgen"]["slowest"]
    loss = base["expected"][f"{slowest['corner']}_{slowest['temp_c']}C_{slowest['vdd']}V"]["loss_s"]
    margin = inputs[1]["loss"] * 1e-9 / loss
    sized(inputs, loss_margin=margin * (1 - 1e-6))
    with pytest.raises(clkgen.SizingError, match="lose .* of settling"):
        sized(inputs, loss_margin=margin * (1 + 1e-6))


def test_built_timing_meets_the_rows_with_margin(sizing, inputs):
    settings, limits = inputs[0]["clkgen"], inputs[1]
    assert sizing["limits_ns"] == limits

    def key(point):
        return f"{point['corner']}_{point['temp_c']}C_{point['vdd']}V"

    fastest = sizing["expected"][key(settings["fastest"])]
    assert fastest["gap_s"] >= limits["gap"] * 1e-9 * settings["gap_margin"]
    assert fastest["delay_s"] >= limits["delay"] * 1e-9 * settings["gap_margin"]
    slowest = sizing["expected"][key(settings["slowest"])]
    assert slowest["loss_s"] <= limits["loss"] * 1e-9 / settings["loss_margin"]

    # the fastest and slowest corners bound every other point
    for point in sizing["expected"].values():
        assert point["gap_s"] >= fastest["gap_s"]
        assert point["loss_s"] <= slowest["loss_s"]


def test_predicted_without_wiring_is_smaller(sizing):
    assert sizing["predicted"].keys() == sizing["expected"].keys()
    for key, predicted in sizing["predicted"].items():
        for figure in FIGURES:
            assert 0 < predicted[figure] < sizing["expected"][key][figure], (key, figure)


def test_built_generator(sizing, inputs):
    assert sizing["ports"] == ["VDD", "VSS", "CLK", "P1", "P1D", "P1DB", "P2", "P2D", "P2DB"]
    assert len(sizing["devices"]) == 30
    assert len({device["name"] for device in sizing["devices"]}) == 30
    low, high = inputs[0]["clkgen"]["slow_lengths_um"]
    assert low <= sizing["slow_length_um"] <= sizing["delay_length_um"] <= high
    slow = {device["l_um"] for device in sizing["devices"] if device["role"] == "slow"}
    assert slow == {sizing["slow_length_um"], sizing["delay_length_um"]}
    for phase in clkgen.PHASES:
        drivers = [device for device in sizing["devices"] if device["role"] == "driver" and device["drain"] == phase]
        assert sorted(device["model"] for device in drivers) == ["sg13_hv_nmos", "sg13_hv_pmos"], phase


# inputs
@pytest.mark.parametrize("name", ["clkgen_gap", "clkgen_delay", "clkgen_loss"])
def test_rows_without_a_clkgen_row_fail(rows_without, name):
    with pytest.raises(clkgen.SizingError, match=f"no row {name}"):
        clkgen.read_inputs(DESIGN, rows_without(name), *["build/absent.json"] * 5)


@pytest.mark.parametrize("name, bound", [("clkgen_gap", "min"), ("clkgen_loss", "max")])
def test_row_without_its_bound_fails(rows_without, name, bound):
    with pytest.raises(clkgen.SizingError, match=f"no row {name} with a {bound}"):
        clkgen.read_inputs(DESIGN, rows_without(name, bound), *["build/absent.json"] * 5)


def test_design_without_nonoverlap_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(Path(DESIGN).read_text().replace("\nnonoverlap_s =", "\nunused_s =", 1))
    with pytest.raises(clkgen.SizingError, match="int1.nonoverlap_s"):
        clkgen.read_inputs(path, ROWS, *["build/absent.json"] * 5)
