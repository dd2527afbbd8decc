"""Sizing of the integrator OTAs, folded cascodes with a PMOS input pair, from the gm/ID tables."""

import argparse
import math

from scipy.optimize import brentq

from meshsizer import sizing_file, spec
from meshsizer.gmid.lookup import load_devices
from meshsizer.size import bias_corners

CORNER, TEMP = "tt", 27

# each integrator's OTA and the cell it becomes
CELLS = {"int1": "ota", "int2": "ota2"}
STAGE_KEYS = ("load_cap_f", "feedback_factor", "step_v", "input_jump_v", "settle_accuracy", "nonoverlap_s", "min_gain_db",
              "gain_margin_db", "gate_area_um2")


class SizingError(RuntimeError):
    pass


def fingers(width_um, finger_max_um):
    """Finger count and a total width whose finger is a whole number of 10 nm."""
    count = max(1, math.ceil(width_um / finger_max_um - 1e-9))
    finger = max(0.3, round(width_um / count, 2))
    return count, round(finger * count, 2)


def read_stage(targets, name, path="design"):
    """The integrator's targets that its OTA is sized from, checked for type and sign."""
    stage = targets.get(name)
    if not isinstance(stage, dict):
        raise SizingError(f"{path} has no [{name}] table")
    for key in STAGE_KEYS:
        value = stage.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise SizingError(f"{path}: {name}.{key} must be a number, got {value!r}")
        if value <= 0:
            raise SizingError(f"{path}: {name}.{key} must be positive, got {value}")
    if stage["feedback_factor"] > 1 or stage["settle_accuracy"] >= 1:
        raise SizingError(f"{path}: {name}.feedback_factor must be at most 1 and settle_accuracy under 1")
    return stage


def read_bias(path):
    """Lowest and highest bias current of the chosen reference, relative to tt, from the corner prediction."""
    data = bias_corners.read_prediction(path, SizingError)
    found = bias_corners.extremes(data, path, SizingError)
    return {"reference": data["chosen"], "lowest": found["lowest"]["ratio"], "highest": found["highest"]["ratio"]}


def settling_tail(targets, stage_name, gm_id, lowest):
    """Tail current that slews from the summing node's jump and settles linearly within the budget at the lowest bias."""
    stage = targets[stage_name]
    load = stage["load_cap_f"]
    step = stage["step_v"]
    jump = stage["input_jump_v"]
    beta = stage["feedback_factor"]
    budget = targets["ota"]["settle_share"] * targets["derived"]["half_period_s"] - stage["nonoverlap_s"]
    if budget <= 0:
        raise SizingError(f"{stage_name}: the non-overlap gap leaves no time to settle")

    # The sampled charge reaches the summing node at once, and the output follows it through Ci,
    # because the output load is small against Ci. So the pair starts from the whole jump at its
    # input, not from beta times the output step, and slews until it is within 2/(gm/ID) of
    # balance. gm is taken to fall with the current, which holds in weak inversion and is
    # pessimistic above it.
    linear = 2 / gm_id
    slewing = max(jump - linear, 0) * load / (beta * lowest)
    start = min(linear, jump)
    final = beta * stage["settle_accuracy"] * step
    if start <= final:
        raise SizingError(f"{stage_name}: the input jump of {jump} V is already inside the settling band")
    linear_time = 2 * load * math.log(start / final) / (beta * gm_id * lowest)
    tail = (slewing + linear_time) / budget
    slew_time = max(jump - linear, 0) * load / (beta * tail * lowest)
    return tail, {"step_v": step, "input_jump_v": jump, "budget_s": budget, "input_linear_range_v": linear,
                  "linear_range_v": linear / beta, "slew_time_lowest_s": slew_time}


def stacked_diode_width(table, current, voltage, length):
    """Width of two equal diode-connected devices in series whose gate voltages add up to the given one."""

    def excess(width):
        density = current / width
        lower = table.at_id_w("vgs", density, CORNER, TEMP, length, 0.5 * voltage)
        upper = table.at_id_w("vgs", density, CORNER, TEMP, length, 0.5 * voltage, min(lower, 1.0))
        return lower + upper - voltage

    low, high = 0.3, 200.0
    if excess(low) < 0 or excess(high) > 0:
        raise SizingError(f"no pair of stacked diodes of {low} to {high} um gives {voltage:.2f} V at {current * 1e6:.2f} uA")
    return brentq(excess, low, high, xtol=1e-3)


def size(targets, tables, stage_name="int1", bias=None):
    nmos, pmos = tables["nmos"], tables["pmos"]
    ota = targets["ota"]
    stage = read_stage(targets, stage_name)
    bias = bias or {"reference": "ideal", "lowest": 1.0, "highest": 1.0}
    vdd_low = targets["supply"]["vdd_min"]
    vdd = targets["supply"]["vdd_typ"]
    vcm = targets["supply"]["vcm"]
    margin = ota["saturation_margin_v"]
    ibias = targets["bias"]["branch_current_a"]
    beta = stage["feedback_factor"]

    # tail from slewing and settling at the slow bias
    tail, settle_terms = settling_tail(targets, stage_name, ota["input_gm_id"], bias["lowest"])
    half = tail / 2
    cascode = ota["cascode_ratio"] * tail
    sink = half + cascode

    # voltages at the fold and below the top sources
    sink_vdsat = nmos.at_gm_id("vdsat", ota["sink_gm_id"], CORNER, TEMP, ota["sink_length_um"], 0.5)
    fold = max(ota["sink_vds_v"], sink_vdsat + margin)
    source_vdsat = pmos.at_gm_id("vdsat", ota["source_gm_id"], CORNER, TEMP, ota["source_length_um"], 0.5)
    top = max(ota["source_vds_v"], source_vdsat + margin)

    # input pair at the shortest length, widened to the gate area that keeps flicker noise down
    length = ota["input_length_um"]
    pair_vds, pair_vsb = 1.65, 0.5
    for _ in range(3):
        width = max(pmos.width_um(half, ota["input_gm_id"], CORNER, TEMP, length, pair_vds, pair_vsb), stage["gate_area_um2"] / length)
        pair_gm_id = pmos.at_id_w("gm_id", half / width, CORNER, TEMP, length, pair_vds, pair_vsb)
        pair_vgs = pmos.at_id_w("vgs", half / width, CORNER, TEMP, length, pair_vds, pair_vsb)
        pair_vsb = min(vdd - vcm - pair_vgs, 1.0)
        pair_vds = min(vcm + pair_vgs - fold, 2.0)
    tail_vdsat = pmos.at_gm_id("vdsat", ota["source_gm_id"], CORNER, TEMP, ota["source_length_um"], 0.5)
    if vdd_low - vcm - pair_vgs < tail_vdsat + margin:
        raise SizingError(f"tail has {vdd_low - vcm - pair_vgs:.2f} V at {vdd_low} V, below its {tail_vdsat:.2f} V saturation voltage and margin")
    if vdd_low - top - vcm < ota["source_vds_v"]:
        raise SizingError(f"PMOS cascode has {vdd_low - top - vcm:.2f} V at {vdd_low} V, below {ota['source_vds_v']} V")
    pair_length, pair_width = length, width

    # current sources and cascodes
    rows = {
        "sink": (nmos, sink, ota["sink_gm_id"], ota["sink_length_um"], fold, 0.0),
        "ncascode": (nmos, cascode, ota["cascode_gm_id"], ota["cascode_length_um"], vcm - fold, fold),
        "source": (pmos, cascode, ota["source_gm_id"], ota["source_length_um"], top, 0.0),
        "pcascode": (pmos, cascode, ota["cascode_gm_id"], ota["cascode_length_um"], vdd - top - vcm, top),
        "tail": (pmos, tail, ota["source_gm_id"], ota["source_length_um"], vdd - vcm - pair_vgs, 0.0),
    }
    devices = {}
    for role, (table, current, gm_id, length, vds, vsb) in rows.items():
        devices[role] = {
            "current": current,
            "gm_id": gm_id,
            "length": length,
            "vds": vds,
            "vsb": vsb,
            "width": table.width_um(current, gm_id, CORNER, TEMP, length, vds, vsb),
            "gm": gm_id * current,
            "gds": gm_id * current / table.at_gm_id("gm_gds", gm_id, CORNER, TEMP, length, vds, vsb),
            "vgs": table.at_gm_id("vgs", gm_id, CORNER, TEMP, length, vds, vsb),
            "gmb": gm_id * current * table.at_gm_id("gmb_gm", gm_id, CORNER, TEMP, length, vds, vsb),
        }
    pair_gds = half * pair_gm_id / pmos.at_gm_id("gm_gds", pair_gm_id, CORNER, TEMP, pair_length, pair_vds, pair_vsb)

    # Cascode gates come from two equal stacked diodes that carry the bias branch current,
    # because one diode would need a W/L far under the minimum.
    ncascode_gate = fold + devices["ncascode"]["vgs"]
    pcascode_gate = top + devices["pcascode"]["vgs"]
    length = ota["diode_length_um"]
    ndiode = stacked_diode_width(nmos, ibias, ncascode_gate, length)
    pdiode = stacked_diode_width(pmos, ibias, pcascode_gate, length)

    # gain and bandwidth
    gm1 = pair_gm_id * half
    fold_conductance = pair_gds + devices["sink"]["gds"]
    # each cascode's source sits above its bulk, so its body effect adds to its gain
    ncascode, pcascode = devices["ncascode"], devices["pcascode"]
    down = fold_conductance * ncascode["gds"] / (ncascode["gm"] + ncascode["gmb"])
    up = devices["source"]["gds"] * pcascode["gds"] / (pcascode["gm"] + pcascode["gmb"])
    gain = gm1 / (down + up)
    ugf = gm1 / (2 * math.pi * stage["load_cap_f"])
    gain_db = 20 * math.log10(gain)
    if gain_db < stage["min_gain_db"] + stage["gain_margin_db"]:
        raise SizingError(f"{stage_name}: predicted gain {gain_db:.1f} dB is under {stage['min_gain_db']} dB "
                          f"plus the {stage['gain_margin_db']} dB margin")
    input_cap = pair_width * pmos.at_gm_id("cgg_w", pair_gm_id, CORNER, TEMP, pair_length, pair_vds, pair_vsb)

    # Differential input noise of the pair, sinks and sources, whose drain noise per width at their
    # current density the tables hold. The cascodes' noise is degenerated by the fold and left out.
    def input_noise(key):
        pair = pmos.at_gm_id(key, pair_gm_id, CORNER, TEMP, pair_length, pair_vds, pair_vsb) * pair_width
        others = sum(table.at_gm_id(key, devices[role]["gm_id"], CORNER, TEMP, devices[role]["length"],
                                    devices[role]["vds"], devices[role]["vsb"]) * devices[role]["width"]
                     for role, table in (("sink", nmos), ("source", pmos)))
        return 2 * (pair + others) / gm1**2

    finger_max = ota["finger_width_max_um"]
    bias_sink_width = devices["sink"]["width"] * ibias / sink
    bias_source_width = devices["source"]["width"] * ibias / cascode

    def device(name, model, drain, gate, source, bulk, width, length, role):
        count, total = fingers(width, finger_max)
        return {
            "name": name, "model": model, "drain": drain, "gate": gate, "source": source, "bulk": bulk,
            "w_um": total, "l_um": length, "ng": count, "role": role,
        }

    n, p = targets["kit"]["nmos"], targets["kit"]["pmos"]
    d = devices
    netlist = [
        device("M0", p, "TAIL", "VBP", "VDD", "VDD", d["tail"]["width"], d["tail"]["length"], "tail"),
        device("M1", p, "FN", "INP", "TAIL", "VDD", pair_width, pair_length, "input"),
        device("M2", p, "FP", "INN", "TAIL", "VDD", pair_width, pair_length, "input"),
        device("M3", n, "FN", "CMC", "VSS", "VSS", d["sink"]["width"], d["sink"]["length"], "sink"),
        device("M4", n, "FP", "CMC", "VSS", "VSS", d["sink"]["width"], d["sink"]["length"], "sink"),
        device("M5", n, "OUTN", "VBNC", "FN", "VSS", d["ncascode"]["width"], d["ncascode"]["length"], "ncascode"),
        device("M6", n, "OUTP", "VBNC", "FP", "VSS", d["ncascode"]["width"], d["ncascode"]["length"], "ncascode"),
        device("M7", p, "OUTN", "VBPC", "PN", "VDD", d["pcascode"]["width"], d["pcascode"]["length"], "pcascode"),
        device("M8", p, "OUTP", "VBPC", "PP", "VDD", d["pcascode"]["width"], d["pcascode"]["length"], "pcascode"),
        device("M9", p, "PN", "VBP", "VDD", "VDD", d["source"]["width"], d["source"]["length"], "source"),
        device("M10", p, "PP", "VBP", "VDD", "VDD", d["source"]["width"], d["source"]["length"], "source"),
        device("MB1", n, "VBN", "VBN", "VSS", "VSS", bias_sink_width, d["sink"]["length"], "bias"),
        device("MB2", n, "VBP", "VBN", "VSS", "VSS", bias_sink_width, d["sink"]["length"], "bias"),
        device("MB3", p, "VBP", "VBP", "VDD", "VDD", bias_source_width, d["source"]["length"], "bias"),
        device("MB4", n, "VBPC", "VBN", "VSS", "VSS", bias_sink_width, d["sink"]["length"], "bias"),
        device("MB5", p, "VBPC", "VBPC", "PB", "VDD", pdiode, length, "bias"),
        device("MB6", p, "PB", "PB", "VDD", "VDD", pdiode, length, "bias"),
        device("MB7", p, "VBNC", "VBP", "VDD", "VDD", bias_source_width, d["source"]["length"], "bias"),
        device("MB8", n, "VBNC", "VBNC", "NB", "VSS", ndiode, length, "bias"),
        device("MB9", n, "NB", "NB", "VSS", "VSS", ndiode, length, "bias"),
    ]
    for entry in netlist:
        if entry["w_um"] / entry["ng"] < 0.3:
            raise SizingError(f"{entry['name']} needs a finger of {entry['w_um'] / entry['ng']:.2f} um, under the 0.3 um minimum")

    supply_current = tail + 2 * cascode + 4 * ibias
    return {
        "cell": CELLS[stage_name],
        "template": "ota",
        "stage": stage_name,
        "ports": ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBN"],
        "devices": netlist,
        "matched": [["M1", "M2"], ["M3", "M4"], ["M5", "M6"], ["M7", "M8"], ["M9", "M10"]],
        "bias": {"ibias_a": ibias, "vcm_v": vcm, "load_cap_f": stage["load_cap_f"]},
        "operating_point": {
            "tail_a": tail,
            "cascode_a": cascode,
            "sink_a": sink,
            "pair_gm_id": pair_gm_id,
            "pair_gate_area_um2": pair_width * pair_length,
            "fold_v": fold,
            "ncascode_gate_v": ncascode_gate,
            "pcascode_gate_from_vdd_v": pcascode_gate,
            **settle_terms,
        },
        "bias_ratio": bias,
        "predicted": {
            "corner": CORNER,
            "temp_c": TEMP,
            "current_lowest_a": supply_current * bias["lowest"],
            "current_highest_a": supply_current * bias["highest"],
            "gm_s": gm1,
            "ugf_hz": ugf,
            "gain_db": gain_db,
            "input_cap_f": input_cap,
            "current_a": supply_current,
            "input_noise_low_v2_hz": input_noise("noise_low_w"),
            "input_noise_low_hz": targets["gmid"]["noise_low_hz"],
            "input_noise_high_v2_hz": input_noise("noise_high_w"),
            "input_noise_high_hz": targets["gmid"]["noise_high_hz"],
        },
    }


def write(design_path, tables_folder, output, stage_name="int1", bias_path=None):
    targets = spec.load(design_path)
    tables = load_devices(tables_folder, targets["kit"])
    bias = read_bias(bias_path) if bias_path else None
    try:
        sizing = size(targets, tables, stage_name, bias)
    except SizingError as error:
        raise SizingError(f"{design_path}: {error}") from None
    sizing_file.write_json(sizing, output, indent=2)
    return sizing


def main():
    parser = argparse.ArgumentParser(description="size an integrator's OTA")
    parser.add_argument("design")
    parser.add_argument("tables")
    parser.add_argument("output")
    parser.add_argument("--stage", choices=sorted(CELLS), default="int1")
    parser.add_argument("--bias", help="the bias corner prediction, build/sizing/bias_corners.json")
    args = parser.parse_args()
    try:
        sizing = write(args.design, args.tables, args.output, args.stage, args.bias)
    except (SizingError, spec.SpecError) as error:
        raise SystemExit(f"{CELLS[args.stage]}: {error}")
    predicted = sizing["predicted"]
    print(
        f"{sizing['cell']}: tail {sizing['operating_point']['tail_a'] * 1e6:.2f} uA, gm {predicted['gm_s'] * 1e6:.1f} uS, "
        f"ugf {predicted['ugf_hz'] / 1e6:.2f} MHz, gain {predicted['gain_db']:.1f} dB, "
        f"current {predicted['current_a'] * 1e6:.1f} uA ({predicted['current_lowest_a'] * 1e6:.1f} to "
        f"{predicted['current_highest_a'] * 1e6:.1f} uA over the {sizing['bias_ratio']['reference']} bias)"
    )


if __name__ == "__main__":
    main()
