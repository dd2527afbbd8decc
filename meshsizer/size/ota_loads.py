"""Each integrator's real OTA load, feedback factor and step, held against the values its OTA was sized for."""

import argparse
import json
import os
from pathlib import Path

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
    beta1, load1 = phase2(units["cs1"] * unit, units["ci1"] * unit, otas["int1"]["predicted"]["input_cap_f"],
                          parasitic, sense + wiring)
    step1 = coefficients["a1"] * (model["stable_amplitude_v"] + reference)

    # int2: int1's peak swing against its own DAC, with the comparator on its output
    beta2, load2 = phase2((units["cs2"] + units["cdac2"]) * unit, units["ci2"] * unit,
                          otas["int2"]["predicted"]["input_cap_f"], parasitic, sense + wiring + comparator_input_f)
    step2 = coefficients["a2"] * (model["peak_swing_v"]["int1"] + coefficients["b2"] * reference)
    return {"int1": {"load_cap_f": load1, "feedback_factor": beta1, "step_v": step1},
            "int2": {"load_cap_f": load2, "feedback_factor": beta2, "step_v": step2}}


def held(real, targets, design_path):
    """Every assumption of the OTA sizing against the real value; the load and step may not exceed it, beta not fall under it."""
    rows, failures = [], []
    for stage in STAGES:
        for key, larger_is_worse in (("load_cap_f", True), ("step_v", True), ("feedback_factor", False)):
            assumed = number(targets[stage], key, f"{design_path}: {stage}")
            value = real[stage][key]
            ok = value <= assumed if larger_is_worse else value >= assumed
            rows.append({"stage": stage, "key": key, "assumed": assumed, "real": value, "held": ok})
            if not ok:
                failures.append(f"{stage}.{key} = {assumed:.4g} in {design_path}, but the sized integrator needs "
                                f"{'at least' if larger_is_worse else 'at most'} {value:.4g}")
    return rows, failures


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
        targets = spec.load(args.design, REQUIRED)
        model = sizing_file.read_json(args.model, ("reference_v", "stable_amplitude_v", "peak_swing_v"), LoadError)
        capacitors = sizing_file.read_json(args.capacitors, ("unit", "units_per_side", "coefficients"), LoadError)
        otas = {stage: sizing_file.read_json(path, ("predicted",), LoadError)
                for stage, path in (("int1", args.ota1), ("int2", args.ota2))}
        for stage, sizing in otas.items():
            number(sizing["predicted"], "input_cap_f", f"{stage}'s OTA sizing")
        comparator = number(targets["comparator"], "input_parasitic_f", f"{args.design}: comparator")
        real = loads(targets, model, capacitors, otas, comparator)
        rows, failures = held(real, targets, args.design)
    except (LoadError, spec.SpecError, KeyError, TypeError) as error:
        raise SystemExit(f"ota loads: {error}")
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".part")
    partial.write_text(json.dumps({"real": real, "rows": rows}, indent=1) + "\n")
    for stage in STAGES:
        values = real[stage]
        print(f"ota loads: {stage} {values['load_cap_f'] * 1e15:.0f} fF, beta {values['feedback_factor']:.3f}, "
              f"step {values['step_v'] * 1e3:.1f} mV")
    if failures:
        partial.unlink()
        raise SystemExit("ota loads: " + "; ".join(failures))
    os.replace(partial, output)


if __name__ == "__main__":
    main()
