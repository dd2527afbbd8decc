"""Sizing of the clocked comparator: a StrongARM latch, inverter buffers and a set-reset latch that holds the bit."""

import argparse
import json
import math
from pathlib import Path

from meshsizer import kit, sizing_file, spec
from meshsizer.gmid.lookup import load_devices
from meshsizer.size import stages

COMPARATOR_KEYS = ("length_um", "pmos_length_um", "min_width_um", "pair_width_min_um", "tail_ratio", "cross_nmos_ratio",
                   "cross_pmos_ratio", "reset_width_um", "buffer_nmos_width_um", "buffer_pmos_width_um", "set_width_um",
                   "latch_width_um", "offset_sigmas", "decision_margin", "step_v", "crossings", "search_steps", "node_wire_cap_f",
                   "dout_load_f", "clock_edge_s")
ROWS = {"decision": ("comp_decision", "max"), "memory": ("comp_memory", "max"), "static": ("comp_static", "max")}
PORTS = ["VDD", "VSS", "INP", "INN", "CK", "Q", "QB"]


class SizingError(RuntimeError):
    pass


def read_inputs(design_path, rows_path, model_path, capacitors_path, ota_path, sweep_path, tables_path):
    try:
        targets = spec.load(design_path, {"comparator": COMPARATOR_KEYS, "capacitors": ("top_plate_parasitic_f",)})
        limits = spec.row_limits(rows_path, ROWS)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None
    model = sizing_file.read_json(model_path, ("peak_swing_v", "allowed_swing_v"), SizingError)
    capacitors = sizing_file.read_json(capacitors_path, ("capacitance_f",), SizingError)
    ota = sizing_file.read(ota_path, SizingError)
    tables = load_devices(tables_path, targets["kit"])
    return targets, limits, model, capacitors, ota, stages.Devices(sweep_path), tables


def mismatch(model_name):
    """Threshold mismatch of the kit in V um, from its mismatch library."""
    prefix = "sg13g2_hv_nmos" if model_name.endswith("nmos") else "sg13g2_hv_pmos"
    path = kit.model_dir() / "sg13g2_moshv_mismatch.lib"
    for line in path.read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) >= 3 and words[0] == ".param" and words[1] == f"{prefix}_delvto_mm":
            try:
                return float(words[2])
            except ValueError:
                raise SizingError(f"{path}: cannot read {prefix}_delvto_mm '{words[2]}'") from None
    raise SizingError(f"{path} has no {prefix}_delvto_mm")


def allowed_offset(model):
    """A comparator offset only moves int2's output, so it may take what int2's range leaves at its peak swing."""
    margin = model["allowed_swing_v"]["int2"] - model["peak_swing_v"]["int2"]
    if margin <= 0:
        raise SizingError(f"int2 swings {model['peak_swing_v']['int2']:.3f} V, which leaves no room for an offset")
    return margin


def netlist(targets, pair_width):
    c = targets["comparator"]
    n, p = targets["kit"]["nmos"], targets["kit"]["pmos"]
    ln, lp = c["length_um"], c["pmos_length_um"]

    def width(value):
        return max(c["min_width_um"], math.ceil(value * 100 - 1e-6) / 100)

    rows = [
        ("TAIL", "CK", "VSS", n, width(c["tail_ratio"] * pair_width), ln, "tail"),
        ("DP", "INP", "TAIL", n, pair_width, ln, "input"),
        ("DN", "INN", "TAIL", n, pair_width, ln, "input"),
        ("ON", "OP", "DP", n, width(c["cross_nmos_ratio"] * pair_width), ln, "ncross"),
        ("OP", "ON", "DN", n, width(c["cross_nmos_ratio"] * pair_width), ln, "ncross"),
        ("ON", "OP", "VDD", p, width(c["cross_pmos_ratio"] * pair_width), lp, "pcross"),
        ("OP", "ON", "VDD", p, width(c["cross_pmos_ratio"] * pair_width), lp, "pcross"),
        ("DP", "CK", "DN", p, c["reset_width_um"], lp, "reset"),
        ("ON", "CK", "VDD", p, c["reset_width_um"], lp, "reset"),
        ("OP", "CK", "VDD", p, c["reset_width_um"], lp, "reset"),
        ("SN", "ON", "VSS", n, c["buffer_nmos_width_um"], ln, "buffer"),
        ("SN", "ON", "VDD", p, c["buffer_pmos_width_um"], lp, "buffer"),
        ("SP", "OP", "VSS", n, c["buffer_nmos_width_um"], ln, "buffer"),
        ("SP", "OP", "VDD", p, c["buffer_pmos_width_um"], lp, "buffer"),
        ("QB", "SN", "VSS", n, c["set_width_um"], ln, "set"),
        ("Q", "SP", "VSS", n, c["set_width_um"], ln, "set"),
        ("Q", "QB", "VSS", n, c["latch_width_um"], ln, "latch"),
        ("Q", "QB", "VDD", p, c["latch_width_um"], lp, "latch"),
        ("QB", "Q", "VSS", n, c["latch_width_um"], ln, "latch"),
        ("QB", "Q", "VDD", p, c["latch_width_um"], lp, "latch"),
    ]
    return [{"name": f"M{index}", "model": model, "drain": drain, "gate": gate, "source": source,
             "bulk": "VDD" if model == p else "VSS", "w_um": round(w, 2), "l_um": l, "ng": 1, "role": role}
            for index, (drain, gate, source, model, w, l, role) in enumerate(rows)]


def node_capacitance(devices, at, cell, net, extra=0.0):
    """Gates and drains on a net."""
    total = extra
    for device in cell:
        if device["gate"] == net:
            total += devices.gate(at, device["model"], device["w_um"], device["l_um"])
        for terminal in ("drain", "source"):
            if device[terminal] == net and not device[terminal].startswith("V"):
                total += devices.drain(at, device["model"], device["w_um"], device["l_um"])
    return total


def decision(targets, cell, devices, tables, at, step, wiring=True):
    """Time from CK at 50 % to Q at 50 % for a small input, with its regeneration time constant. Without
    wiring the figure is the schematic's, which the cross-simulation holds it to."""
    c = targets["comparator"]
    wire = c["node_wire_cap_f"] if wiring else 0.0
    vdd, vcm = at[2], targets["supply"]["vcm"]
    by_name = {device["name"]: device for device in cell}
    tail, pair, ncross, pcross = by_name["M0"], by_name["M1"], by_name["M3"], by_name["M5"]
    nmos, pmos = tables["nmos"], tables["pmos"]

    # nodes; the outputs also carry the buffers' gates, the inner nodes the pair's drains
    outputs = node_capacitance(devices, at, cell, "ON", wire)
    inner = node_capacitance(devices, at, cell, "DP", wire / 2)
    dout = node_capacitance(devices, at, cell, "Q", c["dout_load_f"] + wire)
    set_node = node_capacitance(devices, at, cell, "SN", wire)
    qb_node = node_capacitance(devices, at, cell, "QB", wire)

    # The pair's gates sit at VCM and the tail is a switch in triode, so the pair sets the current
    # that discharges both sides. The outputs fall together until the latch's PMOS turn on, while
    # the pair's gm integrates the input.
    corner, temp = at[0], at[1]
    length = max(pair["l_um"], 0.45)
    density = nmos.at_vgs("id_w", vcm, corner, temp, length, 1.0)
    current = 2 * density * pair["w_um"]
    gm_pair = nmos.at_vgs("gm_id", vcm, corner, temp, length, 1.0) * current / 2
    vtp = abs(pmos.at_vgs("vth", vdd / 2, corner, temp, max(pcross["l_um"], 0.45), 0.5))
    common = stages.delay(outputs + inner, current / 2, vtp)
    start = gm_pair * step * common / (outputs + inner)

    # regeneration of the cross-coupled inverters about mid-rail
    def gm(table, device):
        curves_length = max(device["l_um"], 0.45)
        return device["w_um"] * (table.at_vgs("gm_id", vdd / 2, corner, temp, curves_length, 1.0)
                                 * table.at_vgs("id_w", vdd / 2, corner, temp, curves_length, 1.0))

    tau = outputs / (gm(nmos, ncross) + gm(pmos, pcross))
    regeneration = tau * math.log(vdd / 2 / start)

    # buffer, set device and the latch inverter that raises Q
    buffer, set_device, latch = by_name["M11"], by_name["M14"], by_name["M17"]
    half = vdd / 2
    path = (stages.delay(set_node, devices.current(at, buffer["model"], buffer["w_um"], buffer["l_um"]), half)
            + stages.delay(qb_node, devices.current(at, set_device["model"], set_device["w_um"], set_device["l_um"]), half)
            + stages.delay(dout, devices.current(at, latch["model"], latch["w_um"], latch["l_um"]), half))
    edge = c["clock_edge_s"] / 2
    return {"decision_s": edge + common + regeneration + path, "tau_s": tau, "common_s": common,
            "regeneration_s": regeneration, "latch_s": path, "tail_a": current}


def kickback(targets, cell, capacitors, ota, devices, at):
    """Charge that the pair's gates return to int2's outputs as its drains fall, over their capacitance."""
    pair = next(device for device in cell if device["name"] == "M1")
    overlap = devices.gate(at, pair["model"], pair["w_um"], pair["l_um"]) / 2
    # in phase 1 int2 holds, so an output sees Ci2 in series with the summing node
    opamp_input = next(device for device in ota["devices"] if device["role"] == "input")
    summing = devices.gate(at, opamp_input["model"], opamp_input["w_um"], min(opamp_input["l_um"], 4.0))
    summing += targets["capacitors"]["top_plate_parasitic_f"]
    ci2 = capacitors["capacitance_f"]["ci2"]
    load = ci2 * summing / (ci2 + summing)
    return {"charge_c": overlap * at[2], "load_f": load, "common_mode_v": overlap * at[2] / load}


def leakage(cell, tables, at):
    """Off current of every device that blocks the supply in either state, at the hottest point."""
    total = 0.0
    for device in cell:
        table = tables["nmos"] if device["model"].endswith("nmos") else tables["pmos"]
        density = table.at_vgs("id_w", 0.0, at[0], min(max(at[1], -40), 125), max(device["l_um"], 0.45), 2.0)
        total += density * device["w_um"]
    return total / 2


def size(targets, limits, model, capacitors, ota, devices, tables):
    c = targets["comparator"]
    n = targets["kit"]["nmos"]
    allowed = allowed_offset(model)

    # pair area from the offset budget
    sigma_unit = mismatch(n)
    area = 2 * (c["offset_sigmas"] * sigma_unit / allowed) ** 2
    pair_width = max(c["pair_width_min_um"], math.ceil(area / c["length_um"] * 100) / 100)
    sigma = math.sqrt(2) * sigma_unit / math.sqrt(pair_width * c["length_um"])

    # widen the StrongARM until the slowest crossing decides with margin
    goal = limits["decision"] * 1e-9 / c["decision_margin"]
    for _ in range(20):
        cell = netlist(targets, pair_width)
        crossings = {}
        for entry in c["crossings"]:
            at = (entry["corner"], entry["temp_c"], entry["vdd"])
            crossings[f"{at[0]}_{at[1]}C_{at[2]}V"] = {"corner": at[0], "temp_c": at[1], "vdd": at[2],
                                                         **decision(targets, cell, devices, tables, at, c["step_v"])}
        slowest = max(crossings.values(), key=lambda entry: entry["decision_s"])
        if slowest["decision_s"] <= goal:
            break
        pair_width = round(pair_width * 1.5, 2)
    else:
        raise SizingError(f"no pair width up to {pair_width} um decides within {goal * 1e9:.1f} ns")

    predicted, expected = {}, {}
    for entry in targets["logic"]["points"]:
        at = (entry["corner"], entry["temp_c"], entry["vdd"])
        key = f"{at[0]}_{at[1]}C_{at[2]}V"
        predicted[key] = {"corner": at[0], "temp_c": at[1], "vdd": at[2],
                          **decision(targets, cell, devices, tables, at, c["step_v"], wiring=False)}
        expected[key] = {"corner": at[0], "temp_c": at[1], "vdd": at[2],
                         **decision(targets, cell, devices, tables, at, c["step_v"])}
    hottest = max(targets["logic"]["points"], key=lambda entry: (entry["temp_c"], entry["corner"] == "ff"))
    at_hot = (hottest["corner"], hottest["temp_c"], hottest["vdd"])
    static = leakage(cell, tables, at_hot)
    if static > limits["static"] * 1e-9:
        raise SizingError(f"predicted leakage {static * 1e9:.2f} nA is over the {limits['static']} nA row")
    typical = ("tt", targets["temperature"]["typ_c"], targets["supply"]["vdd_typ"])
    kick = kickback(targets, cell, capacitors, ota, devices, typical)
    gm = ota.get("predicted", {}).get("gm_s")
    if not gm or gm <= 0:
        raise SizingError("the OTA sizing predicts no gm, which sets int2's output resistance")

    # int2 drives the bench's inputs as it holds in phase 1: its OTA at unity feedback and its load
    bench = {
        "vcm_v": targets["supply"]["vcm"],
        "full_scale_v": model["peak_swing_v"]["int2"],
        "step_v": c["step_v"],
        "search_span_v": allowed,
        "search_steps": c["search_steps"],
        "source_ohm": 1 / gm,
        "source_f": kick["load_f"],
        "dout_load_f": c["dout_load_f"],
        "clock_edge_s": c["clock_edge_s"],
        "period_s": 1 / targets["clock"]["frequency_hz"],
    }
    return {
        "cell": "comp",
        "ports": PORTS,
        "devices": cell,
        "matched": [["M1", "M2"], ["M3", "M4"], ["M5", "M6"], ["M8", "M9"], ["M10", "M12"], ["M11", "M13"],
                    ["M14", "M15"], ["M16", "M18"], ["M17", "M19"]],
        "offset": {"sigma_v": sigma, "allowed_v": allowed, "sigmas": c["offset_sigmas"]},
        "kickback": kick,
        "bench": bench,
        "static_a": static,
        "limits": limits,
        "crossings": crossings,
        "slowest_crossing": {key: slowest[key] for key in ("corner", "temp_c", "vdd", "decision_s")},
        "predicted": predicted,
        "expected": expected,
    }


def main():
    parser = argparse.ArgumentParser(description="size the comparator")
    for name in ("design", "rows", "model", "capacitors", "ota", "sweep", "tables", "output"):
        parser.add_argument(name)
    args = parser.parse_args()
    try:
        inputs = read_inputs(args.design, args.rows, args.model, args.capacitors, args.ota, args.sweep, args.tables)
        sizing = size(*inputs)
    except (SizingError, stages.StageError, kit.KitError) as error:
        raise SystemExit(f"comp: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(sizing, indent=1) + "\n")
    slowest = sizing["slowest_crossing"]
    print(f"comp: pair {sizing['devices'][1]['w_um']} um, offset sigma {sizing['offset']['sigma_v'] * 1e3:.1f} mV "
          f"(allowed {sizing['offset']['allowed_v'] * 1e3:.0f} mV at {sizing['offset']['sigmas']} sigma), decision "
          f"{slowest['decision_s'] * 1e9:.2f} ns at {slowest['corner']}, {slowest['temp_c']} C, {slowest['vdd']} V")


if __name__ == "__main__":
    main()
