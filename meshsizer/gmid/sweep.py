"""DC sweeps of the hv devices in batch ngspice, collected into one table per device."""

import argparse
import itertools
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from meshsizer import kit, ngspice

QUANTITIES = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdss", "sfl", "sid")

# PSP reports these as signed charges' derivatives or signed currents
MAGNITUDES = ("ids", "vth", "vdss", "cgd")

DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "instance": "n.xdut.nsg13_hv_nmos"},
    "sg13_hv_pmos": {"polarity": -1, "instance": "n.xdut.nsg13_hv_pmos"},
}


class SweepError(RuntimeError):
    pass


def read_plan(path):
    with open(path, "rb") as handle:
        plan = tomllib.load(handle)["gmid"]
    for key in ("devices", "corners", "temperatures", "lengths_um", "vds", "vsb", "vgs_max", "vgs_step", "width_um", "fingers"):
        if key not in plan:
            raise SweepError(f"{path} has no gmid.{key}")
    return plan


def deck(model, corner, temp, l_um, plan):
    if model not in DEVICES:
        raise SweepError(f"unknown device {model}")
    kit.mos_lib(corner)
    template = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined,
    ).get_template("sweep.sp.j2")
    return template.render(
        model=model,
        corner=corner,
        temp=temp,
        l_um=l_um,
        w_um=plan["width_um"],
        ng=plan["fingers"],
        polarity=DEVICES[model]["polarity"],
        device=DEVICES[model]["instance"],
        quantities=QUANTITIES,
        vds_list=plan["vds"],
        vsb_list=plan["vsb"],
        vgs_max=plan["vgs_max"],
        vgs_step=plan["vgs_step"],
    )


def sweep_one(job):
    model, corner, temp, l_um, plan, folder = job
    ngspice.run(deck(model, corner, temp, l_um, plan), folder, name="sweep")
    vgs_count = int(round(plan["vgs_max"] / plan["vgs_step"])) + 1
    block = np.zeros((len(QUANTITIES), len(plan["vds"]), len(plan["vsb"]), vgs_count))
    for vsb_index, vds_index in itertools.product(range(len(plan["vsb"])), range(len(plan["vds"]))):
        path = Path(folder) / f"sweep_{vsb_index}_{vds_index}.txt"
        data = np.loadtxt(path)
        if data.shape != (vgs_count, 2 * len(QUANTITIES)):
            raise SweepError(f"{path} holds {data.shape}, expected {(vgs_count, 2 * len(QUANTITIES))}")
        block[:, vds_index, vsb_index, :] = data[:, 1::2].T
    return block


def build(model, plan, run_root, workers=None):
    corners, temps, lengths = plan["corners"], plan["temperatures"], plan["lengths_um"]
    jobs = []
    for corner, temp, l_um in itertools.product(corners, temps, lengths):
        folder = Path(run_root) / model / f"{corner}_{temp}C_L{l_um}"
        jobs.append((model, corner, temp, l_um, plan, folder))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        blocks = list(pool.map(sweep_one, jobs))

    shape = (len(corners), len(temps), len(lengths), len(plan["vds"]), len(plan["vsb"]), blocks[0].shape[-1])
    table = {q: np.zeros(shape) for q in QUANTITIES}
    for (corner, temp, l_um), block in zip(itertools.product(corners, temps, lengths), blocks):
        index = (corners.index(corner), temps.index(temp), lengths.index(l_um))
        for number, q in enumerate(QUANTITIES):
            values = block[number]
            table[q][index] = np.abs(values) if q in MAGNITUDES else values
    width = plan["width_um"]
    return {
        "device": model,
        "corners": np.array(corners),
        "temperatures": np.array(temps, dtype=float),
        "lengths_um": np.array(lengths, dtype=float),
        "vds": np.array(plan["vds"], dtype=float),
        "vsb": np.array(plan["vsb"], dtype=float),
        "vgs": np.arange(shape[-1]) * plan["vgs_step"],
        "width_um": np.array(width),
        **{q: table[q] for q in QUANTITIES},
    }


def main():
    parser = argparse.ArgumentParser(description="sweep the hv devices into gm/ID tables")
    parser.add_argument("plan", help="design TOML with a [gmid] table")
    parser.add_argument("output", help="folder for DEVICE.npz")
    parser.add_argument("--runs", default="build/runs/gmid")
    parser.add_argument("--workers", type=int)
    args = parser.parse_args()
    plan = read_plan(args.plan)
    Path(args.output).mkdir(parents=True, exist_ok=True)
    for model in plan["devices"]:
        table = build(model, plan, args.runs, args.workers)
        np.savez_compressed(Path(args.output) / f"{model}.npz", **table)
        print(f"{model}: {table['ids'].shape} points written to {args.output}/{model}.npz")


if __name__ == "__main__":
    main()
