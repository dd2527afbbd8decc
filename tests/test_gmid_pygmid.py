import pytest
from pygmid import Lookup

from meshsizer.gmid.export import export
from meshsizer.gmid.lookup import load


@pytest.mark.parametrize("device", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_pygmid_reads_our_table_alike(tables, tmp_path, device):
    path = export(tables, device, "ff", 125.0, tmp_path / f"{device}.pkl")
    theirs = Lookup(str(path))
    ours = load(tables, device)
    # grid values of L, VDS and VSB, and gm/ID between the swept VGS points
    for gm_id, length, vds, vsb in ((10.3, 1.0, 0.5, 0.0), (15.2, 2.0, 1.0, 0.5), (6.1, 0.45, 1.65, 0.0)):
        point = ("ff", 125.0, length, vds, vsb)
        id_w = float(theirs.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb))
        gm_gds = float(theirs.look_up("GM_GDS", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb))
        assert id_w == pytest.approx(ours.at_gm_id("id_w", gm_id, *point), rel=0.01)
        assert gm_gds == pytest.approx(ours.at_gm_id("gm_gds", gm_id, *point), rel=0.01)
