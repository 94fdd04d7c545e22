import klayout.db as db
import pytest

from mamtri import kit
from mamtri.draw import Canvas, DrawError
from mamtri.measure import rules
from mamtri.primitives import rings, rppd


def holes_around(block, kind):
    """Holes of the merged tap diffusion of one kind that hold the given box."""
    layout, cell = block.canvas.layout, block.cell
    activ = db.Region(cell.begin_shapes_rec(kit.layer(layout, "activ")))
    psd = db.Region(cell.begin_shapes_rec(kit.layer(layout, "psd")))
    nwell = db.Region(cell.begin_shapes_rec(kit.layer(layout, "nwell")))
    tap = ((activ & psd) - nwell) if kind == "p" else ((activ & nwell) - psd)
    tap.merge()
    return [db.Polygon(list(polygon.each_point_hole(index))) for polygon in tap.each() for index in range(polygon.holes())]


def test_guard_ring_cell_has_closed_rings_of_both_kinds():
    block = rings.guard_rings(kit.new_layout())
    assert block.ports == ["D", "G", "S", "VNW", "VSS"]
    layout, cell = block.canvas.layout, block.cell
    pmos = db.Region(cell.begin_shapes_rec(kit.layer(layout, "activ"))) & db.Region(cell.begin_shapes_rec(kit.layer(layout, "psd")))
    pmos &= db.Region(cell.begin_shapes_rec(kit.layer(layout, "nwell")))
    device = pmos.bbox()
    assert device.width() > 0
    n_holes = [hole for hole in holes_around(block, "n") if hole.bbox().contains(device.p1) and hole.bbox().contains(device.p2)]
    p_holes = [hole for hole in holes_around(block, "p") if hole.bbox().contains(device.p1)]
    assert len(n_holes) == 1 and len(p_holes) == 1
    well = db.Region(block.cell.begin_shapes_rec(kit.layer(block.canvas.layout, "nwell")))
    assert (db.Region(n_holes[0].bbox()) - well).is_empty()
    well_box = well.bbox()
    assert p_holes[0].bbox().contains(well_box.p1) and p_holes[0].bbox().contains(well_box.p2)


@pytest.mark.parametrize("clearance", [0.5, (1.2, 0.4)])
def test_guard_ring_clearance_per_axis(clearance):
    canvas = Canvas.new(kit.new_layout(), "ring")
    outer, inner = rings.guard_ring(canvas, [(0.0, 0.0, 2.0, 1.0), (3.0, 2.0, 4.0, 5.0)], clearance=clearance)
    dx, dy = clearance if isinstance(clearance, tuple) else (clearance, clearance)
    assert inner == (-dx, -dy, round(4.0 + dx, 3), round(5.0 + dy, 3))
    assert outer == (round(inner[0] - 0.4, 3), round(inner[1] - 0.4, 3), round(inner[2] + 0.4, 3), round(inner[3] + 0.4, 3))


def test_guard_ring_refuses_bad_input():
    canvas = Canvas.new(kit.new_layout(), "ring")
    with pytest.raises(DrawError, match="kind 'x'"):
        rings.guard_ring(canvas, [(0.0, 0.0, 1.0, 1.0)], kind="x")
    with pytest.raises(DrawError, match="no boxes"):
        rings.guard_ring(canvas, [])


def test_dummy_edge_continues_the_pitch():
    layout = kit.new_layout()
    canvas = Canvas.new(layout, "edge")
    device = kit.pcell(layout, "rppd", w="2u", l="11.6u")
    assert rings.dummy_edge(canvas, device, (3.0, 1.0), 3.0, 3) == [(3.0, 1.0), (6.0, 1.0), (9.0, 1.0)]
    assert rings.dummy_edge(canvas, device, (0.0, 20.0), -14.0, 2, axis="y") == [(0.0, 20.0), (0.0, 6.0)]
    with pytest.raises(DrawError, match="0 devices"):
        rings.dummy_edge(canvas, device, (0.0, 0.0), 3.0, 0)


def test_dummy_edge_cell_is_all_dummies_in_a_closed_ring(tmp_path):
    layout = kit.new_layout()
    block = rppd.rppd_dummy_edge(layout)
    path = tmp_path / "dummy_edge.gds"
    layout.write(str(path))
    report = rules.check(str(path))
    assert report.violations == []
    assert [(len(g.devices), all(d.dummy for d in g.devices), g.closed) for g in report.groups] == [(3, True, True)]
