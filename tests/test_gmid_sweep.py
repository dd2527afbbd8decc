import pytest

from meshsizer.gmid import sweep


def test_plan_reads_the_design_targets():
    plan = sweep.read_plan("design/dsm2.toml")
    assert plan["kit"] == "ihp-sg13g2"
    assert plan["corners"] == ["tt", "ss", "ff", "sf", "fs"]


def test_missing_garbled_or_wrong_kit_plan_fails(tmp_path):
    with pytest.raises(sweep.SweepError, match="missing"):
        sweep.read_plan(tmp_path / "absent.toml")
    (tmp_path / "garbled.toml").write_text("[gmid\ncorners = ")
    with pytest.raises(sweep.SweepError, match="TOML"):
        sweep.read_plan(tmp_path / "garbled.toml")
    text = open("design/dsm2.toml").read()
    (tmp_path / "nokit.toml").write_text(text.replace('name = "ihp-sg13g2"', 'name = "nokit"'))
    with pytest.raises(sweep.SweepError, match="nokit"):
        sweep.read_plan(tmp_path / "nokit.toml")
    (tmp_path / "short.toml").write_text(text.replace("noise_vgs_step = 0.05\n", ""))
    with pytest.raises(sweep.SweepError, match="noise_vgs_step"):
        sweep.read_plan(tmp_path / "short.toml")
