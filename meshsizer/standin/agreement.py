"""Two sndr runs of dsm2 held against each other by the residual method, over the clocks that both hold.

Used twice by the analysis: the copy's run against the kit's run of the same point (do the two
binaries give the same circuit?), and each step setting of the screen against the reference
setting (does the cheaper setting give the same circuit?). Fewer than 1024 common clocks fail.
"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from meshsizer.check import residuals


def first_parting(run, reference):
    """The first common clock whose bits differ, counted from 0, or None where all agree."""
    clocks = min(len(run["y"]), len(reference["y"]))
    differ = np.flatnonzero(np.sign(run["y"][:clocks]) != np.sign(reference["y"][:clocks]))
    return int(differ[0]) if differ.size else None


def agree(run_path, reference_path, bench):
    """The residual comparison of two runs over the clocks both hold; raises ResidualError where it cannot
    be made, such as fewer than 1024 common clocks."""
    records = [residuals.read_samples(path) for path in (run_path, reference_path)]
    common = residuals.overlap(records)
    found = [residuals.figures(record, bench) for record in common]
    result = residuals.compare(found[0], found[1], bench["residual_limit_v2"])
    return {
        "run": str(run_path), "reference": str(reference_path), "clocks": found[0]["clocks"],
        "run_clocks": len(records[0]["time"]), "reference_clocks": len(records[1]["time"]),
        "run_inband_v2": found[0]["inband_v2"], "reference_inband_v2": found[1]["inband_v2"],
        "bits_part_at_clock": first_parting(*common),
        **result,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="meshsizer.standin.agreement",
                                     description="two dsm2 sndr runs held against each other by their residuals")
    parser.add_argument("sizing", help="build/sizing/dsm2.json")
    parser.add_argument("run", help="the run's sndr_samples.txt")
    parser.add_argument("reference", help="the reference run's sndr_samples.txt")
    parser.add_argument("report", help="the JSON report")
    args = parser.parse_args(argv)
    try:
        if Path(args.report).suffix != ".json":
            raise residuals.ResidualError(f"the report {args.report} must be a .json file")
        found = agree(args.run, args.reference, residuals.read_bench(args.sizing))
    except residuals.ResidualError as error:
        print(f"agreement: error: {error}", file=sys.stderr)
        return 2
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(json.dumps(found, indent=1) + "\n")
    print(f"agreement: {found['clocks']} clocks, difference {found['difference_v2']:.3g} V^2 against "
          f"{found['limit_v2']:.3g} V^2: {'PASS' if found['pass'] else 'FAIL'}")
    return 0 if found["pass"] else 1


if __name__ == "__main__":
    sys.exit(main())
