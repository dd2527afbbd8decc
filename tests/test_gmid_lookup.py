import numpy as np
import pytest

from meshsizer import kit, ngspice
from meshsizer.gmid.lookup import RangeError, Table, TableError, load

SLICE = "tests/cases/gmid"

DIRECT = """* direct operating point and drain current noise
{lib}
.temp {temp}
Xdut d g s b {model} w={width}u l={length}u ng={fingers}
Vd supply 0 {vd}
Vmeasure supply d 0
Hcurrent current 0 Vmeasure 1
Vg g 0 {vg} ac 1
Vs s 0 0
Vb b 0 {vb}
.control
op
let gm_id = @n.xdut.n{model}[gm] / abs(@n.xdut.n{model}[ids])
let id_w = abs(@n.xdut.n{model}[ids]) / {width}
let gm_gds = @n.xdut.n{model}[gm] / @n.xdut.n{model}[gds]
print gm_id id_w gm_gds
noise v(current) Vg dec 1 1k 1meg 1
setplot previous
let noise_low_w = onoise_spectrum[0]^2 / {width}
let noise_high_w = onoise_spectrum[3]^2 / {width}
print noise_low_w noise_high_w
.endc
.end
"""


def direct(folder, model, polarity, corner, temp, length, vds, vsb, vgs, width=20, fingers=2):
    deck = DIRECT.format(
        lib=kit.mos_lib(corner), temp=temp, model=model, width=width, fingers=fingers, length=length,
        vd=polarity * vds, vg=polarity * vgs, vb=-polarity * vsb,
    )
    return ngspice.figures(ngspice.run(deck, folder))


# Twice the table's width at the same finger width, so the per-width scaling is tested too.
# The gm/ID values fall between the swept VGS points.
POINTS = [
    ("sg13_hv_nmos", 1, "ss", -40, 0.45, 1.0, 0.0, 12.3),
    ("sg13_hv_pmos", -1, "ff", 125, 2.0, 0.5, 0.5, 15.7),
    ("sg13_hv_nmos", 1, "sf", 27, 4.0, 1.65, 0.25, 8.4),
]


@pytest.mark.parametrize("model, polarity, corner, temp, length, vds, vsb, gm_id", POINTS)
def test_lookup_matches_direct_operating_point(tables, tmp_path, model, polarity, corner, temp, length, vds, vsb, gm_id):
    table = load(tables, model)
    point = (corner, temp, length, vds, vsb)
    vgs = table.at_gm_id("vgs", gm_id, *point)
    figures = direct(tmp_path, model, polarity, corner, temp, length, vds, vsb, vgs)
    assert figures["gm_id"] == pytest.approx(gm_id, rel=0.02)
    assert figures["id_w"] == pytest.approx(table.at_gm_id("id_w", gm_id, *point), rel=0.02)
    assert figures["gm_gds"] == pytest.approx(table.at_gm_id("gm_gds", gm_id, *point), rel=0.02)
    assert figures["noise_low_w"] == pytest.approx(table.at_gm_id("noise_low_w", gm_id, *point), rel=0.05)
    assert figures["noise_high_w"] == pytest.approx(table.at_gm_id("noise_high_w", gm_id, *point), rel=0.05)


@pytest.mark.xfail(strict=True, reason="listed miss: ID/W at a fixed VGS between VSB grid points is 5.8 % low")
def test_interpolated_body_bias_matches_direct_point(tables, tmp_path):
    # A VSB between grid points, where weak-inversion current changes fast with it. At a fixed
    # VGS the logarithm of the current is not linear in VSB, so this misses 5 % (tests/misses.md).
    table = load(tables, "sg13_hv_pmos")
    id_w = table.at_vgs("id_w", 0.977, "tt", 27, 1.0, 1.65, 0.82)
    figures = direct(tmp_path, "sg13_hv_pmos", -1, "tt", 27, 1.0, 1.65, 0.82, 0.977, width=10, fingers=1)
    assert id_w == pytest.approx(figures["id_w"], rel=0.05)


def test_outside_swept_ranges_fail(tables):
    table = load(tables, "sg13_hv_nmos")
    for length in (0.44, 4.01):
        with pytest.raises(RangeError, match="lengths_um"):
            table.at_gm_id("id_w", 10, "tt", 27, length, 0.5)
    for temp in (-40.5, 125.5):
        with pytest.raises(RangeError, match="temperatures"):
            table.at_gm_id("id_w", 10, "tt", temp, 1.0, 0.5)
    for vgs in (-0.01, 3.61):
        with pytest.raises(RangeError, match="VGS"):
            table.at_vgs("id_w", vgs, "tt", 27, 1.0, 0.5)
    with pytest.raises(RangeError, match="vds"):
        table.at_gm_id("id_w", 10, "tt", 27, 1.0, 2.01)
    with pytest.raises(RangeError, match="gm/ID"):
        table.at_gm_id("id_w", 40, "tt", 27, 1.0, 0.5)
    with pytest.raises(RangeError, match="fT"):
        table.gm_id_for_ft(1e13, "tt", 27, 1.0, 0.5)


def test_inverse_lookups_agree():
    table = load(SLICE, "sg13_hv_nmos")
    width = table.width_um(2e-6, 12, "tt", 27, 1.0, 0.5)
    assert 2e-6 / width == pytest.approx(table.at_gm_id("id_w", 12, "tt", 27, 1.0, 0.5))
    ft = table.at_gm_id("ft", 12, "tt", 27, 1.0, 0.5)
    assert table.gm_id_for_ft(ft, "tt", 27, 1.0, 0.5) == pytest.approx(12, rel=1e-3)
    id_w = table.at_gm_id("id_w", 12, "tt", 27, 1.0, 0.5)
    assert table.at_id_w("gm_id", id_w, "tt", 27, 1.0, 0.5) == pytest.approx(12, rel=1e-3)


def test_unknown_corner_and_quantity_fail():
    table = load(SLICE, "sg13_hv_nmos")
    with pytest.raises(TableError, match="corner"):
        table.at_gm_id("id_w", 10, "ss", 27, 1.0, 0.5)
    with pytest.raises(TableError, match="quantity"):
        table.at_gm_id("beta", 10, "tt", 27, 1.0, 0.5)


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        load(tmp_path, "sg13_hv_nmos")


def test_garbled_tables_fail(tmp_path):
    (tmp_path / "sg13_hv_nmos.npz").write_bytes(b"not a table")
    with pytest.raises(TableError, match="cannot be read"):
        Table(tmp_path / "sg13_hv_nmos.npz")

    good = dict(np.load(f"{SLICE}/sg13_hv_nmos.npz"))
    short = dict(good, gm=good["gm"][..., :-1])
    np.savez(tmp_path / "short.npz", **short)
    with pytest.raises(TableError, match="shape"):
        Table(tmp_path / "short.npz")

    broken = dict(good, ids=good["ids"].copy())
    broken["ids"][0, 0, 0, 0, 0, 5] = np.nan
    np.savez(tmp_path / "nan.npz", **broken)
    with pytest.raises(TableError, match="not finite"):
        Table(tmp_path / "nan.npz")

    unnamed = {key: value for key, value in good.items() if key != "kit"}
    np.savez(tmp_path / "unnamed.npz", **unnamed)
    with pytest.raises(TableError, match="cannot be read"):
        Table(tmp_path / "unnamed.npz")


def test_unknown_kit_fails(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        load(SLICE, "sg13_hv_nmos", kit_name="nokit")
    good = dict(np.load(f"{SLICE}/sg13_hv_nmos.npz"))
    np.savez(tmp_path / "other.npz", **dict(good, kit=np.array("nokit")))
    with pytest.raises(TableError, match="nokit"):
        Table(tmp_path / "other.npz")
    with pytest.raises(kit.KitError, match="corner"):
        kit.mos_lib("typical")
