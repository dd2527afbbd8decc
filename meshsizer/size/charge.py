"""Charge injection of the sampling switches, in the thesis's form and with the kit's gate charge."""

import math

# channel charge that leaves through each side of an opening switch
CHANNEL_SPLIT = 0.5


class ChargeError(ValueError):
    pass


def number(name, value, zero_allowed=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or value < 0 or (value == 0 and not zero_allowed):
        raise ChargeError(f"{name} must be a positive number, got {value!r}")


def positive(**values):
    for name, value in values.items():
        number(name, value)


def fraction(name, value, inclusive):
    number(name, value)
    if value > 1 or (value == 1 and not inclusive):
        raise ChargeError(f"{name} must be a fraction, got {value!r}")


def thesis_minimum(cap_per_width, width, split, sensitivity):
    """Smallest switched capacitance by "Design of a Low Power Delta Sigma Modulator", section 4.3.4.

    The channel capacitance is the gate capacitance per width times the switch's whole width
    (4.3), a share of it is injected (4.4), and the step it leaves must stay under the
    sensitivity times the voltage range that it was taken against (4.5, 4.6).
    """
    positive(cap_per_width=cap_per_width, width=width)
    fraction("split", split, inclusive=True)
    fraction("sensitivity", sensitivity, inclusive=False)
    return split * cap_per_width * width / sensitivity


def injected_charge(charge, split=CHANNEL_SPLIT):
    """Charge left on one side by a switch whose source and drain together take `charge` as it opens."""
    positive(charge=charge)
    fraction("split", split, inclusive=True)
    return split * charge


def pedestal(charge, capacitance, split=CHANNEL_SPLIT):
    """Step on a capacitor from one opening switch, from the kit's source and drain charge."""
    positive(capacitance=capacitance)
    return injected_charge(charge, split) / capacitance


def kit_minimum(charge, swing, sensitivity, split=CHANNEL_SPLIT):
    """The thesis's method with the kit's charge: the step must stay under the sensitivity times the gate swing."""
    positive(swing=swing)
    fraction("sensitivity", sensitivity, inclusive=False)
    return injected_charge(charge, split) / (sensitivity * swing)


def bottom_plate_minimum(charge_change, top_parasitic, sensitivity, signal_range, split=CHANNEL_SPLIT):
    """Smallest capacitor for which the signal-dependent charge of a bottom-plate switch stays small.

    The top-plate switch opens first, so the capacitor's top plate floats when the bottom-plate
    switch opens. Its charge can then change the charge on the capacitor only through the top
    plate's parasitic, which leaves a step of split dq Cp / (C (C + Cp)). Only the part of dq
    that moves with the signal reaches the integrator as an error.
    """
    positive(top_parasitic=top_parasitic, signal_range=signal_range)
    fraction("sensitivity", sensitivity, inclusive=False)
    fraction("split", split, inclusive=True)
    number("charge_change", charge_change, zero_allowed=True)
    if charge_change == 0:
        return 0.0
    product = split * charge_change * top_parasitic / (sensitivity * signal_range)
    return (-top_parasitic + math.sqrt(top_parasitic**2 + 4 * product)) / 2
