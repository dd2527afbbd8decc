#!/usr/bin/env python3
"""Time the dsm2 stand-in in ngspice, each case in its own run folder, and check that it modulates."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RUNS = ROOT / "build" / "study" / "simulation_cost"
OTA = ROOT / "build" / "netlist" / "ota.spice"

FCLK = 1.024e6
FIN = 1.25e3
VDD = 3.3
CLOCKS = 100
BUDGET_S = 12 * 60
FULL_CLOCKS = 4096

BASE = {
    "clock_edge": "1n",
    "drive_width": "2u",
    "tstep": "1n",
    "tmax": None,
    "options": ["rshunt=1e11"],
    "clocks": CLOCKS,
}

# Each case differs from BASE only in what it names. A tmax of None leaves
# ngspice to its default, which is the smaller of tstep and a fiftieth of the run.
# Every case keeps rshunt=1e11. Without it the operating point fails, and
# with 1e12 it still does. At 100 Gohm on the 1.65 pF summing node the leak is
# far below the OTA's own.
CASES = {
    "base": {},
    "tmax_5n": {"tmax": "5n"},
    "tmax_20n": {"tmax": "20n"},
    "tmax_100n": {"tmax": "100n"},
    "edge_5n": {"clock_edge": "5n"},
    "edge_20n": {"clock_edge": "20n"},
    "drive_0p5u": {"drive_width": "0.5u"},
    "drive_8u": {"drive_width": "8u"},
    "klu": {"options": ["klu", "rshunt=1e11"]},
    "gear": {"options": ["rshunt=1e11", "method=gear"]},
    "reltol_3m": {"options": ["rshunt=1e11", "reltol=3e-3"]},
    "trtol_20": {"options": ["rshunt=1e11", "trtol=20"]},
    "tmax_20n_edge_5n": {"tmax": "20n", "clock_edge": "5n"},
    "tmax_20n_edge_20n": {"tmax": "20n", "clock_edge": "20n"},
    "tmax_20n_drive_0p5u": {"tmax": "20n", "drive_width": "0.5u"},
    "euler": {"options": ["rshunt=1e11", "maxord=1"]},
    "euler_tmax_20n": {"options": ["rshunt=1e11", "maxord=1"], "tmax": "20n"},
    "euler_tmax_2n": {"options": ["rshunt=1e11", "maxord=1"], "tmax": "2n"},
    "euler_tmax_5n": {"options": ["rshunt=1e11", "maxord=1"], "tmax": "5n"},
    "euler_reltol_3m": {"options": ["rshunt=1e11", "maxord=1", "reltol=3e-3"]},
}

# The operating point alone, so that its cost can be taken off the per-clock figures.
OPERATING_POINT = "operating_point"
CASES[OPERATING_POINT] = {"clocks": 0.01}

PROBES = {
    "bit": "v(xdsm.bit)",
    "dout": "v(dout)",
    "out1p": "v(xdsm.out1p)",
    "out1n": "v(xdsm.out1n)",
    "out2p": "v(xdsm.out2p)",
    "out2n": "v(xdsm.out2n)",
    "cmc1": "v(xdsm.xint1.cmc)",
    "cmc2": "v(xdsm.xint2.cmc)",
    "inp": "v(inp)",
    "inn": "v(inn)",
}

USAGE = {
    "analysis_s": "Total analysis time (seconds)",
    "transient_s": "Transient analysis time",
    "load_s": "Transient load time",
    "timepoints": "Transient timepoints",
    "accepted": "Accepted timepoints",
    "rejected": "Rejected timepoints",
    "iterations": "Transient iterations",
    "equations": "Circuit Equations",
}


def settings(name):
    case = dict(BASE)
    case.update(CASES[name])
    return case


def deck(name, case):
    stop = case["clocks"] / FCLK
    tran = f"tran {case['tstep']} {stop:.9g}"
    if case["tmax"]:
        tran += f" 0 {case['tmax']}"
    lines = [
        f"* dsm2 stand-in, simulation cost case {name}",
        ".lib cornerMOShv.lib mos_tt",
        ".lib cornerCAP.lib cap_typ",
        f".param vdd={VDD} fclk={FCLK:.6g} fin={FIN:.6g}",
        f".param clock_edge={case['clock_edge']} drive_width={case['drive_width']}",
        f".include {OTA}",
        f".include {HERE / 'dsm2_standin.cir'}",
        f".include {HERE / 'bench.cir'}",
        ".temp 27",
    ]
    if case["options"]:
        lines.append(".options " + " ".join(case["options"]))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        "set rndseed=1",
        "save " + " ".join(PROBES.values()) + " v(xdsm.p1) v(xdsm.p1d) v(xdsm.p2) v(xdsm.p2d)",
        tran,
        "rusage all",
        "",
        "* phase edges early in the run",
        f"meas tran p1_rise trig v(xdsm.p1) val={0.1 * VDD:.3g} rise=3 targ v(xdsm.p1) val={0.9 * VDD:.3g} rise=3",
        f"meas tran p1_fall trig v(xdsm.p1) val={0.9 * VDD:.3g} fall=3 targ v(xdsm.p1) val={0.1 * VDD:.3g} fall=3",
        f"meas tran p1_off when v(xdsm.p1)={VDD / 2:.3g} fall=3",
        f"meas tran p1d_off when v(xdsm.p1d)={VDD / 2:.3g} fall=3",
        f"meas tran p2_on when v(xdsm.p2)={VDD / 2:.3g} rise=3",
        f"meas tran p2d_on when v(xdsm.p2d)={VDD / 2:.3g} rise=3",
        f"meas tran p2_off when v(xdsm.p2)={VDD / 2:.3g} fall=3",
        f"meas tran p1_on when v(xdsm.p1)={VDD / 2:.3g} rise=3",
        "",
        "wrdata waves.txt " + " ".join(PROBES.values()),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def joined_lines(path):
    lines = []
    for raw in path.read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def count_devices():
    """MOSFETs, cap_cmim and bench elements of the flattened stand-in."""
    cells, top, current = {}, [], None
    for path in (OTA, HERE / "dsm2_standin.cir", HERE / "bench.cir"):
        for line in joined_lines(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            head = words[0].lower()
            if head == ".subckt":
                current = words[1].lower()
                cells[current] = []
            elif head == ".ends":
                current = None
            elif not head.startswith("."):
                (cells[current] if current else top).append(words)

    def leaves(lines):
        found = {}
        for words in lines:
            if words[0][0].lower() == "x":
                model = [word for word in words[1:] if "=" not in word][-1].lower()
                inner = leaves(cells[model]) if model in cells else {model: 1}
            else:
                inner = {words[0][0].lower(): 1}
            for key, value in inner.items():
                found[key] = found.get(key, 0) + value
        return found

    found = leaves(top)
    mosfets = found.get("sg13_hv_nmos", 0) + found.get("sg13_hv_pmos", 0)
    cmim = found.get("cap_cmim", 0)
    bench = sum(value for key, value in found.items() if key in "vic")
    # ngspice sees each cap_cmim as a 55 mOhm resistor and a capacitor.
    return {"mosfets": mosfets, "nmos": found.get("sg13_hv_nmos", 0), "pmos": found.get("sg13_hv_pmos", 0),
            "cmim": cmim, "bench_elements": bench, "elements": mosfets + 2 * cmim + bench}


def environment():
    env = dict(os.environ)
    env["PDK_ROOT"] = env.get("PDK_ROOT", "/opt/pdk")
    env["PDK"] = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


def run(name):
    case = settings(name)
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(Path(environment()["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "case.sp").write_text(deck(name, case))
    start = time.monotonic()
    with open(folder / "case.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "case.sp"], cwd=folder, env=environment(),
                                   stdout=log, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    wall = time.monotonic() - start
    code = os.waitstatus_to_exitcode(status)
    result = {"case": name, "settings": case, "exit": code, "wall_s": round(wall, 2),
              "cpu_s": round(usage.ru_utime + usage.ru_stime, 2),
              "date": time.strftime("%Y-%m-%d"), "cores": os.cpu_count(),
              "ota_sha1": hashlib.sha1(OTA.read_bytes()).hexdigest()[:12]}
    result.update(count_devices())
    return collect(name, result)


def collect(name, result):
    """Add what the log and the waveforms tell to the record of one run and write it out."""
    folder = RUNS / name
    case = result["settings"]
    result.update(read_log(folder / "case.log"))
    if (folder / "waves.txt").is_file():
        result.update(check(folder / "waves.txt", case["clocks"]))
    result.update(estimate(result, case["clocks"]))
    (folder / "figures.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def read_log(path):
    text = path.read_text(errors="replace")
    found = {}
    for key, label in USAGE.items():
        match = re.search(rf"^{re.escape(label)}\s*=\s*([-+0-9.eE]+)", text, re.M)
        if match:
            found[key] = float(match.group(1))
    for match in re.finditer(r"^(p\w+)\s*=\s*([-+0-9.eE]+)", text, re.M):
        found[match.group(1)] = float(match.group(2))
    found["failed"] = bool(re.search(r"simulation\(s\) aborted|Transient op failed|timestep too small", text, re.I))
    return found


def check(path, clocks):
    data = numpy.loadtxt(path)
    t = data[:, 0]
    reached = {"clocks_reached": round(float(t[-1] * FCLK), 2)}

    # Accepted points in each whole clock after the first, so that runs which
    # stopped early can still be compared.
    counts = numpy.bincount((t * FCLK).astype(int))[1:int(t[-1] * FCLK)]
    if len(counts):
        reached["points_per_clock_median"] = float(numpy.median(counts))
    wave = {key: data[:, 1 + 2 * index] for index, key in enumerate(PROBES)}
    period = 1 / FCLK

    def at(key, times):
        return numpy.interp(times, t, wave[key])

    # Sample the bit in the middle of phase 2, where the DAC uses it, and the
    # integrators late in phase 1, where they hold.
    cycles = numpy.arange(clocks)
    end = t[-1]
    phase2 = (cycles + 0.75) * period
    phase1 = (cycles + 0.45) * period
    phase1 = phase1[phase1 < end]
    phase2 = phase2[phase2 < end]
    if len(phase1) < 3 or len(phase2) < 3:
        return reached
    bits = (at("bit", phase2) > VDD / 2).astype(int)
    register = (at("dout", numpy.minimum((cycles[: len(bits)] + 1.0) * period - 20e-9, end)) > VDD / 2).astype(int)
    diff1 = at("out1p", phase1) - at("out1n", phase1)
    diff2 = at("out2p", phase1) - at("out2n", phase1)
    common1 = (at("out1p", phase1) + at("out1n", phase1)) / 2
    common2 = (at("out2p", phase1) + at("out2n", phase1)) / 2
    swing = numpy.concatenate([at(key, phase1) for key in ("out1p", "out1n", "out2p", "out2n")])
    vin = at("inp", phase2) - at("inn", phase2)

    # The bit density over a window should follow the input, 2 d - 1 = vin / 1 V.
    window = 20
    density_error = None
    if len(bits) > 2 * window:
        density = numpy.convolve(2 * bits - 1, numpy.ones(window) / window, mode="valid")
        tracking = numpy.convolve(vin, numpy.ones(window) / window, mode="valid")
        density_error = round(float(numpy.abs(density - tracking).max()), 3)
    settled = slice(min(10, len(common1) - 1), None)
    return reached | {
        "bits": "".join(map(str, bits)),
        "toggles": int(numpy.count_nonzero(numpy.diff(bits))),
        "ones": int(bits.sum()),
        "register_matches": bool(numpy.array_equal(register, bits)),
        "int1_diff_min": round(float(diff1.min()), 3),
        "int1_diff_max": round(float(diff1.max()), 3),
        "int2_diff_min": round(float(diff2.min()), 3),
        "int2_diff_max": round(float(diff2.max()), 3),
        "int1_cm_min": round(float(common1[settled].min()), 3),
        "int1_cm_max": round(float(common1[settled].max()), 3),
        "int2_cm_min": round(float(common2[settled].min()), 3),
        "int2_cm_max": round(float(common2[settled].max()), 3),
        "output_min": round(float(swing.min()), 3),
        "output_max": round(float(swing.max()), 3),
        "density_error_max": density_error,
        "cmc1_last": round(float(wave["cmc1"][-1]), 3),
        "cmc2_last": round(float(wave["cmc2"][-1]), 3),
    }


def operating_point_seconds():
    path = RUNS / OPERATING_POINT / "figures.json"
    if not path.is_file():
        return None
    return json.loads(path.read_text()).get("analysis_s")


def estimate(result, clocks):
    if "analysis_s" not in result or not result.get("timepoints"):
        return {}
    reached = result.get("clocks_reached", clocks)
    if reached < 1:
        return {}
    operating_point = operating_point_seconds() or 0.0
    transient = result["analysis_s"] - operating_point
    per_clock = transient / reached
    return {
        "operating_point_s": operating_point,
        "s_per_clock": round(per_clock, 4),
        "timepoints_per_clock": round(result["timepoints"] / reached, 1),
        "iterations_per_clock": round(result["iterations"] / reached, 1),
        "iterations_per_timepoint": round(result["iterations"] / result["timepoints"], 2),
        "load_share": round(result["load_s"] / result["transient_s"], 3) if result.get("transient_s") else None,
        "full_run_min": round((operating_point + per_clock * FULL_CLOCKS) / 60, 1),
        "budget_ratio": round((operating_point + per_clock * FULL_CLOCKS) / BUDGET_S, 2),
    }


def table(results):
    header = ("case", "clocks reached", "s/clock", "timepoints/clock", "median points/clock", "iterations/clock",
              "rejected", "4096 clocks (min)", "toggles", "int1 diff (V)", "int2 diff (V)", "outputs (V)")
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for item in results:
        rows.append("| " + " | ".join(str(value) for value in (
            item["case"],
            item.get("clocks_reached", ""),
            item.get("s_per_clock", "failed"),
            item.get("timepoints_per_clock", ""),
            item.get("points_per_clock_median", ""),
            item.get("iterations_per_clock", ""),
            int(item["rejected"]) if "rejected" in item else "",
            item.get("full_run_min", ""),
            item.get("toggles", ""),
            f"{item['int1_diff_min']} .. {item['int1_diff_max']}" if "int1_diff_min" in item else "",
            f"{item['int2_diff_min']} .. {item['int2_diff_max']}" if "int2_diff_min" in item else "",
            f"{item['output_min']} .. {item['output_max']}" if "output_min" in item else "",
        )) + " |")
    return "\n".join(rows) + "\n"


def summarize():
    """Table of every case that has a run folder, in the order of CASES."""
    results = []
    for name in CASES:
        path = RUNS / name / "figures.json"
        if name != OPERATING_POINT and path.is_file():
            results.append(collect(name, json.loads(path.read_text())))
    text = table(results)
    operating_point = operating_point_seconds()
    if operating_point is not None:
        text += f"\nOperating point alone: {operating_point:.1f} s, taken off every per-clock figure.\n"
    (RUNS / "summary.md").write_text(text)
    return text


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cases", nargs="*", help="cases to run, all when none are named")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice processes at once (at most 3 on a shared machine)")
    parser.add_argument("--list", action="store_true", help="list the cases and stop")
    parser.add_argument("--summary", action="store_true", help="rebuild the summary from the runs on disk and stop")
    arguments = parser.parse_args()
    if arguments.list:
        for name in CASES:
            print(name, settings(name))
        return 0
    if arguments.summary:
        print(summarize())
        return 0
    names = arguments.cases or list(CASES)
    unknown = [name for name in names if name not in CASES]
    if unknown:
        parser.error(f"unknown case {', '.join(unknown)}: see --list")
    if not OTA.is_file():
        sys.exit(f"{OTA} is missing: python3 -m meshsizer.netlist.render build/sizing/ota.json {OTA.relative_to(ROOT)}")
    RUNS.mkdir(parents=True, exist_ok=True)
    results = []
    if OPERATING_POINT in names:
        names.remove(OPERATING_POINT)
        results.append(run(OPERATING_POINT))
    with ThreadPoolExecutor(max_workers=min(arguments.jobs, 3)) as pool:
        results += list(pool.map(run, names))
    print(summarize())
    return 0 if all(not item["failed"] and item["exit"] == 0 for item in results) else 1


if __name__ == "__main__":
    sys.exit(main())
