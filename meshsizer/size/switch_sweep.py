"""On-resistance and gate charge of the hv switches at VDS = 0, swept at every corner in batch ngspice."""

import argparse
import itertools
import json
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from meshsizer import kit, ngspice, spec

# Operating-point outputs of PSP103. csg and cdg are the intrinsic charges that leave through the
# source and drain as the gate moves, cgsol and cgdol the bias-dependent overlaps.
QUANTITIES = ("gds", "csg", "cdg", "cgsol", "cgdol")

PLAN_KEYS = ("corners", "temperatures", "levels_v", "reference_width_um", "nmos_length_um", "pmos_length_um", "gate_step_v")


class SwitchSweepError(RuntimeError):
    pass


def read_plan(path):
    try:
        targets = spec.load(path, {"switches": PLAN_KEYS})
    except spec.SpecError as error:
        raise SwitchSweepError(str(error)) from None
    plan = targets["switches"]
    supply = targets["supply"]
    plan["supplies"] = sorted({supply["vdd_min"], supply["vdd_typ"], supply["vdd_max"]})
    plan["kit"] = targets["kit"]
    return plan


def instances(count, nmos, pmos):
    names = []
    for index in range(count):
        names.append(("nmos", index, f"n.xn{index}.n{nmos}"))
        names.append(("pmos", index, f"n.xp{index}.n{pmos}"))
    return names


def deck(plan, corner, temp, vdd):
    kit.mos_lib(corner)
    template = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined,
    ).get_template("switch_sweep.sp.j2")
    nmos, pmos = plan["kit"]["nmos"], plan["kit"]["pmos"]
    return template.render(
        corner=corner, temp=temp, vdd=vdd, levels=plan["levels_v"],
        nmos=nmos, pmos=pmos, width_um=plan["reference_width_um"],
        nmos_length_um=plan["nmos_length_um"], pmos_length_um=plan["pmos_length_um"],
        devices=[name for _, _, name in instances(len(plan["levels_v"]), nmos, pmos)],
        quantities=QUANTITIES, step=plan["gate_step_v"],
    )


def gate_grid(plan, vdd):
    return np.arange(int(round(vdd / plan["gate_step_v"])) + 1) * plan["gate_step_v"]


def reduce(data, gate):
    """On-resistance at the full gate drive and the charge that leaves through source and drain."""
    if data.shape != (len(gate), 2 * len(QUANTITIES)):
        raise SwitchSweepError(f"sweep data holds {data.shape}, expected {(len(gate), 2 * len(QUANTITIES))}")
    values = dict(zip(QUANTITIES, data[:, 1::2].T))
    if not all(np.all(np.isfinite(column)) for column in values.values()):
        raise SwitchSweepError("sweep data holds values that are not finite")
    conductance = values["gds"][-1]
    if conductance <= 0:
        raise SwitchSweepError(f"switch does not conduct at full gate drive (gds = {conductance:g})")
    charge = np.trapezoid(values["csg"] + values["cdg"] + values["cgsol"] + values["cgdol"], gate)
    return 1 / conductance, abs(float(charge))


def sweep_one(job):
    plan, corner, temp, vdd, folder = job
    folder = Path(folder)
    for old in folder.glob("*.txt") if folder.exists() else ():
        old.unlink()
    ngspice.run(deck(plan, corner, temp, vdd), folder, name="switch_sweep")

    gate = gate_grid(plan, vdd)
    width = plan["reference_width_um"]
    records = []
    for device, index, name in instances(len(plan["levels_v"]), plan["kit"]["nmos"], plan["kit"]["pmos"]):
        path = folder / f"{name.replace('.', '_')}.txt"
        if not path.is_file():
            raise SwitchSweepError(f"{path} was not written")
        resistance, charge = reduce(np.loadtxt(path, ndmin=2), gate)
        records.append({
            "corner": corner, "temp_c": temp, "vdd": vdd, "device": device, "level_v": plan["levels_v"][index],
            "resistance_ohm_um": resistance * width, "charge_c_per_um": charge / width,
        })
    return records


def build(plan, run_root, workers=None):
    jobs = []
    for corner, temp, vdd in itertools.product(plan["corners"], plan["temperatures"], plan["supplies"]):
        jobs.append((plan, corner, temp, vdd, Path(run_root) / f"{corner}_{temp}C_{vdd}V"))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(sweep_one, jobs))
    return {
        "nmos_length_um": plan["nmos_length_um"],
        "pmos_length_um": plan["pmos_length_um"],
        "records": [record for records in results for record in records],
    }


def main():
    parser = argparse.ArgumentParser(description="sweep the switches' on-resistance and gate charge")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--runs", default="build/runs/switches")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args()
    try:
        result = build(read_plan(args.design), args.runs, args.workers)
    except (SwitchSweepError, ngspice.SimulationError) as error:
        raise SystemExit(f"switch sweep: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result, indent=1) + "\n")
    print(f"switch sweep: {len(result['records'])} points written to {args.output}")


if __name__ == "__main__":
    main()
