"""Sizing of the non-overlapping clock generator: phase drivers from the switch loads, slow stages from the gaps."""

import argparse
import json
import math
from pathlib import Path

from scipy.optimize import brentq

from meshsizer import sizing_file, spec
from meshsizer.gmid.lookup import load_devices
from meshsizer.size import stages

CLKGEN_KEYS = ("slow_width_um", "slow_lengths_um", "fast_nmos_length_um", "fast_pmos_length_um", "min_width_um",
               "clock_inverter_width_um", "gap_margin", "loss_margin", "fastest", "slowest", "edge_s", "clock_edge_s", "wire_cap_f",
               "node_wire_cap_f", "loads")
ROWS = {"gap": ("clkgen_gap", "min"), "delay": ("clkgen_delay", "min"), "loss": ("clkgen_loss", "max")}
PHASES = ("P1", "P1D", "P1DB", "P2", "P2D", "P2DB")


class SizingError(RuntimeError):
    pass


def read_inputs(design_path, rows_path, capacitors_path, comp_path, dacsel_path, sweep_path, tables_path):
    try:
        targets = spec.load(design_path, {"clkgen": CLKGEN_KEYS, "int1": ("nonoverlap_s",), "logic": ("points",)})
        limits = spec.row_limits(rows_path, ROWS)
    except spec.SpecError as error:
        raise SizingError(str(error)) from None
    capacitors = sizing_file.read_json(capacitors_path, ("switches",), SizingError)
    comp = sizing_file.read(comp_path, SizingError)
    dacsel = sizing_file.read(dacsel_path, SizingError)
    tables = load_devices(tables_path, targets["kit"])
    return targets, limits, capacitors, comp, dacsel, stages.Devices(sweep_path), tables


def gate_inputs(cell, net, models):
    """Gates of a sized cell on one net, as (model, width, length)."""
    return [(device["model"], device["w_um"], device["l_um"]) for device in cell["devices"] if device["gate"] == net
            and device["model"] in models]


def line_loads(targets, capacitors, comp, dacsel):
    """Every gate that each phase line drives, for both sides of the differential switches."""
    settings = targets["clkgen"]
    models = {"nmos": targets["kit"]["nmos"], "pmos": targets["kit"]["pmos"]}
    switches = {switch["name"]: switch for switch in capacitors["switches"]}
    loads = {phase: [] for phase in PHASES}
    for entry in settings["loads"]:
        phase, role, kind = entry.get("phase"), entry.get("role"), entry.get("device")
        if phase not in loads:
            raise SizingError(f"clkgen load {entry} names no phase of {', '.join(PHASES)}")
        if role not in switches or kind not in switches[role]["w_um"]:
            raise SizingError(f"clkgen load {entry} names no {kind} of a sized switch")
        gate = (models[kind], switches[role]["w_um"][kind], switches[role]["l_um"][kind])
        loads[phase] += [gate, gate]
    loads["P1"] += gate_inputs(comp, "CK", models.values())
    loads["P2D"] += gate_inputs(dacsel, "P2D", models.values())
    loads["P2DB"] += gate_inputs(dacsel, "P2DB", models.values())
    return loads


def capacitance(devices, point, gates):
    return sum(devices.gate(point, model, width, length) for model, width, length in gates)


def round_width(value, minimum):
    return max(minimum, math.ceil(value * 100 - 1e-6) / 100)


class Generator:
    """Widths and lengths of the 30 devices, with the stage delays that follow from them."""

    def __init__(self, targets, devices, tables, loads, slow_length, delay_length):
        self.settings = targets["clkgen"]
        self.nmos, self.pmos = targets["kit"]["nmos"], targets["kit"]["pmos"]
        self.devices = devices
        self.tables = tables
        self.thresholds = {}
        self.loads = loads
        self.slow_length = slow_length
        self.delay_length = delay_length
        self.ln = self.settings["fast_nmos_length_um"]
        self.lp = self.settings["fast_pmos_length_um"]
        self.ws = self.settings["slow_width_um"]
        self.wmin = self.settings["min_width_um"]
        self.wire = self.settings["wire_cap_f"]
        self.drivers = {}

    def size_drivers(self):
        """Each driver pulls its line through 80 % of the supply within the edge time at the slowest corner."""
        slowest = point(self.settings["slowest"])
        vdd = slowest[2]
        per_um_n = self.devices.current(slowest, self.nmos, 1.0, self.ln)
        per_um_p = self.devices.current(slowest, self.pmos, 1.0, self.lp)
        # P1DB and P2DB first, because P1D and P2D also drive their inputs
        for phase in ("P1DB", "P2DB", "P1", "P2", "P1D", "P2D"):
            load = self.line(slowest, phase)
            current = load * 0.8 * vdd / self.settings["edge_s"]
            self.drivers[phase] = (round_width(current / per_um_n, self.wmin), round_width(current / per_um_p, self.wmin))

    def line(self, at, phase):
        load = capacitance(self.devices, at, self.loads[phase]) + self.wire
        if phase in ("P1D", "P2D") and phase + "B" in self.drivers:
            load += self.inverter_gate(at, self.drivers[phase + "B"])
        return load + self.driver_drain(at, phase)

    def inverter_gate(self, at, widths):
        return (self.devices.gate(at, self.nmos, widths[0], self.ln) + self.devices.gate(at, self.pmos, widths[1], self.lp))

    def driver_drain(self, at, phase):
        if phase not in self.drivers:
            return 0.0
        wn, wp = self.drivers[phase]
        return self.devices.drain(at, self.nmos, wn, self.ln) + self.devices.drain(at, self.pmos, wp, self.lp)

    def netlist(self):
        n, p = self.nmos, self.pmos
        ls, ws, ln, lp = round(self.slow_length, 2), self.ws, self.ln, self.lp
        clock = self.settings["clock_inverter_width_um"]
        rows = [("CLKB", "CLK", "VSS", n, clock, ln, "clock"), ("CLKB", "CLK", "VDD", p, 2 * clock, lp, "clock")]
        for side, (start, feedback) in {1: ("CLKB", "P2D"), 2: ("CLK", "P1D")}.items():
            phase = f"P{side}"
            rows += [
                (f"N{side}", start, "VSS", n, ws, ln, "nor"),
                (f"N{side}", feedback, "VSS", n, ws, ln, "nor"),
                (f"S{side}", start, "VDD", p, ws, ls, "slow"),
                (f"N{side}", feedback, f"S{side}", p, ws, ls, "slow"),
                (f"A{side}", f"N{side}", "VSS", n, ws, ls, "slow"),
                (f"A{side}", f"N{side}", "VDD", p, 2 * ws, lp, "fast"),
                (phase, f"A{side}", "VSS", n, self.drivers[phase][0], ln, "driver"),
                (phase, f"A{side}", "VDD", p, self.drivers[phase][1], lp, "driver"),
                (f"B{side}", phase, "VSS", n, ws, ln, "fast"),
                (f"B{side}", phase, "VDD", p, ws, round(self.delay_length, 2), "slow"),
                (phase + "D", f"B{side}", "VSS", n, self.drivers[phase + "D"][0], ln, "driver"),
                (phase + "D", f"B{side}", "VDD", p, self.drivers[phase + "D"][1], lp, "driver"),
                (phase + "DB", phase + "D", "VSS", n, self.drivers[phase + "DB"][0], ln, "driver"),
                (phase + "DB", phase + "D", "VDD", p, self.drivers[phase + "DB"][1], lp, "driver"),
            ]
        return [{"name": f"M{index}", "model": model, "drain": drain, "gate": gate, "source": source,
                 "bulk": "VDD" if model == p else "VSS", "w_um": round(width, 2), "l_um": length, "ng": 1, "role": role}
                for index, (drain, gate, source, model, width, length, role) in enumerate(rows)]

    def threshold(self, at, model, length):
        # each lookup rebuilds the table's interpolators, so the thresholds are kept
        key = (at, model, length)
        if key not in self.thresholds:
            table = self.tables["pmos" if model == self.pmos else "nmos"]
            self.thresholds[key] = abs(table.at_vgs("vth", at[2] / 2, at[0], at[1], min(max(length, 0.45), 4.0), 1.0))
        return self.thresholds[key]

    def stage(self, at, cap, pull, opposite, rising_input, edge_in):
        """50 % delay and 10-90 % edge of one stage. pull and opposite are (model, width, length, current
        divisor) of the device that moves the output and of the one that lets go of it."""
        d, vdd = self.devices, at[2]
        current = {}
        strength = {}
        for role, (model, width, length, divisor) in (("pull", pull), ("opposite", opposite)):
            current[role] = d.current(at, model, width, length) / divisor
            strength[role] = current[role] / (vdd - self.threshold(at, model, length)) ** 2
        step = stages.delay(cap, current["pull"], vdd / 2)

        # square-law switching threshold; an input edge first has to reach it
        nmos_role, pmos_role = ("pull", "opposite") if rising_input else ("opposite", "pull")
        nmos_device, pmos_device = (pull, opposite) if rising_input else (opposite, pull)
        vtn = self.threshold(at, nmos_device[0], nmos_device[2])
        vtp = self.threshold(at, pmos_device[0], pmos_device[2])
        kn, kp = math.sqrt(strength[nmos_role]), math.sqrt(strength[pmos_role])
        switching = (vtn * kn + (vdd - vtp) * kp) / (kn + kp)
        travel = (switching - vdd / 2) if rising_input else (vdd / 2 - switching)
        if abs(travel) < 0.1 * vdd:
            # a balanced stage lags a slow input by about a sixth of its edge
            delay = step + edge_in / 6
        else:
            delay = step + max(travel, 0.0) / (0.8 * vdd) * edge_in
        # a short device saturates over most of the swing, a long one spends it in triode like a resistor
        spread = 2.0 if pull[2] <= 1.0 else 3.2
        return delay, spread * step + 0.2 * edge_in

    def timing(self, at, wiring=True):
        """Gaps, bottom-plate delay and the settling time lost, from stage delays along each path. Without
        wiring the figures are those of the schematic, which the cross-simulation holds them to."""
        d, n, p = self.devices, self.nmos, self.pmos
        ls, ld, ws, ln, lp = self.slow_length, self.delay_length, self.ws, self.ln, self.lp
        wn, wp = self.drivers["P1"]
        wdn, wdp = self.drivers["P1D"]
        clock = self.settings["clock_inverter_width_um"]

        # node capacitances
        nor_node = 2 * d.drain(at, n, ws, ln) + d.drain(at, p, ws, ls) + d.gate(at, n, ws, ls) + d.gate(at, p, 2 * ws, lp)
        a_node = d.drain(at, n, ws, ls) + d.drain(at, p, 2 * ws, lp) + self.inverter_gate(at, (wn, wp))
        b_node = d.drain(at, n, ws, ln) + d.drain(at, p, ws, ld) + self.inverter_gate(at, (wdn, wdp))
        clkb_node = 2 * (d.gate(at, n, ws, ln) + d.gate(at, p, ws, ls))
        clkb_node += d.drain(at, n, clock, ln) + d.drain(at, p, 2 * clock, lp)
        p_line = self.line(at, "P1") + d.gate(at, n, ws, ln) + d.gate(at, p, ws, ld)
        pd_line = self.line(at, "P1D") + 2 * (d.gate(at, n, ws, ln) + d.gate(at, p, ws, ls))
        if wiring:
            node_wire = self.settings["node_wire_cap_f"]
            nor_node, a_node, b_node, clkb_node = (node + node_wire for node in (nor_node, a_node, b_node, clkb_node))

        # devices as (model, width, length, current divisor); the NOR's pull-up is a series pair
        nor_up, nor_down = (p, ws, ls, 2), (n, ws, ln, 1)
        a_down, a_up = (n, ws, ls, 1), (p, 2 * ws, lp, 1)
        b_up, b_down = (p, ws, ld, 1), (n, ws, ln, 1)
        drive_n, drive_p = (n, wn, ln, 1), (p, wp, lp, 1)
        drive_dn, drive_dp = (n, wdn, ln, 1), (p, wdp, lp, 1)
        clock_up, clock_down = (p, 2 * clock, lp, 1), (n, clock, ln, 1)
        clock_edge = self.settings["clock_edge_s"]

        # The edges close a loop through both phases, so the chain is walked twice.
        edge = {"P": 1e-9, "PD": 1e-9}
        for _ in range(2):
            # the slow chain: P1 falls, B rises, P1D falls, the NOR rises, A falls, P2 rises
            b_delay, b_edge = self.stage(at, b_node, b_up, b_down, False, edge["P"])
            pd_delay, pd_edge = self.stage(at, pd_line, drive_dn, drive_dp, True, b_edge)
            nor_delay, nor_edge = self.stage(at, nor_node, nor_up, nor_down, False, pd_edge)
            a_delay, a_edge = self.stage(at, a_node, a_down, a_up, True, nor_edge)
            rise_delay, rise_edge = self.stage(at, p_line, drive_p, drive_n, False, a_edge)
            # the fast chain: CLK moves, the NOR falls, A rises, P falls
            clkb_delay, clkb_edge = self.stage(at, clkb_node, clock_up, clock_down, False, clock_edge)
            fall_nor, fall_nor_edge = self.stage(at, nor_node, nor_down, nor_up, True, clkb_edge)
            fall_a, fall_a_edge = self.stage(at, a_node, a_up, a_down, False, fall_nor_edge)
            fall_delay, fall_edge = self.stage(at, p_line, drive_n, drive_p, True, fall_a_edge)
            edge = {"P": fall_edge, "PD": pd_edge}

        gap = nor_delay + a_delay + rise_delay - pd_edge / 2 - rise_edge / 2
        delay = b_delay + pd_delay - fall_edge / 2 - pd_edge / 2
        # phase 2 starts after CLK falls by the fast chain of phase 1, the delay and the slow chain,
        # and ends after CLK rises by the fast chain alone
        loss = clkb_delay + fall_delay + b_delay + pd_delay + nor_delay + a_delay + rise_delay - fall_delay
        return {"gap_s": gap, "delay_s": delay, "loss_s": loss, "edge_s": rise_edge}


def point(entry):
    return (entry["corner"], entry["temp_c"], entry["vdd"])


def size(targets, limits, capacitors, comp, dacsel, devices, tables):
    settings = targets["clkgen"]
    loads = line_loads(targets, capacitors, comp, dacsel)
    fastest, slowest = point(settings["fastest"]), point(settings["slowest"])
    low, high = settings["slow_lengths_um"]
    goal = limits["gap"] * 1e-9 * settings["gap_margin"]

    def generator(length, delay_length):
        found = Generator(targets, devices, tables, loads, length, delay_length)
        found.size_drivers()
        return found

    def shortest(figure, goal, make):
        """Shortest slow length whose figure meets its goal at the fastest corner."""
        def shortfall(length):
            return make(length).timing(fastest)[figure] - goal
        if shortfall(high) < 0:
            raise SizingError(f"slow stages of {high} um give a {figure[:-2]} of {(shortfall(high) + goal) * 1e9:.2f} ns "
                              f"at the fastest corner, under the {goal * 1e9:.2f} ns needed")
        length = low if shortfall(low) >= 0 else brentq(shortfall, low, high, xtol=1e-3)
        return math.ceil(length * 100 - 1e-6) / 100

    length = shortest("gap_s", goal, lambda value: generator(value, value))
    delay_goal = limits["delay"] * 1e-9 * settings["gap_margin"]
    delay_length = max(length, shortest("delay_s", delay_goal, lambda value: generator(length, value)))
    chosen = generator(length, delay_length)

    fast, slow = chosen.timing(fastest), chosen.timing(slowest)
    if fast["delay_s"] < limits["delay"] * 1e-9 * settings["gap_margin"]:
        raise SizingError(f"bottom-plate delay of {fast['delay_s'] * 1e9:.2f} ns at the fastest corner is under "
                          f"{limits['delay']} ns with margin")
    if limits["loss"] * 1e-9 > targets["int1"]["nonoverlap_s"] * (1 + 1e-9):
        raise SizingError(f"the loss row allows {limits['loss']} ns, more than the {targets['int1']['nonoverlap_s'] * 1e9:g} ns "
                          "that the OTA's settling was sized for")
    if slow["loss_s"] > limits["loss"] * 1e-9 / settings["loss_margin"]:
        raise SizingError(f"the phases lose {slow['loss_s'] * 1e9:.2f} ns of settling time at the slowest corner, "
                          f"over {limits['loss']} ns with margin")

    typical = ("tt", targets["temperature"]["typ_c"], targets["supply"]["vdd_typ"])
    # the testbench instantiates the DAC select, so its gates are not hung on the lines as well
    external = line_loads(targets, capacitors, comp, {"devices": []})
    predicted, expected = {}, {}
    for entry in targets["logic"]["points"]:
        at = point(entry)
        predicted[f"{at[0]}_{at[1]}C_{at[2]}V"] = {"corner": at[0], "temp_c": at[1], "vdd": at[2],
                                                   **chosen.timing(at, wiring=False)}
        expected[f"{at[0]}_{at[1]}C_{at[2]}V"] = {"corner": at[0], "temp_c": at[1], "vdd": at[2], **chosen.timing(at)}
    return {
        "cell": "clkgen",
        "ports": ["VDD", "VSS", "CLK", *PHASES],
        "devices": chosen.netlist(),
        "matched": [],
        "slow_length_um": length,
        "delay_length_um": delay_length,
        "line_loads_f": {phase: chosen.line(slowest, phase) for phase in PHASES},
        # what the testbench hangs on each line at the typical corner: switch gates and wiring
        "bench_loads_f": {phase: capacitance(devices, typical, external[phase]) + settings["wire_cap_f"] for phase in PHASES},
        "select_loads_f": dacsel.get("line_loads_f", {}),
        "period_s": 1 / targets["clock"]["frequency_hz"],
        "clock_edge_s": settings["clock_edge_s"],
        "limits_ns": limits,
        "predicted": predicted,
        "expected": expected,
    }


def main():
    parser = argparse.ArgumentParser(description="size the clock generator")
    parser.add_argument("design")
    parser.add_argument("rows", help="project rows, such as signoff/cells.toml")
    parser.add_argument("capacitors")
    parser.add_argument("comp")
    parser.add_argument("dacsel")
    parser.add_argument("sweep")
    parser.add_argument("tables")
    parser.add_argument("output")
    args = parser.parse_args()
    try:
        inputs = read_inputs(args.design, args.rows, args.capacitors, args.comp, args.dacsel, args.sweep, args.tables)
        sizing = size(*inputs)
    except (SizingError, stages.StageError) as error:
        raise SystemExit(f"clkgen: {error}")
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    Path(args.output).write_text(json.dumps(sizing, indent=1) + "\n")
    fastest = sizing["expected"]["ff_-40C_3.6V"]
    print(f"clkgen: slow stages {sizing['slow_length_um']} um, gap {fastest['gap_s'] * 1e9:.2f} ns and delay "
          f"{fastest['delay_s'] * 1e9:.2f} ns at ff, 3.6 V, -40 C")


if __name__ == "__main__":
    main()
