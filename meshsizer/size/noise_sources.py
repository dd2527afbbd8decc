"""Input-referred noise sources of the sndr testbench: kT/C of both integrators and the OTA's thermal and
flicker noise from .noise at every point that the SNDR rows are held at, as fixed-seed sequences."""

import argparse
import itertools
import json
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from meshsizer import kit, ngspice, sizing_file, spec
from meshsizer.dsm import noise_sequence
from meshsizer.netlist import render
from meshsizer.size import ota_noise

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
PLAN_KEYS = ("figure", "seeds")
# The white terms, kT/C of int1 and the OTA's sampled thermal noise, share one unit sequence, because
# the sum of two independent white noises is white with the sum of their variances. The flicker
# sequence takes the white one's phases a quarter turn on, and int2's kT/C, a hundredth of the
# in-band noise, has phases of its own.
SEQUENCES = ("white", "ktc_int2")


class NoiseSourceError(RuntimeError):
    pass


def read_plan(design_path):
    try:
        targets = spec.load(design_path, {"noise_sources": PLAN_KEYS, "noise": ("limits", "white_hz")})
        specification = spec.limits(targets["noise"]["limits"])
    except spec.SpecError as error:
        raise NoiseSourceError(str(error)) from None
    plan = targets["noise_sources"]
    seeds = plan["seeds"]
    if not isinstance(seeds, dict) or set(seeds) != set(SEQUENCES):
        raise NoiseSourceError(f"{design_path}: [noise_sources] seeds must name exactly {', '.join(SEQUENCES)}")
    for name, seed in seeds.items():
        if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
            raise NoiseSourceError(f"{design_path}: seed {name} = {seed!r} is not a whole number")
    if len(set(seeds.values())) != len(seeds):
        raise NoiseSourceError(f"{design_path}: two sequences share a seed, so they would not be independent")
    return {"figure": plan["figure"], "seeds": seeds, "white_hz": targets["noise"]["white_hz"],
            "points": points_of(specification, plan["figure"])}


def points_of(specification, figure):
    """Every corner, supply and temperature that a row on the figure is held at."""
    rows = [row for row in specification["rows"].values() if row.get("figure") == figure]
    if not rows:
        raise NoiseSourceError(f"no row of the specification holds {figure}")
    found = {}
    for row in rows:
        names = row.get("corners", list(specification["corners"]))
        for name in names:
            corner = specification["corners"].get(name)
            if corner is None:
                raise NoiseSourceError(f"row {row['name']} names corner {name}, which the specification lacks")
            at = row.get("at", {})
            vdds = listed(at.get("vdd", corner["vdd"]))
            temps = listed(at.get("temp", corner["temp"]))
            for vdd, temp in itertools.product(vdds, temps):
                key = f"{name}_{vdd:g}V_{temp:g}C"
                found[key] = {"name": key, "corner": name, "process": corner["process"], "vdd": vdd, "temp_c": temp,
                              "cap": corner.get("cap", "typ")}
    for point in found.values():
        kit.mos_lib(point["process"])
    return sorted(found.values(), key=lambda point: (point["temp_c"], point["corner"], point["vdd"]))


def listed(value):
    return value if isinstance(value, list) else [value]


def read_capacitors(path):
    sizing = sizing_file.read_json(path, ("capacitance_f", "coefficients"), NoiseSourceError)
    for key in ("cs1", "ci1", "cs2", "cdac2"):
        value = sizing["capacitance_f"].get(key)
        if not isinstance(value, (int, float)) or not value > 0:
            raise NoiseSourceError(f"{path}: capacitance {key} = {value!r} is not a positive number")
    if not sizing["coefficients"].get("a1", 0) > 0:
        raise NoiseSourceError(f"{path}: coefficient a1 is missing or not positive")
    return sizing


def read_bench(path):
    bench = sizing_file.read_json(path, ("bench",), NoiseSourceError)["bench"]
    for key in ("clocks", "period_s", "band_hz"):
        if key not in bench:
            raise NoiseSourceError(f"{path}: the bench has no {key}")
    return bench


def spectrum_of(point):
    """The OTA's input noise density at a point, checked."""
    frequency = np.asarray(point.get("frequency_hz", []), dtype=float)
    density = np.asarray(point.get("density_v2_hz", []), dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or len(frequency) < 2:
        raise NoiseSourceError(f"{point.get('name', '?')}: the noise spectrum needs two equal columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))) or np.any(density <= 0):
        raise NoiseSourceError(f"{point.get('name', '?')}: the noise spectrum holds a value that is not finite and positive")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseSourceError(f"{point.get('name', '?')}: the noise spectrum's frequencies are not rising")
    return frequency, density


def white_density(frequency, density, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise NoiseSourceError(f"{at_hz:g} Hz lies outside the noise spectrum")
    return float(np.exp(np.interp(np.log(at_hz), np.log(frequency), np.log(density))))


def flicker_density(frequency, density, white):
    return np.maximum(density - white, 0.0)


def band_bins(bench):
    """The record's bins inside the band, from bin 1."""
    step = 1 / (bench["clocks"] * bench["period_s"])
    return np.arange(1, int(math.floor(bench["band_hz"] / step + 1e-9)) + 1) * step, step


def terms_at(point, capacitors, bench, white_hz):
    """The variance a clock of each white source, and the in-band power of the flicker source, at one point."""
    frequency, density = spectrum_of(point)
    kt = BOLTZMANN * (point["temp_c"] + KELVIN)
    scale = kit.mim_density(point["cap"]) / kit.mim_density("typ")
    cs1, cs2, cdac2 = (capacitors["capacitance_f"][key] * scale for key in ("cs1", "cs2", "cdac2"))
    a1 = capacitors["coefficients"]["a1"]
    white = white_density(frequency, density, white_hz)
    bins, step = band_bins(bench)
    flicker = np.exp(np.interp(np.log(bins), np.log(frequency), np.log(np.maximum(flicker_density(frequency, density, white), 1e-300))))
    for name in ("gm_input_s", "cin_input_f"):
        if not isinstance(point.get(name), (int, float)) or not point[name] > 0:
            raise NoiseSourceError(f"{point['name']}: {name} is missing or not positive")
    rate = 1 / bench["period_s"]
    return {
        # both phases, both sides
        "ktc_int1": 4 * kt / cs1,
        # at int2's input, referred to the modulator's input through (1 - 1/z) / a1
        "ktc_int2": 4 * kt * (cs2 + cdac2) / cs2**2 / a1**2,
        # sampled once a clock with the bandwidth of phase 2, gm / (4 (Cs1 + Cin))
        "ota_thermal": white * point["gm_input_s"] / (4 * (cs1 + point["cin_input_f"])),
        "ota_flicker": float(np.sum(flicker * step)),
        "ota_white": white * rate / 2,
        "white_v2_hz": white,
    }


def envelope(points):
    """For each temperature, the OTA's noise at the point that gives the most of each term.

    The testbench's deck reads its temperature and the MIM corner's area capacitance, but it cannot
    tell the process corner, so the OTA's terms take the largest over the points at a temperature.
    The thermal term is carried as S gm / 4 with its point's Cin, because the deck divides by
    Cs1 + Cin at its own MIM corner."""
    found = {}
    for point in points:
        entry = found.setdefault(point["temp_c"], {"temp_c": point["temp_c"]})
        terms = point["terms"]
        candidates = {
            "ota_thermal": (terms["white_v2_hz"] * point["gm_input_s"] / 4, {"cin_f": point["cin_input_f"]}),
            "ota_flicker": (terms["ota_flicker"], {}),
            "ota_white": (terms["ota_white"], {}),
        }
        for term, (value, extra) in candidates.items():
            if term not in entry or value > entry[term]["value"]:
                entry[term] = {"value": value, "point": point["name"], **extra}
    return [found[temp] for temp in sorted(found)]


def flicker_shape(point, bench, seed):
    """The flicker sequence of a point's spectrum, scaled to unit power in the band's bins, on the white
    sequence's phases turned a quarter."""
    frequency, density = spectrum_of(point)
    white = white_density(frequency, density, point["white_hz"])
    rate = 1 / bench["period_s"]
    sequence = noise_sequence.shaped(bench["clocks"], rate, frequency, flicker_density(frequency, density, white), seed,
                                     quarter=True)
    power = noise_sequence.band_power(sequence, rate, 0.5 / (bench["clocks"] * bench["period_s"]), bench["band_hz"])
    if not power > 0:
        raise NoiseSourceError(f"{point['name']}: the spectrum holds no flicker noise in the band")
    return sequence / math.sqrt(power)


def sequences(plan, bench, shape_point):
    """The unit sequences: white, flicker on the white one's phases turned a quarter, and differenced white."""
    clocks, seeds = bench["clocks"], plan["seeds"]
    try:
        return {
            "white": noise_sequence.white(clocks, seeds["white"]),
            "ota_flicker": flicker_shape(shape_point, bench, seeds["white"]),
            "ktc_int2": noise_sequence.differenced(noise_sequence.white(clocks, seeds["ktc_int2"])),
        }
    except noise_sequence.SequenceError as error:
        raise NoiseSourceError(str(error)) from None


def simulate(plan, ota_plan, sizing_path, netlist_path, run_root, workers=None):
    jobs = [(ota_plan, {**point, "rows": {}}, sizing_path, netlist_path, Path(run_root) / point["name"])
            for point in plan["points"]]
    with ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(ota_noise.simulate, jobs))


def build(plan, capacitors, bench, simulated):
    points = []
    for point in simulated:
        point = {**point, "white_hz": plan["white_hz"]}
        point["terms"] = terms_at(point, capacitors, bench, plan["white_hz"])
        points.append(point)
    typical = [point for point in points if point["process"] == "tt" and point["temp_c"] == 27]
    if not typical:
        raise NoiseSourceError("no point at tt and 27 C gives the flicker sequence its shape")
    units = sequences(plan, bench, typical[0])
    cs = capacitors["capacitance_f"]
    a1 = capacitors["coefficients"]["a1"]
    top = envelope(points)
    return {
        "clocks": bench["clocks"],
        "period_s": bench["period_s"],
        "band_hz": bench["band_hz"],
        "seeds": plan["seeds"],
        "flicker_shape_point": typical[0]["name"],
        "mim_density_typ": kit.mim_density("typ"),
        "cs1_typ_f": cs["cs1"],
        "ci1_typ_f": cs["ci1"],
        # kT/C a clock is the coefficient squared times T, over the corner's share of the typical density
        "ktc": {
            "ktc_int1": math.sqrt(4 * BOLTZMANN / cs["cs1"]),
            "ktc_int2": math.sqrt(4 * BOLTZMANN * (cs["cs2"] + cs["cdac2"]) / cs["cs2"] ** 2) / a1,
        },
        "envelope": top,
        "points": [{key: point[key] for key in ("name", "corner", "process", "vdd", "temp_c", "cap", "gm_input_s",
                                                 "cin_input_f", "terms")} for point in points],
        "spectra": {point["name"]: {"frequency_hz": point["frequency_hz"], "density_v2_hz": point["density_v2_hz"]}
                    for point in points},
        "sequences": {name: sequence.tolist() for name, sequence in units.items()},
    }


def main():
    parser = argparse.ArgumentParser(description="size the sndr testbench's input-referred noise sources")
    parser.add_argument("design")
    parser.add_argument("capacitors")
    parser.add_argument("modulator", help="the modulator's sizing, for the bench's clock and record")
    parser.add_argument("sizing", help="the OTA's sizing")
    parser.add_argument("netlist", help="the OTA's netlist")
    parser.add_argument("output")
    parser.add_argument("--runs", default="build/runs/noise_sources")
    args = parser.parse_args()
    try:
        plan = read_plan(args.design)
        ota_plan = ota_noise.read_plan(args.design)
        capacitors = read_capacitors(args.capacitors)
        bench = read_bench(args.modulator)
        result = build(plan, capacitors, bench, simulate(plan, ota_plan, args.sizing, args.netlist, args.runs))
    except (NoiseSourceError, ota_noise.OtaNoiseError, ngspice.SimulationError, render.NetlistError, kit.KitError) as error:
        raise SystemExit(f"noise sources: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result) + "\n")
    for entry in result["envelope"]:
        print(f"noise sources at {entry['temp_c']:g} C: OTA S gm / 4 {entry['ota_thermal']['value']:.3g} V2 S/Hz "
              f"({entry['ota_thermal']['point']}), flicker {entry['ota_flicker']['value']:.3g} V2 in band "
              f"({entry['ota_flicker']['point']})")


if __name__ == "__main__":
    main()
