import json
import math

import pytest

from meshsizer import spec
from meshsizer.size import ota

DESIGN = spec.load("design/dsm2.toml")


def stage(**changes):
    """The design with int1's OTA targets changed."""
    return {**DESIGN, "int1": {**DESIGN["int1"], **changes}}


def test_tail_from_slewing_and_settling_by_hand():
    # 1.4 V jump at the input, 0.5 V output step, 0.9 pF, beta 0.75, gm/ID 15, 0.8 of tt at the lowest bias
    targets = stage(step_v=0.5, input_jump_v=1.4, load_cap_f=0.9e-12, feedback_factor=0.75, nonoverlap_s=14e-9,
                    settle_accuracy=1e-3)
    budget = 0.85 * 0.5 / 1.024e6 - 14e-9
    linear = 2 / 15
    slewing = (1.4 - linear) * 0.9e-12 / (0.75 * 0.8)
    settling = 2 * 0.9e-12 * math.log(linear / (0.75 * 1e-3 * 0.5)) / (0.75 * 15 * 0.8)
    tail, terms = ota.settling_tail(targets, "int1", 15, 0.8)
    assert terms["step_v"] == pytest.approx(0.5)
    assert terms["budget_s"] == pytest.approx(budget, rel=1e-12)
    assert tail == pytest.approx((slewing + settling) / budget, rel=1e-9)
    # the slewing part of the budget at the lowest bias, with the tail found
    assert terms["slew_time_lowest_s"] == pytest.approx((1.4 - linear) * 0.9e-12 / (0.75 * tail * 0.8), rel=1e-9)
    assert terms["linear_range_v"] == pytest.approx(linear / 0.75, rel=1e-12)
    assert 5e-6 < tail < 10e-6


def test_the_jump_sets_the_slewing():
    # a larger jump at the summing node must ask for more tail, so it is not ignored
    low, high = (ota.settling_tail(stage(input_jump_v=jump), "int1", 15, 0.8)[0] for jump in (0.7, 1.4))
    assert low < high


def test_full_scale_step_sets_the_accuracy():
    # the band is a share of the output step, so a smaller step asks for a longer linear tail
    assert ota.settling_tail(stage(step_v=0.3), "int1", 15, 0.8)[0] > ota.settling_tail(stage(step_v=0.5), "int1", 15, 0.8)[0]


def test_lower_bias_asks_for_more_tail():
    # the tail is sized at the lowest bias, so a lower ratio must raise it, by its inverse
    low, high = (ota.settling_tail(stage(), "int1", 15, ratio)[0] for ratio in (0.7, 0.9))
    assert low > high
    assert low * 0.7 == pytest.approx(high * 0.9, rel=1e-9)


def test_jump_inside_the_linear_range_does_not_slew():
    tail, terms = ota.settling_tail(stage(input_jump_v=0.1), "int1", 15, 1.0)
    assert terms["slew_time_lowest_s"] == 0


def test_jump_inside_the_band_fails():
    with pytest.raises(ota.SizingError, match="inside the settling band"):
        ota.settling_tail(stage(input_jump_v=0.75 * 1e-3 * 0.5), "int1", 15, 1.0)


def test_gap_longer_than_the_budget_fails():
    with pytest.raises(ota.SizingError, match="no time to settle"):
        ota.settling_tail(stage(nonoverlap_s=0.85 * 0.5 / 1.024e6 + 1e-12), "int1", 15, 0.8)


@pytest.mark.parametrize("key, value, message", [
    ("load_cap_f", -1e-12, "must be positive"),
    ("step_v", "0.5", "must be a number"),
    ("feedback_factor", 1.01, "at most 1"),
    ("settle_accuracy", 1.0, "under 1"),
    ("min_gain_db", True, "must be a number"),
])
def test_bad_stage_targets_fail(key, value, message):
    with pytest.raises(ota.SizingError, match=message):
        ota.read_stage(stage(**{key: value}), "int1")


def test_missing_stage_fails():
    with pytest.raises(ota.SizingError, match=r"no \[int3\] table"):
        ota.read_stage(DESIGN, "int3")
    targets = {**DESIGN, "int2": {key: value for key, value in DESIGN["int2"].items() if key != "step_v"}}
    with pytest.raises(ota.SizingError, match="int2.step_v"):
        ota.read_stage(targets, "int2")


# bias ratios from the corner prediction
def bias_file(tmp_path, lowest=0.8, highest=1.2, chosen="sum"):
    path = tmp_path / "bias_corners.json"
    point = {"process": "tt", "temp": 27, "res": "typ"}
    path.write_text(json.dumps({"typical": point, "points": [point], "chosen": chosen, "references": {
        "sum": {"lowest": {"ratio": lowest, "point": point}, "highest": {"ratio": highest, "point": point}}}}))
    return path


def test_bias_ratios_are_read(tmp_path):
    assert ota.read_bias(bias_file(tmp_path)) == {"reference": "sum", "lowest": 0.8, "highest": 1.2}


@pytest.mark.parametrize("lowest, highest", [(1.0 + 1e-9, 1.2), (0.8, 1.0 - 1e-9), (1.2, 0.8)])
def test_ratios_that_do_not_hold_tt_fail(tmp_path, lowest, highest):
    # just past each edge, and lowest and highest swapped
    with pytest.raises(ota.SizingError, match="must hold tt"):
        ota.read_bias(bias_file(tmp_path, lowest, highest))


def test_bias_file_faults_fail(tmp_path):
    with pytest.raises(ota.SizingError, match="has no prediction"):
        ota.read_bias(bias_file(tmp_path, chosen="cgm"))
    with pytest.raises(ota.SizingError, match="lowest.ratio"):
        ota.read_bias(bias_file(tmp_path, lowest="0.8"))
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"chosen": "sum", "references": ')
    with pytest.raises(ota.SizingError):
        ota.read_bias(garbled)
    with pytest.raises(ota.SizingError):
        ota.read_bias(tmp_path / "absent.json")


def test_fingers_are_whole_10nm():
    count, total = ota.fingers(13.737, 5.0)
    assert count == 3
    assert round(total / count * 100) == pytest.approx(total / count * 100, abs=1e-9)
    assert ota.fingers(0.2, 5.0) == (1, 0.3)


@pytest.mark.parametrize("name", ["ota", "ota2"])
def test_sizing_meets_its_own_targets(build_file, name):
    sizing = json.loads(build_file(f"sizing/{name}.json").read_text())
    targets = DESIGN[sizing["stage"]]
    assert sizing["cell"] == name and sizing["template"] == "ota"
    assert sizing["predicted"]["gain_db"] >= targets["min_gain_db"] + targets["gain_margin_db"]
    assert sizing["operating_point"]["pair_gate_area_um2"] >= targets["gate_area_um2"] - 1e-6
    assert sizing["predicted"]["current_lowest_a"] < sizing["predicted"]["current_a"] < sizing["predicted"]["current_highest_a"]
    for device in sizing["devices"]:
        assert device["w_um"] / device["ng"] >= 0.3


def test_unknown_kit_fails(tmp_path):
    text = open("design/dsm2.toml").read().replace('name = "ihp-sg13g2"', 'name = "nokit"')
    (tmp_path / "design.toml").write_text(text)
    with pytest.raises(spec.SpecError, match="nokit"):
        spec.load(tmp_path / "design.toml")


def test_garbled_design_fails(tmp_path):
    (tmp_path / "design.toml").write_text("[clock\nfrequency_hz = ")
    with pytest.raises(spec.SpecError, match="TOML"):
        spec.load(tmp_path / "design.toml")
    with pytest.raises(spec.SpecError, match="missing"):
        spec.load(tmp_path / "absent.toml")


def test_gain_just_under_the_row_and_margin_fails(tables):
    from meshsizer.gmid.lookup import load_devices
    devices = load_devices(tables, DESIGN["kit"])
    gain = ota.size(DESIGN, devices, "int2")["predicted"]["gain_db"]
    margin = DESIGN["int2"]["gain_margin_db"]
    just_met = {**DESIGN, "int2": {**DESIGN["int2"], "min_gain_db": gain - margin - 0.01}}
    assert ota.size(just_met, devices, "int2")["predicted"]["gain_db"] == pytest.approx(gain, rel=1e-12)
    missed = {**DESIGN, "int2": {**DESIGN["int2"], "min_gain_db": gain - margin + 0.01}}
    with pytest.raises(ota.SizingError, match="predicted gain"):
        ota.size(missed, devices, "int2")
