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


def test_design_targets_scale_to_quarter_coefficients():
    result = scaling.choose(scaling.read_targets("design/dsm2.toml"))
    assert result["coefficients"] == {"a1": 0.1667, "b1": 1.0, "a2": 0.125, "b2": 0.3334}
    assert result["stable_dbfs"] == -0.5
    assert max(result["peak_swing_v"].values()) <= result["allowed_swing_v"]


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
