"""The static case: the OTA in unity feedback with the testbench's noise sources at its input, whose
transient output in a band is held against .noise of the same circuit over that band."""

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from meshsizer import kit, ngspice, sizing_file
from meshsizer.check import crosssim
from meshsizer.dsm import noise_sequence
from meshsizer.netlist import render

# Power may differ from .noise by this share either way. The sequence puts each bin's density times
# the bin width where .noise integrates, 3 % apart for 1/f over the 16 bins of the band, and the
# sources are the largest over the corners at a temperature, a few percent above the point's own.
TOLERANCE = 0.15
SETTINGS = {"warmup": 8, "sample_before": 2e-8, "tmax": 2.5e-8, "reltol": 1e-6, "vntol": 1e-9,
            "points_per_decade": 50}


class StaticError(RuntimeError):
    pass


def bands_of(noise):
    """The signal band from the record's first bin, where flicker noise rules, and a band of white noise
    well inside the OTA's closed-loop bandwidth."""
    step = 1 / (len(noise["sequences"]["white"]) * noise["period_s"])
    rate = 1 / noise["period_s"]
    return [
        {"name": "signal", "low_hz": 0.5 * step, "high_hz": noise["band_hz"] + 0.5 * step},
        {"name": "white", "low_hz": rate / 16, "high_hz": rate / 4},
    ]


def points_of(noise):
    """The typical point, and at every other temperature the point that sets the flicker source."""
    chosen = []
    for entry in noise["envelope"]:
        name = entry["ota_flicker"]["point"]
        point = next((point for point in noise["points"] if point["name"] == name), None)
        if point is None:
            raise StaticError(f"the envelope names point {name}, which the sources do not hold")
        chosen.append(point)
    return chosen


def compare(name, transient, simulated):
    """One band: the transient's power over .noise's."""
    if not all(isinstance(value, float) and np.isfinite(value) for value in (transient, simulated)) or simulated <= 0:
        return {"band": name, "transient_v2": transient, "noise_v2": simulated, "pass": False, "error": "not simulated"}
    ratio = transient / simulated
    return {"band": name, "transient_v2": transient, "noise_v2": simulated, "ratio": ratio,
            "pass": abs(ratio - 1) <= TOLERANCE}


def read_samples(path, count):
    """The last whole period of the differential output and of the played noise."""
    path = Path(path)
    if not path.is_file():
        raise StaticError(f"{path} was not written")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as reason:
        raise StaticError(f"{path} cannot be read: {reason}") from None
    if data.shape[1] != 3 or len(data) < count or not np.all(np.isfinite(data)):
        raise StaticError(f"{path} holds {data.shape}, not {count} finite rows of time, output and source")
    return data[-count:, 1], data[-count:, 2]


def simulate(job):
    noise, point, sizing_path, netlist_path, folder = job
    folder = Path(folder)
    deck = folder / "noise_static.sp"
    render.bench("noise_static", sizing_path, deck, models=kit.mos_lib(point["process"]),
                 cell_netlist=Path(netlist_path).resolve(), temp=point["temp_c"], vdd=point["vdd"], noise=noise,
                 bands=bands_of(noise), **SETTINGS)
    figures = ngspice.figures(ngspice.run(deck.read_text(), folder, name="noise_static"))
    count = len(noise["sequences"]["white"])
    output, played = read_samples(folder / "noise_static.txt", count)
    rate = 1 / noise["period_s"]
    rows = []
    for band in bands_of(noise):
        transient = noise_sequence.band_power(output - np.mean(output), rate, band["low_hz"], band["high_hz"])
        source = noise_sequence.band_power(played, rate, band["low_hz"], band["high_hz"])
        row = compare(band["name"], transient, figures.get(f"noise_{band['name']}_v2"))
        rows.append({**row, "played_v2": source, "low_hz": band["low_hz"], "high_hz": band["high_hz"]})
    return {"point": point["name"], "process": point["process"], "vdd": point["vdd"], "temp_c": point["temp_c"],
            "rows": rows}


def fold(job):
    """The OTA's sampled thermal noise: the budget's S gm / (4 (Cs1 + Cin)) at tt against the noise at
    int1's summing nodes in phase 2, integrated from 1 kHz, where flicker noise adds about 1 %."""
    noise, point, sizing_path, netlist_path, folder = job
    deck = Path(folder) / "noise_fold.sp"
    render.bench("noise_fold", sizing_path, deck, models=kit.mos_lib(point["process"]),
                 cell_netlist=Path(netlist_path).resolve(), temp=point["temp_c"], vdd=point["vdd"],
                 cs1=noise["cs1_typ_f"], ci1=noise["ci1_typ_f"], low_hz=1e3, high_hz=1e10,
                 points_per_decade=SETTINGS["points_per_decade"])
    figures = ngspice.figures(ngspice.run(deck.read_text(), folder, name="noise_fold"))
    row = crosssim.compare("sampled_thermal_v2", point["terms"]["ota_thermal"], figures.get("summing_v2"))
    return {"point": point["name"], **row}


def check(noise_path, sizing_path, netlist_path, run_root, workers=None):
    noise = render.read_noise(noise_path)
    for key in ("points", "period_s", "band_hz"):
        if key not in noise:
            raise StaticError(f"{noise_path} has no {key}")
    if "ci1_typ_f" not in noise:
        raise StaticError(f"{noise_path} has no ci1_typ_f")
    chosen = points_of(noise)
    jobs = [(noise, point, sizing_path, netlist_path, Path(run_root) / point["name"]) for point in chosen]
    typical = next(point for point in chosen if point["process"] == "tt")
    with ProcessPoolExecutor(max_workers=workers) as pool:
        folded = pool.submit(fold, (noise, typical, sizing_path, netlist_path, Path(run_root) / "fold"))
        return list(pool.map(simulate, jobs)), folded.result()


def report(results, folded, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps({"tolerance": TOLERANCE, "points": results, "fold": folded}, indent=1) + "\n")
    verdict = "pass" if folded["pass"] else "FAIL"
    print(f"noise fold {folded['point']}: predicted {folded['predicted']:.4g} V2, summing nodes "
          f"{folded['simulated']} V2, {verdict}")
    passed = folded["pass"]
    for result in results:
        for row in result["rows"]:
            verdict = "pass" if row["pass"] else "FAIL"
            print(f"noise static {result['point']} {row['band']}: transient {row['transient_v2']:.4g} V2, "
                  f".noise {row['noise_v2']:.4g} V2, ratio {row.get('ratio', float('nan')):.3f}, {verdict}")
            passed &= row["pass"]
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(description="hold the played noise sources against .noise in unity feedback")
    parser.add_argument("noise", help="build/sizing/noise_sources.json")
    parser.add_argument("sizing", help="the OTA's sizing")
    parser.add_argument("netlist", help="the OTA's netlist")
    parser.add_argument("report")
    parser.add_argument("--runs", default="build/runs/noise_static")
    args = parser.parse_args(argv)
    try:
        results, folded = check(args.noise, args.sizing, args.netlist, args.runs)
    except (StaticError, ngspice.SimulationError, render.NetlistError, sizing_file.SizingFileError,
            noise_sequence.SequenceError) as error:
        print(f"noise static: {error}", file=sys.stderr)
        return 1
    return 0 if report(results, folded, args.report) else 1


if __name__ == "__main__":
    sys.exit(main())
