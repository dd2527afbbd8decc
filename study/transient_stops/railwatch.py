"""Where the Newton iterates of a stopped dsm2 transient first leave the rails, from railwatch probes on every net."""

import argparse
import json
import re
import shutil
import subprocess
import sys
from collections import OrderedDict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "study" / "simulation_cost"))

from dsm2_runs import CELLS, STOP, model_lines  # noqa: E402
from meshsizer import kit  # noqa: E402
from meshsizer.netlist import render  # noqa: E402

LINE = re.compile(r"^OSDI\(debug\) (\S+): railwatch ([-+0-9.e]+) ([-+0-9.einfa]+)", re.I)
SUPPLIES = {"VDD", "VSS"}


def watched(text):
    """The netlist with a probe on every net that a subcircuit owns (its ports are the parent's)."""
    lines, out, ports, nets = text.splitlines(), [], [], OrderedDict()
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            ports, nets = set(fields[2:]), OrderedDict()
        elif fields and fields[0].lower() == ".ends":
            for net in nets:
                out.append(f"Nw_{net} {net} railwatch")
        elif fields and fields[0][0] in "Xx":
            words = [word for word in fields[1:] if "=" not in word]
            for net in words[:-1]:
                if net not in ports and net not in SUPPLIES and not net.startswith(("sg13_", "cap_")):
                    nets[net] = True
        out.append(line)
    return "\n".join(out) + "\n"


def fresh(folder):
    """An empty run folder with the probe compiled into it."""
    folder = Path(folder).resolve()
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    osdi = folder / "railwatch.osdi"
    subprocess.run(["openvaf", "--target_cpu", "generic", str(Path(__file__).with_name("railwatch.va")), "-o", str(osdi)],
                   check=True, capture_output=True)
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + f"osdi {osdi}\n")
    return folder


def simulate(folder):
    with open(folder / "deck.log", "w") as out:
        subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=kit.environment(), stdout=out, stderr=subprocess.STDOUT)
    return summary(folder / "deck.log")


def run(corner, temp, vdd, clocks, folder, sample=None, settings=None, dump=1.0):
    folder = fresh(folder)

    cells = []
    for cell in CELLS:
        path = folder / f"{cell}.spice"
        path.write_text(watched((ROOT / "build/netlist" / f"{cell}.spice").read_text()))
        cells.append(str(path))
    models = model_lines(corner, sample)
    models += f"\n.model railwatch railwatch high={vdd + 1.0} low=-1.0 dump={dump:.9e}"
    deck = folder / "deck.sp"
    render.bench("sndr", ROOT / "build/sizing/dsm2.json", deck, standalone=True, models=models, cell_netlists=cells,
                 temp=temp, vdd=vdd, run_clocks=clocks, **(settings or {}))
    # the bench's own probes go too: top-level nets such as VBN and DOUT
    text = deck.read_text().replace("\nXdut ", "\nNw_vbn vbn railwatch\nNw_dout dout railwatch\nXdut ", 1)
    deck.write_text(text)
    return simulate(folder)


def rerun(source, folder, dump=1.0, high=4.6):
    """A signoff run folder (run.sp and cells.spice) run again with probes on every net of its cells."""
    source, folder = Path(source).resolve(), fresh(folder)
    (folder / "cells.spice").write_text(watched((source / "cells.spice").read_text()))
    deck = (source / "run.sp").read_text()
    deck = deck.replace(".include cells.spice", f".model railwatch railwatch high={high} low=-1.0 dump={dump:.9e}\n"
                        ".include cells.spice", 1)
    deck = deck.replace("\nXdut ", "\nNw_vbn vbn railwatch\nNw_dout dout railwatch\nXdut ", 1)
    (folder / "deck.sp").write_text(deck)
    return simulate(folder)


def summary(log_path, keep=40):
    """The first excursions, in the order ngspice evaluated them, and the stop."""
    first, order, count = {}, [], 0
    for line in Path(log_path).read_text(errors="replace").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        count += 1
        name, time, value = match.group(1), float(match.group(2)), match.group(3)
        if name not in first:
            first[name] = (time, value)
            order.append(name)
    log = Path(log_path).read_text(errors="replace").replace("\r", "\n")
    stop = STOP.search(log)
    return {"excursions": count, "first": [(name, *first[name]) for name in order[:keep]],
            "stop": (float(stop.group(1)), stop.group(2)) if stop else None}


def evaluations(log_path):
    """Every evaluation after the dump time, as (time, {probe: volts}) in the order ngspice made them."""
    found, current, time = [], None, None
    for line in Path(log_path).read_text(errors="replace").replace("\r", "\n").splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, at = match.group(1).removeprefix("n.xdut.").rstrip(":"), match.group(2)
        try:
            value = float(match.group(3))
        except ValueError:
            continue
        if current is None or at != time or name in current:
            current, time = OrderedDict(), at
            found.append((float(at), current))
        current[name] = value
    return found


def trace(log_path, probes, iterations=30):
    """The Newton iterates of the first attempt that failed: the accepted point before it, then each
    evaluation of the attempt, for the probes named."""
    found = evaluations(log_path)
    counts = OrderedDict()
    for at, _ in found:
        counts[at] = counts.get(at, 0) + 1
    failed = next(at for at, count in counts.items() if count > 50 and at > 0)
    first = next(index for index, (at, _) in enumerate(found) if at == failed)
    rows = [("accepted", found[first - 1])] + [(str(k), found[first + k]) for k in range(iterations)]
    print(f"first failed attempt at {failed:.12e} s, after the accepted point {found[first - 1][0]:.12e} s")
    print(f"{'':>9}" + "".join(f"{probe.removeprefix('nw_').replace('.nw_', '.'):>11}" for probe in probes))
    for label, (_, values) in rows:
        print(f"{label:>9}" + "".join(f"{values.get(probe, float('nan')):>11.4g}" for probe in probes))


def main():
    parser = argparse.ArgumentParser(description="probe the Newton iterates of a dsm2 sndr run for excursions past the rails")
    parser.add_argument("folder")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vdd", type=float, default=3.3)
    parser.add_argument("--clocks", type=int, default=300, help="clocks after the warm-up")
    parser.add_argument("--sample", type=int)
    parser.add_argument("--dump", type=float, default=1.0, help="print every probe at every evaluation after this time")
    parser.add_argument("--summary", action="store_true", help="read the log of an earlier run only")
    parser.add_argument("--rerun", metavar="RUN_FOLDER", help="probe a signoff run folder (run.sp, cells.spice) instead")
    parser.add_argument("--trace", nargs="+", metavar="PROBE",
                        help="read the log of an earlier run with a dump and print these probes' iterates, "
                             "such as xcomp.nw_tail")
    args = parser.parse_args()
    if args.trace:
        trace(Path(args.folder) / "deck.log", args.trace)
        return
    if args.summary:
        found = summary(Path(args.folder) / "deck.log")
    elif args.rerun:
        found = rerun(args.rerun, args.folder, dump=args.dump, high=args.vdd + 1.0)
    else:
        found = run(args.corner, args.temp, args.vdd, args.clocks, args.folder, args.sample, dump=args.dump)
    print(json.dumps(found, indent=1))


if __name__ == "__main__":
    main()
