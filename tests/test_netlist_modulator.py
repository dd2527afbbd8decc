import json
import re
import tomllib
from pathlib import Path

import pytest

from meshsizer import kit
from meshsizer.netlist import render
from meshsizer.size import integrators, modulator

CAPACITOR = re.compile(r"^X(\S+) (\S+) (\S+) cap_cmim w=(\S+)u l=(\S+)u$")
OTA_PINS = ["VDD", "VSS", "INP", "INN", "OUTP", "OUTN", "CMC", "VBN"]


def read_integrator(path):
    devices, capacitors, instances, subcircuits = {}, {}, [], []
    for line in path.read_text().splitlines():
        if not line or line.startswith(("*", ".ends")):
            continue
        fields = line.split()
        if fields[0].lower() == ".subckt":
            subcircuits.append(fields[1:])
        elif (match := CAPACITOR.match(line)):
            capacitors[match.group(1)] = (match.group(2), match.group(3), float(match.group(4)), float(match.group(5)))
        elif fields[-1] in ("ota", "ota2"):
            instances.append(fields)
        elif len(fields) == 9 and fields[5].startswith("sg13_hv_"):
            devices[fields[0][1:]] = fields[1:5] + [fields[5]] + fields[6:]
        else:
            pytest.fail(f"unread netlist line: {line}")
    return subcircuits, devices, capacitors, instances


def signoff_cells():
    with open("signoff/cells.toml", "rb") as handle:
        return {entry["name"]: entry for entry in tomllib.load(handle)["cell"]}


@pytest.mark.parametrize("cell", ["int1", "int2"])
def test_integrator_reads_back_as_sized(cell, build_file):
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    subcircuits, devices, capacitors, instances = read_integrator(build_file(f"netlist/{cell}.spice"))
    assert subcircuits == [[cell] + sizing["ports"]]
    assert len(devices) == len(sizing["devices"])
    for device in sizing["devices"]:
        drain, gate, source, bulk, model, width, length, fingers = devices[device["name"]]
        assert [drain, gate, source, bulk, model] == [device[key] for key in ("drain", "gate", "source", "bulk", "model")]
        assert width == f"w={device['w_um']:g}u" and length == f"l={device['l_um']:g}u"
        assert fingers == f"ng={device['ng']}"
    assert len(capacitors) == len(sizing["capacitors"])
    for capacitor in sizing["capacitors"]:
        assert capacitors[capacitor["name"]][:2] == (capacitor["plus"], capacitor["minus"])
    # each integrator has an OTA of its own
    ota = {"int1": "ota", "int2": "ota2"}[cell]
    assert instances == [["XOTA"] + OTA_PINS[:2] + ["SUMP", "SUMN", "OUTP", "OUTN", "CMC", "VBN", ota]]


@pytest.mark.parametrize("cell", ["int1", "int2", "dsm2"])
def test_no_multiplier_and_ports_match_the_signoff(cell, build_file):
    text = build_file(f"netlist/{cell}.spice").read_text()
    assert not re.search(r"\bm\s*=", text, re.I)
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    entry = signoff_cells()[cell]
    assert entry["ports"].split() == sizing["ports"]
    assert entry["schematic"] == f"build/netlist/{cell}.spice"
    assert entry["layout"] == ""


def test_capacitor_units_follow_the_capacitor_sizing(build_file):
    capacitors = json.loads(build_file("sizing/capacitors.json").read_text())
    units = capacitors["units_per_side"]
    for cell, arrays in (("int1", {"CS": "cs1", "CI": "ci1"}), ("int2", {"CS": "cs2", "CD": "cdac2", "CI": "ci2"})):
        sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
        for prefix, name in arrays.items():
            for side in "PN":
                found = [c for c in sizing["capacitors"] if c["name"].startswith(f"{prefix}{side}_")]
                assert len(found) == units[name]
                assert all(c["w_um"] == c["l_um"] == capacitors["unit"]["side_um"] for c in found)


@pytest.mark.parametrize("cell", ["int1", "int2"])
def test_each_side_integrates_onto_its_own_output(cell, build_file):
    # The P path's charge reaches the summing node on the OTA's INN, and that node's integrating
    # capacitors end on OUTP: OUTP falls as INN rises, so the loop is negative.
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    for side, summing in (("P", "SUMN"), ("N", "SUMP")):
        integrating = {(c["plus"], c["minus"]) for c in sizing["capacitors"] if c["name"].startswith(f"CI{side}_")}
        assert integrating == {(summing, f"OUT{side}")}
        top = [d for d in sizing["devices"] if d["name"] == f"MS{side}"][0]
        assert {top["drain"], top["source"]} == {f"T{side}", summing} and top["gate"] == "P2"


def test_feedback_reference_follows_the_bit(build_file):
    # the bit high (SELPP low, SELNN high) puts VREFP on the P side and VREFN on the N side
    for cell, plate in (("int1", "B"), ("int2", "D")):
        sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
        by_name = {d["name"]: d for d in sizing["devices"]}
        assert (by_name["MRPP"]["gate"], by_name["MRPP"]["drain"], by_name["MRPP"]["source"]) == ("SELPP", "VREFP", f"{plate}P")
        assert (by_name["MRNN"]["gate"], by_name["MRNN"]["drain"], by_name["MRNN"]["source"]) == ("SELNN", "VREFN", f"{plate}N")


def test_missing_switch_role_fails(build_file):
    targets = {"kit": {"nmos": "sg13_hv_nmos", "pmos": "sg13_hv_pmos"}, "integrators": {}}
    capacitors = json.loads(build_file("sizing/capacitors.json").read_text())
    capacitors["switches"] = [s for s in capacitors["switches"] if s["name"] != "int1_refp"]
    with pytest.raises(integrators.SizingError, match="int1_refp"):
        integrators.size(targets, capacitors, OTA_PINS, "int1")


def test_ota_instance_follows_the_ota_port_order():
    reordered = ["VDD", "VSS", "OUTP", "OUTN", "INP", "INN", "VBN", "CMC"]
    assert integrators.ota_pins(reordered) == ["VDD", "VSS", "OUTP", "OUTN", "SUMP", "SUMN", "VBN", "CMC"]
    with pytest.raises(integrators.SizingError, match="CMC"):
        integrators.ota_pins([pin for pin in OTA_PINS if pin != "CMC"])


def test_modulator_connects_every_port(build_file):
    sizing = json.loads(build_file("sizing/dsm2.json").read_text())
    for instance in sizing["instances"]:
        cell = json.loads(build_file(f"sizing/{instance['cell']}.json").read_text())
        assert len(cell["ports"]) == len(instance["nets"])
    nets = {net for instance in sizing["instances"] for net in instance["nets"]}
    assert set(sizing["ports"]) <= nets


def test_modulator_with_a_wrong_port_count_fails(build_file):
    cells = {name: json.loads(build_file(f"sizing/{name}.json").read_text())
             for name in ("ota", "int1", "int2", "comp", "clkgen", "dacsel")}
    cells["comp"]["ports"] = cells["comp"]["ports"][:-1]
    with pytest.raises(modulator.SizingError, match="comp has 6 ports"):
        modulator.check_pins(cells)


def test_residual_limit_lies_under_the_noise_target(build_file):
    bench = json.loads(build_file("sizing/dsm2.json").read_text())["bench"]
    # -6 dBFS of a 1 V span is 0.2506 V on each input, 0.5012 V differential peak, 0.1256 V^2
    assert bench["amplitude_v"] == pytest.approx(0.2506, abs=1e-4)
    assert bench["noise_target_v2"] == pytest.approx(0.12559 / 1e7, rel=1e-3)
    assert bench["residual_limit_v2"] == pytest.approx(bench["noise_target_v2"] / 10, rel=1e-9)


def test_residual_row_without_a_lower_limit_fails(build_file):
    from meshsizer import spec
    targets = spec.load("design/dsm2.toml")
    targets["transient"]["residual_row"] = "supply_current"
    cells = {name: json.loads(build_file(f"sizing/{name}.json").read_text()) for name in ("ota", "int1")}
    with pytest.raises(modulator.SizingError, match="supply_current"):
        modulator.bench_values(targets, cells, spec.limits("signoff/dsm2.limits.toml"))


@pytest.mark.parametrize("bench", ["sndr", "settle", "power"])
def test_modulator_bench_has_its_title_first_and_no_include(bench, build_file):
    lines = build_file(f"benches/{bench}.sp").read_text().splitlines()
    assert lines[0].startswith(f"{bench}:")
    assert not any(line.lower().startswith((".include", ".lib")) for line in lines)
    assert lines[-1] == ".end"


@pytest.mark.parametrize("bench", ["sndr", "settle", "power"])
def test_modulator_bench_renders_standalone(bench, tmp_path, build_file):
    netlists = [Path(f"build/netlist/{cell}.spice").resolve() for cell in ("ota", "int1", "int2")]
    deck = render.bench(bench, build_file("sizing/dsm2.json"), tmp_path / "alone.sp", standalone=True,
                        models=kit.mos_lib("tt"), cell_netlists=netlists, temp=27, vdd=3.3)
    lines = Path(deck).read_text().splitlines()
    assert lines[2] == kit.mos_lib("tt")
    assert f".include {netlists[0]}" in lines
    assert ".temp 27" in lines and ".param vdd=3.3" in lines


def tran_line(text):
    return [float(value) for value in re.search(r"^tran (\S+) (\S+) (\S+) (\S+)$", text, re.M).groups()]


def test_sndr_bench_writes_exactly_its_clocks(build_file):
    bench = json.loads(build_file("sizing/dsm2.json").read_text())["bench"]
    step, stop, start, _ = tran_line(build_file("benches/sndr.sp").read_text())
    period = bench["period_s"]
    assert step == pytest.approx(period, rel=1e-9)
    # the interpolated output starts one step after the start and ends on the stop
    assert (stop - start) / period == pytest.approx(bench["clocks"], abs=1e-6)
    first = start + period
    assert first == pytest.approx((bench["warmup_clocks"] + 1) * period - bench["sample_before_s"], rel=1e-9)


def test_sndr_bench_can_run_a_short_record(tmp_path, build_file):
    deck = render.bench("sndr", build_file("sizing/dsm2.json"), tmp_path / "short.sp", run_clocks=6, warmup=4)
    bench = json.loads(build_file("sizing/dsm2.json").read_text())["bench"]
    step, stop, start, _ = tran_line(Path(deck).read_text())
    assert (stop - start) / bench["period_s"] == pytest.approx(6, abs=1e-6)


def test_settle_bench_fails_a_short_step(build_file):
    sizing = json.loads(build_file("sizing/dsm2.json").read_text())
    text = build_file("benches/settle.sp").read_text()
    least = {name: float(value) for name, value in re.findall(r"^let (least[12]) = (\S+)$", text, re.M)}
    settle, bench = sizing["settle"], sizing["bench"]
    coefficients = bench["coefficients"]
    # int1: a1 (0.944 V + 1 V) = 0.25 x 1.944 V = 0.4860 V,
    # int2: a2 (0.957 V + b2 x 1 V) = 0.1 x (0.957 V + 0.5 V) = 0.1457 V, less 2 %
    assert least["least1"] == pytest.approx(0.98 * coefficients["a1"] * (settle["int1_input_v"] + 1.0), rel=1e-5)
    assert least["least1"] == pytest.approx(0.98 * 0.48602, rel=1e-3)
    assert least["least2"] == pytest.approx(0.98 * coefficients["a2"] * (settle["int2_input_v"] + coefficients["b2"]), rel=1e-5)
    assert least["least2"] == pytest.approx(0.98 * 0.1457, rel=1e-3)
    assert "if step1 < least1" in text and "if step2 < least2" in text


def test_power_bench_counts_every_fed_pin(build_file):
    text = build_file("benches/power.sp").read_text()
    sources = re.findall(r"^([VI]\w+) ", text, re.M)
    fed = [name for name in sources if name.lower() not in ("vss", "vclk", "vinp", "vinn")]
    for name in fed:
        if name.lower() == "ibn":
            assert re.search(r"^Ibn vdd vbn ", text, re.M)
        else:
            assert f"avg i({name.lower()})" in text
    assert "let i_total_ua = i_vdd_ua + i_refp_ua + i_refn_ua + i_vcm_ua" in text
