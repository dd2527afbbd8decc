"""Cost and convergence runs of the schematic dsm2 with the sndr testbench, one thread each."""

import argparse
import json
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meshsizer import kit
from meshsizer.netlist import render
# the log's figures and the kit's model sections, as the stand-in analysis reads and writes them
from meshsizer.standin.cost import STOP, figures  # noqa: F401 (STOP is read by the study scripts)
from meshsizer.standin.runs import model_lines

ROOT = Path(__file__).resolve().parents[2]
SIZING = ROOT / "build/sizing/dsm2.json"
CELLS = ("ota", "ota2", "int1", "int2", "comp", "clkgen", "dacsel", "dsm2")
OUTPUT = ROOT / "build/study/simulation_cost/dsm2"

# name: corner, temperature, supply, clocks after the warm-up, and the bench settings changed
CASES = {
    "tt_5n": ("tt", 27, 3.3, 256, {}),
    "tt_20n": ("tt", 27, 3.3, 256, {"tmax": 20e-9}),
    "tt_50n": ("tt", 27, 3.3, 256, {"tmax": 50e-9}),
    "tt_100n": ("tt", 27, 3.3, 256, {"tmax": 100e-9}),
    "tt_100n_reltol_1m": ("tt", 27, 3.3, 256, {"tmax": 100e-9, "reltol": 1e-3}),
    "tt_20n_reltol_300u": ("tt", 27, 3.3, 256, {"tmax": 20e-9, "reltol": 3e-4}),
    "ss_20n": ("ss", 125, 3.0, 256, {"tmax": 20e-9}),
    "ff_20n": ("ff", -40, 3.6, 256, {"tmax": 20e-9}),
    "ff_100n": ("ff", -40, 3.6, 256, {"tmax": 100e-9}),
    "reference_5n": ("tt", 27, 3.3, 300, {"reltol": 1e-5}),
    "reference_2n": ("tt", 27, 3.3, 300, {"reltol": 1e-5, "tmax": 2e-9}),
    "reference_20u_5n": ("tt", 27, 3.3, 300, {"reltol": 2e-5}),
    "reference_3n": ("tt", 27, 3.3, 300, {"reltol": 1e-5, "tmax": 3e-9}),
    "reference_10n": ("tt", 27, 3.3, 300, {"reltol": 1e-5, "tmax": 10e-9}),
    "reference_30u_5n": ("tt", 27, 3.3, 300, {"reltol": 3e-5}),
    "reference_1n": ("tt", 27, 3.3, 300, {"reltol": 1e-5, "tmax": 1e-9}),
    "tight_1n": ("tt", 27, 3.3, 300, {"tmax": 1e-9}),
    "tight_50u_5n": ("tt", 27, 3.3, 300, {"reltol": 5e-5}),
    "bench_300": ("tt", 27, 3.3, 300, {}),
    "cost": ("tt", 27, 3.3, 40, {}),
    "cost_klu": ("tt", 27, 3.3, 40, {"extra_options": "klu"}),
    "edge_0p5n": ("tt", 27, 3.3, 100, {"clock_edge": 0.5e-9}),
    "edge_1n": ("tt", 27, 3.3, 100, {"clock_edge": 1e-9}),
    "edge_5n": ("tt", 27, 3.3, 100, {"clock_edge": 5e-9}),
    "full_edge_5n": ("tt", 27, 3.3, 4096, {"clock_edge": 5e-9}),
    "full": ("tt", 27, 3.3, 4096, {}),
    "full_20n": ("tt", 27, 3.3, 4096, {"tmax": 20e-9}),
    "pwl_tt": ("tt", 27, 3.3, 4096, {}),
    "pwl_ss": ("ss", 125, 3.0, 4096, {}),
    "pwl_ff": ("ff", -40, 3.6, 4096, {}),
    "pwl_sample_1": ("tt", 27, 3.3, 4096, {"sample": 1}),
    "pwl_sample_2": ("tt", 27, 3.3, 4096, {"sample": 2}),
    "pwl_sample_3": ("tt", 27, 3.3, 4096, {"sample": 3}),
}


def run_case(name, netlists, tag=""):
    corner, temp, vdd, clocks, settings = CASES[name]
    settings = dict(settings)
    sample = settings.pop("sample", None)
    sizing = json.loads(SIZING.read_text())
    bench = sizing["bench"]
    folder = OUTPUT / (name + tag)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    models = model_lines(corner, sample)
    cells = [str((Path(netlists) / f"{cell}.spice").resolve()) for cell in CELLS]
    render.bench("sndr", SIZING, folder / "deck.sp", standalone=True, models=models, cell_netlists=cells,
                 temp=temp, vdd=vdd, run_clocks=clocks, **settings)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    start = time.time()
    with open(folder / "deck.log", "w") as out:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), stdout=out,
                       stderr=subprocess.STDOUT)
    clocks_run = clocks + bench["warmup_clocks"] + 0.5
    found = figures((folder / "deck.log").read_text(errors="replace"), bench["period_s"], clocks_run)
    found.update({"period_s": bench["period_s"], "clocks_run": clocks_run, "case": name + tag, "netlists": str(netlists), "corner": corner, "temp_c": temp, "vdd": vdd, "clocks_asked": clocks,
                  "warmup_clocks": bench["warmup_clocks"], "settings": settings, "wall_s": time.time() - start})
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def summary():
    rows = ["| case | settings | clocks reached | s per clock | iterations per clock | points per clock | rejected per clock | stop |",
            "|---|---|---|---|---|---|---|---|"]
    for path in sorted(OUTPUT.glob("*/figures.json")):
        found = json.loads(path.read_text())
        log = (path.parent / "deck.log").read_text(errors="replace")
        period = found.get("period_s", json.loads(SIZING.read_text())["bench"]["period_s"])
        clocks_run = found.get("clocks_run", found["clocks_asked"] + found["warmup_clocks"] + 0.5)
        found.update(figures(log, period, clocks_run))
        settings = ", ".join(f"{key} {value:g}" if isinstance(value, float) else f"{value}"
                             for key, value in found["settings"].items()) or "bench"
        cost = [f"{found[key]:.{digits}f}" if key in found else "" for key, digits in
                (("seconds_per_clock", 3), ("iterations_per_clock", 0), ("points_per_clock", 0), ("rejected_per_clock", 0))]
        stop = f"at {found['stopped_at_node']}" if found["stopped_at_node"] else "none"
        rows.append(f"| {found['case']} ({found['corner']}) | {settings} | {found['clocks_reached']:.1f} | "
                    + " | ".join(cost) + f" | {stop} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="cost and convergence runs of the schematic dsm2")
    parser.add_argument("cases", nargs="*")
    parser.add_argument("--netlists", default=str(ROOT / "build/netlist"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--tag", default="", help="appended to each case's folder, for other netlists")
    parser.add_argument("--list", action="store_true")
    parser.add_argument("--summary", action="store_true")
    args = parser.parse_args()
    if args.list:
        for name, case in CASES.items():
            print(name, case)
        return 0
    if args.summary:
        print(summary())
        return 0
    unknown = [name for name in args.cases if name not in CASES]
    if unknown or not args.cases:
        sys.exit(f"dsm2_runs: name cases from --list (unknown: {', '.join(unknown) or 'none given'})")
    with ThreadPoolExecutor(args.jobs) as pool:
        for found in pool.map(lambda name: run_case(name, args.netlists, args.tag), args.cases):
            print(json.dumps(found))
    return 0


if __name__ == "__main__":
    sys.exit(main())
