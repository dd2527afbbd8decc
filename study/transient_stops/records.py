"""Clocks reached, stop and SNDR of dsm2 sndr runs, beside the behavioural model's SNDR for the same input."""

import argparse
import json
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

sys.path.insert(0, str(ROOT / "study" / "simulation_cost"))

import dsm2_runs  # noqa: E402
from meshsizer.standin.figures import record as record_figures  # noqa: E402


def figures(folder, bench):
    """The stop and cost that dsm2_runs reads from the log, and for a complete record its SNDR, read by the
    bench's own post script, beside the model's."""
    folder = Path(folder)
    log = (folder / "deck.log").read_text(errors="replace")
    found = {"run": folder.name, **dsm2_runs.figures(log, bench["period_s"], bench["warmup_clocks"] + bench["clocks"] + 0.5)}
    if found["stopped_at_node"]:
        return found
    found.update(record_figures(folder / "sndr_samples.txt", bench))
    return found


def main():
    parser = argparse.ArgumentParser(description="figures of dsm2 sndr runs")
    parser.add_argument("folders", nargs="+")
    parser.add_argument("--sizing", default=str(ROOT / "build/sizing/dsm2.json"))
    args = parser.parse_args()
    bench = json.loads(Path(args.sizing).read_text())["bench"]
    for folder in args.folders:
        print(json.dumps({key: (round(value, 3) if isinstance(value, float) and math.isfinite(value) else value)
                          for key, value in figures(folder, bench).items()}))


if __name__ == "__main__":
    main()
