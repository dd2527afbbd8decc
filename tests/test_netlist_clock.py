import json
import re
from pathlib import Path

import jinja2
import numpy as np
import pytest

from meshsizer import ngspice
from meshsizer.netlist import render

CASES = Path(__file__).parent / "cases" / "clock"
PERIOD = 1 / 1.024e6
EDGE = 0.1e-9
PWL = re.compile(r"pwl\(([^)]*)\)\s*r=(\S+)", re.I)


def pulse_pwl(*arguments):
    text = "{% from 'clock.sp.j2' import pulse_pwl %}{{ pulse_pwl(" + ", ".join(repr(a) for a in arguments) + ") }}"
    return render.environment().from_string(text).render()


def parse(source, vdd=3.3):
    """Points and repeat time of a 'pwl(...) r=...' source, with {vdd} put in."""
    match = PWL.search(source)
    assert match, f"no repeating PWL in: {source}"
    values = [vdd if word == "{vdd}" else float(word) for word in match.group(1).split()]
    return np.array(values[0::2]), np.array(values[1::2]), float(match.group(2))


def level(points, t):
    """The repeating PWL at time t: after its last point it restarts from the repeat time."""
    times, values, repeat = points
    if t > times[-1]:
        span = times[-1] - repeat
        t = repeat + (t - repeat) % span
    return float(np.interp(t, times, values))


def pulse(v1, v2, delay, rise, fall, width, period, t):
    """What PULSE gives at time t."""
    if t < delay:
        return v1
    t = (t - delay) % period
    if t < rise:
        return v1 + (v2 - v1) * t / rise
    if t < rise + width:
        return v2
    if t < rise + width + fall:
        return v2 + (v1 - v2) * (t - rise - width) / fall
    return v1


def probes(delay, rise, fall, width, period, clocks):
    """Times on and just beside every corner of the first clocks and of clock 4100."""
    found = []
    for k in list(range(clocks)) + [4100]:
        for corner in (0, rise, rise + width, rise + width + fall):
            for offset in (-2e-12, 0, rise / 3, 2e-12):
                found.append(delay + k * period + corner + offset)
    return [t for t in found if t >= 0]


@pytest.mark.parametrize("delay", [PERIOD / 2, PERIOD / 4])
def test_repeat_reproduces_the_pulse(delay):
    arguments = (0, 3.3, delay, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD)
    points = parse(pulse_pwl(0, "{vdd}", *arguments[2:]))
    assert points[2] in points[0]
    assert 0 < points[2] < delay
    for t in probes(*arguments[2:], clocks=3):
        assert level(points, t) == pytest.approx(pulse(*arguments, t), abs=1e-6), t


def test_repeat_wraps_where_the_clock_is_low():
    times, values, repeat = parse(pulse_pwl(0, "{vdd}", PERIOD / 2, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD))
    assert repeat == pytest.approx(PERIOD / 4, rel=1e-3)
    assert times[-1] - repeat == pytest.approx(PERIOD, rel=1e-12)
    assert values[list(times).index(repeat)] == 0 and values[-1] == 0


def test_inverted_source_starts_high():
    points = parse(pulse_pwl("{vdd}", 0, PERIOD / 4 + 5e-9, 0.2e-9, 0.2e-9, PERIOD - 0.2e-9, 2 * PERIOD))
    assert level(points, 0) == 3.3
    assert level(points, PERIOD / 4 + 5e-9 + 0.2e-9) == 0
    assert level(points, 2 * PERIOD + PERIOD / 8) == 3.3


@pytest.mark.parametrize("arguments", [
    (0, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD),
    (PERIOD / 2, EDGE, EDGE, PERIOD - 2 * EDGE, PERIOD),
], ids=["no delay", "no low level"])
def test_a_pulse_without_a_low_level_to_wrap_in_fails(arguments):
    with pytest.raises(render.NetlistError, match="no low level"):
        pulse_pwl(0, "{vdd}", *arguments)


# the clocks of every testbench, by the PULSE arguments they stand for
def modulator_clock(sizing):
    b = sizing["bench"]
    return {"Vclk": (0, 3.3, b["period_s"] / 2, b["clock_edge_s"], b["clock_edge_s"],
                     b["period_s"] / 2 - b["clock_edge_s"], b["period_s"])}


def comp_clock(sizing):
    b = sizing["bench"]
    return {"Vck": (0, 3.3, b["period_s"] / 4, b["clock_edge_s"], b["clock_edge_s"],
                    b["period_s"] / 2 - b["clock_edge_s"], b["period_s"])}


def clkgen_clock(sizing):
    period, edge = sizing["period_s"], sizing["clock_edge_s"]
    data = (period / 4 + 5e-9, 0.2e-9, 0.2e-9, period - 0.2e-9, 2 * period)
    return {"Vclk": (0, 3.3, period / 4, edge, edge, period / 2 - edge, period),
            "Vq": (0, 3.3) + data, "Vqb": (3.3, 0) + data}


BENCHES = {"sndr": ("dsm2", modulator_clock), "power": ("dsm2", modulator_clock),
           "comp_tran": ("comp", comp_clock), "clkgen_tran": ("clkgen", clkgen_clock)}


def source_lines(text):
    return {line.split()[0]: line for line in text.splitlines() if line and line[0] in "VvIi"}


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_every_bench_clock_reads_back(bench, build_file):
    cell, clocks = BENCHES[bench]
    text = build_file(f"benches/{bench}.sp").read_text()
    assert not re.search(r"\bpulse\s*\(", text, re.I)
    lines = source_lines(text)
    sizing = json.loads(build_file(f"sizing/{cell}.json").read_text())
    for name, arguments in clocks(sizing).items():
        points = parse(lines[name])
        for t in probes(*arguments[2:], clocks=3):
            assert level(points, t) == pytest.approx(pulse(*arguments, t), abs=1e-6), (name, t)


def test_settle_clock_reads_back(build_file):
    """The settle bench holds its last phase 2, so its clock is a PWL without a repeat."""
    text = build_file("benches/settle.sp").read_text()
    assert not re.search(r"\bpulse\s*\(", text, re.I)
    sizing = json.loads(build_file("sizing/dsm2.json").read_text())
    b, clocks = sizing["bench"], sizing["settle"]["warmup_clocks"] + 1
    period, edge = b["period_s"], b["clock_edge_s"]
    body = re.search(r"^Vclk clk 0 pwl\((.*?)\)", text, re.M | re.S).group(1).replace("\n+", " ")
    values = [3.3 if word == "{vdd}" else float(word) for word in body.split()]
    times, levels = np.array(values[0::2]), np.array(values[1::2])
    arguments = (0, 3.3, period / 2, edge, edge, period / 2 - edge, period)
    for t in probes(*arguments[2:], clocks=clocks):
        if t < clocks * period + edge:
            assert np.interp(t, times, levels) == pytest.approx(pulse(*arguments, t), abs=1e-6), t
    assert np.interp(times[-1] - 1e-9, times, levels) == 0


# ngspice's breakpoints at the edges
def run_rc(source, folder):
    """Accepted timepoints of a clock into a 1 us RC, to 1024 clocks, past 2^-10 s."""
    template = jinja2.Template((CASES / "clock_rc.sp.j2").read_text())
    ngspice.run(template.render(source=source, stop=f"{1024 * PERIOD:.9e}"), folder, name="clock_rc")
    return np.loadtxt(folder / "times.txt")[:, 0]


def edges_lost(times, first, period, edge):
    """Half-clock edges whose start is not a timepoint or whose first step is longer than the edge."""
    lost = []
    for k in range(int((times[-1] - first) / (period / 2))):
        start = first + k * period / 2
        index = np.searchsorted(times, start - 1e-15)
        if abs(times[index] - start) > 1e-15 or times[index + 1] - times[index] > edge * (1 + 1e-6):
            lost.append(round(start / period, 3))
    return lost


def test_pwl_clock_keeps_every_edge(tmp_path):
    source = "Vclk clk 0 " + pulse_pwl(0, "{vdd}", PERIOD / 2, EDGE, EDGE, PERIOD / 2 - EDGE, PERIOD)
    times = run_rc(source, tmp_path)
    assert times[-1] > 2 ** -10 + 20 * PERIOD
    assert edges_lost(times, PERIOD / 2, PERIOD, EDGE) == []


def test_pulse_clock_loses_edges(tmp_path):
    """ngspice-45's PULSE source: where (t - TD) / PER falls a rounding error short of an integer, the
    breakpoint of the edge is dropped and the first step crosses the whole edge. This holds the tool's
    behaviour, so that a change of it shows."""
    source = (f"Vclk clk 0 pulse(0 {{vdd}} {PERIOD / 2:.9e} {EDGE:g} {EDGE:g} "
              f"{{{PERIOD / 2:.9e}-{EDGE:g}}} {PERIOD:.9e})")
    lost = edges_lost(run_rc(source, tmp_path), PERIOD / 2, PERIOD, EDGE)
    assert lost[:3] == [5.5, 7.5, 500.5]
    assert [k for k in lost if k > 1000] == [1001.5 + 2 * n for n in range(len(lost) - 3)]
