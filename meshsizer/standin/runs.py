"""Runs of the sndr testbench of dsm2 with the kit's PSP103 or the iteration-limited copy, one thread each.

Each run gets its own folder, build/standin/runs/analysis/MODEL/POINT.SETTINGS (screen/ for the step
screen's shorter runs), holding the deck rendered from
the sndr template, the kit's start-up file with only its psp103 line changed for the copy, the log,
the samples and figures.json.
"""

import argparse
import json
import math
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from meshsizer import kit
from meshsizer.netlist import render
from meshsizer.standin import cost

MODELS = ("kit", "limited")
CELLS = ("ota", "ota2", "int1", "int2", "comp", "clkgen", "dacsel", "dsm2")
PASSIVES = {"tt": "typ", "ss": "bcs", "ff": "wcs", "sf": "typ", "fs": "typ"}
POINT_KEYS = {"corner": str, "temp": (int, float), "vdd": (int, float)}
SETTING_KEYS = {"tmax": float, "reltol": float}
KIT_PSP103 = "psp103.osdi"


class StandinError(RuntimeError):
    pass


def number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StandinError(f"{where}: {name} = {value!r} is not a number")
    return value


def read_cases(path):
    """The points, settings and screen of the analysis, each checked."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise StandinError(f"{path}: missing") from None
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as reason:
        raise StandinError(f"{path}: cannot be read: {reason}") from None
    for table in ("analysis", "points", "settings", "screen", "stops"):
        if not isinstance(data.get(table), dict):
            raise StandinError(f"{path}: no [{table}] table")

    for name, point in data["points"].items():
        where = f"{path}: point {name}"
        for key in POINT_KEYS:
            if key not in point:
                raise StandinError(f"{where} has no {key}")
        if point["corner"] not in PASSIVES:
            raise StandinError(f"{where}: unknown corner {point['corner']!r}")
        number(point["temp"], "temp", where)
        if number(point["vdd"], "vdd", where) <= 0:
            raise StandinError(f"{where}: vdd = {point['vdd']} is not positive")
        if "seed" in point and (isinstance(point["seed"], bool) or not isinstance(point["seed"], int)
                                or point["seed"] < 1):
            raise StandinError(f"{where}: seed = {point['seed']!r} is not a positive whole number")
        if "noise" in point and not isinstance(point["noise"], bool):
            raise StandinError(f"{where}: noise = {point['noise']!r} is not true or false")
        if "noise_shift" in point:
            shift = point["noise_shift"]
            if not point.get("noise") or isinstance(shift, bool) or not isinstance(shift, int) or shift < 1:
                raise StandinError(f"{where}: noise_shift = {shift!r} needs noise and a positive whole number of clocks")
        unknown = set(point) - set(POINT_KEYS) - {"seed", "fault", "noise", "noise_shift"}
        if unknown:
            raise StandinError(f"{where}: unknown keys {', '.join(sorted(unknown))}")

    for name, setting in data["settings"].items():
        where = f"{path}: setting {name}"
        unknown = set(setting) - set(SETTING_KEYS)
        if unknown:
            raise StandinError(f"{where}: unknown keys {', '.join(sorted(unknown))}")
        for key in setting:
            if number(setting[key], key, where) <= 0:
                raise StandinError(f"{where}: {key} = {setting[key]} is not positive")

    analysis, screen = data["analysis"], data["screen"]
    for where, table, keys in ((f"{path}: [analysis]", analysis, ("settings", "kit_settings", "clocks")),
                               (f"{path}: [screen]", screen, ("point", "reference", "clocks"))):
        for key in keys:
            if key not in table:
                raise StandinError(f"{where} has no {key}")
    stops = data["stops"]
    if "settings" not in stops or not isinstance(stops.get("points"), list):
        raise StandinError(f"{path}: [stops] needs settings and a list of points")
    unknown = [name for name in stops["points"] if name not in data["points"]]
    if unknown:
        raise StandinError(f"{path}: [stops] names unknown points {', '.join(map(str, unknown))}")
    for name in (analysis["settings"], analysis["kit_settings"], screen["reference"], stops["settings"]):
        if name not in data["settings"]:
            raise StandinError(f"{path}: no setting named {name!r}")
    if screen["point"] not in data["points"]:
        raise StandinError(f"{path}: no point named {screen['point']!r}")
    for where, clocks in (("[analysis]", analysis["clocks"]), ("[screen]", screen["clocks"])):
        if isinstance(clocks, bool) or not isinstance(clocks, int) or clocks < 1:
            raise StandinError(f"{path}: {where} clocks = {clocks!r} is not a positive whole number")
    return data


def model_lines(corner, seed=None):
    """The kit's model sections at a corner, or at a mismatch sample drawn with the seed."""
    passive = PASSIVES[corner]
    models = "\n".join([kit.mos_lib(corner)] + kit.passive_libs(passive, passive))
    if seed is not None:
        models = "\n".join(line + "_mismatch" for line in models.splitlines()) + f"\n.option seed={seed}"
    return models


def spiceinit(text, osdi):
    """The kit's start-up file with its one psp103 line loading OSDI instead; every other line kept."""
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] == ["osdi"] and line.rstrip().rstrip("'\"").endswith("/" + KIT_PSP103)]
    if len(found) != 1:
        raise StandinError(f"the start-up file must load {KIT_PSP103} on exactly one line, found {len(found)}")
    lines[found[0]] = f"osdi '{Path(osdi).resolve()}'"
    return "\n".join(lines) + "\n"


def kind_of_stop_run(cases, name, model):
    """Where a stop's run lies: the kit's run of an analysis point at the analysis's kit settings is that
    run, so it is not made twice."""
    point = cases["points"][name]
    if (model == "kit" and "fault" not in point
            and cases["stops"]["settings"] == cases["analysis"]["kit_settings"]):
        return "analysis"
    return "stops"


def startup(model, osdi):
    """The run folder's start-up file: the kit's, with the copy's psp103 line for the limited model."""
    text = kit.spiceinit().read_text()
    return spiceinit(text, osdi) if model == "limited" else text


def folder_of(out, model, point, settings, kind="analysis"):
    """The run's folder; the screen's shorter runs and the stops' runs have folders of their own."""
    if kind not in ("analysis", "screen", "stops"):
        raise StandinError(f"unknown kind of run {kind!r}")
    return Path(out) / kind / model / f"{point}.{settings}"


def netlists_of(point, netlists, faults):
    """The point's cell netlists: the project's, or those of the planted fault's copy."""
    if "fault" in point:
        return Path(faults) / Path(point["fault"]).stem / "build" / "netlist"
    return Path(netlists)


def clocks_of(clocks, bench):
    """The clocks that a whole sndr run covers, with its warm-up and the half clock of its late sample."""
    return clocks + bench["warmup_clocks"] + 0.5


def shifted(noise, clocks):
    """The noise sources with every sequence started that many clocks later in its period: the same
    spectra and sums, another draw against the signal and the loop's own noise."""
    if not clocks:
        return noise
    sequences = {name: sequence[-(clocks % len(sequence)):] + sequence[:-(clocks % len(sequence))]
                 for name, sequence in noise["sequences"].items()}
    return {**noise, "sequences": sequences}


def render_deck(job, output):
    """The sndr testbench of the job's point and settings, standing alone with the kit's model sections."""
    point, settings = job["point"], job["settings"]
    netlists = netlists_of(point, job["netlists"], job["faults"])
    cells = [netlists / f"{cell}.spice" for cell in CELLS]
    missing = [str(path) for path in cells if not path.is_file()]
    if missing:
        raise StandinError(f"point {job['name']}: missing netlists {', '.join(missing)}")
    values = {key: settings[key] for key in SETTING_KEYS if key in settings}
    if point.get("noise"):
        try:
            values["noise"] = shifted(render.read_noise(job["noise"]), point.get("noise_shift", 0))
        except render.NetlistError as error:
            raise StandinError(f"point {job['name']}: {error}") from None
    render.bench("sndr", job["sizing"], output, standalone=True,
                 models=model_lines(point["corner"], point.get("seed")),
                 cell_netlists=[str(path.resolve()) for path in cells],
                 temp=point["temp"], vdd=point["vdd"], run_clocks=job["clocks"], **values)
    return netlists


def same_deck(a, b):
    """Two decks equal but for the comment line that names the sizing file's path."""
    def body(path):
        return [line for line in Path(path).read_text().splitlines() if not line.startswith("* written by")]
    return body(a) == body(b)


def run(job):
    """Render, run and read one case; returns its figures, which are also written beside the log."""
    model, name, point, settings_name, settings, clocks = (job[key] for key in
                                                           ("model", "name", "point", "settings_name", "settings", "clocks"))
    sizing = json.loads(Path(job["sizing"]).read_text())
    bench = sizing["bench"]
    folder = folder_of(job["out"], model, name, settings_name, job.get("folder_kind", "analysis"))
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    netlists = render_deck(job, folder / "deck.sp")
    (folder / ".spiceinit").write_text(startup(model, job["osdi"]))
    start = time.time()
    with open(folder / "deck.log", "w") as out:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), stdout=out,
                       stderr=subprocess.STDOUT)
    clocks_run = clocks_of(clocks, bench)
    found = cost.figures((folder / "deck.log").read_text(errors="replace"), bench["period_s"], clocks_run)
    found.update({"model": model, "point": name, **point, "settings_name": settings_name, "settings": settings,
                  "clocks_asked": clocks, "warmup_clocks": bench["warmup_clocks"], "period_s": bench["period_s"],
                  "clocks_run": clocks_run, "netlists": str(netlists), "wall_s": time.time() - start})
    (folder / "figures.json").write_text(json.dumps(found, indent=1) + "\n")
    return found


def jobs(cases, args):
    """The cases that the arguments name: the screen's settings at its point, or points at one setting."""
    common = {"sizing": args.sizing, "netlists": args.netlists, "faults": args.faults, "osdi": args.osdi,
              "out": args.out, "noise": args.noise}
    if args.screen:
        screen = cases["screen"]
        names = args.settings or list(cases["settings"])
        unknown = [name for name in names if name not in cases["settings"]]
        if unknown:
            raise StandinError(f"unknown settings {', '.join(unknown)}")
        return [{**common, "model": model, "name": screen["point"], "point": cases["points"][screen["point"]],
                 "settings_name": setting, "settings": cases["settings"][setting], "clocks": screen["clocks"],
                 "folder_kind": "screen"}
                for setting in names for model in args.model]
    if args.stops:
        stops = cases["stops"]
        return [{**common, "model": model, "name": name, "point": cases["points"][name],
                 "settings_name": stops["settings"], "settings": cases["settings"][stops["settings"]],
                 "clocks": cases["analysis"]["clocks"], "folder_kind": "stops"}
                for name in stops["points"] for model in args.model
                if kind_of_stop_run(cases, name, model) == "stops" and (not args.points or name in args.points)]
    analysis = cases["analysis"]
    setting = {model: args.settings[0] if args.settings else analysis["settings" if model == "limited" else "kit_settings"]
               for model in args.model}
    points = args.points or list(cases["points"])
    unknown = [name for name in points if name not in cases["points"]]
    if unknown:
        raise StandinError(f"unknown points {', '.join(unknown)}")
    unknown = [name for name in setting.values() if name not in cases["settings"]]
    if unknown:
        raise StandinError(f"unknown settings {', '.join(unknown)}")
    return [{**common, "model": model, "name": name, "point": cases["points"][name], "settings_name": setting[model],
             "settings": cases["settings"][setting[model]], "clocks": analysis["clocks"]}
            for name in points for model in args.model
            # a planted fault's copy is run with the limited copy only: it confirms nothing
            if not ("fault" in cases["points"][name] and model == "kit")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.standin.runs",
                                     description="sndr runs of dsm2 with the kit's PSP103 or the limited copy")
    parser.add_argument("cases", help="the analysis's points and settings, design/sndr_standin.toml")
    parser.add_argument("--model", nargs="+", choices=MODELS, default=list(MODELS))
    parser.add_argument("--points", nargs="*")
    parser.add_argument("--settings", nargs="*", help="one setting for the points, or the screen's settings")
    parser.add_argument("--screen", action="store_true", help="run the screen's settings at its point")
    parser.add_argument("--stops", action="store_true", help="run the stops' points whole at their settings")
    parser.add_argument("--sizing", default="build/sizing/dsm2.json")
    parser.add_argument("--netlists", default="build/netlist")
    parser.add_argument("--faults", default="build/standin/faults")
    parser.add_argument("--osdi", default="build/standin/psp103_limited.osdi")
    parser.add_argument("--noise", default="build/sizing/noise_sources.json", help="the sources of the points with noise")
    parser.add_argument("--out", default="build/standin/runs")
    parser.add_argument("--jobs", type=int, default=8)
    args = parser.parse_args(argv)
    try:
        cases = read_cases(args.cases)
        todo = jobs(cases, args)
        if "limited" in args.model and not Path(args.osdi).is_file():
            raise StandinError(f"{args.osdi} is missing: run 'make {args.osdi}'")
    except StandinError as error:
        print(f"runs: error: {error}", file=sys.stderr)
        return 2
    # the longest runs first, so that the pool ends together
    todo.sort(key=lambda job: -job["clocks"])
    failed = 0
    with ThreadPoolExecutor(args.jobs) as pool:
        for found in pool.map(_safe, todo):
            print(json.dumps(found), flush=True)
            failed += "error" in found
    return 1 if failed else 0


def _safe(job):
    try:
        return run(job)
    except (StandinError, cost.LogError, OSError) as error:
        return {"model": job["model"], "point": job["name"], "settings_name": job["settings_name"], "error": str(error)}


if __name__ == "__main__":
    sys.exit(main())
