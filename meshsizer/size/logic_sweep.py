"""Drive current, gate capacitance and drain capacitance of the logic devices, swept in batch ngspice."""

import argparse
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from meshsizer import kit, ngspice, spec

# cgg of PSP103 leaves out the overlaps, so they are added
GATE_QUANTITIES = ("cgg", "cgsol", "cgdol")

PLAN_KEYS = ("points", "nmos_lengths_um", "pmos_lengths_um", "reference_width_um", "gate_step_v")


class LogicSweepError(RuntimeError):
    pass


def read_plan(path):
    try:
        targets = spec.load(path, {"logic": PLAN_KEYS})
    except spec.SpecError as error:
        raise LogicSweepError(str(error)) from None
    plan = dict(targets["logic"])
    for point in plan["points"]:
        if not isinstance(point, dict):
            raise LogicSweepError(f"logic point {point!r} in {path} is no table")
        missing = [key for key in ("corner", "temp_c", "vdd") if key not in point]
        if missing:
            raise LogicSweepError(f"logic point {point} in {path} has no {', '.join(missing)}")
        try:
            kit.mos_lib(point["corner"])
        except kit.KitError as error:
            raise LogicSweepError(str(error)) from None
    plan["kit"] = targets["kit"]
    return plan


def devices(plan):
    found = [{"model": plan["kit"]["nmos"], "pmos": False, "l_um": length} for length in plan["nmos_lengths_um"]]
    found += [{"model": plan["kit"]["pmos"], "pmos": True, "l_um": length} for length in plan["pmos_lengths_um"]]
    return found


def deck(plan, point):
    template = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined,
    ).get_template("logic_sweep.sp.j2")
    return template.render(
        corner=point["corner"], temp=point["temp_c"], vdd=point["vdd"], devices=devices(plan),
        width_um=plan["reference_width_um"], gate_quantities=GATE_QUANTITIES, step=plan["gate_step_v"],
    )


def reduce(data, vdd):
    """Current at full drive, drain junction capacitance there, and the mean gate capacitance over the swing."""
    columns = 2 + len(GATE_QUANTITIES)
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise LogicSweepError(f"sweep data holds {data.shape}, expected (points, {2 * columns})")
    gate = data[:, 0]
    values = data[:, 1::2]
    if not np.all(np.isfinite(data)):
        raise LogicSweepError("sweep data holds values that are not finite")
    if abs(gate[0]) > 1e-6 or abs(gate[-1] - vdd) > 1e-6:
        raise LogicSweepError(f"sweep runs from {gate[0]} to {gate[-1]} V, not from 0 V to VDD = {vdd} V")
    if np.any(np.diff(gate) <= 0):
        raise LogicSweepError("sweep data does not rise in gate voltage")
    current = abs(values[-1, 0])
    if current <= 0:
        raise LogicSweepError("device carries no current at full gate drive")
    charge = np.trapezoid(values[:, 2:].sum(axis=1), gate)
    return current, abs(values[-1, 1]), abs(float(charge)) / vdd


def sweep_one(job):
    plan, point, folder = job
    folder = Path(folder)
    for old in folder.glob("*.txt") if folder.exists() else ():
        old.unlink()
    ngspice.run(deck(plan, point), folder, name="logic_sweep")

    width = plan["reference_width_um"]
    records = []
    for index, device in enumerate(devices(plan)):
        path = folder / f"device{index}.txt"
        if not path.is_file():
            raise LogicSweepError(f"{path} was not written")
        current, drain, gate = reduce(np.loadtxt(path, ndmin=2), point["vdd"])
        records.append({
            **{key: point[key] for key in ("corner", "temp_c", "vdd")},
            "model": device["model"], "l_um": device["l_um"],
            "current_a_per_um": current / width,
            "drain_f_per_um": drain / width,
            "gate_f_per_um": gate / width,
        })
    return records


def build(plan, run_root, workers=None):
    jobs = [(plan, point, Path(run_root) / f"{point['corner']}_{point['temp_c']}C_{point['vdd']}V")
            for point in plan["points"]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(sweep_one, jobs))
    return {"records": [record for records in results for record in records]}


def main():
    parser = argparse.ArgumentParser(description="sweep drive current and capacitances of the logic devices")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--runs", default="build/runs/logic")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args()
    try:
        result = build(read_plan(args.design), args.runs, args.workers)
    except (LogicSweepError, ngspice.SimulationError) as error:
        raise SystemExit(f"logic sweep: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result, indent=1) + "\n")
    print(f"logic sweep: {len(result['records'])} points written to {args.output}")


if __name__ == "__main__":
    main()
