"""The identity check of the kit's PSP103 and the limited copy, on tables in tests/cases/standin.

kit/, copy/ and changed/ were written by tests/cases/standin/make_identity_case.py: one nmos and one
pmos on a coarse grid at tt, 27 C, with the kit's binary, the copy, and the kit's binary with both
devices 1 % wider.
"""

import shutil
from pathlib import Path

import numpy as np
import pytest

from meshsizer.standin import identity
from meshsizer.standin.identity import IdentityError

CASES = Path(__file__).parent / "cases" / "standin"
TABLES = ("nmos_0.txt", "nmos_1.txt", "pmos_0.txt", "pmos_1.txt")
RELATIVE = 1e-7
ABSOLUTE = {"A": 1e-15, "S": 1e-15, "F": 1e-21}


def table(folder, name):
    return identity.read_table(CASES / folder / name)


def write(path, names, rows):
    np.savetxt(path, np.asarray(rows, dtype=float), fmt="%.15e", header=" ".join(names), comments=" ")
    return path


def replay(current_kit, current_copy, times=(0.0, 1e-9, 2e-9)):
    names = ["time", "v(d)", "i(Vd)"]
    kit = (names, np.array([[t, 1.0, i] for t, i in zip(times, current_kit)]))
    copy = (names, np.array([[t, 1.0, i] for t, i in zip(times, current_copy)]))
    return kit, copy


@pytest.mark.parametrize("name", TABLES)
def test_the_copy_agrees_with_the_kit(name):
    found = identity.compare(table("kit", name), table("copy", name), RELATIVE, ABSOLUTE)
    assert found["pass"], found
    assert found["columns"] == 4 + 5


@pytest.mark.parametrize("name", TABLES)
def test_a_device_one_percent_wider_fails(name):
    found = identity.compare(table("kit", name), table("changed", name), RELATIVE, ABSOLUTE)
    assert not found["pass"]
    # a 1 % wider device moves its current by about 1 %, some 1e5 tolerances
    assert found["relative_to_peak"] > 1e-3


def test_the_ratio_is_the_hand_calculation():
    # 1e-6 A peak: tolerance 1e-7 * 1e-6 + 1e-15 = 1.01e-13 A; a difference of 2.02e-13 A is twice that
    kit, copy = replay([1e-6, 5e-7, 0.0], [1e-6, 5e-7 + 2.02e-13, 0.0])
    found = identity.compare(kit, copy, RELATIVE, ABSOLUTE)
    assert found["ratio"] == pytest.approx(2.0, rel=1e-6)
    assert found["row"] == 2 and found["column"] == "i(Vd)"


@pytest.mark.parametrize("step, passes", [(0.99, True), (1.01, False)])
def test_just_inside_and_just_past_the_tolerance(step, passes):
    tolerance = RELATIVE * 1e-6 + ABSOLUTE["A"]
    for first, second in ((1e-6, 1e-6 + step * tolerance), (1e-6 + step * tolerance, 1e-6)):
        kit, copy = replay([first, 0.0, 0.0], [second, 0.0, 0.0])
        assert identity.compare(kit, copy, RELATIVE, ABSOLUTE)["pass"] is passes


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_worst_column_is_picked_in_either_order(order):
    names = ["time", "i(Va)", "i(Vb)"]
    small, large = 2e-13, 5e-13
    differences = [small, large]
    kit = (names, np.array([[0.0, 1e-6, 1e-6], [1e-9, 0.0, 0.0]]))
    copy_rows = np.array([[0.0, 1e-6 + differences[order[0]], 1e-6 + differences[order[1]]], [1e-9, 0.0, 0.0]])
    found = identity.compare(kit, (names, copy_rows), RELATIVE, ABSOLUTE)
    assert found["column"] == names[1 + order.index(1)]
    assert found["difference"] == pytest.approx(large, rel=1e-3)


def test_a_drive_that_differs_fails():
    names = ["time", "v(d)", "i(Vd)"]
    kit = (names, np.array([[0.0, 1.0, 1e-6], [1e-9, 1.0, 1e-6]]))
    copy = (names, np.array([[0.0, 1.0, 1e-6], [1e-9, 1.0001, 1e-6]]))
    with pytest.raises(IdentityError, match="not driven alike"):
        identity.compare(kit, copy, RELATIVE, ABSOLUTE)


def test_runs_that_took_different_points_fail():
    kit, _ = replay([1e-6, 1e-6, 1e-6], [1e-6, 1e-6, 1e-6])
    _, copy = replay([1e-6, 1e-6], [1e-6, 1e-6], times=(0.0, 1e-9))
    with pytest.raises(IdentityError, match="different points"):
        identity.compare(kit, copy, RELATIVE, ABSOLUTE)


def test_the_start_drops_the_rows_before_it():
    # the copy differs at the first point only, as at the start of a transient
    kit, copy = replay([1e-6, 1e-6, 1e-6], [5e-3, 1e-6, 1e-6])
    assert not identity.compare(kit, copy, RELATIVE, ABSOLUTE)["pass"]
    assert identity.compare(kit, copy, RELATIVE, ABSOLUTE, start=1e-9)["pass"]
    with pytest.raises(IdentityError, match="no rows"):
        identity.compare(kit, copy, RELATIVE, ABSOLUTE, start=1.0)


def test_different_columns_fail():
    kit = table("kit", "nmos_0.txt")
    copy = table("kit", "pmos_0.txt")
    with pytest.raises(IdentityError, match="different columns"):
        identity.compare(kit, copy, RELATIVE, ABSOLUTE)


def test_a_column_of_unknown_unit_fails():
    names = ["time", "v(d)", "@n.x0.nsg13_hv_nmos[vth]"]
    rows = np.array([[0.0, 1.0, 0.5]])
    with pytest.raises(IdentityError, match="no unit"):
        identity.compare((names, rows), (names, rows), RELATIVE, ABSOLUTE)


def test_a_missing_unit_tolerance_fails():
    kit, copy = replay([1e-6, 1e-6, 1e-6], [1e-6, 1e-6, 1e-6])
    with pytest.raises(IdentityError, match="no absolute tolerance"):
        identity.compare(kit, copy, RELATIVE, {"F": 1e-21})


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(IdentityError, match="missing"):
        identity.read_table(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, reason", [
    ("", "no rows"),
    (" time i(Vd)\n", "no rows"),
    (" time i(Vd)\n 0.0 1e-6\n 1e-9\n", "1 fields"),
    (" time i(Vd)\n 0.0 one\n", "not a number"),
    (" time i(Vd)\n 0.0 nan\n", "not finite"),
    (" time time\n 0.0 0.0\n", "twice"),
])
def test_a_garbled_table_fails(tmp_path, text, reason):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(IdentityError, match=reason):
        identity.read_table(path)


def test_the_folder_check_fails_on_a_missing_copy(tmp_path):
    for stage, name in (("grid", "tt_27/nmos_0.txt"), ("replay", "xdut.xm1/replay.txt")):
        for model in ("kit", "limited"):
            target = tmp_path / stage / model / name
            target.parent.mkdir(parents=True)
            if stage == "grid":
                shutil.copy(CASES / ("kit" if model == "kit" else "copy") / "nmos_0.txt", target)
            else:
                write(target, ["time", "v(d)", "i(Vd)"], [[0.0, 1.0, 1e-6], [3e-7, 1.0, 1e-6]])
    cases = tmp_path / "cases.toml"
    cases.write_text("[identity]\nrelative = 1e-7\nreplay_hold = 2e-7\nabsolute = { A = 1e-15, S = 1e-15, F = 1e-21 }\n")
    assert identity.main([str(cases), str(tmp_path), str(tmp_path / "report.json")]) == 0
    (tmp_path / "replay" / "limited" / "xdut.xm1" / "replay.txt").unlink()
    assert identity.main([str(cases), str(tmp_path), str(tmp_path / "report.json")]) == 1
    shutil.rmtree(tmp_path / "grid" / "kit")
    assert identity.main([str(cases), str(tmp_path), str(tmp_path / "report.json")]) == 2
