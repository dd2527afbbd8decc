"""DC sweeps of the hv devices in batch ngspice, collected into one table per device."""

import argparse
import datetime
import itertools
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from meshsizer import kit, ngspice, spec

OPERATING_POINT = ("ids", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdss")

# drain current noise densities from .noise, in A^2/Hz
NOISE = ("noise_low", "noise_high")

QUANTITIES = OPERATING_POINT + NOISE

# PSP reports these as signed charges' derivatives or signed currents
MAGNITUDES = ("ids", "vth", "vdss", "cgd")

DEVICES = {
    "sg13_hv_nmos": {"polarity": 1, "instance": "n.xdut.nsg13_hv_nmos"},
    "sg13_hv_pmos": {"polarity": -1, "instance": "n.xdut.nsg13_hv_pmos"},
}


class SweepError(RuntimeError):
    pass


PLAN_KEYS = ("devices", "corners", "temperatures", "lengths_um", "vds", "vsb", "vgs_max", "vgs_step", "width_um", "fingers",
             "noise_vgs_step", "noise_low_hz", "noise_high_hz")


def read_plan(path):
    try:
        targets = spec.load(path, {"gmid": PLAN_KEYS})
    except spec.SpecError as error:
        raise SweepError(str(error)) from None
    plan = targets["gmid"]
    plan["kit"] = targets["kit"]["name"]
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
        quantities=OPERATING_POINT,
        noise_vgs=noise_grid(plan),
        noise_low_hz=plan["noise_low_hz"],
        noise_high_hz=plan["noise_high_hz"],
        vds_list=plan["vds"],
        vsb_list=plan["vsb"],
        vgs_max=plan["vgs_max"],
        vgs_step=plan["vgs_step"],
    )


def vgs_grid(plan):
    return np.arange(int(round(plan["vgs_max"] / plan["vgs_step"])) + 1) * plan["vgs_step"]


def noise_grid(plan):
    return np.arange(int(round(plan["vgs_max"] / plan["noise_vgs_step"])) + 1) * plan["noise_vgs_step"]


def read_block(path, rows, columns):
    if not path.is_file():
        raise SweepError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape != (rows, columns):
        raise SweepError(f"{path} holds {data.shape}, expected {(rows, columns)}")
    return data


def sweep_one(job):
    model, corner, temp, l_um, plan, folder = job
    folder = Path(folder)

    # the noise files are appended to, so a run starts from an empty folder
    if folder.exists():
        for old in folder.glob("*.txt"):
            old.unlink()
    ngspice.run(deck(model, corner, temp, l_um, plan), folder, name="sweep")

    vgs, noise_vgs = vgs_grid(plan), noise_grid(plan)
    decades = round(np.log10(plan["noise_high_hz"] / plan["noise_low_hz"])) + 1
    block = np.zeros((len(QUANTITIES), len(plan["vds"]), len(plan["vsb"]), len(vgs)))
    for vsb_index, vds_index in itertools.product(range(len(plan["vsb"])), range(len(plan["vds"]))):
        data = read_block(folder / f"sweep_{vsb_index}_{vds_index}.txt", len(vgs), 2 * len(OPERATING_POINT))
        block[: len(OPERATING_POINT), vds_index, vsb_index, :] = data[:, 1::2].T

        # Noise is simulated on a coarser VGS grid and brought onto the fine one in its logarithm.
        noise = read_block(folder / f"noise_{vsb_index}_{vds_index}.txt", len(noise_vgs) * decades, 2)
        spectrum = noise[:, 1].reshape(len(noise_vgs), decades) ** 2
        for number, column in ((0, 0), (1, decades - 1)):
            logarithm = np.log(np.maximum(spectrum[:, column], 1e-60))
            block[len(OPERATING_POINT) + number, vds_index, vsb_index, :] = np.exp(np.interp(vgs, noise_vgs, logarithm))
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
        "kit": plan["kit"],
        "run": run_name(),
        "corners": np.array(corners),
        "temperatures": np.array(temps, dtype=float),
        "lengths_um": np.array(lengths, dtype=float),
        "vds": np.array(plan["vds"], dtype=float),
        "vsb": np.array(plan["vsb"], dtype=float),
        "vgs": vgs_grid(plan),
        "noise_hz": np.array([plan["noise_low_hz"], plan["noise_high_hz"]], dtype=float),
        "width_um": np.array(width),
        **{q: table[q] for q in QUANTITIES},
    }


def run_name():
    """Which run made the table, for the charts and documents that quote it."""
    version = subprocess.run(["ngspice", "--version"], capture_output=True, text=True).stdout
    simulator = next((line.strip("* \n") for line in version.splitlines() if "ngspice-" in line), "ngspice")
    simulator = simulator.split(":")[0].strip()
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    return f"make tables, {stamp}, {simulator}"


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
