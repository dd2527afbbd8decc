"""Newton iterations and time per clock of the clock generator alone, from ngspice's rusage."""

import argparse
import json
import re
from pathlib import Path

from meshsizer import kit, ngspice, sizing_file

CASES = {
    "reltol_3m_tmax_100n": ("reltol=3e-3", "100n"),
    "reltol_1m_tmax_100n": ("reltol=1e-3", "100n"),
    "reltol_1e-4_tmax_100n": ("reltol=1e-4", "100n"),
    "reltol_1m_tmax_20n": ("reltol=1e-3", "20n"),
}


def deck(sizing, netlist, options, tmax, clocks, edge):
    period = sizing["period_s"]
    loads = "\n".join(f"C{phase} {phase.lower()} 0 {value:.4g}" for phase, value in sizing["bench_loads_f"].items())
    return f"""clkgen alone: simulation cost
{kit.mos_lib("tt")}
.include {Path(netlist).resolve()}
.temp 27
Vdd vdd 0 3.3
Vclk clk 0 pulse(0 3.3 {period / 4:.6e} {edge} {edge} {period / 2 - edge:.6e} {period:.6e})
Xdut vdd 0 clk p1 p1d p1db p2 p2d p2db clkgen
{loads}
.option {options}
.control
set num_threads=1
tran 1n {clocks * period:.6e} 0 {tmax}
rusage all
.endc
.end
"""


def cost(text, clocks):
    found = {}
    for key, pattern in (("iterations", r"Transient iterations\s*=\s*(\d+)"), ("timepoints", r"Transient timepoints\s*=\s*(\d+)"),
                         ("seconds", r"Transient analysis time\s*=\s*([0-9.eE+-]+)")):
        match = re.search(pattern, text)
        if not match:
            raise SystemExit(f"clkgen cost: ngspice printed no '{key}' in its rusage")
        found[key] = float(match.group(1))
    return {f"{key}_per_clock": value / clocks for key, value in found.items()}


def main():
    parser = argparse.ArgumentParser(description="time the clock generator alone")
    parser.add_argument("sizing", help="build/sizing/clkgen.json")
    parser.add_argument("netlist", help="build/netlist/clkgen.spice")
    parser.add_argument("output", help="JSON of the figures")
    parser.add_argument("--clocks", type=int, default=100)
    parser.add_argument("--edge", type=float, default=0.1e-9, help="CLK edge in s")
    parser.add_argument("--runs", default="build/study/simulation_cost/clkgen")
    args = parser.parse_args()
    sizing = sizing_file.read_json(args.sizing, ("period_s", "bench_loads_f"))
    results = {}
    for name, (options, tmax) in CASES.items():
        text = ngspice.run(deck(sizing, args.netlist, options, tmax, args.clocks, args.edge), Path(args.runs) / name, name="clkgen")
        results[name] = cost(text, args.clocks)
        print(name, {key: round(value, 4) for key, value in results[name].items()})
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps({"clocks": args.clocks, "edge_s": args.edge, "cases": results}, indent=1) + "\n")


if __name__ == "__main__":
    main()
