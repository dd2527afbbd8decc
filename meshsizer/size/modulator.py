"""dsm2 from its cells, and the operating values that its testbenches take from the design."""

import argparse
import json
from pathlib import Path

from meshsizer import sizing_file, spec

PORTS = ["VDD", "VSS", "CLK", "INP", "INN", "VREFP", "VREFN", "VCM", "DOUT", "VBN"]
PHASES = ["P1", "P1D", "P1DB", "P2", "P2D", "P2DB"]
SELECTS = ["SELPP", "SELPN", "SELNP", "SELNN"]
COMMON = ["VCM", "VREFP", "VREFN", "VBN"]

INSTANCES = [
    ("XCLK", "clkgen", ["VDD", "VSS", "CLK"] + PHASES),
    ("XINT1", "int1", ["VDD", "VSS", "INP", "INN", "OUT1P", "OUT1N"] + COMMON + ["P1", "P1D", "P1DB", "P2"] + SELECTS),
    ("XINT2", "int2", ["VDD", "VSS", "OUT1P", "OUT1N", "OUT2P", "OUT2N"] + COMMON + ["P1", "P1D", "P1DB", "P2", "P2D"] + SELECTS),
    ("XCOMP", "comp", ["VDD", "VSS", "OUT2P", "OUT2N", "P1", "DOUT", "QB"]),
    ("XSEL", "dacsel", ["VDD", "VSS", "P2D", "P2DB", "DOUT", "QB"] + SELECTS),
]


REQUIRED = {
    "transient": ("level_dbfs", "signal_bin", "clocks", "warmup_clocks", "power_clocks", "power_warmup_clocks",
                  "cmc_start_v", "clock_edge_s", "reltol", "tmax_s", "method", "solver", "sample_before_s", "minutes",
                  "residual_row", "residual_margin_db", "settle_warmup_clocks", "settle_hold_s", "settle_reltol",
                  "settle_tmax_s", "settle_step_tolerance"),
    "int1": ("settle_accuracy",),
    "comparator": ("dout_load_f",),
}


class SizingError(RuntimeError):
    pass


def check_pins(cells):
    for name, cell, nets in INSTANCES:
        if cell not in cells:
            raise SizingError(f"dsm2 needs the sizing of {cell}")
        ports = cells[cell]["ports"]
        if len(ports) != len(nets):
            raise SizingError(f"{name}: {cell} has {len(ports)} ports, dsm2 connects {len(nets)}")


def settle_values(targets, model):
    settings = targets["transient"]
    return {
        "warmup_clocks": settings["settle_warmup_clocks"],
        "hold_s": settings["settle_hold_s"],
        "reltol": settings["settle_reltol"],
        "tmax_s": settings["settle_tmax_s"],
        "accuracy": targets["int1"]["settle_accuracy"],
        "step_tolerance": settings["settle_step_tolerance"],
        # int1: the largest stable input against feedback of the other sign; int2: int1's peak
        "int1_input_v": model["stable_amplitude_v"],
        "int2_input_v": model["peak_swing_v"]["int1"],
    }


def bench_values(targets, cells, limits):
    settings = targets["transient"]
    clock = targets["clock"]["frequency_hz"]
    references = targets["references"]
    span = references["vrefp"] - references["vrefn"]
    amplitude = span * 10 ** (settings["level_dbfs"] / 20) / 2

    # Two runs of the bench may differ in their in-band residual power by this much: the
    # in-band noise that the residual row's SNDR allows, less a margin.
    row = limits["rows"].get(settings["residual_row"])
    if row is None or "min" not in row:
        raise SizingError(f"the specification has no lower limit {settings['residual_row']}")
    signal_v2 = (2 * amplitude) ** 2 / 2
    target_v2 = signal_v2 / 10 ** (row["min"] / 10)
    return {
        "period_s": 1 / clock,
        "vcm": targets["supply"]["vcm"],
        "vrefp": references["vrefp"],
        "vrefn": references["vrefn"],
        # a -6 dBFS sine is half the full-scale amplitude, differential
        "amplitude_v": amplitude,
        "signal_bin": settings["signal_bin"],
        "clocks": settings["clocks"],
        "warmup_clocks": settings["warmup_clocks"],
        "power_clocks": settings["power_clocks"],
        "power_warmup_clocks": settings["power_warmup_clocks"],
        # each OTA sinks its own bias current into the shared VBN pin
        "vbn_current_a": cells["ota"]["bias"]["ibias_a"] + cells["ota2"]["bias"]["ibias_a"],
        "cmc_start_v": settings["cmc_start_v"],
        "clock_edge_s": settings["clock_edge_s"],
        "reltol": settings["reltol"],
        "tmax_s": settings["tmax_s"],
        "method": settings["method"],
        "solver": settings["solver"],
        "sample_before_s": settings["sample_before_s"],
        "dout_load_f": targets["comparator"]["dout_load_f"],
        "coefficients": cells["int1"]["coefficients"],
        "reference_span_v": span,
        "minutes": settings["minutes"],
        "band_hz": targets["clock"]["band_hz"],
        "clock_hz": clock,
        "noise_target_v2": target_v2,
        "residual_limit_v2": target_v2 / 10 ** (settings["residual_margin_db"] / 10),
    }


def size(targets, cells, limits, model):
    check_pins(cells)
    return {
        "cell": "dsm2",
        "ports": PORTS,
        "devices": [],
        "instances": [{"name": name, "cell": cell, "nets": nets} for name, cell, nets in INSTANCES],
        "bench": bench_values(targets, cells, limits),
        "settle": settle_values(targets, model),
    }


def main():
    parser = argparse.ArgumentParser(description="compose dsm2 from the sized cells")
    parser.add_argument("design")
    parser.add_argument("limits")
    parser.add_argument("model")
    parser.add_argument("sizing_folder")
    parser.add_argument("output")
    args = parser.parse_args()
    targets = spec.load(args.design, REQUIRED)
    folder = Path(args.sizing_folder)
    cells = {cell: sizing_file.read_json(folder / f"{cell}.json", ("ports",), SizingError)
             for cell in ("ota", "ota2", "int1", "int2", "comp", "clkgen", "dacsel")}
    model = sizing_file.read_json(args.model, ("stable_amplitude_v", "peak_swing_v"), SizingError)
    sizing = size(targets, cells, spec.limits(args.limits), model)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(sizing, indent=1) + "\n")
    count = sum(len(cells[cell]["devices"]) for _, cell, _ in INSTANCES) + len(cells["ota"]["devices"]) + len(cells["ota2"]["devices"])
    print(f"dsm2: {count} MOSFETs in {len(INSTANCES)} instances")


if __name__ == "__main__":
    main()
