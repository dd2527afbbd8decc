"""Sizing of the DAC select gates, which pass the delayed phase 2 to the VREFP or VREFN switches by the bit."""

import argparse
import json
import math
from pathlib import Path

from meshsizer import sizing_file, spec
from meshsizer.size import stages

# output, kind of gate, phase input, bit input, the reference switches it drives
GATES = [
    ("SELPP", "nand", "P2D", "Q", "pmos", ("int1_refp", "int2_refp")),
    ("SELPN", "nand", "P2D", "QB", "pmos", ("int1_refp", "int2_refp")),
    ("SELNP", "nor", "P2DB", "Q", "nmos", ("int1_refn", "int2_refn")),
    ("SELNN", "nor", "P2DB", "QB", "nmos", ("int1_refn", "int2_refn")),
]


class SizingError(RuntimeError):
    pass


def round_width(value, minimum):
    return max(minimum, math.ceil(value * 100 - 1e-6) / 100)


def size(targets, capacitors, devices):
    settings = targets["clkgen"]
    nmos, pmos = targets["kit"]["nmos"], targets["kit"]["pmos"]
    ln, lp = settings["fast_nmos_length_um"], settings["fast_pmos_length_um"]
    minimum = settings["min_width_um"]
    slowest = (settings["slowest"]["corner"], settings["slowest"]["temp_c"], settings["slowest"]["vdd"])
    vdd = slowest[2]
    models = {"nmos": nmos, "pmos": pmos}
    switches = {switch["name"]: switch for switch in capacitors["switches"]}

    netlist = []
    loads = {}
    for output, kind, phase, bit, switch_kind, roles in GATES:
        gates = []
        for role in roles:
            if role not in switches or switch_kind not in switches[role]["w_um"]:
                raise SizingError(f"the capacitor sizing has no {switch_kind} switch {role}")
            gates.append((models[switch_kind], switches[role]["w_um"][switch_kind], switches[role]["l_um"][switch_kind]))
        load = sum(devices.gate(slowest, *gate) for gate in gates) + settings["wire_cap_f"]
        loads[output] = load
        current = load * 0.8 * vdd / settings["edge_s"]

        # the series pair of each gate is twice as wide as the parallel one
        wn = current / devices.current(slowest, nmos, 1.0, ln)
        wp = current / devices.current(slowest, pmos, 1.0, lp)
        series = 2 if kind == "nand" else 1
        wn, wp = round_width(wn * series, minimum), round_width(wp * (3 - series), minimum)
        middle = f"{output}_S"
        if kind == "nand":
            pieces = [(output, phase, middle, nmos, wn, ln), (middle, bit, "VSS", nmos, wn, ln),
                      (output, phase, "VDD", pmos, wp, lp), (output, bit, "VDD", pmos, wp, lp)]
        else:
            pieces = [(output, phase, "VSS", nmos, wn, ln), (output, bit, "VSS", nmos, wn, ln),
                      (middle, phase, "VDD", pmos, wp, lp), (output, bit, middle, pmos, wp, lp)]
        for drain, gate, source, model, width, length in pieces:
            netlist.append({"name": f"M{len(netlist)}", "model": model, "drain": drain, "gate": gate, "source": source,
                            "bulk": "VDD" if model == pmos else "VSS", "w_um": width, "l_um": length, "ng": 1,
                            "role": kind})
    return {
        "cell": "dacsel",
        "ports": ["VDD", "VSS", "P2D", "P2DB", "Q", "QB", "SELPP", "SELPN", "SELNP", "SELNN"],
        "devices": netlist,
        "matched": [],
        "line_loads_f": loads,
    }


def main():
    parser = argparse.ArgumentParser(description="size the DAC select gates")
    parser.add_argument("design")
    parser.add_argument("capacitors")
    parser.add_argument("sweep")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        targets = spec.load(args.design, {"clkgen": ("fast_nmos_length_um", "fast_pmos_length_um", "min_width_um",
                                                     "slowest", "edge_s", "wire_cap_f")})
        capacitors = sizing_file.read_json(args.capacitors, ("switches",), SizingError)
        sizing = size(targets, capacitors, stages.Devices(args.sweep))
    except (spec.SpecError, SizingError, stages.StageError) as error:
        raise SystemExit(f"dacsel: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(sizing, indent=1) + "\n")
    print(f"dacsel: {len(sizing['devices'])} devices, widths "
          f"{min(d['w_um'] for d in sizing['devices'])} to {max(d['w_um'] for d in sizing['devices'])} um")


if __name__ == "__main__":
    main()
