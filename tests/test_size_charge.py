import math

import pytest

from meshsizer.size import charge

GARBLED = [None, "1e-15", math.nan, 0, -1e-15]

# the kit's nmos at 1.5 V, 3.3 V gate swing, 0.1 % sensitivity
GATE_CHARGE = 3.88e-15
SWING = 3.3
SENSITIVITY = 1e-3


def bottom_plate_step(change, parasitic, capacitance):
    return 0.5 * change * parasitic / (capacitance * (capacitance + parasitic))


def test_thesis_example_gives_250_fF():
    assert charge.thesis_minimum(0.05, 7 + 3, 0.5, 0.001) == 250.0


def test_kit_minimum_leaves_the_allowed_pedestal():
    capacitance = charge.kit_minimum(GATE_CHARGE, SWING, SENSITIVITY)
    assert charge.pedestal(GATE_CHARGE, capacitance) == pytest.approx(SENSITIVITY * SWING, rel=1e-12, abs=0)


def test_one_percent_under_kit_minimum_is_past_the_limit():
    capacitance = 0.99 * charge.kit_minimum(GATE_CHARGE, SWING, SENSITIVITY)
    assert charge.pedestal(GATE_CHARGE, capacitance) > SENSITIVITY * SWING


def test_bottom_plate_minimum_leaves_the_allowed_step():
    capacitance = charge.bottom_plate_minimum(2e-15, 10e-15, SENSITIVITY, 1.0)
    assert bottom_plate_step(2e-15, 10e-15, capacitance) == pytest.approx(SENSITIVITY * 1.0, rel=1e-9, abs=0)


def test_one_percent_under_bottom_plate_minimum_is_past_the_limit():
    capacitance = 0.99 * charge.bottom_plate_minimum(2e-15, 10e-15, SENSITIVITY, 1.0)
    assert bottom_plate_step(2e-15, 10e-15, capacitance) > SENSITIVITY * 1.0


def test_bottom_plate_without_signal_charge_needs_nothing():
    assert charge.bottom_plate_minimum(0.0, 10e-15, SENSITIVITY, 1.0) == 0.0


def test_bottom_plate_minimum_by_hand():
    # C (C + 10 fF) = 0.5 * 1.8 fC * 10 fF / 1 mV, so C = 90 fF
    assert charge.bottom_plate_minimum(1.8e-15, 10e-15, SENSITIVITY, 1.0) == pytest.approx(90e-15, rel=1e-9, abs=0)


def test_injected_charge_is_half_the_gate_charge():
    assert charge.injected_charge(GATE_CHARGE) == pytest.approx(1.94e-15, rel=1e-12, abs=0)


# garbled numbers
@pytest.mark.parametrize("value", GARBLED)
def test_thesis_minimum_rejects_garbled_width(value):
    with pytest.raises(charge.ChargeError):
        charge.thesis_minimum(0.05, value, 0.5, SENSITIVITY)


@pytest.mark.parametrize("value", GARBLED)
def test_injected_charge_rejects_garbled_charge(value):
    with pytest.raises(charge.ChargeError):
        charge.injected_charge(value)


@pytest.mark.parametrize("value", GARBLED)
def test_pedestal_rejects_garbled_capacitance(value):
    with pytest.raises(charge.ChargeError):
        charge.pedestal(GATE_CHARGE, value)


@pytest.mark.parametrize("value", GARBLED)
def test_kit_minimum_rejects_garbled_swing(value):
    with pytest.raises(charge.ChargeError):
        charge.kit_minimum(GATE_CHARGE, value, SENSITIVITY)


@pytest.mark.parametrize("value", GARBLED)
def test_bottom_plate_minimum_rejects_garbled_parasitic(value):
    with pytest.raises(charge.ChargeError):
        charge.bottom_plate_minimum(2e-15, value, SENSITIVITY, 1.0)


@pytest.mark.parametrize("value", [-1e-15, None, "1e-15", math.nan])
def test_bottom_plate_minimum_rejects_garbled_charge_change(value):
    with pytest.raises(charge.ChargeError):
        charge.bottom_plate_minimum(value, 10e-15, SENSITIVITY, 1.0)


# fractions out of range
@pytest.mark.parametrize("call", [
    lambda: charge.thesis_minimum(0.05, 10, 1.5, SENSITIVITY),
    lambda: charge.injected_charge(GATE_CHARGE, 1.5),
    lambda: charge.pedestal(GATE_CHARGE, 1e-12, 1.5),
    lambda: charge.kit_minimum(GATE_CHARGE, SWING, SENSITIVITY, 1.5),
    lambda: charge.bottom_plate_minimum(2e-15, 10e-15, SENSITIVITY, 1.0, 1.5),
], ids=["thesis_minimum", "injected_charge", "pedestal", "kit_minimum", "bottom_plate_minimum"])
def test_split_over_one_fails(call):
    with pytest.raises(charge.ChargeError):
        call()


@pytest.mark.parametrize("call", [
    lambda: charge.thesis_minimum(0.05, 10, 0.5, 1.0),
    lambda: charge.kit_minimum(GATE_CHARGE, SWING, 1.0),
    lambda: charge.bottom_plate_minimum(2e-15, 10e-15, 1.0, 1.0),
], ids=["thesis_minimum", "kit_minimum", "bottom_plate_minimum"])
def test_sensitivity_of_one_fails(call):
    with pytest.raises(charge.ChargeError):
        call()
