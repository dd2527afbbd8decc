"""Coupling of net pairs in an extracted netlist, from small netlists in tests/cases."""

from pathlib import Path

import pytest

from meshsizer.check import symmetry

CASES = Path(__file__).parent / "cases"


def run(capsys, name, *pairs):
    code = symmetry.main([str(CASES / name if isinstance(name, str) else name), *pairs])
    out, err = capsys.readouterr()
    return code, out, err


def test_matched_pairs_pass(capsys):
    code, out, err = run(capsys, "symmetry_matched.spice", "DP:DN", "ON:OP")
    assert code == 0, err
    assert "symmetry: PASS" in out
    assert err == ""


def test_pieces_of_a_net_and_continuation_lines_add_up():
    couplings = symmetry.read(CASES / "symmetry_matched.spice")
    assert couplings[("DN", "CK")] == pytest.approx(0.8e-15)
    assert couplings[("VSS", "DN")] == pytest.approx(10.2e-15)
    assert couplings[("OP", "CK")] == pytest.approx(1.5e-15)


def test_floating_dummies_are_lumped():
    couplings = symmetry.read(CASES / "symmetry_matched.spice")
    assert couplings[("DP", symmetry.FLOATING)] == couplings[("DN", symmetry.FLOATING)] == pytest.approx(0.05e-15)


def test_third_pair_is_compared_with_its_mirror():
    rows = symmetry.compare(symmetry.read(CASES / "symmetry_matched.spice"), [("DP", "DN"), ("ON", "OP")])
    found = {(pair, third): (first, second, within) for pair, third, _, first, second, within in rows}
    assert found[(("DP", "DN"), "ON")] == (pytest.approx(0.51), pytest.approx(0.51), True)
    assert found[(("DP", "DN"), "OP")] == (pytest.approx(0.09), pytest.approx(0.09), True)
    # the same couplings seen from the second pair are not reported again
    assert (("ON", "OP"), "DP") not in found


def test_limit_grows_with_the_coupling():
    assert symmetry.limit(0.5, 0.6) == pytest.approx(0.1)
    assert symmetry.limit(10.0, 10.2) == pytest.approx(0.204)


def test_just_past_the_limit_fails(capsys):
    code, out, err = run(capsys, "symmetry_past_limit.spice", "DP:DN")
    assert code == 1
    assert "DP/DN to CK: 0.5000 fF against 0.6020 fF, limit 0.1000 fF" in err
    assert "to VSS" not in err
    assert "symmetry: FAIL" in out


def test_first_net_larger_fails(capsys):
    code, _, err = run(capsys, "symmetry_first_larger.spice", "DP:DN")
    assert code == 1
    assert "DP/DN to VSS: 3.0000 fF against 2.5000 fF" in err
    assert "to CK" not in err


def test_second_net_larger_fails(capsys):
    code, _, err = run(capsys, "symmetry_second_larger.spice", "DP:DN", "ON:OP")
    assert code == 1
    assert "DP/DN to ON/OP: 1.0000 fF against 1.3000 fF" in err
    assert "to VSS" not in err


def test_missing_netlist_fails(tmp_path, capsys):
    code, out, err = run(capsys, tmp_path / "absent.spice", "DP:DN")
    assert code == 2
    assert "absent.spice: missing" in err
    assert "PASS" not in out


def test_garbled_line_fails(capsys):
    code, out, err = run(capsys, "symmetry_garbled.spice", "DP:DN")
    assert code == 2
    assert "symmetry_garbled.spice:5: cannot read the capacitor C2" in err
    assert "PASS" not in out


def test_pair_absent_from_the_netlist_fails(capsys):
    code, _, err = run(capsys, "symmetry_matched.spice", "SN:SP")
    assert code == 2
    assert "net SN of the pair SN/SP is not in the netlist" in err


def test_pair_must_name_two_nets(capsys):
    with pytest.raises(SystemExit):
        symmetry.main([str(CASES / "symmetry_matched.spice"), "DP"])
    assert "not a pair of two nets" in capsys.readouterr().err
