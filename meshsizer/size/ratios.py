"""Whole numbers of one unit capacitor that give the integrator coefficients."""


class RatioError(ValueError):
    pass


def whole(value, name, tolerance):
    count = round(value)
    if count < 1 or abs(value - count) > tolerance * value:
        raise RatioError(f"{name} needs {value:.3f} units, which is no whole number within {tolerance:.1%}")
    return count


def unit_counts(coefficients, cs1_units, cdac2_units, tolerance=0.005):
    """Units of Cs1, Ci1, Cs2, Cdac2 and Ci2, with a1 = Cs1/Ci1, a2 = Cs2/Ci2 and a2 b2 = Cdac2/Ci2."""
    for name, count in (("cs1_units", cs1_units), ("cdac2_units", cdac2_units)):
        if not isinstance(count, int) or count < 1:
            raise RatioError(f"{name} must be a whole number of at least 1, got {count!r}")
    a1, a2, b2 = coefficients["a1"], coefficients["a2"], coefficients["b2"]
    if min(a1, a2, b2) <= 0:
        raise RatioError(f"coefficients must be positive, got a1 = {a1}, a2 = {a2}, b2 = {b2}")
    ci1 = whole(cs1_units / a1, "Ci1", tolerance)
    ci2 = whole(cdac2_units / (a2 * b2), "Ci2", tolerance)
    cs2 = whole(a2 * ci2, "Cs2", tolerance)
    return {"cs1": cs1_units, "ci1": ci1, "cs2": cs2, "cdac2": cdac2_units, "ci2": ci2}
