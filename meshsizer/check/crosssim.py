"""Sizing predictions held against ngspice on the schematic at the typical corner."""

import argparse
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from meshsizer import kit, ngspice, sizing_file, spec
from meshsizer.netlist import render
from meshsizer.size import ota_noise

RATIO_LIMIT = 0.3
GAIN_LIMIT_DB = 3.0


class CrossSimError(RuntimeError):
    pass


def compare(name, predicted, simulated):
    """One row: ratio rows hold |ratio - 1|, decibel rows the difference."""
    if simulated is None or not math.isfinite(simulated):
        return {"figure": name, "predicted": predicted, "simulated": simulated, "pass": False, "error": "not simulated"}
    if name.endswith("_db"):
        error = simulated - predicted
        passed = abs(error) <= GAIN_LIMIT_DB
    else:
        if simulated == 0:
            return {"figure": name, "predicted": predicted, "simulated": simulated, "pass": False, "error": "simulated zero"}
        error = predicted / simulated - 1
        passed = abs(error) <= RATIO_LIMIT
    return {"figure": name, "predicted": predicted, "simulated": simulated, "error": error, "pass": passed}


def density_at(spectrum, frequency):
    """The input noise density of a .noise spectrum, in its logarithm, at one frequency inside it."""
    if spectrum is None:
        return None
    frequencies, densities = (np.asarray(column, dtype=float) for column in spectrum)
    if (len(frequencies) < 2 or frequencies.shape != densities.shape or not np.all(densities > 0)
            or not frequencies[0] <= frequency <= frequencies[-1]):
        return None
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(densities))))


def rows_for_ota(sizing, figures):
    predicted = sizing["predicted"]
    spectrum = figures.get("input_noise")
    rows = [
        compare("gm_s", predicted["gm_s"], figures.get("gm_input")),
        compare("ugf_hz", predicted["ugf_hz"], figures.get("ugf_hz")),
        compare("gain_db", predicted["gain_db"], figures.get("gain_db")),
    ]
    for band in ("low", "high"):
        frequency = figure(predicted, f"input_noise_{band}_hz")
        rows.append(compare(f"input_noise_{band}_v2_hz", figure(predicted, f"input_noise_{band}_v2_hz"),
                            density_at(spectrum, frequency)))
    return rows


def simulate_noise(sizing_path, netlist_path, design_path, run_folder):
    """The OTA's input-referred noise spectrum from its .noise bench at tt, 27 C, 3.3 V."""
    try:
        plan = ota_noise.read_plan(design_path)
    except ota_noise.OtaNoiseError as error:
        raise CrossSimError(str(error)) from None
    point = {"name": "tt", "corner": "tt", "process": "tt", "vdd": 3.3, "temp_c": 27, "cap": "typ", "rows": {}}
    result = ota_noise.simulate((plan, point, sizing_path, netlist_path, Path(run_folder) / "noise"))
    return result["frequency_hz"], result["density_v2_hz"]


def check_ota(sizing_path, netlist_path, run_folder, design_path="design/dsm2.toml"):
    sizing = render.read_sizing(sizing_path)
    if "predicted" not in sizing:
        raise CrossSimError(f"{sizing_path} holds no predicted figures")
    figures = simulate_cell("ota_ac", sizing_path, {"cell_netlist": netlist_path}, run_folder)
    figures["input_noise"] = simulate_noise(sizing_path, netlist_path, design_path, run_folder)
    return rows_for_ota(sizing, figures)


def read_capacitors(path):
    sizing = sizing_file.read_json(path, ("predicted",), CrossSimError)
    predicted = sizing["predicted"]
    if not isinstance(predicted, dict) or not predicted.get("pedestals") or "ktc" not in predicted:
        raise CrossSimError(f"capacitor sizing {path} holds no predicted pedestals and kT/C")
    return sizing


def simulate_pedestal(job):
    row, source, kit_models, folder = job
    deck = Path(folder) / "switch_pedestal.sp"
    render.deck(
        "switch_pedestal", source, deck, row=row, models=kit.mos_lib(row["corner"]), model=kit_models[row["device"]],
        open_s=20e-9, edge_s=0.1e-9, release_s=10e-9, stop_s=40e-9,
    )
    figures = ngspice.figures(ngspice.run(deck.read_text(), folder, name="switch_pedestal"))
    return figures.get("pedestal_v")


def simulate_ktc(ktc, source, design, folder):
    deck = Path(folder) / "switch_ktc.sp"
    switches = design["switches"]
    render.deck(
        "switch_ktc", source, deck, ktc=ktc, models=kit.mos_lib("tt"), vdd=design["supply"]["vdd_typ"],
        nmos=design["kit"]["nmos"], pmos=design["kit"]["pmos"],
        nmos_length_um=switches["nmos_length_um"], pmos_length_um=switches["pmos_length_um"],
    )
    return ngspice.figures(ngspice.run(deck.read_text(), folder, name="switch_ktc")).get("sampled_v2")


def check_switches(capacitors_path, design_path, run_folder, workers=None):
    """Pedestal of every sized switch device and kT/C of int1's sampling path against ngspice at tt."""
    sizing = read_capacitors(capacitors_path)
    try:
        design = spec.load(design_path)
    except spec.SpecError as error:
        raise CrossSimError(str(error)) from None
    models = {"nmos": design["kit"]["nmos"], "pmos": design["kit"]["pmos"]}
    pedestals = sizing["predicted"]["pedestals"]
    jobs = [(row, capacitors_path, models, Path(run_folder) / f"pedestal_{row['switch']}_{row['device']}") for row in pedestals]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        simulated = list(pool.map(simulate_pedestal, jobs))

    rows = []
    for row, value in zip(pedestals, simulated):
        # an nmos leaves electrons and a pmos holes, so the simulated step is compared by size
        rows.append(compare(f"pedestal_v {row['switch']} {row['device']}", row["predicted_v"], None if value is None else abs(value)))
    ktc = sizing["predicted"]["ktc"]
    rows.append(compare("ktc_v2 int1", ktc["predicted_v2"], simulate_ktc(ktc, capacitors_path, design, Path(run_folder) / "ktc")))
    return rows


def simulate_cell(bench, sizing_path, netlists, run_folder, corner="tt", temp=27, vdd=3.3):
    """A cell's own testbench on its schematic, with the netlists it includes."""
    deck = Path(run_folder) / f"{bench}.sp"
    render.bench(bench, sizing_path, deck, standalone=True, models=kit.mos_lib(corner), temp=temp, vdd=vdd,
                 **{name: Path(path).resolve() for name, path in netlists.items()})
    return ngspice.figures(ngspice.run(deck.read_text(), run_folder, name=bench))


def typical_prediction(sizing_path, key):
    sizing = render.read_sizing(sizing_path)
    predicted = sizing.get("predicted", {}).get(key)
    if not isinstance(predicted, dict):
        raise CrossSimError(f"{sizing_path} holds no prediction at {key}")
    return predicted


def scaled(figures, name, scale):
    value = figures.get(name)
    return None if value is None else value * scale


def figure(predicted, name):
    if name not in predicted:
        raise CrossSimError(f"the prediction holds no {name}")
    return predicted[name]


def rows_for_comp(predicted, figures):
    return [compare("decision_s", figure(predicted, "decision_s"), scaled(figures, "decision_ns", 1e-9))]


def rows_for_clkgen(predicted, figures):
    return [
        compare("gap_s", figure(predicted, "gap_s"), scaled(figures, "gap_12_ns", 1e-9)),
        compare("delay_s", figure(predicted, "delay_s"), scaled(figures, "delay_1_ns", 1e-9)),
        compare("loss_s", figure(predicted, "loss_s"), scaled(figures, "loss_2_ns", 1e-9)),
    ]


def check_comp(sizing_path, netlist_path, run_folder):
    predicted = typical_prediction(sizing_path, "tt_27C_3.3V")
    figures = simulate_cell("comp_tran", sizing_path, {"cell_netlist": netlist_path}, run_folder)
    return rows_for_comp(predicted, figures)


def check_clkgen(sizing_path, netlist_path, select_path, run_folder):
    predicted = typical_prediction(sizing_path, "tt_27C_3.3V")
    figures = simulate_cell("clkgen_tran", sizing_path, {"cell_netlist": netlist_path, "select_netlist": select_path},
                            run_folder)
    return rows_for_clkgen(predicted, figures)


def report(cell, rows, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"cell": cell, "rows": rows}, indent=2) + "\n")
    for row in rows:
        verdict = "pass" if row["pass"] else "FAIL"
        print(f"crosssim {cell} {row['figure']}: predicted {row['predicted']:.4g}, simulated {row['simulated']}, {verdict}")
    return all(row["pass"] for row in rows)


def main():
    parser = argparse.ArgumentParser(description="hold the sizing against ngspice")
    commands = parser.add_subparsers(dest="command", required=True)
    ota = commands.add_parser("ota", help="gm, UGF, gain and input noise of the OTA")
    ota.add_argument("sizing")
    ota.add_argument("netlist")
    ota.add_argument("report")
    ota.add_argument("--design", default="design/dsm2.toml", help="the .noise bench's frequencies")
    ota.add_argument("--runs", default="build/runs/crosssim/ota")
    switches = commands.add_parser("switches", help="charge pedestal and kT/C of the sized switches")
    switches.add_argument("capacitors")
    switches.add_argument("design")
    switches.add_argument("report")
    switches.add_argument("--runs", default="build/runs/crosssim/switches")
    comp = commands.add_parser("comp", help="decision time of the comparator")
    comp.add_argument("sizing")
    comp.add_argument("netlist")
    comp.add_argument("report")
    comp.add_argument("--runs", default="build/runs/crosssim/comp")
    clkgen = commands.add_parser("clkgen", help="gap, delay and lost settling time of the clock generator")
    clkgen.add_argument("sizing")
    clkgen.add_argument("netlist")
    clkgen.add_argument("select", help="netlist of the DAC select that the testbench drives")
    clkgen.add_argument("report")
    clkgen.add_argument("--runs", default="build/runs/crosssim/clkgen")
    args = parser.parse_args()
    try:
        if args.command == "ota":
            passed = report("ota", check_ota(args.sizing, args.netlist, args.runs, args.design), args.report)
        elif args.command == "switches":
            passed = report("switches", check_switches(args.capacitors, args.design, args.runs), args.report)
        elif args.command == "comp":
            passed = report("comp", check_comp(args.sizing, args.netlist, args.runs), args.report)
        else:
            passed = report("clkgen", check_clkgen(args.sizing, args.netlist, args.select, args.runs), args.report)
    except (CrossSimError, ngspice.SimulationError, render.NetlistError, kit.KitError, ota_noise.OtaNoiseError) as error:
        print(f"crosssim: {error}")
        raise SystemExit("crosssim: FAIL")
    if not passed:
        raise SystemExit("crosssim: FAIL")


if __name__ == "__main__":
    main()
