"""Supply current of the whole modulator at the lowest, typical and highest bias, against the power rows."""

import argparse
import math

from meshsizer import kit, sizing_file, spec
from meshsizer.gmid import lookup
from meshsizer.size import bias_corners

ROWS = ("supply_current", "current_stretch")
FIGURE = "power.i_total_ua"
CASES = ("lowest", "typical", "highest")
OTA_KEYS = {"lowest": "current_lowest_a", "typical": "current_a", "highest": "current_highest_a"}
PHASES = ("P1", "P1D", "P1DB", "P2", "P2D", "P2DB")
BIT = ("Q", "QB")
# each clock exactly one line of each pair pulses, by the bit
SELECTS = (("SELPP", "SELPN"), ("SELNP", "SELNN"))

# Branches of the bias cell, each at [bias] reference_current_a times its own reference's ratio.
# A beta multiplier has its diode branch and its degenerated branch, and the VGS/R reference has
# the branch through rppd and the one that holds the device's VGS across it. The output mirrors
# feed the OTAs' VBN diodes, whose current the OTA sizing already counts among its four bias
# branches, so they are not added here. A start-up branch is not counted.
BRANCHES = {"cgm": {"cgm": 2}, "vgs": {"vgs": 2}, "sum": {"cgm": 2, "vgs": 2}}

# relative disagreement between an OTA's corner currents and the bias prediction that we take as stale
TOLERANCE = 1e-6


class ForecastError(RuntimeError):
    pass


# checks
def number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ForecastError(f"{where} must be a number, not {value!r}")
    return float(value)


def positive(value, where):
    value = number(value, where)
    if value <= 0:
        raise ForecastError(f"{where} must be positive, not {value:g}")
    return value


def field(data, keys, path):
    value = data
    for index, key in enumerate(keys):
        if not isinstance(value, dict) or key not in value:
            raise ForecastError(f"{path} has no {'.'.join(keys[:index + 1])}")
        value = value[key]
    return value


def positive_field(data, keys, path):
    return positive(field(data, keys, path), f"{path}: {'.'.join(keys)}")


# inputs
def read_design(path):
    try:
        targets = spec.load(path, {"bias": ("reference_current_a",), "clkgen": ("wire_cap_f", "node_wire_cap_f"),
                                   "comparator": ("node_wire_cap_f", "dout_load_f")})
    except spec.SpecError as error:
        raise ForecastError(str(error)) from None
    design = {"kit": targets["kit"], "typical_c": number(targets["temperature"]["typ_c"], f"{path}: temperature.typ_c")}
    for name, table, key in (("frequency_hz", "clock", "frequency_hz"), ("vrefp", "references", "vrefp"),
                             ("vrefn", "references", "vrefn"), ("vcm", "supply", "vcm"),
                             ("reference_current_a", "bias", "reference_current_a"), ("line_wire_f", "clkgen", "wire_cap_f"),
                             ("clkgen_node_wire_f", "clkgen", "node_wire_cap_f"),
                             ("comp_node_wire_f", "comparator", "node_wire_cap_f"), ("dout_load_f", "comparator", "dout_load_f")):
        design[name] = positive(targets[table][key], f"{path}: {table}.{key}")
    if design["vrefp"] <= design["vrefn"]:
        raise ForecastError(f"{path}: references.vrefp ({design['vrefp']:g} V) must lie above vrefn ({design['vrefn']:g} V)")
    return design


def read_limits(path, kit_name):
    try:
        table = spec.read_toml(path, "specification limits")
    except spec.SpecError as error:
        raise ForecastError(str(error)) from None
    if "kit" in table and table["kit"] != kit_name:
        raise ForecastError(f"{path}: kit '{table['kit']}' is not the design's kit {kit_name}")
    rows = {row.get("name"): row for row in table.get("spec", []) if isinstance(row, dict)}
    limits, supplies = {}, {}
    for name in ROWS:
        row = rows.get(name)
        if row is None:
            raise ForecastError(f"{path} has no row {name}")
        if row.get("figure") != FIGURE:
            raise ForecastError(f"{path}: row {name} reads {row.get('figure')!r}, not {FIGURE}")
        limits[name] = positive(row.get("max"), f"{path}: {name}.max")
        supplies[name] = positive(field(row, ("at", "vdd"), f"{path}: row {name}"), f"{path}: {name}.at.vdd")
    if len(set(supplies.values())) != 1:
        raise ForecastError(f"{path}: the rows are held at different supplies {supplies}, and the forecast takes one")
    return limits, supplies[ROWS[0]]


def read_bias(path):
    data = bias_corners.read_prediction(path, ForecastError)
    chosen = data["chosen"]
    if chosen not in BRANCHES:
        raise ForecastError(f"{path}: chosen reference {chosen!r} is none of {', '.join(BRANCHES)}")
    if not isinstance(data["typical"], dict):
        raise ForecastError(f"{path}: typical must be a table, not {data['typical']!r}")
    bias = {"reference": chosen,
            "typical": {"ratio": 1.0, "point": data["typical"], "ratios": {name: 1.0 for name in BRANCHES[chosen]}}}
    for case, entry in bias_corners.extremes(data, path, ForecastError).items():
        point = entry["point"]
        ratios = {name: bias_corners.ratio_at(data, name, point.get("process"), point.get("temp"), point.get("res"),
                                              path, ForecastError)
                  for name in BRANCHES[chosen]}
        bias[case] = {**entry, "ratios": ratios}
    return bias


def read_ota(path, bias):
    data = sizing_file.read_json(path, ("predicted", "bias_ratio"), ForecastError)
    currents = {case: positive_field(data, ("predicted", key), path) for case, key in OTA_KEYS.items()}
    reference = field(data, ("bias_ratio", "reference"), path)
    if reference != bias["reference"]:
        raise ForecastError(f"{path} was sized for the {reference!r} reference, not the chosen {bias['reference']!r}: rebuild it")
    for case in ("lowest", "highest"):
        expected = currents["typical"] * bias[case]["ratio"]
        if abs(currents[case] - expected) > TOLERANCE * expected:
            raise ForecastError(f"{path}: predicted.{OTA_KEYS[case]} = {currents[case]:.4g} A is not current_a times the "
                                f"{case} ratio {bias[case]['ratio']:.4g} of the bias prediction: rebuild it")
    return currents


def read_cell(path, models, loads=(), scalars=()):
    cell = sizing_file.read_json(path, ("ports", "devices", *scalars), ForecastError)
    if not isinstance(cell["ports"], list) or not isinstance(cell["devices"], list):
        raise ForecastError(f"{path}: ports and devices must be lists")
    devices = []
    for index, device in enumerate(cell["devices"]):
        where = f"{path}: device {device.get('name', index) if isinstance(device, dict) else index}"
        for key in ("model", "gate", "drain", "source", "w_um", "l_um"):
            field(device, (key,), where)
        if device["model"] not in models:
            raise ForecastError(f"{where} is a {device['model']!r}, not the kit's {' or '.join(models)}")
        devices.append({"model": device["model"], "gate": device["gate"], "drain": device["drain"],
                        "source": device["source"], "w_um": positive(device["w_um"], f"{where}.w_um"),
                        "l_um": positive(device["l_um"], f"{where}.l_um")})
    found = {"ports": cell["ports"], "devices": devices}
    for key, names in loads:
        found[key] = {name: positive_field(cell, (key, name), path) for name in names}
    for key in scalars:
        found[key] = positive_field(cell, (key,), path)
    return found


def read_capacitors(path):
    data = sizing_file.read_json(path, ("capacitance_f",), ForecastError)
    return {name: positive_field(data, ("capacitance_f", name), path) for name in ("cs1", "cdac2", "cs2")}


def gate_per_area(tables_folder, kit_targets, vdd, typical_c):
    """On-state gate capacitance per um^2 of each device type, at the longest length and lowest VDS of its table."""
    found = {}
    for kind in ("nmos", "pmos"):
        model = kit_targets[kind]
        try:
            table = lookup.load(tables_folder, model, kit_targets["name"])
            length, vds = float(max(table.axes[1])), float(min(table.axes[2]))
            found[model] = table.at_vgs("cgg_w", vdd, "tt", typical_c, length, vds) / length
        except (lookup.TableError, kit.KitError) as error:
            raise ForecastError(str(error)) from None
        positive(found[model], f"gate capacitance per area of {model}")
    return found


def read_inputs(design_path, limits_path, tables_folder, bias_path, ota_path, ota2_path, comp_path, clkgen_path,
                dacsel_path, capacitors_path):
    design = read_design(design_path)
    limits, vdd = read_limits(limits_path, design["kit"]["name"])
    bias = read_bias(bias_path)
    models = (design["kit"]["nmos"], design["kit"]["pmos"])
    return {
        **design,
        "vdd": vdd,
        "limits_ua": limits,
        "bias": bias,
        "otas": {"ota": read_ota(ota_path, bias), "ota2": read_ota(ota2_path, bias)},
        "comp": read_cell(comp_path, models, scalars=("static_a",)),
        "clkgen": read_cell(clkgen_path, models, (("line_loads_f", PHASES),)),
        "dacsel": read_cell(dacsel_path, models, (("line_loads_f", [name for pair in SELECTS for name in pair]),)),
        "capacitors": read_capacitors(capacitors_path),
        "gate_per_area_f": gate_per_area(tables_folder, design["kit"], vdd, design["typical_c"]),
    }


# switched capacitance
def gate(device, per_area):
    return device["w_um"] * device["l_um"] * per_area[device["model"]]


def gates_on(devices, net, per_area):
    return sum(gate(device, per_area) for device in devices if device["gate"] == net)


def inner_nets(cell):
    nets = {device[terminal] for device in cell["devices"] for terminal in ("drain", "gate", "source")}
    return sorted(nets - set(cell["ports"]) - {"VDD", "VSS"})


def clock_generator(inputs):
    """Every phase line and inner node rises once a clock."""
    cell, per_area = inputs["clkgen"], inputs["gate_per_area_f"]
    wire = inputs["clkgen_node_wire_f"]
    lines = dict(cell["line_loads_f"])

    # The line loads hold the switches, the comparator's CK, the DAC select and the P1DB and P2DB
    # drivers, but not the cell's own NOR inputs and delay inverters, which are added.
    own = [device for device in cell["devices"] if device["gate"] in PHASES and device["drain"] not in PHASES]
    phase_gates = sum(gate(device, per_area) for device in own)
    nodes = {net: gates_on(cell["devices"], net, per_area) + wire for net in inner_nets(cell)}
    switched = sum(lines.values()) + phase_gates + sum(nodes.values())
    return {
        "lines_f": lines,
        "own_phase_gates_f": phase_gates,
        "nodes_f": nodes,
        "switched_f": switched,
        "wiring_f": len(PHASES) * inputs["line_wire_f"] + len(nodes) * wire,
        "current_a": switched * inputs["vdd"] * inputs["frequency_hz"],
    }


def comparator(inputs):
    """Every inner node of the latch and buffers swings once a clock, and the bit changes every clock."""
    cell, per_area = inputs["comp"], inputs["gate_per_area_f"]
    wire = inputs["comp_node_wire_f"]
    nodes = {net: gates_on(cell["devices"], net, per_area) + wire for net in inner_nets(cell)}

    # Q and QB also carry the DAC select's gates, and Q the DOUT pin. One of the two is charged per change.
    bit = {net: gates_on(cell["devices"], net, per_area) + gates_on(inputs["dacsel"]["devices"], net, per_area) + wire
           for net in BIT}
    bit["Q"] += inputs["dout_load_f"]
    switched = sum(nodes.values()) + sum(bit.values()) / 2
    return {
        "nodes_f": nodes,
        "bit_f": bit,
        "switched_f": switched,
        "wiring_f": (len(nodes) + len(BIT) / 2) * wire,
        "static_a": cell["static_a"],
        "current_a": switched * inputs["vdd"] * inputs["frequency_hz"] + cell["static_a"],
    }


def dac_select(inputs):
    """One line of each pair pulses every clock, and we take the heavier of the two."""
    loads = inputs["dacsel"]["line_loads_f"]
    pulsed = {max(pair, key=loads.__getitem__): max(loads[name] for name in pair) for pair in SELECTS}
    switched = sum(pulsed.values())
    return {
        "lines_f": pulsed,
        "switched_f": switched,
        "wiring_f": len(SELECTS) * inputs["line_wire_f"],
        "current_a": switched * inputs["vdd"] * inputs["frequency_hz"],
    }


def references(inputs):
    """Charge that each reference pin gives or takes per clock, the sampling capacitors at their worst."""
    capacitors, frequency = inputs["capacitors"], inputs["frequency_hz"]
    vrefp, vrefn, vcm = inputs["vrefp"], inputs["vrefn"], inputs["vcm"]

    # Cs1 takes its input on phase 1 and is thrown onto one reference on phase 2, so the bound is an
    # input at the far reference. Cdac2 is reset to VCM on phase 1, so its step is exact.
    charges = {
        "vrefp": capacitors["cs1"] * (vrefp - vrefn) + capacitors["cdac2"] * (vrefp - vcm),
        "vrefn": capacitors["cs1"] * (vrefp - vrefn) + capacitors["cdac2"] * (vcm - vrefn),
        # The two sides' Cdac2 resets and Cs2 returns put opposite charges on VCM each clock.
        # Only the references' offset from VCM is left; the common mode of int1's output is not counted.
        "vcm": capacitors["cdac2"] * abs(2 * vcm - vrefp - vrefn),
    }
    return {pin: {"charge_c": charge, "current_a": charge * frequency} for pin, charge in charges.items()}


# forecast
def margins(total_a, limits_ua):
    total_ua = total_a * 1e6
    return {row: {"limit_ua": limit, "margin_ua": limit - total_ua, "met": total_ua <= limit}
            for row, limit in limits_ua.items()}


def forecast(inputs):
    bias = inputs["bias"]
    branches = BRANCHES[bias["reference"]]

    def bias_cell(case):
        ratios = bias[case]["ratios"]
        return inputs["reference_current_a"] * sum(count * ratios[name] for name, count in branches.items())

    dynamic = {"comp": comparator(inputs), "clkgen": clock_generator(inputs), "dacsel": dac_select(inputs)}
    pins = references(inputs)

    cases = []
    for case in CASES:
        ratio = bias[case]["ratio"]
        parts = {
            **{name: currents[case] for name, currents in inputs["otas"].items()},
            "bias": bias_cell(case),
            **{name: part["current_a"] for name, part in dynamic.items()},
            **{pin: part["current_a"] for pin, part in pins.items()},
        }
        total = sum(parts.values())
        cases.append({"case": case, "ratio": ratio, "point": bias[case]["point"], "parts_a": parts,
                      "total_a": total, "rows": margins(total, inputs["limits_ua"])})
    return {
        "vdd": inputs["vdd"],
        "frequency_hz": inputs["frequency_hz"],
        "reference": bias["reference"],
        "limits_ua": inputs["limits_ua"],
        "gate_per_area_f_um2": inputs["gate_per_area_f"],
        "bias_cell": {"branches": branches, "branch_current_a": inputs["reference_current_a"],
                      "ratios": {case: bias[case]["ratios"] for case in CASES}},
        "parts": {**dynamic, **pins},
        "cases": cases,
    }


def write(result, output):
    sizing_file.write_json(result, output)


def run(*paths, output):
    result = forecast(read_inputs(*paths))
    write(result, output)
    return result


def describe(case):
    point = case["point"]
    where = f"{point.get('process')}/{point.get('temp')} C/{point.get('res')}"
    rows = ", ".join(f"{abs(row['margin_ua']):.2f} uA {'under' if row['met'] else 'over'} {name} ({row['limit_ua']:g} uA)"
                     for name, row in case["rows"].items())
    parts = " + ".join(f"{name} {value * 1e6:.2f}" for name, value in case["parts_a"].items())
    return f"{case['case']} bias {case['ratio']:.3f} at {where}: {case['total_a'] * 1e6:.2f} uA = {parts}; {rows}"


def main():
    parser = argparse.ArgumentParser(description="forecast the modulator's supply current against the power rows")
    for name in ("design", "limits", "tables", "bias", "ota", "ota2", "comp", "clkgen", "dacsel", "capacitors", "output"):
        parser.add_argument(name)
    args = parser.parse_args()
    try:
        result = run(args.design, args.limits, args.tables, args.bias, args.ota, args.ota2, args.comp, args.clkgen,
                     args.dacsel, args.capacitors, output=args.output)
    except ForecastError as error:
        raise SystemExit(f"current forecast: {error}")
    for case in result["cases"]:
        print(f"current forecast: {describe(case)}")


if __name__ == "__main__":
    main()
