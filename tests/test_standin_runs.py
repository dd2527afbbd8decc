"""The stand-in analysis's case file, start-up file, log figures, device paths and run comparison."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from meshsizer.check import residuals
from meshsizer.check.residuals import ResidualError
from meshsizer.standin import agreement, cost, fault_copy, hierarchy, report, runs
from meshsizer.standin.runs import StandinError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "design" / "sndr_standin.toml"
RESIDUAL_SIZING = Path(__file__).parent / "cases" / "residuals" / "dsm2.json"
KIT_STARTUP = """* a custom spiceinit
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi'
osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/r3_cmc.osdi'
"""


# the case file
def test_the_project_case_file_reads():
    cases = runs.read_cases(CASES)
    assert cases["analysis"]["settings"] in cases["settings"]
    assert {"tt", "ss", "ff", "sample_1", "sample_2", "sample_3", "dac_swap"} <= set(cases["points"])
    assert [cases["points"][name]["seed"] for name in ("sample_1", "sample_2", "sample_3")] == [1, 2, 3]
    assert [name for name, point in cases["points"].items() if point.get("noise")] == [
        "tt_noise", "ss_noise", "ff_noise", "tt_noise_1024", "tt_noise_2048"]


def test_a_shift_starts_every_sequence_later():
    noise = {"sequences": {"white": [0.0, 1.0, 2.0, 3.0], "ota_flicker": [4.0, 5.0, 6.0, 7.0]}, "clocks": 4}
    moved = runs.shifted(noise, 1)
    assert moved["sequences"] == {"white": [3.0, 0.0, 1.0, 2.0], "ota_flicker": [7.0, 4.0, 5.0, 6.0]}
    assert runs.shifted(noise, 5)["sequences"] == moved["sequences"]
    assert runs.shifted(noise, 0) is noise


def test_a_point_without_noise_cannot_shift_it(tmp_path):
    with pytest.raises(StandinError, match="needs noise"):
        runs.read_cases(broken(tmp_path, "noise = true\nnoise_shift = 1024", "noise_shift = 1024"))


def test_a_point_with_noise_gets_the_sources_in_its_deck(tmp_path, build_file):
    cases = runs.read_cases(CASES)
    job = {"name": "tt_noise", "point": cases["points"]["tt_noise"], "settings": {}, "clocks": 4,
           "sizing": build_file("sizing/dsm2.json"), "netlists": build_file("netlist"), "faults": tmp_path,
           "noise": build_file("sizing/noise_sources.json")}
    runs.render_deck(job, tmp_path / "noisy.sp")
    assert "Bnoisep inp inp_signal" in (tmp_path / "noisy.sp").read_text()
    runs.render_deck({**job, "name": "tt", "point": cases["points"]["tt"]}, tmp_path / "quiet.sp")
    assert "noise" not in (tmp_path / "quiet.sp").read_text()
    with pytest.raises(StandinError, match="tt_noise"):
        runs.render_deck({**job, "noise": tmp_path / "none.json"}, tmp_path / "none.sp")


def broken(tmp_path, old, new):
    text = CASES.read_text()
    assert old in text
    path = tmp_path / "cases.toml"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, reason", [
    ('corner = "ss"', 'corner = "nokit"', "unknown corner"),
    ("vdd = 3.0", "vdd = -3.0", "not positive"),
    ("seed = 1\n", "seed = 0\n", "seed"),
    ("seed = 2\n", 'seed = "two"\n', "seed"),
    ("tmax = 20e-9\nreltol = 3e-4", "tmax = 0\nreltol = 3e-4", "not positive"),
    ("[settings.reference]\nreltol = 1e-5", "[settings.reference]\nreltol = 1e-5\ntrtol = 7", "unknown keys"),
    ('settings = "tmax_20n_reltol_300u"', 'settings = "nosuch"', "no setting named"),
    ('points = ["tt", "ff", "sample_3", "dac_swap"]', 'points = ["tt", "nosuch"]', "unknown points"),
    ('fault = "tests/faults/dac_swap.patch"', 'bench = "noise"', "unknown keys"),
    ("clocks = 4096", "clocks = 0", "clocks"),
    ("[screen]", "[nothing]", r"\[screen\]"),
    ("noise = true", 'noise = "yes"', "not true or false"),
    ("noise_shift = 1024", "noise_shift = 0", "positive whole number"),
    ("noise_shift = 1024", "noise_shift = 1024.5", "positive whole number"),
])
def test_a_garbled_case_file_fails(tmp_path, old, new, reason):
    with pytest.raises(StandinError, match=reason):
        runs.read_cases(broken(tmp_path, old, new))


def test_a_missing_or_unreadable_case_file_fails(tmp_path):
    with pytest.raises(StandinError, match="missing"):
        runs.read_cases(tmp_path / "absent.toml")
    path = tmp_path / "cases.toml"
    path.write_text("[analysis\n")
    with pytest.raises(StandinError, match="cannot be read"):
        runs.read_cases(path)


def test_a_point_without_its_supply_fails(tmp_path):
    with pytest.raises(StandinError, match="has no vdd"):
        runs.read_cases(broken(tmp_path, "temp = 125\nvdd = 3.0\n", "temp = 125\n"))


# the start-up file
def test_only_the_psp103_line_changes(tmp_path):
    osdi = tmp_path / "psp103_limited.osdi"
    text = runs.spiceinit(KIT_STARTUP, osdi)
    before, after = KIT_STARTUP.splitlines(), text.splitlines()
    assert len(before) == len(after)
    changed = [index for index, (a, b) in enumerate(zip(before, after)) if a != b]
    assert changed == [1]
    assert after[1] == f"osdi '{osdi.resolve()}'"
    assert "psp103_nqs.osdi" in after[2]


@pytest.mark.parametrize("text", [KIT_STARTUP.replace("psp103.osdi", "nokit.osdi"),
                                  KIT_STARTUP + "osdi '/elsewhere/psp103.osdi'\n"])
def test_a_start_up_file_without_one_psp103_line_fails(tmp_path, text):
    with pytest.raises(StandinError, match="exactly one line"):
        runs.spiceinit(text, tmp_path / "copy.osdi")


def test_mismatch_sections_and_seed(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    plain = runs.model_lines("ss").splitlines()
    sampled = runs.model_lines("ss", 3).splitlines()
    assert plain[0].endswith("mos_ss") and plain[1].endswith("res_bcs") and plain[2].endswith("cap_bcs")
    assert sampled[:3] == [line + "_mismatch" for line in plain]
    assert sampled[3] == ".option seed=3"


def test_clocks_of_a_whole_run():
    assert runs.clocks_of(4096, {"warmup_clocks": 32}) == 4128.5


def test_the_kinds_of_run_have_their_own_folders(tmp_path):
    folders = {runs.folder_of(tmp_path, "limited", "tt", "bench", kind) for kind in ("analysis", "screen", "stops")}
    assert len(folders) == 3
    with pytest.raises(StandinError, match="unknown kind"):
        runs.folder_of(tmp_path, "limited", "tt", "bench", "other")


def test_decks_differ_only_in_the_source_comment(tmp_path):
    a, b = tmp_path / "a.sp", tmp_path / "b.sp"
    a.write_text("sndr\n* written by meshsizer.netlist from build/sizing/dsm2.json\n.tran 1n 2n\n")
    b.write_text("sndr\n* written by meshsizer.netlist from /work/build/sizing/dsm2.json\n.tran 1n 2n\n")
    assert runs.same_deck(a, b)
    b.write_text("sndr\n* written by meshsizer.netlist from /work/build/sizing/dsm2.json\n.tran 1n 3n\n")
    assert not runs.same_deck(a, b)


# the log
STOPPED = """doAnalyses: TRAN:  Timestep too small; time = 3.9375e-05, timestep = 1.25e-22: trouble with node "xdut.xcomp.tail"
Total analysis time (seconds) = 60
Total iterations = 62000
Accepted timepoints = 16000
Rejected timepoints = 3000
"""


def test_a_stopped_log():
    found = cost.figures(STOPPED, 9.765625e-07, 4128.5)
    assert found["clocks_reached"] == pytest.approx(40.32)
    assert found["stopped_at_node"] == "xdut.xcomp.tail"
    assert found["iterations_per_clock"] == pytest.approx(62000 / 40.32)


def test_a_complete_log():
    log = STOPPED.splitlines(keepends=True)[1:]
    found = cost.figures("".join(log), 1e-6, 100.0)
    assert found["stopped_at_node"] is None and found["clocks_reached"] == 100.0
    assert found["seconds_per_clock"] == pytest.approx(0.6)


def test_an_unfinished_log_fails():
    with pytest.raises(cost.LogError, match="did not finish"):
        cost.figures("Circuit: sndr\n", 1e-6, 100.0)


# device paths
CELLS = """.subckt top VDD VSS A
XINNER VDD VSS A N1 inner
XM9 N1 A VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1
.ends top
.subckt inner VDD VSS IN OUT
XM1 OUT IN TAIL VSS sg13_hv_nmos w=2u l=0.45u ng=1
XM2 TAIL IN VDD VDD sg13_hv_pmos w=3u l=0.4u ng=1
.ends inner
"""
DECK = "bench\nXdut vdd 0 ina top\n"


def test_a_device_two_levels_down():
    cells = hierarchy.subcircuits([CELLS])
    nodes, model, params = hierarchy.terminals(cells, DECK, ["xdut", "xinner", "xm1"])
    assert nodes == ["xdut.n1", "ina", "xdut.xinner.tail", "0"]
    assert model == "sg13_hv_nmos" and params == "w=2u l=0.45u ng=1"
    nodes, _, _ = hierarchy.terminals(cells, DECK, ["xdut", "xm9"])
    assert nodes == ["xdut.n1", "ina", "0", "0"]


@pytest.mark.parametrize("path, reason", [
    (["xdut", "xinner", "xm7"], "no instance xm7"),
    (["xtop", "xm9"], "no instance xtop"),
    (["xdut"], "needs the top instance and the device"),
])
def test_a_path_that_does_not_resolve_fails(path, reason):
    with pytest.raises(hierarchy.HierarchyError, match=reason):
        hierarchy.terminals(hierarchy.subcircuits([CELLS]), DECK, path)


def test_a_wrong_port_count_fails():
    with pytest.raises(hierarchy.HierarchyError, match="ports"):
        hierarchy.terminals(hierarchy.subcircuits([CELLS]), "bench\nXdut vdd 0 top\n", ["xdut", "xm9"])


def test_ground_has_no_vector():
    assert hierarchy.node_vector("xdut.n1") == "v(xdut.n1)"
    with pytest.raises(hierarchy.HierarchyError):
        hierarchy.node_vector("0")


# the run comparison
def loop(clocks, offset=0.0):
    """A second-order loop's samples, as the residual tests make them, with an offset on int1's steps."""
    a1, a2, b2 = 1 / 6, 1 / 8, 1 / 3
    u = 0.5 * np.sin(2 * np.pi * 750 * np.arange(clocks) / 1.024e6)
    v1, v2, y = np.zeros(clocks), np.zeros(clocks), np.zeros(clocks)
    noise = offset * np.sin(2 * np.pi * 1000 * np.arange(clocks) / 1.024e6)
    for index in range(clocks):
        y[index] = 1.0 if v2[index] >= 0 else -1.0
        if index + 1 < clocks:
            v1[index + 1] = v1[index] + a1 * (u[index] - y[index]) + noise[index]
            v2[index + 1] = v2[index] + a2 * (v1[index] - b2 * y[index])
    time = 4.8628125e-06 + np.arange(clocks) / 1.024e6
    return np.column_stack([time, u, v1, v2, y])


def write(path, table):
    np.savetxt(path, table, fmt="%.17e", header=" ".join(residuals.COLUMNS), comments=" ")
    return path


def test_the_same_run_agrees(tmp_path):
    bench = residuals.read_bench(RESIDUAL_SIZING)
    path = write(tmp_path / "run.txt", loop(1100))
    found = agreement.agree(path, path, bench)
    assert found["pass"] and found["clocks"] == 1100 and found["bits_part_at_clock"] is None


def test_the_comparison_takes_the_clocks_both_hold(tmp_path):
    bench = residuals.read_bench(RESIDUAL_SIZING)
    longer = write(tmp_path / "longer.txt", loop(1200))
    shorter = write(tmp_path / "shorter.txt", loop(1100))
    for run, reference in ((longer, shorter), (shorter, longer)):
        found = agreement.agree(run, reference, bench)
        assert found["clocks"] == 1100 and found["pass"]


@pytest.mark.parametrize("clocks", [1023, 0])
def test_too_few_common_clocks_fail(tmp_path, clocks):
    bench = residuals.read_bench(RESIDUAL_SIZING)
    full = write(tmp_path / "full.txt", loop(1100))
    short = write(tmp_path / "short.txt", loop(max(clocks, 1))[:clocks])
    for run, reference in ((full, short), (short, full)):
        with pytest.raises(ResidualError):
            agreement.agree(run, reference, bench)


def test_a_run_with_a_disturbance_fails_and_the_bits_part(tmp_path):
    bench = residuals.read_bench(RESIDUAL_SIZING)
    clean = write(tmp_path / "clean.txt", loop(2048))
    disturbed = write(tmp_path / "disturbed.txt", loop(2048, offset=2e-3))
    found = agreement.agree(disturbed, clean, bench)
    assert not found["pass"]
    assert found["bits_part_at_clock"] is not None


def test_a_missing_record_fails(tmp_path):
    bench = residuals.read_bench(RESIDUAL_SIZING)
    path = write(tmp_path / "run.txt", loop(1100))
    with pytest.raises(ResidualError, match="missing"):
        agreement.agree(path, tmp_path / "absent.txt", bench)


def test_the_report_lists_a_missing_kit_run_as_unconfirmed(tmp_path):
    found = report.compared(tmp_path / "copy", tmp_path / "kit", residuals.read_bench(RESIDUAL_SIZING))
    assert found["pass"] is False and "missing" in found["error"]


# the planted fault's copy
def test_a_fault_copy_needs_a_checkout_and_a_patch_that_applies(tmp_path):
    with pytest.raises(fault_copy.FaultCopyError, match="missing"):
        fault_copy.build(tmp_path, "tests/faults/absent.patch", tmp_path / "out")
    (tmp_path / "tests" / "faults").mkdir(parents=True)
    (tmp_path / "tests" / "faults" / "bad.patch").write_text("--- a/none\n+++ b/none\n@@ -1 +1 @@\n-a\n+b\n")
    with pytest.raises(fault_copy.FaultCopyError, match="not a git checkout"):
        fault_copy.build(tmp_path, "tests/faults/bad.patch", tmp_path / "out")
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH")
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    subprocess.run(["git", "add", "."], cwd=tmp_path, check=True)
    for name in fault_copy.KEPT:
        path = tmp_path / name
        if name.endswith(".stamp"):
            path.parent.mkdir(parents=True, exist_ok=True)
            path.touch()
        else:
            path.mkdir(parents=True, exist_ok=True)
    with pytest.raises(fault_copy.FaultCopyError, match="does not apply"):
        fault_copy.build(tmp_path, "tests/faults/bad.patch", tmp_path / "out")


def test_a_stop_reuses_the_analysis_run_of_the_kit():
    cases = runs.read_cases(CASES)
    assert cases["stops"]["settings"] == cases["analysis"]["kit_settings"]
    assert runs.kind_of_stop_run(cases, "tt", "kit") == "analysis"
    assert runs.kind_of_stop_run(cases, "tt", "limited") == "stops"
    assert runs.kind_of_stop_run(cases, "dac_swap", "kit") == "stops"


# the recording run of the sndr bench
def test_a_recording_run_keeps_every_point_and_writes_the_nodes(build_file, tmp_path):
    from meshsizer.netlist import render

    sizing = build_file("sizing/dsm2.json")
    plain = Path(render.bench("sndr", sizing, tmp_path / "plain.sp")).read_text()
    recording = Path(render.bench("sndr", sizing, tmp_path / "record.sp", record_nodes=["v(xdut.xcomp.tail)"],
                                  record_file="record.txt")).read_text()
    options = [line for line in recording.splitlines() if line.startswith(".options")]
    assert " interp" in plain and "record.txt" not in plain
    assert len(options) == 1 and " interp" not in options[0]
    assert "save v(xdut.xcomp.tail)" in recording
    assert "wrdata record.txt v(xdut.xcomp.tail)" in recording
    # apart from those lines the two decks are the same
    kept = [line for line in recording.splitlines()
            if "record.txt" not in line and "xcomp.tail" not in line and "a recording run" not in line]
    assert [line.replace(" interp", "") if line.startswith(".options") else line for line in plain.splitlines()] == kept


# the report
COMPLETE_LOG = """Total analysis time (seconds) = 4128.5
Total iterations = 4128500
Accepted timepoints = 1651400
Rejected timepoints = 300000
"""


def sndr_run(folder, table, log=COMPLETE_LOG):
    folder.mkdir(parents=True)
    write(folder / "sndr_samples.txt", table)
    (folder / "deck.log").write_text(log)
    return folder


def test_the_report_confirms_a_point_only_over_1024_common_clocks(tmp_path, build_file):
    cases = runs.read_cases(CASES)
    cases["points"] = {"tt": cases["points"]["tt"], "ss": cases["points"]["ss"]}
    cases["stops"]["points"] = []
    out = tmp_path / "runs"
    table = loop(4096)
    for name in ("tt", "ss"):
        sndr_run(runs.folder_of(out, "limited", name, cases["analysis"]["settings"]), table)
    sndr_run(runs.folder_of(out, "kit", "tt", cases["analysis"]["kit_settings"]), table)
    stop = STOPPED.replace("3.9375e-05", "1.0e-03")
    sndr_run(runs.folder_of(out, "kit", "ss", cases["analysis"]["kit_settings"]), table[:1000], stop)
    found = report.build(cases, build_file("sizing/dsm2.json"), out, {})
    by_point = {entry["point"]: entry for entry in found["points"]}
    assert by_point["tt"]["confirmed"] and by_point["tt"]["agreement"]["clocks"] == 4096
    assert not by_point["ss"]["confirmed"] and "1000 clocks are too few" in by_point["ss"]["agreement"]["error"]
    assert by_point["ss"]["kit"]["stopped_at_node"] == "xdut.xcomp.tail"
    text = report.markdown(found, out)
    assert "| tt |" in text and "confirmed |" in text and "unconfirmed: 1000 clocks are too few" in text
    assert by_point["tt"]["copy"]["sndr_db"] > 60
