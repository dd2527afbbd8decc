import copy
import json
import math
from pathlib import Path

import pytest

from meshsizer import kit
from meshsizer.size import comparator

DESIGN = "design/dsm2.toml"
ROWS = Path("signoff/cells.toml")


@pytest.fixture(scope="module")
def inputs(stage_inputs):
    return stage_inputs(comparator, "model/dsm2.json", "sizing/capacitors.json", "sizing/ota2.json",
                        "sizing/logic_sweep.json", "gmid")


@pytest.fixture(scope="module")
def sizing(build_file):
    return json.loads(build_file("sizing/comp.json").read_text())


def sized(inputs, targets=None, limits=None, ota=None):
    targets_, limits_, model, capacitors, ota_, devices, tables = inputs
    return comparator.size(targets or targets_, limits or limits_, model, capacitors, ota or ota_, devices, tables)


def with_comparator(inputs, **values):
    targets = copy.deepcopy(inputs[0])
    targets["comparator"].update(values)
    return targets


# offset budget
def test_allowed_offset_is_what_int2_leaves():
    model = {"allowed_swing_v": {"int1": 0.9, "int2": 0.765}, "peak_swing_v": {"int1": 0.75, "int2": 0.7}}
    assert comparator.allowed_offset(model) == pytest.approx(0.065, rel=1e-12, abs=0)
    model["peak_swing_v"]["int2"] = 0.765 - 1e-6
    assert comparator.allowed_offset(model) == pytest.approx(1e-6, rel=1e-6, abs=0)


@pytest.mark.parametrize("peak", [0.765, 0.765 + 1e-6, 0.9])
def test_model_without_margin_fails(peak):
    with pytest.raises(comparator.SizingError, match="no room for an offset"):
        comparator.allowed_offset({"allowed_swing_v": {"int1": 0.9, "int2": 0.765}, "peak_swing_v": {"int1": 0.3, "int2": peak}})


def test_mismatch_of_the_kit():
    assert comparator.mismatch("sg13_hv_nmos") == 0.007
    assert comparator.mismatch("sg13_hv_pmos") == 0.0045


def test_mismatch_library_without_the_parameter_fails(tmp_path, monkeypatch):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_pmos_delvto_mm = 0.0045\n")
    monkeypatch.setattr(kit, "model_dir", lambda: tmp_path)
    with pytest.raises(comparator.SizingError, match="sg13g2_hv_nmos_delvto_mm"):
        comparator.mismatch("sg13_hv_nmos")


def test_mismatch_library_with_garbled_value_fails(tmp_path, monkeypatch):
    (tmp_path / "sg13g2_moshv_mismatch.lib").write_text(".param sg13g2_hv_nmos_delvto_mm = 7m*agauss\n")
    monkeypatch.setattr(kit, "model_dir", lambda: tmp_path)
    with pytest.raises(comparator.SizingError):
        comparator.mismatch("sg13_hv_nmos")


def test_built_offset_from_pair_area(sizing, inputs):
    pair = next(device for device in sizing["devices"] if device["name"] == "M1")
    sigma = math.sqrt(2) * 0.007 / math.sqrt(pair["w_um"] * pair["l_um"])
    assert sizing["offset"]["sigma_v"] == pytest.approx(sigma, rel=1e-9, abs=0)
    assert sizing["offset"]["allowed_v"] == pytest.approx(comparator.allowed_offset(inputs[2]), rel=1e-12, abs=0)
    assert sizing["offset"]["sigmas"] * sizing["offset"]["sigma_v"] <= sizing["offset"]["allowed_v"]
    assert sizing["bench"]["search_span_v"] == sizing["offset"]["allowed_v"]


def test_pair_width_from_the_offset_rule(inputs):
    # With no floor on the pair, its width is the offset area over the length, up to the next
    # 10 nm. int2's peak is raised to leave 30 mV, because the built model leaves so much that
    # the rule asks for less than the 0.3 um minimum.
    model = {**inputs[2], "peak_swing_v": {**inputs[2]["peak_swing_v"], "int2": inputs[2]["allowed_swing_v"]["int2"] - 0.03}}
    inputs = [*inputs[:2], model, *inputs[3:]]
    allowed = comparator.allowed_offset(model)
    assert allowed == pytest.approx(0.03, rel=1e-9)
    result = sized(inputs, with_comparator(inputs, pair_width_min_um=0.3, length_um=0.45, offset_sigmas=3))
    pair = result["devices"][1]
    area = 2 * (3 * 0.007 / allowed) ** 2
    assert pair["w_um"] == pytest.approx(math.ceil(area / 0.45 * 100) / 100, abs=1e-9)
    assert pair["w_um"] > 0.3
    assert 3 * result["offset"]["sigma_v"] <= allowed
    narrower = pair["w_um"] - 0.01
    assert 3 * math.sqrt(2) * 0.007 / math.sqrt(narrower * 0.45) > allowed


# decision time
def test_slowest_crossing_is_the_greatest(sizing):
    slowest = max(sizing["crossings"].values(), key=lambda entry: entry["decision_s"])
    assert sizing["slowest_crossing"] == {key: slowest[key] for key in ("corner", "temp_c", "vdd", "decision_s")}
    times = sorted(entry["decision_s"] for entry in sizing["crossings"].values())
    assert times[-1] > times[0]


def test_slowest_crossing_does_not_follow_the_order(inputs):
    crossings = [{"corner": "ss", "vdd": 3.0, "temp_c": 125}, {"corner": "ff", "vdd": 3.0, "temp_c": -40}]
    first = sized(inputs, with_comparator(inputs, crossings=crossings))
    second = sized(inputs, with_comparator(inputs, crossings=crossings[::-1]))
    times = [entry["decision_s"] for entry in first["crossings"].values()]
    assert times[0] != times[1]
    assert first["slowest_crossing"] == second["slowest_crossing"]
    assert first["slowest_crossing"]["decision_s"] == max(times)


def test_built_decision_meets_its_row_with_margin(sizing, inputs):
    targets, limits = inputs[0], inputs[1]
    goal = limits["decision"] * 1e-9 / targets["comparator"]["decision_margin"]
    assert sizing["slowest_crossing"]["decision_s"] <= goal
    assert sizing["limits"] == limits


def test_pair_widens_just_past_the_decision_goal(inputs):
    margin = inputs[0]["comparator"]["decision_margin"]
    base = sized(inputs)
    slowest = base["slowest_crossing"]["decision_s"]

    kept = sized(inputs, limits={**inputs[1], "decision": slowest * margin * 1e9 * (1 + 1e-6)})
    assert kept["devices"][1]["w_um"] == base["devices"][1]["w_um"]
    widened = sized(inputs, limits={**inputs[1], "decision": slowest * margin * 1e9 * (1 - 1e-6)})
    assert widened["devices"][1]["w_um"] > base["devices"][1]["w_um"]
    assert widened["slowest_crossing"]["decision_s"] < slowest


def test_unreachable_decision_fails(inputs):
    with pytest.raises(comparator.SizingError, match="no pair width"):
        sized(inputs, limits={**inputs[1], "decision": 0.01})


def test_predicted_without_wiring_is_faster(sizing):
    assert sizing["predicted"].keys() == sizing["expected"].keys()
    for key, predicted in sizing["predicted"].items():
        assert predicted["decision_s"] < sizing["expected"][key]["decision_s"], key


# leakage and source
def test_leakage_just_past_the_static_row(inputs):
    static = sized(inputs)["static_a"]
    sized(inputs, limits={**inputs[1], "static": static * 1e9 * (1 + 1e-6)})
    with pytest.raises(comparator.SizingError, match="leakage"):
        sized(inputs, limits={**inputs[1], "static": static * 1e9 * (1 - 1e-6)})


@pytest.mark.parametrize("predicted", [{}, {"gm_s": 0.0}, {"gm_s": -1e-5}])
def test_ota_without_gm_fails(inputs, predicted):
    ota = {**inputs[4], "predicted": predicted}
    with pytest.raises(comparator.SizingError, match="predicts no gm"):
        sized(inputs, ota=ota)


# inputs
@pytest.mark.parametrize("name", ["comp_decision", "comp_memory", "comp_static"])
def test_rows_without_a_comparator_row_fail(rows_without, name):
    with pytest.raises(comparator.SizingError, match=f"no row {name}"):
        comparator.read_inputs(DESIGN, rows_without(name), *["build/absent.json"] * 5)


def test_row_without_its_bound_fails(rows_without):
    with pytest.raises(comparator.SizingError, match="comp_decision with a max"):
        comparator.read_inputs(DESIGN, rows_without("comp_decision", "max"), *["build/absent.json"] * 5)


def test_design_without_a_comparator_key_fails(tmp_path):
    path = tmp_path / "design.toml"
    path.write_text(Path(DESIGN).read_text().replace("\nsearch_steps =", "\nunused_steps =", 1))
    with pytest.raises(comparator.SizingError, match="comparator.search_steps"):
        comparator.read_inputs(path, ROWS, *["build/absent.json"] * 5)


def test_missing_model_fails(tmp_path):
    with pytest.raises(comparator.SizingError, match="missing"):
        comparator.read_inputs(DESIGN, ROWS, tmp_path / "absent.json", *["build/absent.json"] * 4)


# the built cell
def test_built_cell(sizing):
    assert sizing["ports"] == ["VDD", "VSS", "INP", "INN", "CK", "Q", "QB"]
    assert len(sizing["devices"]) == 20
    by_name = {device["name"]: device for device in sizing["devices"]}
    assert len(by_name) == 20
    for first, second in sizing["matched"]:
        a, b = by_name[first], by_name[second]
        assert (a["model"], a["w_um"], a["l_um"], a["role"]) == (b["model"], b["w_um"], b["l_um"], b["role"])
    assert {name for pair in sizing["matched"] for name in pair} >= {"M1", "M2", "M3", "M4", "M5", "M6"}
    nets = {device[terminal] for device in sizing["devices"] for terminal in ("drain", "gate", "source", "bulk")}
    assert set(sizing["ports"]) <= nets
    for device in sizing["devices"]:
        assert device["bulk"] == ("VDD" if device["model"].endswith("pmos") else "VSS")
        assert device["w_um"] >= 0.3
