import json
import shutil
import sys

import pytest

from meshsizer.size import current_forecast

NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
DESIGN = "design/dsm2.toml"
LIMITS = "signoff/dsm2.limits.toml"
SLICE = "tests/cases/gmid"
SIZING = ("bias_corners", "ota", "ota2", "comp", "clkgen", "dacsel", "capacitors")


def device(model, gate, drain, w_um, l_um, source="VSS"):
    return {"model": model, "gate": gate, "drain": drain, "source": source, "w_um": w_um, "l_um": l_um}


def hand_inputs():
    """Round figures: 4 fF/um^2 of nmos gate, 5 fF/um^2 of pmos, 3.3 V and 1 MHz."""
    clkgen = {
        "ports": ["VDD", "VSS", "CLK", *current_forecast.PHASES],
        "devices": [
            device(NMOS, "CLK", "CLKB", 0.5, 0.45),
            device(NMOS, "CLKB", "N1", 1.0, 1.0),
            device(NMOS, "P1", "B1", 2.0, 0.5),
            device(PMOS, "P1D", "P1DB", 3.0, 0.4, "VDD"),
        ],
        "line_loads_f": {phase: 60e-15 for phase in current_forecast.PHASES},
    }
    comp = {
        "ports": ["VDD", "VSS", "INP", "INN", "CK", "Q", "QB"],
        "devices": [
            device(NMOS, "CK", "TAIL", 1.0, 0.45),
            device(NMOS, "INP", "DP", 1.0, 0.45, "TAIL"),
            device(PMOS, "OP", "ON", 1.0, 0.5, "VDD"),
            device(NMOS, "Q", "QB", 1.0, 1.0),
            device(NMOS, "QB", "Q", 2.0, 1.0),
        ],
        "static_a": 1e-9,
    }
    dacsel = {
        "ports": ["VDD", "VSS", "P2D", "P2DB", "Q", "QB", "SELPP", "SELPN", "SELNP", "SELNN"],
        "devices": [device(NMOS, "Q", "SELPP_S", 1.0, 0.5), device(PMOS, "QB", "SELNN", 2.0, 0.4, "VDD"),
                    device(NMOS, "P2D", "SELPP", 1.0, 0.45)],
        "line_loads_f": {"SELPP": 70e-15, "SELPN": 60e-15, "SELNP": 50e-15, "SELNN": 55e-15},
    }
    return {
        "vdd": 3.3,
        "frequency_hz": 1e6,
        "limits_ua": {"supply_current": 60.0, "current_stretch": 30.0},
        "bias": {"reference": "sum",
                 "lowest": {"ratio": 0.8, "point": {"process": "ff"}, "ratios": {"cgm": 0.9, "vgs": 0.7}},
                 "typical": {"ratio": 1.0, "point": {"process": "tt"}, "ratios": {"cgm": 1.0, "vgs": 1.0}},
                 "highest": {"ratio": 1.2, "point": {"process": "ss"}, "ratios": {"cgm": 1.3, "vgs": 1.1}}},
        "otas": {"ota": {"lowest": 8e-6, "typical": 10e-6, "highest": 12e-6},
                 "ota2": {"lowest": 6.4e-6, "typical": 8e-6, "highest": 9.6e-6}},
        "reference_current_a": 1e-6,
        "gate_per_area_f": {NMOS: 4e-15, PMOS: 5e-15},
        "comp": comp,
        "clkgen": clkgen,
        "dacsel": dacsel,
        "line_wire_f": 50e-15,
        "clkgen_node_wire_f": 8e-15,
        "comp_node_wire_f": 20e-15,
        "dout_load_f": 50e-15,
        "capacitors": {"cs1": 0.6e-12, "cdac2": 0.15e-12, "cs2": 0.3e-12},
        "vrefp": 2.0,
        "vrefn": 1.0,
        "vcm": 1.4,
    }


def test_total_by_hand():
    result = current_forecast.forecast(hand_inputs())

    # clkgen in fF: six lines, the delay inverter's gate on P1 (the P1DB driver is in P1D's load),
    # CLKB with its NOR gate and N1 and B1 with only their wiring; CLK's gate is the pin's
    clkgen = 6 * 60 + 2 * 0.5 * 4 + (1 * 1 * 4 + 8) + 8 + 8
    # comp: TAIL, DP, ON and OP with wiring and OP's gate, then half of Q and QB with the DAC
    # select's gates, their wiring and DOUT on Q
    comp = 4 * 20 + 1 * 0.5 * 5 + ((1 * 1 * 4 + 1 * 0.5 * 4 + 20 + 50) + (2 * 1 * 4 + 2 * 0.4 * 5 + 20)) / 2
    dacsel = 70 + 55
    dynamic_ua = (clkgen + comp + dacsel) * 1e-15 * 3.3 * 1e6 * 1e6 + 1e-3
    # pins in pC per clock at 1 MHz: Cs1 across the whole reference, Cdac2 from VCM = 1.4 V
    pins_ua = (0.6 * 1.0 + 0.15 * 0.6) + (0.6 * 1.0 + 0.15 * 0.4) + 0.15 * abs(2.8 - 3.0)

    assert clkgen == pytest.approx(392) and comp == pytest.approx(136.5)
    # the bias cell's branches follow their own references: two at cgm's ratio, two at vgs's
    for case, bias_ua, otas in (("lowest", 2 * 0.9 + 2 * 0.7, 14.4), ("typical", 4.0, 18.0), ("highest", 2 * 1.3 + 2 * 1.1, 21.6)):
        found = next(entry for entry in result["cases"] if entry["case"] == case)
        assert found["parts_a"]["bias"] == pytest.approx(bias_ua * 1e-6, rel=1e-12)
        assert found["parts_a"]["clkgen"] == pytest.approx(clkgen * 3.3e-9, rel=1e-12)
        assert found["parts_a"]["vrefp"] == pytest.approx(0.69e-6, rel=1e-9)
        assert found["parts_a"]["vrefn"] == pytest.approx(0.66e-6, rel=1e-9)
        assert found["parts_a"]["vcm"] == pytest.approx(0.03e-6, rel=1e-9)
        assert found["total_a"] * 1e6 == pytest.approx(otas + bias_ua + dynamic_ua + pins_ua, rel=1e-9)
        assert found["rows"]["supply_current"]["margin_ua"] == pytest.approx(60 - found["total_a"] * 1e6, rel=1e-12)


@pytest.mark.parametrize("row, limit", [("supply_current", 60.0), ("current_stretch", 30.0)])
@pytest.mark.parametrize("step, met", [(1e-6, False), (-1e-6, True)])
def test_just_past_each_limit(row, limit, step, met):
    total_a = (limit + step) * 1e-6
    found = current_forecast.margins(total_a, {"supply_current": 60.0, "current_stretch": 30.0})[row]
    assert found["met"] is met
    assert (found["margin_ua"] < 0) is not met
    assert found["margin_ua"] == pytest.approx(-step, abs=1e-9)


def test_forecast_crosses_the_stretch_in_its_highest_case():
    inputs = hand_inputs()
    typical = current_forecast.forecast(inputs)["cases"][1]["total_a"]
    # put the typical case 1 nA under 30 uA, so the highest bias is over it and the lowest under
    inputs["otas"]["ota"] = {case: value + 30e-6 - 1e-9 - typical for case, value in inputs["otas"]["ota"].items()}
    cases = {entry["case"]: entry for entry in current_forecast.forecast(inputs)["cases"]}
    assert cases["typical"]["rows"]["current_stretch"]["met"]
    assert not cases["highest"]["rows"]["current_stretch"]["met"]
    assert cases["lowest"]["rows"]["current_stretch"]["met"] and cases["highest"]["rows"]["supply_current"]["met"]


@pytest.mark.parametrize("loads", [
    {"SELPP": 70e-15, "SELPN": 60e-15, "SELNP": 50e-15, "SELNN": 55e-15},
    {"SELPP": 60e-15, "SELPN": 70e-15, "SELNP": 55e-15, "SELNN": 50e-15},
])
def test_select_lines_take_the_heavier_of_each_pair(loads):
    inputs = hand_inputs()
    inputs["dacsel"]["line_loads_f"] = loads
    found = current_forecast.dac_select(inputs)
    assert found["switched_f"] == pytest.approx(125e-15, rel=1e-12)
    assert found["current_a"] == pytest.approx(125e-15 * 3.3 * 1e6, rel=1e-12)


# the built files
@pytest.fixture
def inputs(tmp_path, build_file):
    """Copies of the built sizing files, which a test may spoil, as the stage's arguments."""
    paths = {}
    for name in SIZING:
        paths[name] = tmp_path / f"{name}.json"
        shutil.copy(build_file(f"sizing/{name}.json"), paths[name])
    return paths


def arguments(paths, design=DESIGN, limits=LIMITS):
    return (design, limits, SLICE, *(paths[name] for name in SIZING))


def edit(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_built_forecast(inputs, tmp_path):
    output = tmp_path / "out" / "current_forecast.json"
    result = current_forecast.run(*arguments(inputs), output=output)
    assert json.loads(output.read_text()) == result
    assert [path.name for path in output.parent.iterdir()] == ["current_forecast.json"]

    ota, ota2 = (json.loads(inputs[name].read_text())["predicted"] for name in ("ota", "ota2"))
    bias = json.loads(inputs["bias_corners"].read_text())
    chosen = bias["references"][bias["chosen"]]
    totals = []
    for entry, key in zip(result["cases"], ("current_lowest_a", "current_a", "current_highest_a")):
        assert entry["parts_a"]["ota"] == ota[key] and entry["parts_a"]["ota2"] == ota2[key]
        assert entry["total_a"] == pytest.approx(sum(entry["parts_a"].values()), rel=1e-12)
        totals.append(entry["total_a"])
    assert result["cases"][0]["point"] == chosen["lowest"]["point"]
    assert result["cases"][2]["point"] == chosen["highest"]["point"]
    assert totals[0] < totals[1] < totals[2]


def test_command_prints_one_line_per_case(inputs, tmp_path, monkeypatch, capsys):
    output = tmp_path / "current_forecast.json"
    monkeypatch.setattr(sys, "argv", ["current_forecast", *map(str, arguments(inputs)), str(output)])
    current_forecast.main()
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[2] for line in lines] == ["lowest", "typical", "highest"]


@pytest.mark.parametrize("first, second", [("lowest", "highest"), ("highest", "lowest")])
def test_bias_extremes_in_either_order(inputs, tmp_path, first, second):
    def order(data):
        reference = data["references"][data["chosen"]]
        reference["lowest"], reference["highest"] = reference[first], reference[second]

    edit(inputs["bias_corners"], order)
    if first == "lowest":
        cases = current_forecast.run(*arguments(inputs), output=tmp_path / "out.json")["cases"]
        assert cases[0]["ratio"] < 1 < cases[2]["ratio"]
    else:
        with pytest.raises(current_forecast.ForecastError, match="between its lowest"):
            current_forecast.run(*arguments(inputs), output=tmp_path / "out.json")


def spoil(key, value):
    def change(data):
        *path, last = key.split(".")
        for part in path:
            data = data[part]
        if value is None:
            del data[last]
        else:
            data[last] = value
    return change


@pytest.mark.parametrize("name, change, message", [
    ("ota", spoil("predicted.current_highest_a", None), "current_highest_a"),
    ("ota2", spoil("predicted.current_a", "8 uA"), "must be a number"),
    ("ota2", spoil("predicted.current_lowest_a", -1e-6), "must be positive"),
    ("ota", spoil("predicted.current_lowest_a", 7e-6), "rebuild"),
    ("capacitors", spoil("capacitance_f.cs1", "big"), "must be a number"),
    ("capacitors", spoil("capacitance_f.cs2", None), "cs2"),
    ("dacsel", spoil("line_loads_f.SELNN", 0), "must be positive"),
    ("clkgen", spoil("line_loads_f.P2D", None), "P2D"),
    ("comp", spoil("static_a", None), "static_a"),
    ("bias_corners", spoil("chosen", "bandgap"), "bandgap"),
    ("bias_corners", spoil("references.sum.highest.ratio", 0.9), "between its lowest"),
    ("bias_corners", spoil("references.cgm.ratios", []), "no ratio at"),
    ("bias_corners", spoil("references.vgs.ratios", None), "references.vgs.ratios"),
])
def test_garbled_input_fails(inputs, tmp_path, name, change, message):
    edit(inputs[name], change)
    with pytest.raises(current_forecast.ForecastError, match=message):
        current_forecast.run(*arguments(inputs), output=tmp_path / "out.json")
    assert not (tmp_path / "out.json").exists()


def test_missing_or_unreadable_file_fails(inputs, tmp_path):
    inputs["comp"].unlink()
    with pytest.raises(current_forecast.ForecastError, match="missing"):
        current_forecast.run(*arguments(inputs), output=tmp_path / "out.json")
    inputs["comp"].write_text('{"devices": ')
    with pytest.raises(current_forecast.ForecastError, match="not valid JSON"):
        current_forecast.run(*arguments(inputs), output=tmp_path / "out.json")


def test_wrong_kit_fails(inputs, tmp_path):
    design = tmp_path / "design.toml"
    design.write_text(open(DESIGN).read().replace('name = "ihp-sg13g2"', 'name = "nokit"', 1))
    with pytest.raises(current_forecast.ForecastError, match="nokit"):
        current_forecast.run(*arguments(inputs, design=design), output=tmp_path / "out.json")


def test_missing_row_fails(inputs, tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text(open(LIMITS).read().replace('name = "current_stretch"', 'name = "unused"'))
    with pytest.raises(current_forecast.ForecastError, match="current_stretch"):
        current_forecast.run(*arguments(inputs, limits=limits), output=tmp_path / "out.json")
