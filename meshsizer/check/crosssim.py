"""Sizing predictions held against ngspice on the schematic at the typical corner."""

import argparse
import json
import math
from pathlib import Path

from meshsizer import kit, ngspice
from meshsizer.netlist import render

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


def simulate_ota(sizing_path, netlist_path, run_folder, corner="tt", temp=27, vdd=3.3):
    deck = Path(run_folder) / "ota_ac.sp"
    render.bench(
        "ota_ac", sizing_path, deck,
        standalone=True, models=kit.mos_lib(corner), cell_netlist=Path(netlist_path).resolve(), temp=temp, vdd=vdd,
    )
    text = ngspice.run(deck.read_text(), run_folder, name="ota_ac")
    return ngspice.figures(text)


def rows_for_ota(sizing, figures):
    predicted = sizing["predicted"]
    return [
        compare("gm_s", predicted["gm_s"], figures.get("gm_input")),
        compare("ugf_hz", predicted["ugf_hz"], figures.get("ugf_hz")),
        compare("gain_db", predicted["gain_db"], figures.get("gain_db")),
    ]


def check_ota(sizing_path, netlist_path, run_folder):
    sizing = render.read_sizing(sizing_path)
    if "predicted" not in sizing:
        raise CrossSimError(f"{sizing_path} holds no predicted figures")
    figures = simulate_ota(sizing_path, netlist_path, run_folder)
    return rows_for_ota(sizing, figures)


def main():
    parser = argparse.ArgumentParser(description="hold the OTA sizing against ngspice")
    parser.add_argument("sizing")
    parser.add_argument("netlist")
    parser.add_argument("report")
    parser.add_argument("--runs", default="build/runs/crosssim")
    args = parser.parse_args()
    rows = check_ota(args.sizing, args.netlist, args.runs)
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(json.dumps({"cell": "ota", "rows": rows}, indent=2) + "\n")
    for row in rows:
        verdict = "pass" if row["pass"] else "FAIL"
        print(f"crosssim ota {row['figure']}: predicted {row['predicted']:.4g}, simulated {row['simulated']}, {verdict}")
    if not all(row["pass"] for row in rows):
        raise SystemExit("crosssim: FAIL")


if __name__ == "__main__":
    main()
