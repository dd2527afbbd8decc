import pytest

from meshsizer.dsm import scaling


def rows(v1_peaks, sqnrs=None):
    sqnrs = sqnrs or [80.0] * len(v1_peaks)
    return [{"dbfs": -10.0 + k, "sqnr_db": s, "v1_peak": v, "v2_peak": 0.1} for k, (v, s) in enumerate(zip(v1_peaks, sqnrs))]


@pytest.mark.parametrize("peaks", [[1.021, 0.5, 0.6], [0.5, 0.6, 1.021]])
def test_swing_just_past_the_range_is_rejected(peaks):
    with pytest.raises(scaling.ScalingError, match="v1_peak reaches 1.021"):
        scaling.check_swing(rows(peaks), -8.0, 1.02, "v1_peak")


@pytest.mark.parametrize("peaks", [[1.019, 0.5, 0.6], [0.5, 0.6, 1.019]])
def test_swing_just_inside_the_range_passes(peaks):
    assert scaling.check_swing(rows(peaks), -8.0, 1.02, "v1_peak") == 1.019


def test_swing_past_the_stable_level_is_not_counted():
    assert scaling.check_swing(rows([0.5, 0.6, 3.0]), -9.0, 1.02, "v1_peak") == 0.6


def test_overload_is_the_first_fall_past_the_drop():
    assert scaling.stable_limit(rows([0.1] * 5, [70, 80, 71, 60, 85]), 10) == -8.0
    assert scaling.stable_limit(rows([0.1] * 5, [80, 70.1, 85, 76, 60]), 10) == -7.0
    with pytest.raises(scaling.ScalingError):
        scaling.stable_limit([], 10)


@pytest.fixture(scope="module")
def targets():
    return scaling.read_targets("design/dsm2.toml")


def test_measured_ranges_set_the_coefficients(targets):
    # the OTAs' measured range at their worst point (build/sizing/ota_range.json, 1.24 V each)
    result = scaling.choose(targets, {"int1": 1.24, "int2": 1.24})
    assert result["coefficients"] == {"a1": 0.25, "b1": 1.0, "a2": 0.1, "b2": 0.5}
    assert result["stable_dbfs"] == -0.5
    for stage in ("int1", "int2"):
        assert result["allowed_swing_v"][stage] == pytest.approx(1.24 * 0.85, rel=1e-12)
        assert result["peak_swing_v"][stage] <= result["allowed_swing_v"][stage]


def test_the_old_hand_range_scales_harder(targets):
    # 0.9 V, the hand estimate that the measured range replaced, gave the earlier coefficients
    result = scaling.choose(targets, {"int1": 0.9, "int2": 0.9})
    assert result["coefficients"] == {"a1": 0.1667, "b1": 1.0, "a2": 0.125, "b2": 0.3334}


def test_each_range_holds_its_own_integrator(targets):
    # unequal ranges in both orders: the smaller one must limit its own stage only
    narrow_int1 = scaling.choose(targets, {"int1": 0.9, "int2": 1.24})
    narrow_int2 = scaling.choose(targets, {"int1": 1.24, "int2": 0.9})
    assert narrow_int1["coefficients"]["a1"] < narrow_int2["coefficients"]["a1"]
    assert narrow_int1["peak_swing_v"]["int1"] <= 0.9 * 0.85
    assert narrow_int2["peak_swing_v"]["int2"] <= 0.9 * 0.85
    assert narrow_int2["peak_swing_v"]["int1"] > 0.9 * 0.85


def test_no_candidate_fits_a_tiny_range(targets):
    with pytest.raises(scaling.ScalingError, match="no candidate"):
        scaling.choose(targets, {"int1": 0.05, "int2": 1.24})


@pytest.mark.parametrize("text, message", [
    ('{"range_v": 1.24', "not valid JSON"),
    ('{"worst": 1.24}', "has no 'range_v'"),
    ('{"range_v": -0.1}', "positive number"),
    ('{"range_v": "1.24"}', "positive number"),
    ('{"range_v": true}', "positive number"),
])
def test_bad_range_file_fails(tmp_path, text, message):
    (tmp_path / "range.json").write_text(text)
    with pytest.raises(scaling.ScalingError, match=message):
        scaling.read_range(tmp_path / "range.json")
    with pytest.raises(scaling.ScalingError, match="missing"):
        scaling.read_range(tmp_path / "absent.json")


def test_missing_or_garbled_model_input_fails(tmp_path):
    with pytest.raises(scaling.ScalingError, match="missing"):
        scaling.read_targets(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[model\nclocks = ")
    with pytest.raises(scaling.ScalingError, match="TOML"):
        scaling.read_targets(tmp_path / "garbled.toml")
    text = open("design/dsm2.toml").read()
    (tmp_path / "short.toml").write_text(text.replace("overload_drop_db = 10\n", ""))
    with pytest.raises(scaling.ScalingError, match="overload_drop_db"):
        scaling.read_targets(tmp_path / "short.toml")
    (tmp_path / "none.toml").write_text(text.replace("[model]", "[unused]"))
    with pytest.raises(scaling.ScalingError, match=r"\[model\]"):
        scaling.read_targets(tmp_path / "none.toml")
