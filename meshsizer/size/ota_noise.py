"""Input-referred noise spectrum of the sized OTA at each point of the noise budget, from ngspice .noise."""

import argparse
import json
import re
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from meshsizer import kit, ngspice, spec
from meshsizer.netlist import render

NOISE_KEYS = ("limits", "points", "low_hz", "high_hz", "points_per_decade", "flicker_low_hz")
POINT_KEYS = ("name", "corner", "rows")

# in-band output noise of each device's flicker source, in rms volts, as the noise summary prints it
FLICKER = re.compile(r"^onoise_total_n\.xdut\.(\w+)\.n\w+_flicker\s*=\s*([-+0-9.eE]+)\s*$", re.M)


class OtaNoiseError(RuntimeError):
    pass


def read_plan(path):
    try:
        targets = spec.load(path, {"noise": NOISE_KEYS})
        specification = spec.limits(targets["noise"]["limits"])
    except spec.SpecError as error:
        raise OtaNoiseError(str(error)) from None
    plan = targets["noise"]
    plan["points"] = [resolve(point, specification, path) for point in plan["points"]]
    plan["pmos"] = targets["kit"]["pmos"]
    plan["band_hz"] = targets["clock"]["band_hz"]
    return plan


def resolve(point, specification, path):
    """A budget point with the process, supply, temperature and MIM corner of its specification corner."""
    for key in POINT_KEYS:
        if key not in point:
            raise OtaNoiseError(f"noise point {point.get('name', '?')} in {path} has no {key}")
    corner = specification["corners"].get(point["corner"])
    if corner is None:
        raise OtaNoiseError(f"noise point {point['name']} names corner {point['corner']}, which the specification lacks")
    for row in point["rows"]:
        if row not in specification["rows"] or "min" not in specification["rows"][row]:
            raise OtaNoiseError(f"noise point {point['name']} names row {row}, which has no minimum in the specification")
    kit.mos_lib(corner["process"])
    return {
        "name": point["name"],
        "corner": corner["name"],
        "process": corner["process"],
        "vdd": corner["vdd"],
        "temp_c": point.get("temp_c", corner["temp"]),
        "cap": corner.get("cap", "typ"),
        "rows": {row: specification["rows"][row]["min"] for row in point["rows"]},
    }


def flicker_shares(text):
    """Each device's share of the in-band flicker power. The summary prints rms volts, so the shares are
    of their squares."""
    flicker = {match.group(1): float(match.group(2)) ** 2 for match in FLICKER.finditer(text)}
    total = sum(flicker.values())
    if not flicker or total <= 0:
        raise OtaNoiseError("no in-band flicker noise of its devices was printed")
    return {device: value / total for device, value in sorted(flicker.items())}


def simulate(job):
    plan, point, sizing_path, netlist_path, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "ota_noise.sp"
    render.bench(
        "ota_noise", sizing_path, deck,
        standalone=True, models=kit.mos_lib(point["process"]), cell_netlist=Path(netlist_path).resolve(),
        temp=point["temp_c"], vdd=point["vdd"], pmos=plan["pmos"],
        low_hz=plan["low_hz"], high_hz=plan["high_hz"], points_per_decade=plan["points_per_decade"],
        band_low_hz=plan["flicker_low_hz"], band_high_hz=plan["band_hz"],
    )
    text = ngspice.run(deck.read_text(), folder, name="ota_noise")
    figures = ngspice.figures(text)
    for name in ("vout_diff", "gm_input", "cin_input"):
        if name not in figures:
            raise OtaNoiseError(f"{deck} printed no {name}")
    spectrum_path = folder / "inoise.txt"
    if not spectrum_path.is_file():
        raise OtaNoiseError(f"{spectrum_path} was not written")
    data = np.loadtxt(spectrum_path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise OtaNoiseError(f"{spectrum_path} does not hold a noise spectrum")
    try:
        shares = flicker_shares(text)
    except OtaNoiseError as error:
        raise OtaNoiseError(f"{deck}: {error}") from None
    return {
        **point,
        "flicker_share": shares,
        "gm_input_s": figures["gm_input"],
        "cin_input_f": figures["cin_input"],
        "vout_diff_v": figures["vout_diff"],
        "frequency_hz": data[:, 0].tolist(),
        "density_v2_hz": (data[:, 1] ** 2).tolist(),
    }


def build(plan, sizing_path, netlist_path, run_root, workers=None):
    jobs = [(plan, point, sizing_path, netlist_path, Path(run_root) / point["name"]) for point in plan["points"]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return {"points": list(pool.map(simulate, jobs))}


def main():
    parser = argparse.ArgumentParser(description="simulate the OTA's input-referred noise at the noise budget's points")
    parser.add_argument("design")
    parser.add_argument("sizing")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--runs", default="build/runs/ota_noise")
    args = parser.parse_args()
    try:
        result = build(read_plan(args.design), args.sizing, args.netlist, args.runs)
    except (OtaNoiseError, ngspice.SimulationError, render.NetlistError) as error:
        raise SystemExit(f"ota noise: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result) + "\n")
    for point in result["points"]:
        print(f"ota noise at {point['name']}: gm {point['gm_input_s'] * 1e6:.1f} uS, {len(point['frequency_hz'])} points")


if __name__ == "__main__":
    main()
