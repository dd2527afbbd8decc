"""Unit capacitor, capacitor arrays and switch widths of both integrators, from kT/C and charge injection."""

import argparse
import json
import math
from collections import defaultdict
from pathlib import Path

import numpy as np

from meshsizer import kit, sizing_file, spec
from meshsizer.size import charge, noise_budget, ratios

SWITCH_KEYS = ("series", "settle_share", "settle_accuracy", "tg_pmos_ratio", "min_width_um", "roles",
               "nmos_length_um", "pmos_length_um")
CAPACITOR_KEYS = ("cs1_units", "cdac2_units", "min_side_um", "grid_um", "spacing_um", "sensitivity", "top_plate_parasitic_f")
ROLE_KEYS = ("name", "kind", "capacitors", "potential", "plate")
KINDS = ("nmos", "pmos", "tg")
SIGNAL_POTENTIALS = ("input", "int1_output")

ITERATIONS = 20


class CapacitorError(RuntimeError):
    pass


def read_inputs(design_path, model_path, noise_path, budget_path, sweep_path):
    try:
        targets = spec.load(design_path, {"switches": SWITCH_KEYS, "capacitors": CAPACITOR_KEYS, "int1": ("nonoverlap_s",)})
    except spec.SpecError as error:
        raise CapacitorError(str(error)) from None
    for role in targets["switches"]["roles"]:
        for key in ROLE_KEYS:
            if key not in role:
                raise CapacitorError(f"switch {role.get('name', '?')} in {design_path} has no {key}")
        if role["kind"] not in KINDS:
            raise CapacitorError(f"switch {role['name']} is of unknown kind {role['kind']}")
    loop = sizing_file.read_json(model_path, ("coefficients",), CapacitorError)
    noise = sizing_file.read_json(noise_path, ("points",), CapacitorError)
    budget = sizing_file.read_json(budget_path, ("cs1_min_f", "quantization", "signal_power_v2"), CapacitorError)
    sweep = sizing_file.read_json(sweep_path, ("records",), CapacitorError)
    return targets, loop, noise, budget, sweep


class Sweep:
    """Switch on-resistance and charge per um of width, against the potential the switch conducts at."""

    def __init__(self, sweep):
        self.table = defaultdict(list)
        for record in sweep["records"]:
            key = (record["corner"], record["temp_c"], record["vdd"], record["device"])
            self.table[key].append((record["level_v"], record["resistance_ohm_um"], record["charge_c_per_um"]))
        if not self.table:
            raise CapacitorError("the switch sweep holds no records")
        for key, rows in self.table.items():
            rows.sort()
            if len(rows) < 2:
                raise CapacitorError(f"the switch sweep has fewer than two levels at {key}")
            if not all(math.isfinite(value) and value > 0 for row in rows for value in row[1:]):
                raise CapacitorError(f"the switch sweep holds a value that is not positive at {key}")

    def keys(self, vdd=None):
        return sorted(key[:3] for key in self.table if key[3] == "nmos" and (vdd is None or key[2] == vdd))

    def at(self, key, device, level):
        rows = self.table.get((*key, device))
        if rows is None:
            raise CapacitorError(f"the switch sweep has no {device} at {key}")
        levels = [row[0] for row in rows]
        if not levels[0] - 1e-9 <= level <= levels[-1] + 1e-9:
            raise CapacitorError(f"{level:.3f} V lies outside the swept levels {levels[0]} to {levels[-1]} V")
        resistance = float(np.exp(np.interp(level, levels, np.log([row[1] for row in rows]))))
        return resistance, float(np.interp(level, levels, [row[2] for row in rows]))


def potentials(targets, swing, name):
    """Every potential a switch conducts at: the ends of its range and the swept levels inside it."""
    supply, references = targets["supply"], targets["references"]
    vcm = supply["vcm"]
    half = {"input": (references["vrefp"] - references["vrefn"]) / 2, "int1_output": swing / 2}
    if name in ("vcm", "vrefp", "vrefn"):
        return [vcm if name == "vcm" else references[name]]
    if name not in half:
        raise CapacitorError(f"unknown switch potential '{name}'")
    low, high = vcm - half[name], vcm + half[name]
    inside = [level for level in targets["switches"]["levels_v"] if low < level < high]
    return [low, *inside, high]


def conductance_per_um(sweep, key, kind, level, ratio):
    """Conductance of the switch per um of its nmos width (a pmos alone counts its own width)."""
    if kind == "nmos":
        return 1 / sweep.at(key, "nmos", level)[0]
    if kind == "pmos":
        return 1 / sweep.at(key, "pmos", level)[0]
    return 1 / sweep.at(key, "nmos", level)[0] + ratio / sweep.at(key, "pmos", level)[0]


def signed_charge_per_um(sweep, key, kind, level, ratio):
    """Charge through source and drain per um of the first device's width; holes count negative."""
    if kind == "nmos":
        return sweep.at(key, "nmos", level)[1]
    if kind == "pmos":
        return -sweep.at(key, "pmos", level)[1]
    return sweep.at(key, "nmos", level)[1] - ratio * sweep.at(key, "pmos", level)[1]


def round_up(value, step):
    return math.ceil(value / step - 1e-9) * step


def unit_side(capacitance, settings):
    """Smallest square unit on the grid whose typical capacitance reaches the given one."""
    density, edge = kit.mim_density("typ"), kit.mim_perimeter()
    side = (-4 * edge + math.sqrt(16 * edge**2 + 4 * density * capacitance)) / (2 * density)
    side = max(round_up(side, settings["grid_um"]), settings["min_side_um"])
    while kit.mim_capacitance(side) < capacitance:
        side += settings["grid_um"]
    return round(side, 6)


def size_switch(role, sweep, targets, capacitance_f, swing):
    """Width from settling at the slowest corner, then the charge it injects at the corner with the most."""
    plan, supply = targets["switches"], targets["supply"]
    kind, ratio = role["kind"], plan["tg_pmos_ratio"]
    levels = potentials(targets, swing, role["potential"])
    largest = sum(capacitance_f[name]["wcs"] for name in role["capacitors"])
    smallest = sum(capacitance_f[name]["bcs"] for name in role["capacitors"])

    # settling: the path's time constant against its share of the phase
    phase = targets["derived"]["half_period_s"] - 2 * targets["int1"]["nonoverlap_s"]
    tau = plan["settle_share"] * phase / math.log(1 / plan["settle_accuracy"])
    resistance_max = tau / (plan["series"] * largest)
    slowest = None
    for key in sweep.keys(supply["vdd_min"]):
        for level in levels:
            conductance = conductance_per_um(sweep, key, kind, level, ratio)
            if slowest is None or conductance < slowest[0]:
                slowest = (conductance, key, level)
    width = round(max(round_up(1 / (slowest[0] * resistance_max), 0.01), plan["min_width_um"]), 2)
    widths = {"nmos": width} if kind == "nmos" else {"pmos": width} if kind == "pmos" else {
        "nmos": width, "pmos": round(max(round_up(ratio * width, 0.01), plan["min_width_um"]), 2)}
    effective_ratio = widths.get("pmos", 0) / width if kind == "tg" else ratio

    # charge: the most at any corner, supply and potential, and its spread over the signal
    most, spread = None, None
    for key in sweep.keys():
        signed = [signed_charge_per_um(sweep, key, kind, level, effective_ratio) * width for level in levels]
        if kind == "tg":
            total = [sum(sweep.at(key, device, level)[1] * widths[device] for device in widths) for level in levels]
        else:
            total = [abs(value) for value in signed]
        peak = max(range(len(levels)), key=lambda index: total[index])
        if most is None or total[peak] > most[0]:
            most = (total[peak], key, levels[peak])
        change = max(signed) - min(signed)
        if spread is None or change > spread[0]:
            spread = (change, key)

    resistance = 1 / (slowest[0] * width)
    return {
        "name": role["name"],
        "kind": kind,
        "capacitors": role["capacitors"],
        "potential": role["potential"],
        "plate": role["plate"],
        "levels_v": levels,
        "w_um": widths,
        "l_um": {device: plan[f"{device}_length_um"] for device in widths},
        "r_on_ohm": resistance,
        "r_on_max_ohm": resistance_max,
        "slowest": {"corner": slowest[1][0], "temp_c": slowest[1][1], "vdd": slowest[1][2], "level_v": slowest[2]},
        "tau_s": resistance * largest,
        "charge_c": most[0],
        "most_charge": {"corner": most[1][0], "temp_c": most[1][1], "vdd": most[1][2], "level_v": most[2]},
        "pedestal_v": charge.pedestal(most[0], smallest),
        "signal_charge_c": spread[0] if role["potential"] in SIGNAL_POTENTIALS else 0.0,
    }


def minima(switches, targets, capacitance_f, budget):
    """Each capacitor's smallest value by kT/C, by the thesis's form and by the bottom-plate form."""
    settings, references = targets["capacitors"], targets["references"]
    signal_range = references["vrefp"] - references["vrefn"]
    rows = {}
    for name in capacitance_f:
        attached = [switch for switch in switches if name in switch["capacitors"]]
        thesis = max((charge.kit_minimum(switch["charge_c"], switch["most_charge"]["vdd"], settings["sensitivity"])
                      for switch in attached), default=0.0)
        bottom = max((charge.bottom_plate_minimum(switch["signal_charge_c"], settings["top_plate_parasitic_f"],
                                                  settings["sensitivity"], signal_range)
                      for switch in attached if switch["plate"] == "bottom"), default=0.0)
        noise = budget["cs1_min_f"] if name == "cs1" else 0.0
        rows[name] = {"ktc_f": noise, "thesis_f": thesis, "bottom_plate_f": bottom}
    return rows


def capacitances(units, side):
    return {name: {cap: count * kit.mim_capacitance(side, cap) for cap in ("typ", "bcs", "wcs")} for name, count in units.items()}


def size(targets, loop, budget, sweep):
    settings = targets["capacitors"]
    coefficients = loop["coefficients"]
    try:
        units = ratios.unit_counts(coefficients, settings["cs1_units"], settings["cdac2_units"])
    except ratios.RatioError as error:
        raise CapacitorError(str(error)) from None
    swing = loop.get("allowed_swing_v")
    if not isinstance(swing, dict) or not isinstance(swing.get("int1"), (int, float)):
        raise CapacitorError("the model holds no allowed_swing_v for int1's output")
    swing = swing["int1"]

    # The unit starts from kT/C and grows until every capacitor also meets its bottom-plate minimum.
    needed = budget["cs1_min_f"] / units["cs1"]
    for _ in range(ITERATIONS):
        side = unit_side(needed, settings)
        values = capacitances(units, side)
        switches = [size_switch(role, sweep, targets, values, swing) for role in targets["switches"]["roles"]]
        floors = minima(switches, targets, values, budget)
        demands = {(name, reason): row[key] / units[name] for name, row in floors.items()
                   for reason, key in (("kT/C", "ktc_f"), ("bottom-plate charge", "bottom_plate_f"))}
        setter = max(demands, key=demands.get)
        if demands[setter] <= kit.mim_capacitance(side) * (1 + 1e-9):
            break
        needed = demands[setter]
    else:
        raise CapacitorError(f"the unit did not settle in {ITERATIONS} steps")

    for name, row in floors.items():
        row["value_f"] = values[name]["typ"]
        row["set_by"] = setter[1] if name == setter[0] else f"units from the coefficients, unit set by {setter[0]}"

    pitch = side + settings["spacing_um"]
    total_units = 2 * sum(units.values())
    columns = math.ceil(math.sqrt(total_units))
    return {
        "cell": "capacitors",
        "unit": {"side_um": side, **{f"{cap}_f": kit.mim_capacitance(side, cap) for cap in ("typ", "bcs", "wcs")}},
        "units_per_side": units,
        "capacitance_f": {name: value["typ"] for name, value in values.items()},
        "coefficients": {
            "a1": units["cs1"] / units["ci1"], "a2": units["cs2"] / units["ci2"], "b2": units["cdac2"] / units["cs2"]},
        "area": {
            "units": total_units,
            "mim_um2": total_units * side**2,
            # a square array with one ring of dummy units, until the tiler draws it
            "array_estimate_um2": ((columns + 2) * pitch) ** 2,
        },
        "minima_f": floors,
        "switches": switches,
    }


def budget_table(targets, loop, noise, budget, cs1):
    rows = []
    for point in noise["points"]:
        parts = noise_budget.terms(targets, loop["coefficients"], point, cs1, budget["quantization"]["power_v2"])
        rows.append({
            "name": point["name"], "corner": point["corner"], "temp_c": point["temp_c"], "cap": point["cap"],
            "terms_v2": parts, "total_v2": sum(parts.values()),
            "snr_db": 10 * math.log10(budget["signal_power_v2"] / sum(parts.values())),
            "required_db": noise_budget.required_snr(targets, point),
        })
    return rows


def predictions(targets, sizing, sweep):
    """Pedestal of every sized device opening between two equal capacitors, and kT/C of int1's sampling path."""
    typical = ("tt", targets["temperature"]["typ_c"], targets["supply"]["vdd_typ"])
    vcm = targets["supply"]["vcm"]
    pedestals = []
    for switch in sizing["switches"]:
        capacitance = sum(sizing["capacitance_f"][name] for name in switch["capacitors"])
        level = vcm if switch["potential"] in SIGNAL_POTENTIALS else switch["levels_v"][0]
        for device, width in switch["w_um"].items():
            charge_c = sweep.at(typical, device, level)[1] * width
            pedestals.append({
                "switch": switch["name"], "device": device, "w_um": width, "l_um": switch["l_um"][device],
                "level_v": level, "capacitance_f": capacitance, "corner": typical[0], "temp_c": typical[1], "vdd": typical[2],
                "charge_c": charge_c, "predicted_v": charge.pedestal(charge_c, capacitance),
            })
    widths = {switch["name"]: switch["w_um"] for switch in sizing["switches"]}
    for name in ("int1_input", "int1_top"):
        if name not in widths:
            raise CapacitorError(f"no switch {name} is sized, so int1's sampling path has no kT/C prediction")
    cs1 = sizing["capacitance_f"]["cs1"]
    temp = typical[1]
    return pedestals, {
        "capacitance_f": cs1, "temp_c": temp, "level_v": vcm,
        "predicted_v2": noise_budget.BOLTZMANN * (temp + 273.15) / cs1,
        "input": widths["int1_input"], "top": widths["int1_top"],
    }


def build(targets, loop, noise, budget, sweep_data):
    sweep = Sweep(sweep_data)
    sizing = size(targets, loop, budget, sweep)
    sizing["budget"] = budget_table(targets, loop, noise, budget, sizing["capacitance_f"]["cs1"])
    pedestals, ktc = predictions(targets, sizing, sweep)
    sizing["predicted"] = {"pedestals": pedestals, "ktc": ktc}
    return sizing


def main():
    parser = argparse.ArgumentParser(description="size the unit capacitor, the arrays and the switches")
    parser.add_argument("design")
    parser.add_argument("model")
    parser.add_argument("ota_noise")
    parser.add_argument("budget")
    parser.add_argument("sweep")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        sizing = build(*read_inputs(args.design, args.model, args.ota_noise, args.budget, args.sweep))
    except (CapacitorError, charge.ChargeError, kit.KitError, noise_budget.BudgetError) as error:
        raise SystemExit(f"capacitors: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(sizing, indent=1) + "\n")
    unit = sizing["unit"]
    print(f"capacitors: unit {unit['side_um']:.3f} um, {unit['typ_f'] * 1e15:.1f} fF; "
          + ", ".join(f"{name} {count}" for name, count in sizing["units_per_side"].items())
          + f"; {sizing['area']['mim_um2']:.0f} um2 of MIM")


if __name__ == "__main__":
    main()
