"""Every vertex of every cell's layout on the kit's 5 nm drawing grid."""

from pathlib import Path

import klayout.db as db
import pytest

from meshsizer.layout import clkgen, comp, dacsel, layers, ota, routes

CASES = Path(__file__).parent / "cases"


def off_grid(layout):
    """(layer, point) of every vertex off the grid, in top-cell coordinates, sub-cells included."""
    found = []
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape, trans = shapes.shape(), shapes.trans()
            if shape.is_text():
                points = [trans * shape.text.trans.disp]
            else:
                points = [edge.p1 for edge in shape.polygon.transformed(trans).each_edge()]
            for point in points:
                if point.x % layers.GRID or point.y % layers.GRID:
                    found.append((f"{info.layer}/{info.datatype}", str(point)))
            shapes.next()
    return found


# The first case is the clkgen sizing of commit d00de00, whose P1D track came out from 2.557 um to 3.757 um.
@pytest.mark.parametrize("main, sizing", [
    (clkgen.main, "clkgen_sizing_offgrid.json"),
    (clkgen.main, "clkgen_sizing_example.json"),
    (comp.main, "comp_sizing_example.json"),
    (dacsel.main, "dacsel_sizing_example.json"),
    (ota.main, "ota_sizing_example.json"),
])
def test_every_vertex_is_on_the_grid(tmp_path, main, sizing):
    output = tmp_path / "cell.gds"
    assert main([str(CASES / sizing), str(output)]) == 0
    layout = db.Layout()
    layout.read(str(output))
    assert off_grid(layout) == []


def test_short_wire_between_grid_points_is_snapped():
    left, right = routes.stretch(2730, 3585)
    assert (left % layers.GRID, right % layers.GRID) == (0, 0)
    assert right - left == layers.WIRE_MIN
    assert left <= 2730 and right >= 3585


def test_planted_shapes_off_the_grid_are_found():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    row = layout.create_cell("row")
    metal1, metal2 = layout.layer(*layers.METAL1), layout.layer(*layers.METAL2)
    top.shapes(metal2).insert(db.Box(0, 0, 1200, 300))
    row.shapes(metal1).insert(db.Box(0, 0, 300, 300))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(0, 1000)))
    assert off_grid(layout) == []

    # a box drawn off the grid, and one on the grid in a cell placed off it
    top.shapes(metal2).insert(db.Box(2557, -9230, 3757, -8930))
    top.insert(db.CellInstArray(row.cell_index(), db.Trans(2, 0)))
    found = off_grid(layout)
    assert {name for name, _ in found} == {"10/0", "8/0"}
    assert ("10/0", "2557,-9230") in found
    assert ("8/0", "2,0") in found
