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
from meshsizer.size.ota import SizingError, read_stage

RATIO_LIMIT = 0.3
GAIN_LIMIT_DB = 3.0

# slewing bench
SLEW_DELAY_S = 10e-9
SLEW_EDGE_S = 0.1e-9
SLEW_RUN_BUDGETS = 3
SLEW_SAMPLES = 6000
SLEW_BENCH_TOLERANCE = 0.05
SLEW_SETTLED_SHARE = 0.01
# the output may move by this share of the settling band over the last tenth of the run
SETTLE_SPREAD_SHARE = 0.2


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
    # the bench's VDD also feeds the bias current into VBN, which the OTA's count holds
    rows.append(compare("current_a", figure(predicted, "current_a"), scaled(figures, "idd_ua", 1e-6)))
    return rows


def simulate_noise(sizing_path, netlist_path, design_path, run_folder):
    """The OTA's input-referred noise spectrum from its .noise bench at tt, 27 C, 3.3 V."""
    try:
        plan = ota_noise.read_plan(design_path)
    except ota_noise.OtaNoiseError as error:
        raise CrossSimError(str(error)) from None
    point = {"name": "tt", "corner": "tt", "process": "tt", "vdd": 3.3, "temp_c": 27, "cap": "typ", "rows": {}}
    folder = Path(run_folder) / "noise"
    result = ota_noise.simulate((plan, point, sizing_path, netlist_path, folder))
    return result["frequency_hz"], result["density_v2_hz"]


def read_ota(sizing_path):
    sizing = render.read_sizing(sizing_path)
    if "predicted" not in sizing:
        raise CrossSimError(f"{sizing_path} holds no predicted figures")
    return sizing


def check_small_signal(sizing_path, netlist_path, run_folder, design_path="design/dsm2.toml"):
    """gm, UGF, gain and input noise of an OTA."""
    sizing = read_ota(sizing_path)
    figures = simulate_cell("ota_ac", sizing_path, {"cell_netlist": netlist_path}, run_folder)
    figures["input_noise"] = simulate_noise(sizing_path, netlist_path, design_path, run_folder)
    return rows_for_ota(sizing, figures)


def check_ota(sizing_path, netlist_path, run_folder, design_path="design/dsm2.toml"):
    return (check_small_signal(sizing_path, netlist_path, run_folder, design_path)
            + check_slew(sizing_path, netlist_path, run_folder, design_path))


# slewing
def slew_bench(sizing, stage):
    """Capacitors, bias and step of the slewing testbench, in the integrating phase that the OTA was sized for.

    The summing node jumps by step / (1/beta - k) when the step arrives, where k = Ci / (Ci + Cload)
    is the share of the jump that the output follows, whatever the sampling capacitor. Ci and the
    load capacitor are set so that this is the sizing's input jump and Cload + Ci (1 - beta) its
    load. The sampling capacitor then fills the summing node beside the OTA's own input.
    """
    cell = sizing["cell"]
    operating = sizing["operating_point"]
    for key in ("step_v", "input_jump_v", "linear_range_v", "budget_s"):
        if key not in operating:
            raise CrossSimError(f"{cell}: the operating point holds no {key}")
    beta = stage["feedback_factor"]
    load = stage["load_cap_f"]
    step = operating["step_v"]
    follow = 1 / beta - step / operating["input_jump_v"]
    if not 0 < follow < 1:
        raise CrossSimError(f"{cell}: no capacitors give an input jump of {operating['input_jump_v']} V "
                            f"on a step of {step} V at a feedback factor of {beta}")
    feedback = load / (1 / follow - beta)
    sampling = feedback * (1 / beta - 1) - figure(sizing["predicted"], "input_cap_f")
    if sampling <= 0:
        raise CrossSimError(f"{cell}: its input capacitance alone is more than the summing node may hold")
    stop = SLEW_RUN_BUDGETS * operating["budget_s"]
    return {
        "ibias_a": sizing["bias"]["ibias_a"] * sizing["bias_ratio"]["lowest"],
        "feedback_f": feedback,
        "sampling_f": sampling,
        "output_f": feedback * (1 / follow - 1),
        "input_step_v": step * feedback / sampling,
        "step_v": step,
        "input_jump_v": operating["input_jump_v"],
        "linear_v": operating["linear_range_v"],
        "band_v": stage["settle_accuracy"] * step,
        "delay_s": SLEW_DELAY_S,
        "edge_s": SLEW_EDGE_S,
        "stop_s": stop,
        "settled_from_s": 0.9 * stop,
        "max_step_s": stop / SLEW_SAMPLES,
    }


def printed(text, name):
    """The last value that the deck printed under this name, or None when it printed no number."""
    found = [match.group(2) for match in map(ngspice.FIGURE.match, text.splitlines()) if match and match.group(1) == name]
    if not found:
        return None
    try:
        value = float(found[-1])
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def slew_time(text, bench):
    """The simulated slewing time from the ota_slew log, or None unless the summing node jumped and
    the output moved as the bench intends, and the output held still over the last tenth of the run."""
    time = printed(text, "slew_time_s")
    moved = printed(text, "moved_v")
    jump = printed(text, "input_jump_v")
    spread = printed(text, "final_spread_v")
    if time is None or moved is None or jump is None or spread is None:
        return None
    for simulated, intended in ((moved, bench["step_v"]), (jump, bench["input_jump_v"])):
        if abs(simulated / intended - 1) > SLEW_BENCH_TOLERANCE:
            return None
    if spread > SLEW_SETTLED_SHARE * bench["linear_v"] or not 0 < time < bench["settled_from_s"] - bench["delay_s"]:
        return None
    return time


def settle_time(text, bench):
    """The simulated time to the settling band, or None unless the slewing row's checks hold and the
    output held within a fifth of the band over the last tenth of the run."""
    time = printed(text, "settle_time_s")
    spread = printed(text, "final_spread_v")
    if time is None or slew_time(text, bench) is None:
        return None
    if spread > SETTLE_SPREAD_SHARE * bench["band_v"] or not 0 < time < bench["settled_from_s"] - bench["delay_s"]:
        return None
    return time


def rows_for_slew(sizing, text, bench):
    # The tail is sized so that slewing and linear settling fill the budget at the lowest bias.
    operating = sizing["operating_point"]
    return [compare("slew_time_lowest_s", figure(operating, "slew_time_lowest_s"), slew_time(text, bench)),
            compare("settle_time_lowest_s", figure(operating, "budget_s"), settle_time(text, bench))]


def check_slew(sizing_path, netlist_path, run_folder, design_path="design/dsm2.toml"):
    """Slewing time of an OTA's full-scale step at the lowest bias, in the integrating phase it was sized for."""
    sizing = read_ota(sizing_path)
    try:
        targets = spec.load(design_path)
        stage = read_stage(targets, sizing.get("stage"), design_path)
    except (spec.SpecError, SizingError) as error:
        raise CrossSimError(str(error)) from None
    for key in ("operating_point", "bias", "bias_ratio"):
        if key not in sizing:
            raise CrossSimError(f"{sizing_path} holds no {key}")
    bench = slew_bench(sizing, stage)
    folder = Path(run_folder) / "slew"
    deck = folder / "ota_slew.sp"
    render.bench("ota_slew", sizing_path, deck, models=kit.mos_lib("tt"), temp=27, vdd=3.3,
                 cell_netlist=Path(netlist_path).resolve(), bench=bench)
    text = ngspice.run(deck.read_text(), folder, name="ota_slew")
    return rows_for_slew(sizing, text, bench)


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
    ota = commands.add_parser("ota", help="gm, UGF, gain, input noise and slewing of an OTA")
    ota.add_argument("sizing")
    ota.add_argument("netlist")
    ota.add_argument("report")
    ota.add_argument("--design", default="design/dsm2.toml", help="the .noise bench's frequencies and the OTA's stage")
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
            cell = read_ota(args.sizing)["cell"]
            passed = report(cell, check_ota(args.sizing, args.netlist, args.runs, args.design), args.report)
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
