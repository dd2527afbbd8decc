import pytest

from meshsizer import kit, spec

LIMITS = "signoff/dsm2_full.limits.toml"


# cap_cmim
@pytest.mark.parametrize("corner, factor", [("typ", 1.0), ("bcs", 0.9), ("wcs", 1.1)])
def test_mim_density_at_each_passive_corner(corner, factor):
    assert kit.mim_density(corner) == pytest.approx(factor * 1.5e-15, rel=1e-12, abs=0)


def test_mim_perimeter():
    assert kit.mim_perimeter() == pytest.approx(40e-18, rel=1e-12, abs=0)


def test_ten_micron_square_by_hand():
    # 100 um^2 of area and 40 um of edge
    assert kit.mim_capacitance(10) == pytest.approx(150e-15 + 1.6e-15, rel=1e-12, abs=0)


def test_unknown_passive_corner_fails():
    with pytest.raises(kit.KitError, match="passive corner"):
        kit.mim_density("max")
    with pytest.raises(kit.KitError, match="passive corner"):
        kit.mim_capacitance(10, "max")


# specification limits
def test_limits_read_the_ss_corner():
    corner = spec.limits(LIMITS)["corners"]["ss"]
    assert (corner["vdd"], corner["temp"], corner["cap"]) == (3.0, 125, "bcs")


def test_limits_read_the_stretch_row():
    assert spec.limits(LIMITS)["rows"]["sndr_stretch"]["min"] == 80


def test_missing_limits_fail(tmp_path):
    with pytest.raises(spec.SpecError, match="missing"):
        spec.limits(tmp_path / "absent.limits.toml")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "garbled.limits.toml"
    path.write_text("[[corner]\nname = ")
    with pytest.raises(spec.SpecError, match="TOML"):
        spec.limits(path)


def test_limits_without_corners_fail(tmp_path):
    path = tmp_path / "rows_only.limits.toml"
    path.write_text('[[spec]]\nname = "sndr_typ"\nfigure = "sndr.sndr_db"\nmin = 70\n')
    with pytest.raises(spec.SpecError, match="corner"):
        spec.limits(path)


def test_corner_param_reads_its_own_section(tmp_path, monkeypatch):
    (tmp_path / "cornerRES.lib").write_text(".LIB res_typ\n.param rsh_rppd = 260\n.ENDL res_typ\n"
                                            ".LIB res_bcs\n.param rsh_rppd = 234\n.ENDL res_bcs\n")
    monkeypatch.setattr(kit, "model_dir", lambda name="ihp-sg13g2": tmp_path)
    assert kit.corner_param("cornerRES.lib", "res_bcs", "rsh_rppd") == "234"
    with pytest.raises(kit.KitError, match="no rsh_rppd in section res_wcs"):
        kit.corner_param("cornerRES.lib", "res_wcs", "rsh_rppd")
    with pytest.raises(kit.KitError, match="missing"):
        kit.corner_param("cornerCAP.lib", "cap_typ", "cap_carea")
