"""Differential output range of a sized OTA over which its DC gain stays within a drop of its peak."""

import argparse
import math
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import jinja2

from meshsizer import kit, ngspice, sizing_file, spec
from meshsizer.size import bias_corners

KEYS = ("drop_db", "span_v", "step_v", "points")
POINT_KEYS = ("corner", "vdd", "temp_c", "res")
PASSIVES = ("typ", "bcs", "wcs")
PORTS = ("VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBN")
BIAS_KEYS = ("ibias_a", "vcm_v", "load_cap_f")

# The DC output must follow the forced value to this share of it, with a floor for the points
# next to zero, and its common mode must sit this near VCM at zero.
FOLLOW_SHARE = 0.05
FOLLOW_FLOOR_V = 1e-3
COMMON_MODE_LIMIT_V = 0.05

TAG = "range_point"


class OtaRangeError(RuntimeError):
    pass


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# design keys
def read_plan(path):
    try:
        targets = spec.load(path, {"ota_range": KEYS})
    except spec.SpecError as error:
        raise OtaRangeError(str(error)) from None
    table = targets["ota_range"]
    unknown = sorted(set(table) - set(KEYS))
    if unknown:
        raise OtaRangeError(f"{path}: ota_range.{unknown[0]} is not a key of [ota_range] (known: {', '.join(KEYS)})")

    plan = {}
    for key in ("drop_db", "span_v", "step_v"):
        value = table[key]
        if not is_number(value) or value <= 0:
            raise OtaRangeError(f"{path}: ota_range.{key} must be a positive number, not {value!r}")
        plan[key] = float(value)
    if plan["step_v"] >= plan["span_v"]:
        raise OtaRangeError(f"{path}: ota_range.step_v must be less than ota_range.span_v")
    steps = plan["span_v"] / plan["step_v"]
    if abs(steps - round(steps)) > 1e-6:
        raise OtaRangeError(f"{path}: ota_range.span_v must be a whole number of ota_range.step_v")
    plan["steps"] = round(steps)
    plan["points"] = read_points(table["points"], targets, path)
    return plan


def read_points(points, targets, path):
    if not isinstance(points, list) or not points:
        raise OtaRangeError(f"{path}: ota_range.points must be a list of {{corner, vdd, temp_c, res}} tables")
    supply, temperature = targets["supply"], targets["temperature"]
    found = []
    for index, point in enumerate(points):
        where = f"{path}: ota_range.points[{index}]"
        if not isinstance(point, dict) or set(point) != set(POINT_KEYS):
            raise OtaRangeError(f"{where} must hold exactly corner, vdd, temp_c and res, not {point!r}")
        if point["corner"] not in kit.CORNERS:
            raise OtaRangeError(f"{where}.corner '{point['corner']}' is not a process corner ({', '.join(kit.CORNERS)})")
        if point["res"] not in PASSIVES:
            raise OtaRangeError(f"{where}.res '{point['res']}' is not an rppd corner ({', '.join(PASSIVES)})")
        for key, low, high in (("vdd", supply["vdd_min"], supply["vdd_max"]),
                               ("temp_c", temperature["min_c"], temperature["max_c"])):
            value = point[key]
            if not is_number(value):
                raise OtaRangeError(f"{where}.{key} must be a number, not {value!r}")
            if not low <= value <= high:
                raise OtaRangeError(f"{where}.{key} = {value} lies outside the design's {low} to {high}")
        name = f"{point['corner']}_{point['vdd']:g}V_{point['temp_c']:g}C_{point['res']}"
        if any(name == other["name"] for other in found):
            raise OtaRangeError(f"{where} repeats the point {name}")
        found.append({"name": name, **point})
    return found


# built inputs
def read_sizing(path):
    sizing = sizing_file.read(path, OtaRangeError)
    ports = sizing["ports"]
    names = [str(port) for port in ports] if isinstance(ports, list) else [repr(ports)]
    if sorted(names) != sorted(PORTS):
        raise OtaRangeError(f"{path}: ports {' '.join(names)} are not the OTA's {' '.join(PORTS)}")
    bias = sizing.get("bias")
    if not isinstance(bias, dict) or not all(is_number(bias.get(key)) and bias[key] > 0 for key in BIAS_KEYS):
        raise OtaRangeError(f"{path}: bias must give a positive {', '.join(BIAS_KEYS)}")
    return sizing


def read_bias(path, points):
    """The chosen reference and its ratio at every point."""
    data = bias_corners.read_prediction(path, OtaRangeError)
    found = {point["name"]: bias_corners.ratio_at(data, data["chosen"], point["corner"], point["temp_c"], point["res"],
                                                  path, OtaRangeError)
             for point in points}
    return data["chosen"], found


# curve
def grid(plan):
    return [index * plan["step_v"] for index in range(-plan["steps"], plan["steps"] + 1)]


def read_sweep(text, forced):
    """(d, vout_diff, vout_cm, gain_db) of every range line, checked against the forced values."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != TAG:
            continue
        try:
            row = tuple(float(word) for word in words[1:])
        except ValueError:
            row = ()
        if len(row) != 4 or not all(math.isfinite(value) for value in row):
            raise OtaRangeError(f"cannot read the line '{line.strip()}'")
        rows.append(row)
    if len(rows) != len(forced):
        raise OtaRangeError(f"{len(rows)} {TAG} lines were printed, {len(forced)} expected")
    for row, d in zip(rows, forced):
        if abs(row[0] - d) > 1e-9 + 1e-5 * abs(d):
            raise OtaRangeError(f"a {TAG} line gives d = {row[0]:g} V where {d:g} V was due")
    return rows


def follows(row):
    d, vout_diff = row[0], row[1]
    return abs(vout_diff - d) <= FOLLOW_SHARE * abs(d) + FOLLOW_FLOOR_V


def edges(rows, drop_db):
    """Peak gain and the reach on each side of d = 0 before the gain first falls more than drop_db
    under the peak or the output stops following d."""
    rows = sorted(rows)
    centre = min(range(len(rows)), key=lambda index: abs(rows[index][0]))
    if abs(rows[centre][0]) > 1e-9:
        raise OtaRangeError(f"the sweep does not pass through d = 0 (nearest {rows[centre][0]:g} V)")
    peak = max(row[3] for row in rows)
    floor = peak - drop_db

    def inside(row):
        return row[3] >= floor and follows(row)

    if not inside(rows[centre]):
        raise OtaRangeError(f"no point lies inside the range: at d = 0 the gain is {rows[centre][3]:.1f} dB "
                            f"against a peak of {peak:.1f} dB and the output is {rows[centre][1]:g} V")
    reach = {}
    for side, walk in (("negative", reversed(rows[:centre])), ("positive", rows[centre + 1:])):
        reach[side] = 0.0
        for row in walk:
            if not inside(row):
                break
            reach[side] = abs(row[0])
    return peak, reach


def worst(points):
    """The point of least range, the earlier one on a tie."""
    if not points:
        raise OtaRangeError("no points were measured")
    return min(points, key=lambda point: point["range_v"])


# simulation
def deck(point, sizing, sizing_path, netlist_path, ibias, plan):
    template = jinja2.Environment(
        loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    ).get_template("ota_range.sp.j2")
    return template.render(
        source=str(sizing_path), cell=sizing["cell"], nets=[port.lower() for port in sizing["ports"]],
        models=kit.mos_lib(point["corner"]), cell_netlist=Path(netlist_path).resolve(),
        corner=point["corner"], temp=point["temp_c"], vdd=point["vdd"],
        vcm=sizing["bias"]["vcm_v"], cload=sizing["bias"]["load_cap_f"], ibias=ibias,
        steps=plan["steps"], step=plan["step_v"],
    )


def measure(job):
    plan, point, sizing, sizing_path, netlist_path, ratio, folder = job
    ibias = sizing["bias"]["ibias_a"] * ratio
    text = ngspice.run(deck(point, sizing, sizing_path, netlist_path, ibias, plan), folder, name="ota_range")
    where = Path(folder) / "ota_range.log"
    try:
        rows = read_sweep(text, grid(plan))
        centre = min(rows, key=lambda row: abs(row[0]))
        vcm = sizing["bias"]["vcm_v"]
        if abs(centre[2] - vcm) > COMMON_MODE_LIMIT_V:
            raise OtaRangeError(f"the output common mode is {centre[2]:.3f} V at d = 0, more than "
                                f"{COMMON_MODE_LIMIT_V * 1e3:.0f} mV off VCM ({vcm} V)")
        peak, reach = edges(rows, plan["drop_db"])
    except OtaRangeError as error:
        raise OtaRangeError(f"{point['name']} ({where}): {error}") from None
    return {
        **point,
        "bias_ratio": ratio,
        "ibias_a": ibias,
        "peak_gain_db": peak,
        "edges_v": reach,
        "range_v": min(reach.values()),
        "reaches_span": min(reach.values()) >= plan["span_v"] - 1e-9,
        "vout_cm_v": centre[2],
        "sweep": {
            "d_v": [row[0] for row in rows],
            "vout_diff_v": [row[1] for row in rows],
            "gain_db": [row[3] for row in rows],
        },
    }


def build(plan, sizing_path, netlist_path, bias_path, run_root, jobs=4):
    sizing = read_sizing(sizing_path)
    if not Path(netlist_path).is_file():
        raise OtaRangeError(f"cell netlist {netlist_path} is missing")
    reference, ratios = read_bias(bias_path, plan["points"])
    work = [(plan, point, sizing, str(sizing_path), str(netlist_path), ratios[point["name"]],
             str(Path(run_root) / point["name"])) for point in plan["points"]]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        points = list(pool.map(measure, work))
    chosen = worst(points)
    return {
        "cell": sizing["cell"],
        "drop_db": plan["drop_db"],
        "span_v": plan["span_v"],
        "step_v": plan["step_v"],
        "bias_reference": reference,
        "points": points,
        "worst": {"point": chosen["name"], "range_v": chosen["range_v"]},
        "range_v": chosen["range_v"],
    }


def write(result, output):
    sizing_file.write_json(result, output)


def main():
    parser = argparse.ArgumentParser(description="differential output range of a sized OTA at its worst corner point")
    parser.add_argument("design")
    parser.add_argument("sizing")
    parser.add_argument("netlist")
    parser.add_argument("bias_corners")
    parser.add_argument("output")
    parser.add_argument("--runs", required=True)
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args()
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    try:
        result = build(read_plan(args.design), args.sizing, args.netlist, args.bias_corners, args.runs, args.jobs)
        write(result, args.output)
    except (OtaRangeError, ngspice.SimulationError, kit.KitError, jinja2.TemplateError) as error:
        raise SystemExit(f"ota range: {error}")
    for point in result["points"]:
        end = ", sweep end" if point["reaches_span"] else ""
        print(f"ota range at {point['name']}: {point['range_v']:.2f} V (-{point['edges_v']['negative']:.2f}/"
              f"+{point['edges_v']['positive']:.2f}{end}), peak {point['peak_gain_db']:.1f} dB, "
              f"bias ratio {point['bias_ratio']:.3f}")
    print(f"ota range: worst {result['worst']['point']} at {result['range_v']:.2f} V, written to {args.output}")


if __name__ == "__main__":
    main()
