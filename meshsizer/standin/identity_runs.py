"""Runs for the identity of the kit's PSP103 binary and the limited copy: devices driven at all four terminals.

Three stages, each writing into its own folder under OUT:
  grid    every device size of dsm2 on a DC grid at every corner and temperature, with both binaries
  record  a short sndr run under the limited copy that saves the terminals of the replayed devices
  replay  each replayed device driven by its recorded terminal waveforms, with both binaries
Because every terminal is held by a voltage source, no Newton path can differ between the binaries.
"""

import argparse
import json
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from meshsizer import kit
from meshsizer.netlist import render
from meshsizer.standin import hierarchy, runs
from meshsizer.standin import identity as identity_check

TEMPLATES = Path(__file__).parent / "templates"
DEVICE = re.compile(r"^XM\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_hv_[np]mos)\s+(.*)$", re.I)
TERMINALS = "dgsb"


class IdentityRunError(RuntimeError):
    pass


def template(name):
    env = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True)
    return env.get_template(name)


def read_plan(path):
    data = tomllib.loads(Path(path).read_text())
    if "identity" not in data:
        raise IdentityRunError(f"{path}: no [identity] table")
    return data


def device_sizes(netlists):
    """The distinct (model, parameters) of every MOSFET in the cell netlists, in a fixed order."""
    found = set()
    for path in sorted(Path(netlists).glob("*.spice")):
        for line in path.read_text().splitlines():
            match = DEVICE.match(line.strip())
            if match:
                found.add((match.group(1).lower(), " ".join(match.group(2).split())))
    if not found:
        raise IdentityRunError(f"no MOSFETs in {netlists}")
    return sorted(found)


def grid_kinds(plan):
    """The sweeps of each kind: the nmos from ground up, the pmos mirrored from the supply down."""
    top = plan["supply"]
    past = plan["drain_past_bulk"]
    return [
        {"name": "nmos", "bulk": 0.0, "source_levels": [offset for offset in plan["source_offsets"]],
         "gate": (0.0, top, plan["gate_step"]), "drain": (-past, top, plan["drain_step"])},
        {"name": "pmos", "bulk": top, "source_levels": [top - offset for offset in plan["source_offsets"]],
         "gate": (top, 0.0, -plan["gate_step"]), "drain": (top + past, 0.0, -plan["drain_step"])},
    ]


def run_deck(folder, text, model, osdi):
    """Write the deck and the start-up file of the binary named, and run ngspice in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    (folder / ".spiceinit").write_text(runs.startup(model, osdi))
    with open(folder / "deck.log", "w") as out:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), stdout=out,
                                stderr=subprocess.STDOUT)
    log = (folder / "deck.log").read_text(errors="replace")
    if result.returncode != 0 or re.search(r"^\s*Error\b|no such vector|simulation\(s\) aborted", log, re.M | re.I):
        raise IdentityRunError(f"ngspice failed in {folder} (exit {result.returncode}), see deck.log")
    return folder


def grid_jobs(plan, netlists, out, osdi):
    identity = plan["identity"]
    devices = [{"index": index, "model": model, "kind": model.split("_")[-1], "params": params}
               for index, (model, params) in enumerate(device_sizes(netlists))]
    jobs = []
    for corner in identity["corners"]:
        for temp in identity["temps"]:
            text = template("identity_grid.sp.j2").render(
                corner=corner, temp=temp, kinds=grid_kinds(identity), devices=devices,
                quantities=identity["quantities"], reltol=identity["reltol"], vntol=identity["vntol"],
                abstol=identity["abstol"])
            for model in runs.MODELS:
                jobs.append((Path(out) / "grid" / model / f"{corner}_{temp}", text, model, osdi))
    return jobs, devices


def record(plan, sizing, netlists, out, osdi):
    """The short sndr run under the limited copy that saves the replayed devices' terminals."""
    identity = plan["identity"]
    point = plan["points"][identity["record_point"]]
    cells = [Path(netlists) / f"{cell}.spice" for cell in runs.CELLS]
    folder = Path(out) / "record"
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "deck.sp"
    # first render without the nodes, to find them in the deck's own top instance
    render.bench("sndr", sizing, deck, standalone=True, models=runs.model_lines(point["corner"]),
                 cell_netlists=[str(path.resolve()) for path in cells], temp=point["temp"], vdd=point["vdd"],
                 run_clocks=identity["record_clocks"])
    cell_texts = hierarchy.subcircuits(path.read_text() for path in cells)
    devices = []
    for replay in identity["replay"]:
        nodes, master, params = hierarchy.terminals(cell_texts, deck.read_text(), replay["path"])
        devices.append({**replay, "nodes": nodes, "model": master, "params": params,
                        "path_name": ".".join(replay["path"])})
    vectors = sorted({hierarchy.node_vector(node) for device in devices for node in device["nodes"]
                      if node not in ("0", "gnd")})
    render.bench("sndr", sizing, deck, standalone=True, models=runs.model_lines(point["corner"]),
                 cell_netlists=[str(path.resolve()) for path in cells], temp=point["temp"], vdd=point["vdd"],
                 run_clocks=identity["record_clocks"], record_nodes=vectors, record_file="record.txt")
    run_deck(folder, deck.read_text(), "limited", osdi)
    (folder / "devices.json").write_text(json.dumps(devices, indent=1) + "\n")
    return folder


def replay_jobs(plan, out, osdi):
    identity = plan["identity"]
    point = plan["points"][identity["record_point"]]
    folder = Path(out) / "record"
    names, table = identity_check.read_table(folder / "record.txt")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    time = columns["time"]
    # wrdata can repeat a time at a breakpoint; a PWL source needs rising times
    keep = np.concatenate(([True], np.diff(time) > 0))
    start = time[keep][0]
    hold = identity["replay_hold"]
    jobs = []
    for device in json.loads((folder / "devices.json").read_text()):
        waves = {}
        for terminal, node in zip(TERMINALS, device["nodes"]):
            values = (np.zeros(keep.sum()) if node in ("0", "gnd")
                      else columns[hierarchy.node_vector(node).lower()][keep])
            # Held at the first recorded level, so that the start of the transient, where the copy's
            # currents are not yet the kit's (doc/sndr_standin.md), lies before the record. The
            # corner halfway is a breakpoint, whose first-order step ends the trapezoidal ringing
            # that the start leaves.
            waves[terminal] = [(0.0, values[0]), (hold / 2, values[0])] + list(zip(time[keep] - start + hold, values))
        stop = float(time[keep][-1] - start + hold)
        text = template("identity_replay.sp.j2").render(
            device={"path": device["path_name"], "model": device["model"], "params": device["params"]},
            models=runs.model_lines(point["corner"]), corner=point["corner"], temp=point["temp"], vdd=point["vdd"],
            reltol=identity["reltol"], vntol=identity["vntol"], abstol=identity["abstol"], method=identity["replay_method"],
            waves=waves, step=identity["replay_step"], stop=stop, tmax=identity["replay_tmax"], hold=hold)
        for model in runs.MODELS:
            jobs.append((Path(out) / "replay" / model / device["path_name"], text, model, osdi))
    return jobs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.standin.identity_runs",
                                     description="runs for the identity of the kit's PSP103 and the limited copy")
    parser.add_argument("stage", choices=("grid", "record", "replay"))
    parser.add_argument("cases", help="design/sndr_standin.toml")
    parser.add_argument("--sizing", default="build/sizing/dsm2.json")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--osdi", default="build/standin/psp103_limited.osdi")
    parser.add_argument("--out", default="build/standin/identity")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        if not Path(args.osdi).is_file():
            raise IdentityRunError(f"{args.osdi} is missing: run 'make {args.osdi}'")
        plan = read_plan(args.cases)
        if args.stage == "record":
            record(plan, args.sizing, args.netlists, args.out, args.osdi)
            return 0
        if args.stage == "grid":
            jobs, devices = grid_jobs(plan, args.netlists, args.out, args.osdi)
            Path(args.out, "grid").mkdir(parents=True, exist_ok=True)
            Path(args.out, "grid", "devices.json").write_text(json.dumps(devices, indent=1) + "\n")
        else:
            jobs = replay_jobs(plan, args.out, args.osdi)
        with ThreadPoolExecutor(args.jobs) as pool:
            for folder in pool.map(lambda job: run_deck(*job), jobs):
                print(folder, flush=True)
    except (IdentityRunError, identity_check.IdentityError, hierarchy.HierarchyError, runs.StandinError, OSError,
            KeyError) as error:
        print(f"identity_runs: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
