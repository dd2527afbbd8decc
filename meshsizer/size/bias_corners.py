"""Bias current of three candidate references at every corner point, relative to tt, 27 C and typical rppd."""

import argparse
import math

from scipy.optimize import brentq

from meshsizer import kit, sizing_file, spec
from meshsizer.gmid import lookup

CORNER, TEMP, RES = "tt", 27, "typ"
PASSIVES = ("typ", "bcs", "wcs")
REFERENCES = ("cgm", "vgs", "sum")

# [bias] keys as (value must lie above, value may be at most)
LIMITS = {
    "reference_current_a": (0, None),
    "reference_length_um": (0, None),
    "reference_gm_id": (0, None),
    "multiplier_ratio": (1, None),
    "vds_v": (0, None),
    "sum_weight_step": (0, 0.5),
}
ALLOWED = {"branch_current_a", "crossings", *LIMITS}


class BiasError(RuntimeError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


# inputs
def read_settings(targets, path):
    bias = targets["bias"]
    unknown = sorted(set(bias) - ALLOWED)
    if unknown:
        raise BiasError(f"{path}: bias.{unknown[0]} is not a key of [bias] (known: {', '.join(sorted(ALLOWED))})")
    settings = {}
    for key, (above, at_most) in LIMITS.items():
        value = bias[key]
        if not is_number(value):
            raise BiasError(f"{path}: bias.{key} must be a number, not {value!r}")
        if value <= above or (at_most is not None and value > at_most):
            wanted = f"above {above}" + (f" and at most {at_most}" if at_most is not None else "")
            raise BiasError(f"{path}: bias.{key} = {value} must be {wanted}")
        settings[key] = float(value)
    settings["crossings"] = read_crossings(bias["crossings"], path)
    return settings


def read_crossings(crossings, path):
    if not isinstance(crossings, list) or not crossings:
        raise BiasError(f"{path}: bias.crossings must be a list of {{corner, res}} tables")
    found = []
    for index, crossing in enumerate(crossings):
        where = f"{path}: bias.crossings[{index}]"
        if not isinstance(crossing, dict) or set(crossing) != {"corner", "res"}:
            raise BiasError(f"{where} must hold exactly a corner and a res, not {crossing!r}")
        if crossing["corner"] not in kit.CORNERS:
            raise BiasError(f"{where}.corner '{crossing['corner']}' is not a process corner ({', '.join(kit.CORNERS)})")
        if crossing["res"] not in PASSIVES:
            raise BiasError(f"{where}.res '{crossing['res']}' is not an rppd corner ({', '.join(PASSIVES)})")
        found.append((crossing["corner"], crossing["res"]))
    return found


def read_corners(path, kit_name):
    try:
        table = spec.read_toml(path, "specification limits")
    except spec.SpecError as error:
        raise BiasError(str(error)) from None
    if "kit" in table and table["kit"] != kit_name:
        raise BiasError(f"{path}: kit '{table['kit']}' is not the design's kit {kit_name}")
    corners = table.get("corner")
    if not isinstance(corners, list) or not corners:
        raise BiasError(f"{path} has no [[corner]] tables")
    found = []
    for index, corner in enumerate(corners):
        where = f"{path}: corner {corner.get('name', index)}"
        process, temp, res = corner.get("process"), corner.get("temp"), corner.get("res", RES)
        if process not in kit.CORNERS:
            raise BiasError(f"{where}: process '{process}' is not a process corner ({', '.join(kit.CORNERS)})")
        if not is_number(temp):
            raise BiasError(f"{where}: temp must be a number, not {temp!r}")
        if res not in PASSIVES:
            raise BiasError(f"{where}: res '{res}' is not an rppd corner ({', '.join(PASSIVES)})")
        found.append((process, temp, res))
    return found


def corner_points(limits_paths, crossings, temperatures, kit_name):
    """Every (process, temp, res) of the sign-off forms and the crossings, each once, sign-off first."""
    points = {}

    def add(process, temp, res, kind):
        points.setdefault((process, float(temp), res), {"process": process, "temp": temp, "res": res, "kind": kind})

    # Rows such as ota_gain and supply_current run every corner at every temperature of the
    # design, not only at the corner's own, so both are taken.
    for path in limits_paths:
        for process, temp, res in read_corners(path, kit_name):
            for each in (temp, *temperatures):
                add(process, each, res, "signoff")
    for process, res in crossings:
        for each in temperatures:
            add(process, each, res, "crossing")
    return list(points.values())


def read_inputs(design_path, limits_paths):
    try:
        named = spec.read_toml(design_path, "design targets").get("kit")
        if isinstance(named, dict) and named.get("name", kit.KITS[0]) not in kit.KITS:
            raise BiasError(f"{design_path}: kit.name '{named['name']}' is not a kit meshsizer knows ({', '.join(kit.KITS)})")
        targets = spec.load(design_path, {"bias": tuple(LIMITS) + ("crossings",)})
    except spec.SpecError as error:
        raise BiasError(str(error)) from None
    name = targets["kit"]["name"]
    settings = read_settings(targets, design_path)
    temperatures = []
    for key in ("min_c", "typ_c", "max_c"):
        value = targets["temperature"][key]
        if not is_number(value):
            raise BiasError(f"{design_path}: temperature.{key} must be a number, not {value!r}")
        temperatures.append(value)
    points = corner_points(limits_paths, settings["crossings"], temperatures, name)
    return targets, settings, points


def resistor_scale(kit_name):
    """rppd resistance at (res, temp) relative to its typical value at 27 C."""
    def scale(res, temp):
        return kit.rppd_sheet_at(temp, res, kit_name) / kit.rppd_sheet_at(TEMP, RES, kit_name)
    return scale


# references
def gate(table, settings, density, corner, temp, vsb=0.0):
    return table.at_id_w("vgs", density, corner, temp, settings["reference_length_um"], settings["vds_v"], vsb)


def vsb_limit(table):
    return float(max(table.axes[lookup.AXES.index("vsb")]))


def multiplier_error(table, settings, width, current, resistance, corner, temp):
    """Diode gate voltage less that of the wide device and its source drop, zero where the loop closes."""
    drop = current * resistance
    wide = gate(table, settings, current / (settings["multiplier_ratio"] * width), corner, temp, drop)
    return gate(table, settings, current / width, corner, temp) - wide - drop


def multiplier_resistor(table, settings, width):
    current = settings["reference_current_a"]
    highest = vsb_limit(table) / current
    if multiplier_error(table, settings, width, current, highest, CORNER, TEMP) > 0:
        raise BiasError(f"the beta multiplier needs a source drop above the table's VSB range of {vsb_limit(table)} V "
                        f"at {current * 1e6:.3g} uA")
    return brentq(lambda resistance: multiplier_error(table, settings, width, current, resistance, CORNER, TEMP),
                  0, highest, xtol=1e-6)


def multiplier_current(table, settings, width, resistance, corner, temp):
    # The loop also closes at zero current, so the bracket starts well above it, where the
    # diode's gate voltage still exceeds the wide device's and its drop.
    low = settings["reference_current_a"] / 10
    high = vsb_limit(table) / resistance
    if multiplier_error(table, settings, width, low, resistance, corner, temp) <= 0:
        raise BiasError(f"the beta multiplier carries less than {low * 1e6:.3g} uA at {corner}, {temp} C")
    if multiplier_error(table, settings, width, high, resistance, corner, temp) >= 0:
        raise BiasError(f"the beta multiplier's source drop passes the table's VSB range of {vsb_limit(table)} V "
                        f"at {corner}, {temp} C")
    return brentq(lambda current: multiplier_error(table, settings, width, current, resistance, corner, temp),
                  low, high, xtol=low * 1e-9)


def diode_current(table, settings, width, resistance, corner, temp):
    def error(current):
        return current * resistance - gate(table, settings, current / width, corner, temp)

    low, high = settings["reference_current_a"] / 10, settings["reference_current_a"] * 10
    if error(low) >= 0 or error(high) <= 0:
        raise BiasError(f"the VGS/R reference leaves {low * 1e6:.3g} to {high * 1e6:.3g} uA at {corner}, {temp} C")
    return brentq(error, low, high, xtol=low * 1e-9)


def weights(step):
    count = math.floor(1 / step + 1e-9)
    values = [round(index * step, 12) for index in range(count + 1)]
    return values if values[-1] > 1 - 1e-9 else values + [1.0]


def best_weight(cgm, vgs, step):
    """Weight of the beta multiplier in the sum whose spread is least, the lowest weight on a tie."""
    def spread_of(weight):
        return spread([weight * a + (1 - weight) * b for a, b in zip(cgm, vgs)])
    return min(weights(step), key=spread_of)


# picking
def lowest(ratios, points):
    index = min(range(len(ratios)), key=ratios.__getitem__)
    return {"ratio": ratios[index], "point": points[index]}


def highest(ratios, points):
    index = max(range(len(ratios)), key=ratios.__getitem__)
    return {"ratio": ratios[index], "point": points[index]}


def spread(ratios):
    return max(ratios) / min(ratios)


def choose(references):
    """Name of the reference with the least spread, the earlier of cgm, vgs and sum on a tie."""
    names = [name for name in REFERENCES if name in references]
    return min(names, key=lambda name: references[name]["spread"])


def summary(ratios, points):
    return {
        "ratios": [{**point, "ratio": ratio} for point, ratio in zip(points, ratios)],
        "lowest": lowest(ratios, points),
        "highest": highest(ratios, points),
        "spread": spread(ratios),
    }


def predict(table, settings, points, scale):
    current = settings["reference_current_a"]
    length, vds = settings["reference_length_um"], settings["vds_v"]
    try:
        width = current / table.at_gm_id("id_w", settings["reference_gm_id"], CORNER, TEMP, length, vds)
        multiplier = multiplier_resistor(table, settings, width)
        diode = gate(table, settings, current / width, CORNER, TEMP) / current
    except lookup.TableError as error:
        raise BiasError(f"at {CORNER}, {TEMP} C: {error}") from None

    def currents(process, temp, res):
        factor = scale(res, temp)
        try:
            return (multiplier_current(table, settings, width, multiplier * factor, process, temp),
                    diode_current(table, settings, width, diode * factor, process, temp))
        except lookup.TableError as error:
            raise BiasError(f"at {process}, {temp} C, rppd {res}: {error}") from None

    # ratios against the same solve at the typical point, so that it gives exactly 1
    typical = currents(CORNER, TEMP, RES)
    cgm, vgs = [], []
    for point in points:
        multiplied, diode_connected = currents(point["process"], point["temp"], point["res"])
        cgm.append(multiplied / typical[0])
        vgs.append(diode_connected / typical[1])
    weight = best_weight(cgm, vgs, settings["sum_weight_step"])
    total = [weight * a + (1 - weight) * b for a, b in zip(cgm, vgs)]

    references = {
        "cgm": summary(cgm, points) | {"resistor_ohm": multiplier},
        "vgs": summary(vgs, points) | {"resistor_ohm": diode},
        "sum": summary(total, points) | {"weight": weight},
    }
    return {
        "typical": {"process": CORNER, "temp": TEMP, "res": RES},
        "devices": {
            "width_um": width,
            "length_um": length,
            "gm_id": settings["reference_gm_id"],
            "multiplier_ratio": settings["multiplier_ratio"],
            "vds_v": vds,
            "current_a": current,
        },
        "points": points,
        "references": references,
        "chosen": choose(references),
    }


def run(design_path, short_path, full_path, tables_folder, output):
    targets, settings, points = read_inputs(design_path, (short_path, full_path))
    name = targets["kit"]["name"]
    try:
        table = lookup.load(tables_folder, targets["kit"]["nmos"], name)
        result = predict(table, settings, points, resistor_scale(name))
    except (lookup.TableError, kit.KitError) as error:
        raise BiasError(str(error)) from None

    sizing_file.write_json(result, output)
    return result


# reading the prediction back
def read_prediction(path, error=BiasError):
    """The written prediction, with a chosen reference that it holds."""
    data = sizing_file.read_json(path, ("typical", "points", "references", "chosen"), error)
    chosen, references = data["chosen"], data["references"]
    if not isinstance(chosen, str) or not isinstance(references, dict) or not isinstance(references.get(chosen), dict):
        raise error(f"{path}: the chosen reference {chosen!r} has no prediction")
    return data


def positive_ratio(value, where, error):
    if not is_number(value) or not 0 < value < 100:
        raise error(f"{where} must be a positive number, got {value!r}")
    return float(value)


def extremes(data, path, error=BiasError):
    """Lowest and highest entry of the chosen reference, which must hold tt between them."""
    chosen = data["chosen"]
    found = {}
    for key in ("lowest", "highest"):
        entry = data["references"][chosen].get(key)
        point = entry.get("point") if isinstance(entry, dict) else None
        ratio = positive_ratio(entry.get("ratio") if isinstance(entry, dict) else None, f"{path}: {chosen}.{key}.ratio", error)
        if not isinstance(point, dict):
            raise error(f"{path}: {chosen}.{key}.point must be a table, not {point!r}")
        found[key] = {"ratio": ratio, "point": point}
    if not found["lowest"]["ratio"] <= 1 <= found["highest"]["ratio"]:
        raise error(f"{path}: {chosen} must hold tt between its lowest ({found['lowest']['ratio']:g}) and highest "
                    f"({found['highest']['ratio']:g}) ratio")
    return found


def ratio_at(data, name, process, temp, res, path, error=BiasError):
    """One reference's ratio at a point of the prediction."""
    reference = data["references"].get(name)
    ratios = reference.get("ratios") if isinstance(reference, dict) else None
    if not isinstance(ratios, list):
        raise error(f"{path}: references.{name}.ratios must be a list of point records")
    for entry in ratios:
        if (isinstance(entry, dict) and entry.get("process") == process and entry.get("res") == res
                and is_number(entry.get("temp")) and abs(entry["temp"] - temp) <= 1e-6):
            return positive_ratio(entry.get("ratio"), f"{path}: the ratio of {name} at {process}, {temp} C, rppd {res}", error)
    raise error(f"{path}: {name} has no ratio at {process}, {temp} C, rppd {res}")


def describe(entry):
    point = entry["point"]
    return f"{entry['ratio']:.3f} at {point['process']}/{point['temp']} C/{point['res']} ({point['kind']})"


def main():
    parser = argparse.ArgumentParser(description="bias current of the reference candidates at every corner point")
    parser.add_argument("design")
    parser.add_argument("short_limits")
    parser.add_argument("full_limits")
    parser.add_argument("tables")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        result = run(args.design, args.short_limits, args.full_limits, args.tables, args.output)
    except BiasError as error:
        raise SystemExit(f"bias corners: {error}")
    for name in REFERENCES:
        reference = result["references"][name]
        print(f"{name}: lowest {describe(reference['lowest'])}, highest {describe(reference['highest'])}, "
              f"spread {reference['spread']:.3f}")
    chosen = result["chosen"]
    weight = f" (weight {result['references']['sum']['weight']:g} on cgm)" if chosen == "sum" else ""
    print(f"chosen: {chosen}{weight}")


if __name__ == "__main__":
    main()
