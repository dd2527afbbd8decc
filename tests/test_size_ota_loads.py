import json

import pytest

from meshsizer import spec
from meshsizer.size import ota_loads

DESIGN = spec.load("design/dsm2.toml")
BUILT = ("build/model/dsm2.json", "build/sizing/capacitors.json", "build/sizing/ota.json", "build/sizing/ota2.json")


def test_integrating_phase_by_hand():
    # 4 units sampling, 16 integrating, 0.1 pF OTA input, 30 fF parasitic, 0.2 pF on the output
    beta, load = ota_loads.phase2(4.0, 16.0, 0.1, 0.03, 0.2)
    assert beta == pytest.approx(16 / 20.13, rel=1e-12)
    assert load == pytest.approx(0.2 + 16 * 4.13 / 20.13, rel=1e-12)


def test_summing_jump_by_hand():
    # 4 units of 150 fF carry 1.944 V; 16 units of Ci in series with 210 fF on the output, 121 fF on the node
    series = 2400e-15 * 210e-15 / 2610e-15
    jump = ota_loads.summing_jump(600e-15 * 1.944, 600e-15, 2400e-15, 121e-15, 210e-15)
    assert jump == pytest.approx(1.944 * 600 / (600 + 121 + series * 1e15), rel=1e-12)
    # a larger output load holds the output still, so the node jumps less
    assert ota_loads.summing_jump(600e-15 * 1.944, 600e-15, 2400e-15, 121e-15, 2e-12) < jump


def rows_for(real):
    return ota_loads.held(real, DESIGN, "design")


def real_at(stage, **values):
    real = {name: {key: DESIGN[name][key] for key in ("load_cap_f", "feedback_factor", "step_v", "input_jump_v")}
            for name in ("int1", "int2")}
    real[stage].update(values)
    return real


@pytest.mark.parametrize("stage", ["int1", "int2"])
def test_assumptions_met_exactly_are_held(stage):
    rows, failures = rows_for(real_at(stage))
    assert failures == [] and all(row["held"] for row in rows)


@pytest.mark.parametrize("stage", ["int1", "int2"])
@pytest.mark.parametrize("key, factor", [("load_cap_f", 1 + 1e-6), ("step_v", 1 + 1e-6), ("input_jump_v", 1 + 1e-6),
                                         ("feedback_factor", 1 - 1e-6)])
def test_just_past_an_assumption_fails(stage, key, factor):
    rows, failures = rows_for(real_at(stage, **{key: DESIGN[stage][key] * factor}))
    assert len(failures) == 1 and f"{stage}.{key}" in failures[0]


@pytest.mark.parametrize("key, factor", [("load_cap_f", 1 - 1e-6), ("step_v", 1 - 1e-6), ("input_jump_v", 1 - 1e-6),
                                         ("feedback_factor", 1 + 1e-6)])
def test_just_inside_an_assumption_holds(key, factor):
    assert rows_for(real_at("int1", **{key: DESIGN["int1"][key] * factor}))[1] == []


def hold_case(charge, load_over_beta):
    integrate = {"load_cap_f": 1e-12, "feedback_factor": 0.8, "step_v": 0.5}
    return {"int1": integrate, "int1_hold": {"charge_c": charge, "load_over_beta_f": load_over_beta}}


@pytest.mark.parametrize("charge, load_over_beta, failing", [
    (0.5e-12 * (1 - 1e-6), 1.25e-12 * (1 - 1e-6), []),
    (0.5e-12 * (1 + 1e-6), 1.25e-12 * (1 - 1e-6), ["charge_c"]),
    (0.5e-12 * (1 - 1e-6), 1.25e-12 * (1 + 1e-6), ["load_over_beta_f"]),
])
def test_hold_phase_must_be_lighter(charge, load_over_beta, failing):
    rows, failures = ota_loads.hold_is_lighter(hold_case(charge, load_over_beta))
    assert [row["key"] for row in rows if not row["held"]] == failing
    assert len(failures) == len(failing)


def test_built_loads_are_held(build_file):
    for path in BUILT:
        build_file(path.removeprefix("build/"))
    real, rows, failures = ota_loads.check("design/dsm2.toml", *BUILT)
    assert failures == []
    assert {row["stage"] for row in rows} == {"int1", "int2", "int1_hold"}
    capacitors = json.loads(open(BUILT[1]).read())
    units, unit = capacitors["units_per_side"], capacitors["unit"]["wcs_f"]
    # int1's feedback factor by hand: Ci1 over everything on its summing node
    otas = [json.loads(open(path).read()) for path in BUILT[2:]]
    total = (units["cs1"] + units["ci1"]) * unit + otas[0]["predicted"]["input_cap_f"] + DESIGN["capacitors"]["top_plate_parasitic_f"]
    assert real["int1"]["feedback_factor"] == pytest.approx(units["ci1"] * unit / total, rel=1e-9)


def test_missing_or_garbled_inputs_fail(tmp_path):
    with pytest.raises(ota_loads.LoadError, match="missing"):
        ota_loads.check("design/dsm2.toml", BUILT[0], BUILT[1], str(tmp_path / "absent.json"), BUILT[3])
    (tmp_path / "garbled.json").write_text('{"predicted": ')
    with pytest.raises(ota_loads.LoadError, match="not valid JSON"):
        ota_loads.check("design/dsm2.toml", BUILT[0], BUILT[1], BUILT[2], str(tmp_path / "garbled.json"))
    (tmp_path / "no_cap.json").write_text('{"predicted": {"gm_s": 1e-5}}')
    with pytest.raises(ota_loads.LoadError, match="input_cap_f"):
        ota_loads.check("design/dsm2.toml", BUILT[0], BUILT[1], BUILT[2], str(tmp_path / "no_cap.json"))
    text = open("design/dsm2.toml").read().replace("input_parasitic_f = 20e-15\n", "")
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(ota_loads.LoadError, match="input_parasitic_f"):
        ota_loads.check(str(tmp_path / "design.toml"), *BUILT)
