import numpy as np
import pytest

from meshsizer import kit, ngspice
from meshsizer.gmid.lookup import RangeError, Table, TableError, load

DIRECT = """* direct operating point
{lib}
.temp 27
Xdut d g s b {model} w={width}u l={length}u ng={fingers}
Vd d 0 {vd}
Vg g 0 {vg}
Vs s 0 0
Vb b 0 {vb}
.control
op
let gm_id = @n.xdut.n{model}[gm] / abs(@n.xdut.n{model}[ids])
let id_w = abs(@n.xdut.n{model}[ids]) / {width}
let gm_gds = @n.xdut.n{model}[gm] / @n.xdut.n{model}[gds]
print gm_id id_w gm_gds
.endc
.end
"""


@pytest.mark.parametrize(
    "model, polarity, length, vds, vsb, gm_id",
    [("sg13_hv_nmos", 1, 2.0, 0.5, 0.0, 10.0), ("sg13_hv_pmos", -1, 1.0, 1.0, 0.5, 16.0)],
)
# Twice the table's width at the same finger width, so the per-width scaling is tested too
def test_lookup_matches_direct_operating_point(tables, tmp_path, model, polarity, length, vds, vsb, gm_id):
    table = load(tables, model)
    vgs = table.at_gm_id("vgs", gm_id, "tt", 27, length, vds, vsb)
    deck = DIRECT.format(
        lib=kit.mos_lib("tt"), model=model, width=20, fingers=2, length=length,
        vd=polarity * vds, vg=polarity * vgs, vb=-polarity * vsb,
    )
    direct = ngspice.figures(ngspice.run(deck, tmp_path))
    assert direct["gm_id"] == pytest.approx(gm_id, rel=0.02)
    assert direct["id_w"] * 1e6 == pytest.approx(table.at_gm_id("id_w", gm_id, "tt", 27, length, vds, vsb) * 1e6, rel=0.02)
    assert direct["gm_gds"] == pytest.approx(table.at_gm_id("gm_gds", gm_id, "tt", 27, length, vds, vsb), rel=0.02)


def test_interpolated_body_bias_matches_direct_point(tables, tmp_path):
    # a VSB between grid points, where weak-inversion current changes thirtyfold
    table = load(tables, "sg13_hv_pmos")
    id_w = table.at_vgs("id_w", 0.977, "tt", 27, 1.0, 1.65, 0.82)
    deck = DIRECT.format(lib=kit.mos_lib("tt"), model="sg13_hv_pmos", width=10, fingers=1, length=1.0, vd=-1.65, vg=-0.977, vb=0.82)
    direct = ngspice.figures(ngspice.run(deck, tmp_path))
    assert id_w == pytest.approx(direct["id_w"], rel=0.1)


def test_outside_swept_ranges_fail(tables):
    table = load(tables, "sg13_hv_nmos")
    with pytest.raises(RangeError, match="lengths_um"):
        table.at_gm_id("id_w", 10, "tt", 27, 4.01, 0.5)
    with pytest.raises(RangeError, match="lengths_um"):
        table.at_gm_id("id_w", 10, "tt", 27, 0.44, 0.5)
    with pytest.raises(RangeError, match="vds"):
        table.at_gm_id("id_w", 10, "tt", 27, 1.0, 2.01)
    with pytest.raises(RangeError, match="gm/ID"):
        table.at_gm_id("id_w", 40, "tt", 27, 1.0, 0.5)
    with pytest.raises(RangeError, match="VGS"):
        table.at_vgs("id_w", 3.61, "tt", 27, 1.0, 0.5)


def test_unknown_corner_and_quantity_fail(tables):
    table = load(tables, "sg13_hv_nmos")
    with pytest.raises(TableError, match="corner"):
        table.at_gm_id("id_w", 10, "xx", 27, 1.0, 0.5)
    with pytest.raises(TableError, match="quantity"):
        table.at_gm_id("beta", 10, "tt", 27, 1.0, 0.5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load(tmp_path, "sg13_hv_nmos")


def test_garbled_tables_fail(tables, tmp_path):
    (tmp_path / "sg13_hv_nmos.npz").write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot be read"):
        Table(tmp_path / "sg13_hv_nmos.npz")

    good = dict(np.load(tables / "sg13_hv_nmos.npz"))
    good["gm"] = good["gm"][..., :-1]
    np.savez(tmp_path / "short.npz", **good)
    with pytest.raises(TableError, match="shape"):
        Table(tmp_path / "short.npz")

    good = dict(np.load(tables / "sg13_hv_nmos.npz"))
    good["ids"][0, 0, 0, 0, 0, 5] = np.nan
    np.savez(tmp_path / "nan.npz", **good)
    with pytest.raises(TableError, match="not finite"):
        Table(tmp_path / "nan.npz")


def test_unknown_kit_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="corner"):
        kit.mos_lib("typical")
