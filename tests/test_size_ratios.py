import pytest

from meshsizer.size import ratios

COEFFICIENTS = {"a1": 0.1667, "a2": 0.125, "b2": 0.3334}


def test_design_coefficients_give_whole_units():
    units = ratios.unit_counts(COEFFICIENTS, 4, 1)
    assert (units["cs1"], units["ci1"]) == (4, 24)
    assert (units["cs2"], units["cdac2"], units["ci2"]) == (3, 1, 24)


@pytest.mark.parametrize("error", [0.0049, -0.0049])
def test_ci1_just_inside_the_tolerance_rounds(error):
    a1 = 4 / (24 * (1 + error))
    assert ratios.unit_counts({**COEFFICIENTS, "a1": a1}, 4, 1)["ci1"] == 24


@pytest.mark.parametrize("error", [0.0051, -0.0051])
def test_ci1_just_past_the_tolerance_fails(error):
    a1 = 4 / (24 * (1 + error))
    with pytest.raises(ratios.RatioError, match="Ci1"):
        ratios.unit_counts({**COEFFICIENTS, "a1": a1}, 4, 1)


@pytest.mark.parametrize("units", [0, -1, 4.0, 2.5, "4", None])
def test_bad_cs1_units_fail(units):
    with pytest.raises(ratios.RatioError, match="cs1_units"):
        ratios.unit_counts(COEFFICIENTS, units, 1)


@pytest.mark.parametrize("units", [0, 1.0])
def test_bad_cdac2_units_fail(units):
    with pytest.raises(ratios.RatioError, match="cdac2_units"):
        ratios.unit_counts(COEFFICIENTS, 4, units)


@pytest.mark.parametrize("name", ["a1", "a2", "b2"])
@pytest.mark.parametrize("value", [0.0, -0.125])
def test_non_positive_coefficient_fails(name, value):
    with pytest.raises(ratios.RatioError, match="positive"):
        ratios.unit_counts({**COEFFICIENTS, name: value}, 4, 1)
