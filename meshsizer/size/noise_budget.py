"""In-band noise budget of the modulator and the smallest sampling capacitor of int1 that meets it."""

import argparse
import json
import math
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

from meshsizer import kit, sizing_file, spec
from meshsizer.dsm import fft, model
from meshsizer.size import ratios

BOLTZMANN = 1.380649e-23

BUDGET_KEYS = ("margin_db", "level_dbfs", "flicker_low_hz", "white_hz", "quantization_clocks",
               "quantization_bins", "quantization_phases")

# bounds of the search for Cs1
SMALLEST_F, LARGEST_F = 1e-15, 1e-9


class BudgetError(RuntimeError):
    pass


def read_inputs(design_path, model_path, noise_path):
    try:
        targets = spec.load(design_path, {"noise": BUDGET_KEYS, "capacitors": ("cs1_units", "cdac2_units"),
                                          "model": ("warmup", "dither_rms", "seed")})
    except spec.SpecError as error:
        raise BudgetError(str(error)) from None
    loop = read_json(model_path, "coefficients")
    noise = read_json(noise_path, "points")
    if not noise["points"]:
        raise BudgetError(f"{noise_path} holds no noise points")
    return targets, loop, noise


def read_json(path, key):
    return sizing_file.read_json(path, (key,), BudgetError)


def signal_power(targets):
    reference = targets["references"]["vrefp"] - targets["references"]["vrefn"]
    amplitude = reference * 10 ** (targets["noise"]["level_dbfs"] / 20)
    return amplitude**2 / 2


def quantization(targets, coefficients):
    """In-band noise of the ideal loop at the budget's level, averaged in power over several records."""
    budget, settings = targets["noise"], targets["model"]
    reference = targets["references"]["vrefp"] - targets["references"]["vrefn"]
    loop = model.Loop(a1=coefficients["a1"], b1=coefficients["b1"], a2=coefficients["a2"], b2=coefficients["b2"],
                      reference=reference, noise_rms=settings["dither_rms"], seed=settings["seed"])
    clocks, warmup = budget["quantization_clocks"], settings["warmup"]
    amplitude = reference * 10 ** (budget["level_dbfs"] / 20)
    records = []
    for signal_bin in budget["quantization_bins"]:
        for phase in range(budget["quantization_phases"]):
            u = model.tone(clocks, signal_bin, amplitude, warmup, 2 * np.pi * phase / budget["quantization_phases"])
            bits = model.second_order(u, loop) * reference
            figures = fft.sndr(bits[warmup:], signal_bin, targets["clock"]["band_hz"], targets["clock"]["frequency_hz"])
            records.append({"bin": signal_bin, "phase": phase, "sqnr_db": figures["sndr_db"]})
    power = signal_power(targets) * float(np.mean([10 ** (-row["sqnr_db"] / 10) for row in records]))
    return {"power_v2": power, "sqnr_db": 10 * math.log10(signal_power(targets) / power), "records": records}


def white_density(point, frequency):
    spectrum = np.asarray(point["density_v2_hz"])
    frequencies = np.asarray(point["frequency_hz"])
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise BudgetError(f"{frequency:g} Hz lies outside the noise spectrum of {point['name']}")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(spectrum))))


def flicker_in_band(point, low, high, white):
    """In-band noise of the OTA above its white floor, which sampling does not fold."""
    frequencies = np.asarray(point["frequency_hz"])
    if not frequencies[0] <= low < high <= frequencies[-1]:
        raise BudgetError(f"the band {low:g} to {high:g} Hz lies outside the noise spectrum of {point['name']}")
    grid = np.geomspace(low, high, 400)
    density = np.exp(np.interp(np.log(grid), np.log(frequencies), np.log(np.asarray(point["density_v2_hz"]))))
    return float(np.trapezoid(np.maximum(density - white, 0), grid))


def terms(targets, coefficients, point, cs1, quantization_power):
    """Every in-band noise power at one point, referred to the input in differential V^2."""
    budget, capacitors = targets["noise"], targets["capacitors"]
    osr = targets["derived"]["osr"]
    kt = BOLTZMANN * (point["temp_c"] + 273.15)
    units = ratios.unit_counts(coefficients, capacitors["cs1_units"], capacitors["cdac2_units"])
    scale = kit.mim_density(point["cap"]) / kit.mim_density("typ")
    sampling = cs1 * scale
    cs2 = cs1 * units["cs2"] / units["cs1"] * scale
    cdac2 = cs1 * units["cdac2"] / units["cs1"] * scale
    white = white_density(point, budget["white_hz"])
    band = targets["clock"]["band_hz"]

    # The OTA's thermal noise is sampled once a clock with the closed-loop bandwidth of phase 2.
    # With Ci1 in series with Cs1 and the input capacitance as the load, S gm / (4 (Cs1 + Cin))
    # is left, whatever Ci1 is. Any other load only lowers it.
    ota_sampled = white * point["gm_input_s"] / (4 * (sampling + point["cin_input_f"]))

    # int2's noise reaches the input through the first-order difference of int1, divided by a1
    shaping = (math.pi / osr) ** 2 / 3 / coefficients["a1"] ** 2
    return {
        "ktc_int1": 4 * kt / (sampling * osr),
        "ota_thermal": ota_sampled / osr,
        "ota_flicker": flicker_in_band(point, budget["flicker_low_hz"], band, white),
        "ktc_int2": 4 * kt * (cs2 + cdac2) / cs2**2 / osr * shaping,
        "quantization": quantization_power,
    }


def snr(targets, coefficients, point, cs1, quantization_power):
    noise = sum(terms(targets, coefficients, point, cs1, quantization_power).values())
    return 10 * math.log10(signal_power(targets) / noise)


def required_snr(targets, point):
    if not point["rows"]:
        return None
    return max(point["rows"].values()) + targets["noise"]["margin_db"]


def smallest_cs1(targets, coefficients, points, quantization_power):
    """The smallest Cs1 that holds every point's rows with the margin, and the point that sets it."""
    best, binding = SMALLEST_F, None
    for point in points:
        needed = required_snr(targets, point)
        if needed is None:
            continue

        def shortfall(cs1):
            return snr(targets, coefficients, point, cs1, quantization_power) - needed

        if shortfall(LARGEST_F) < 0:
            floor = snr(targets, coefficients, point, LARGEST_F, quantization_power)
            raise BudgetError(f"{point['name']}: even {LARGEST_F:g} F gives {floor:.2f} dB, under the {needed:.2f} dB needed")
        cs1 = SMALLEST_F if shortfall(SMALLEST_F) >= 0 else brentq(shortfall, SMALLEST_F, LARGEST_F, xtol=1e-18)
        if binding is None or cs1 > best:
            best, binding = cs1, point["name"]
    if binding is None:
        raise BudgetError("no noise point names a row to hold")
    return best, binding


def build(targets, loop, noise):
    coefficients = loop["coefficients"]
    quantized = quantization(targets, coefficients)
    cs1, binding = smallest_cs1(targets, coefficients, noise["points"], quantized["power_v2"])
    return {
        "cs1_min_f": cs1,
        "binding_point": binding,
        "signal_power_v2": signal_power(targets),
        "quantization": quantized,
        "points": [
            {key: point[key] for key in ("name", "corner", "process", "vdd", "temp_c", "cap", "rows", "gm_input_s", "cin_input_f")}
            | {"white_v2_hz": white_density(point, targets["noise"]["white_hz"])}
            for point in noise["points"]
        ],
    }


def main():
    parser = argparse.ArgumentParser(description="size Cs1 from the in-band noise budget")
    parser.add_argument("design")
    parser.add_argument("model")
    parser.add_argument("ota_noise")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        result = build(*read_inputs(args.design, args.model, args.ota_noise))
    except (BudgetError, fft.SpectrumError, kit.KitError, ratios.RatioError) as error:
        raise SystemExit(f"noise budget: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(result, indent=1) + "\n")
    print(f"noise budget: Cs1 >= {result['cs1_min_f'] * 1e15:.0f} fF, set at {result['binding_point']}; "
          f"quantization alone {result['quantization']['sqnr_db']:.1f} dB")


if __name__ == "__main__":
    main()
