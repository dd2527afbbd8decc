"""Integrator coefficients that keep both swings inside the OTA's output range up to overload."""

import argparse

import numpy as np

from meshsizer import sizing_file, spec
from meshsizer.dsm import fft, model

MODEL_KEYS = ("clocks", "warmup", "signal_bin", "amplitude_step_db", "lowest_dbfs", "dither_rms",
              "overload_drop_db", "swing_margin", "swing_clocks", "swing_bins", "swing_phases",
              "swing_span_db", "a1", "a2", "seed")


class ScalingError(RuntimeError):
    pass


def read_targets(path):
    try:
        return spec.load(path, {"model": MODEL_KEYS})
    except spec.SpecError as error:
        raise ScalingError(str(error)) from None


def loop_for(a1, a2, targets):
    settings = targets["model"]
    reference = targets["references"]["vrefp"] - targets["references"]["vrefn"]
    return model.Loop(a1=a1, b1=1.0, a2=a2, b2=2 * a1, reference=reference,
                      noise_rms=settings["dither_rms"], seed=settings["seed"])


def sweep(loop, targets):
    """SQNR and peak integrator swings against the input amplitude, from the lowest level up to full scale."""
    settings = targets["model"]
    clocks, warmup, signal_bin = settings["clocks"], settings["warmup"], settings["signal_bin"]
    clock_hz, band_hz = targets["clock"]["frequency_hz"], targets["clock"]["band_hz"]
    levels = np.arange(settings["lowest_dbfs"], settings["amplitude_step_db"] / 2, settings["amplitude_step_db"])
    rows = []
    for level in levels:
        amplitude = loop.reference * 10 ** (level / 20)
        u = model.tone(clocks, signal_bin, amplitude, warmup)
        bits, states = model.second_order(u, loop, states=True)
        figures = fft.sndr(bits[warmup:], signal_bin, band_hz, clock_hz)
        rows.append({
            "dbfs": float(level),
            "sqnr_db": figures["sndr_db"],
            "v1_peak": float(np.abs(states[:, 0]).max()),
            "v2_peak": float(np.abs(states[:, 1]).max()),
        })
    return rows


def swings(loop, targets, stable_dbfs):
    """Peak integrator swings over several input bins and phases, at the levels just under the stable one."""
    settings = targets["model"]
    clocks, warmup = settings["swing_clocks"], settings["warmup"]
    levels = np.arange(stable_dbfs - settings["swing_span_db"], stable_dbfs + 1e-9, settings["amplitude_step_db"])
    rows = []
    for level in levels:
        amplitude = loop.reference * 10 ** (level / 20)
        for signal_bin in settings["swing_bins"]:
            fft.check_bin(signal_bin, clocks)
            for phase in range(settings["swing_phases"]):
                u = model.tone(clocks, signal_bin, amplitude, warmup, 2 * np.pi * phase / settings["swing_phases"])
                _, states = model.second_order(u, loop, states=True)
                rows.append({
                    "dbfs": float(level),
                    "bin": signal_bin,
                    "phase": phase,
                    "v1_peak": float(np.abs(states[:, 0]).max()),
                    "v2_peak": float(np.abs(states[:, 1]).max()),
                })
    return rows


def stable_limit(rows, drop_db):
    """The highest level before the SQNR first falls more than drop_db under the best one below it.

    The SQNR of a 1-bit loop is tonal and moves by up to about 6 dB between neighbouring levels,
    so the drop that marks overload must be larger than that.
    """
    best = -np.inf
    stable = None
    for row in rows:
        if row["sqnr_db"] < best - drop_db:
            break
        best = max(best, row["sqnr_db"])
        stable = row
    if stable is None:
        raise ScalingError("no level of the sweep is stable")
    return stable["dbfs"]


def read_range(path):
    """The measured differential output range of one OTA, in volts."""
    data = sizing_file.read_json(path, ("range_v",), ScalingError)
    value = data["range_v"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
        raise ScalingError(f"{path}: range_v must be a positive number of volts, got {value!r}")
    return float(value)


def check_swing(rows, stable_dbfs, allowed, which):
    peak = max(row[which] for row in rows if row["dbfs"] <= stable_dbfs)
    if peak > allowed:
        raise ScalingError(f"{which} reaches {peak:.3f} V up to {stable_dbfs} dBFS, over the {allowed:.3f} V allowed")
    return peak


def choose(targets, ranges):
    """The largest a1, then a2, whose swings fit their OTAs' measured ranges, from one sweep of the unscaled loop.

    With b2 = 2 a1 the states scale exactly as v1 = a1 w1 and v2 = a1 a2 w2, where w1 and w2 are
    the states of the loop with a1 = a2 = 1, and the bitstream does not change. So the candidates
    are judged from one sweep, and the chosen one is swept again to confirm it.
    """
    settings = targets["model"]
    allowed = {stage: ranges[stage] * (1 - settings["swing_margin"]) for stage in ("int1", "int2")}
    unscaled = loop_for(1.0, 1.0, targets)
    stable = stable_limit(sweep(unscaled, targets), settings["overload_drop_db"])
    cases = swings(unscaled, targets, stable)
    w1 = max(row["v1_peak"] for row in cases)
    w2 = max(row["v2_peak"] for row in cases)

    rejected = []
    for a1 in settings["a1"]:
        for a2 in settings["a2"]:
            if a1 * w1 > allowed["int1"]:
                rejected.append(f"a1 = {a1}, a2 = {a2}: int1 reaches {a1 * w1:.3f} V")
                continue
            if a1 * a2 * w2 > allowed["int2"]:
                rejected.append(f"a1 = {a1}, a2 = {a2}: int2 reaches {a1 * a2 * w2:.3f} V")
                continue

            loop = loop_for(a1, a2, targets)
            levels = sweep(loop, targets)
            if stable_limit(levels, settings["overload_drop_db"]) != stable:
                raise ScalingError(f"a1 = {a1}, a2 = {a2} overloads at another level than the unscaled loop")
            checked = swings(loop, targets, stable)
            v1 = check_swing(checked, stable, allowed["int1"], "v1_peak")
            v2 = check_swing(checked, stable, allowed["int2"], "v2_peak")
            at_level = min(levels, key=lambda row: abs(row["dbfs"] + 6))
            return {
                "coefficients": {"a1": a1, "b1": 1.0, "a2": a2, "b2": 2 * a1},
                "reference_v": loop.reference,
                "stable_dbfs": stable,
                "stable_amplitude_v": loop.reference * 10 ** (stable / 20),
                "peak_swing_v": {"int1": v1, "int2": v2},
                "output_range_v": dict(ranges),
                "allowed_swing_v": allowed,
                "swing_at_minus_6_dbfs_v": {"int1": at_level["v1_peak"], "int2": at_level["v2_peak"]},
                "sqnr_at_minus_6_dbfs_db": at_level["sqnr_db"],
                "rejected": rejected,
                "levels": levels,
                "swing_cases": checked,
            }
    raise ScalingError("no candidate keeps both swings in range: " + "; ".join(rejected))


def main():
    parser = argparse.ArgumentParser(description="scale the modulator's integrator coefficients")
    parser.add_argument("design")
    parser.add_argument("output")
    parser.add_argument("--range1", required=True, help="int1's OTA output range, build/sizing/ota_range.json")
    parser.add_argument("--range2", required=True, help="int2's OTA output range, build/sizing/ota2_range.json")
    args = parser.parse_args()
    try:
        ranges = {"int1": read_range(args.range1), "int2": read_range(args.range2)}
        result = choose(read_targets(args.design), ranges)
    except ScalingError as error:
        raise SystemExit(f"scaling: {error}")
    sizing_file.write_json(result, args.output, indent=2)
    c = result["coefficients"]
    print(f"a1 = {c['a1']}, a2 = {c['a2']}, b2 = {c['b2']:.4f}; stable to {result['stable_dbfs']} dBFS; "
          f"peak swings {result['peak_swing_v']['int1']:.3f} and {result['peak_swing_v']['int2']:.3f} V")


if __name__ == "__main__":
    main()
