"""Each integrator's real OTA load, feedback factor and step, held against the values its OTA was sized for."""

import argparse

from meshsizer import sizing_file, spec

REQUIRED = {"integrators": ("cmfb_sense_units", "output_parasitic_f"),
            "capacitors": ("top_plate_parasitic_f",),
            "comparator": ("input_parasitic_f",)}
STAGES = ("int1", "int2")


class LoadError(RuntimeError):
    pass


def number(table, key, where):
    value = table.get(key) if isinstance(table, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
        raise LoadError(f"{where}: {key} must be a number of at least 0, got {value!r}")
    return float(value)


def phase2(summing_f, integrating_f, input_f, parasitic_f, output_f):
    """Feedback factor and effective load of an integrator in its integrating phase.

    The integrating capacitor closes the loop, so the output sees it in series with everything else
    on the summing node, plus its own load.
    """
    total = summing_f + integrating_f + input_f + parasitic_f
    beta = integrating_f / total
    return beta, output_f + integrating_f * (1 - beta)


def summing_jump(charge_c, switched_f, integrating_f, fixed_f, output_f):
    """Differential jump of the summing node when phase 2 starts, before the OTA has moved: the
    sampled charge shares between the switched capacitors, the node's own capacitance and Ci in
    series with the output's load."""
    series = integrating_f * output_f / (integrating_f + output_f)
    return charge_c / (switched_f + fixed_f + series)


def loads(targets, model, capacitors, otas, comparator_input_f):
    """Real load, feedback factor and full-scale output step of both integrators, at the wcs MIM corner."""
    units = capacitors["units_per_side"]
    unit = capacitors["unit"]["wcs_f"]
    coefficients = capacitors["coefficients"]
    settings = targets["integrators"]
    parasitic = targets["capacitors"]["top_plate_parasitic_f"]
    wiring = settings["output_parasitic_f"]
    sense = settings["cmfb_sense_units"] * unit
    reference = model["reference_v"]

    # int1: input at its stable peak against feedback of the other sign
    input1 = otas["int1"]["predicted"]["input_cap_f"]
    beta1, load1 = phase2(units["cs1"] * unit, units["ci1"] * unit, input1, parasitic, sense + wiring)
    step1 = coefficients["a1"] * (model["stable_amplitude_v"] + reference)
    jump1 = summing_jump(units["cs1"] * unit * (model["stable_amplitude_v"] + reference), units["cs1"] * unit,
                         units["ci1"] * unit, input1 + parasitic, sense + wiring)

    # int2: int1's peak swing against its own DAC, with the comparator on its output
    input2 = otas["int2"]["predicted"]["input_cap_f"]
    output2 = sense + wiring + comparator_input_f
    beta2, load2 = phase2((units["cs2"] + units["cdac2"]) * unit, units["ci2"] * unit, input2, parasitic, output2)
    step2 = coefficients["a2"] * (model["peak_swing_v"]["int1"] + coefficients["b2"] * reference)
    charge2 = (units["cs2"] * model["peak_swing_v"]["int1"] + units["cdac2"] * reference) * unit
    jump2 = summing_jump(charge2, (units["cs2"] + units["cdac2"]) * unit, units["ci2"] * unit, input2 + parasitic, output2)
    return {"int1": {"load_cap_f": load1, "feedback_factor": beta1, "step_v": step1, "input_jump_v": jump1},
            "int2": {"load_cap_f": load2, "feedback_factor": beta2, "step_v": step2, "input_jump_v": jump2},
            "int1_hold": hold_phase(units, unit, otas["int1"]["predicted"]["input_cap_f"], parasitic,
                                    sense + wiring, model["peak_swing_v"]["int1"])}


def hold_phase(units, unit, input_f, parasitic_f, output_f, swing_v):
    """int1 on phase 1: it holds its output while int2's sampling capacitor, reset to VCM on phase 2,
    is put on it. The OTA restores the charge Cs2 takes, with its summing node loaded only by its
    own input and parasitic capacitance."""
    cs2 = units["cs2"] * unit
    beta, load = phase2(0.0, units["ci1"] * unit, input_f, parasitic_f, output_f + cs2)
    return {"load_cap_f": load, "feedback_factor": beta, "charge_c": cs2 * swing_v, "load_over_beta_f": load / beta}


def hold_is_lighter(real):
    """int1's OTA is sized for its integrating phase; its hold phase must ask for less charge and a
    shorter time constant, or the sizing misses the harder phase."""
    hold, integrate = real["int1_hold"], real["int1"]
    rows = []
    for key, value, bound in (("charge_c", hold["charge_c"], integrate["load_cap_f"] * integrate["step_v"]),
                              ("load_over_beta_f", hold["load_over_beta_f"], integrate["load_cap_f"] / integrate["feedback_factor"])):
        rows.append({"stage": "int1_hold", "key": key, "assumed": bound, "real": value, "held": value <= bound})
    failures = [f"int1 on phase 1 needs {row['key']} {row['real']:.4g}, more than its integrating phase's {row['assumed']:.4g}"
                for row in rows if not row["held"]]
    return rows, failures


def held(real, targets, design_path):
    """Every assumption of the OTA sizing against the real value; the load and step may not exceed it, beta not fall under it."""
    rows, failures = [], []
    for stage in STAGES:
        for key, larger_is_worse in (("load_cap_f", True), ("step_v", True), ("input_jump_v", True), ("feedback_factor", False)):
            assumed = number(targets[stage], key, f"{design_path}: {stage}")
            value = real[stage][key]
            ok = value <= assumed if larger_is_worse else value >= assumed
            rows.append({"stage": stage, "key": key, "assumed": assumed, "real": value, "held": ok})
            if not ok:
                failures.append(f"{stage}.{key} = {assumed:.4g} in {design_path}, but the sized integrator needs "
                                f"{'at least' if larger_is_worse else 'at most'} {value:.4g}")
    return rows, failures


def read_inputs(design_path, model_path, capacitors_path, ota1_path, ota2_path):
    try:
        targets = spec.load(design_path, {**REQUIRED, **{stage: ("load_cap_f", "feedback_factor", "step_v", "input_jump_v") for stage in STAGES}})
    except spec.SpecError as error:
        raise LoadError(str(error)) from None
    model = sizing_file.read_json(model_path, ("reference_v", "stable_amplitude_v", "peak_swing_v"), LoadError)
    capacitors = sizing_file.read_json(capacitors_path, ("unit", "units_per_side", "coefficients"), LoadError)
    otas = {stage: sizing_file.read_json(path, ("predicted",), LoadError)
            for stage, path in (("int1", ota1_path), ("int2", ota2_path))}
    for stage, sizing in otas.items():
        number(sizing["predicted"], "input_cap_f", f"{stage}'s OTA sizing")
    return targets, model, capacitors, otas


def check(design_path, model_path, capacitors_path, ota1_path, ota2_path):
    """The real loads, every row held against its bound, and the failures."""
    targets, model, capacitors, otas = read_inputs(design_path, model_path, capacitors_path, ota1_path, ota2_path)
    comparator = number(targets["comparator"], "input_parasitic_f", f"{design_path}: comparator")
    try:
        real = loads(targets, model, capacitors, otas, comparator)
    except (KeyError, TypeError) as error:
        raise LoadError(f"a sizing file lacks {error}") from None
    rows, failures = held(real, targets, design_path)
    hold_rows, hold_failures = hold_is_lighter(real)
    return real, rows + hold_rows, failures + hold_failures


def main():
    parser = argparse.ArgumentParser(description="hold the OTA sizing's loads against the sized integrators")
    parser.add_argument("design")
    parser.add_argument("model")
    parser.add_argument("capacitors")
    parser.add_argument("ota1")
    parser.add_argument("ota2")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        real, rows, failures = check(args.design, args.model, args.capacitors, args.ota1, args.ota2)
    except LoadError as error:
        raise SystemExit(f"ota loads: {error}")
    for stage in STAGES:
        values = real[stage]
        print(f"ota loads: {stage} {values['load_cap_f'] * 1e15:.0f} fF, beta {values['feedback_factor']:.3f}, "
              f"step {values['step_v'] * 1e3:.1f} mV, input jump {values['input_jump_v'] * 1e3:.0f} mV")
    hold = real["int1_hold"]
    print(f"ota loads: int1 on phase 1 {hold['load_cap_f'] * 1e15:.0f} fF, beta {hold['feedback_factor']:.3f}, "
          f"charge {hold['charge_c'] * 1e15:.0f} fC")
    if failures:
        raise SystemExit("ota loads: " + "; ".join(failures))
    sizing_file.write_json({"real": real, "rows": rows}, args.output)


if __name__ == "__main__":
    main()
