from collections import Counter

import klayout.db as db
import pytest

from mamtri import build, kit, schematic
from mamtri.draw import Canvas, DrawError, dbu, layer_boxes
from mamtri.primitives import cmim

SHAPES = {"2x2": dict(columns=2, rows=2), "4x1": dict(columns=4, rows=1)}


@pytest.fixture(scope="module", params=list(SHAPES))
def array(request):
    shape = SHAPES[request.param]
    block = cmim.cmim_array(kit.new_layout(), **shape)
    return block, shape["columns"], shape["rows"]


def merged(canvas, layer):
    region = db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, layer)))
    region.merge()
    return region


def label_point(block, port, layer):
    for shape in block.cell.shapes(kit.layer(block.canvas.layout, layer, kit.LABEL_DATATYPE)).each():
        if shape.is_text() and shape.text_string == port:
            return db.Point(shape.text_trans.disp.x, shape.text_trans.disp.y)
    raise AssertionError(f"no {port} label on {layer}")


def net_of(block, port, layer):
    """The merged polygon of one metal that carries the port's label."""
    point = label_point(block, port, layer)
    found = [polygon for polygon in merged(block.canvas, layer).each() if polygon.inside(point)]
    assert len(found) == 1, port
    return db.Region(found[0])


def grid(block):
    """MIM boxes by (column, row) of the unit grid."""
    boxes = layer_boxes(block.cell, block.canvas.layout, "mim")
    xs = sorted({box[0] for box in boxes})
    ys = sorted({box[1] for box in boxes})
    return {(xs.index(box[0]), ys.index(box[1])): box for box in boxes}, len(xs), len(ys)


def live_positions(block):
    """Grid places of the units whose MIM lies under the PLUS top metal and on the MINUS bottom plate."""
    units, _, _ = grid(block)
    plus, minus = net_of(block, "PLUS", "topmetal1"), net_of(block, "MINUS", "metal5")
    live = set()
    for place, box in units.items():
        mim = db.Region(db.Box(*(dbu(value) for value in box)))
        if (mim - plus).is_empty() and (mim - minus).is_empty():
            live.add(place)
    return live


def test_unit_counts_in_netlist(array):
    block, columns, rows = array
    lines = schematic.netlist(block.module).splitlines()
    nets = Counter(lines[index + 1].strip() for index, line in enumerate(lines) if line.startswith("xc"))
    models = Counter(lines[index + 2].strip("+ ") for index, line in enumerate(lines) if line.startswith("xc"))
    assert nets == {"+ PLUS MINUS": columns * rows, "+ VSS VSS": 2 * (columns + rows) + 4}
    assert models == {"cap_cmim": (columns + 2) * (rows + 2)}
    assert "w='5u' l='5u'" in schematic.netlist(block.module)


def test_unit_counts_in_layout(array):
    block, columns, rows = array
    units, across, up = grid(block)
    assert (across, up) == (columns + 2, rows + 2)
    assert len(units) == (columns + 2) * (rows + 2)
    assert len(live_positions(block)) == columns * rows


def test_live_units_are_the_inner_grid(array):
    block, columns, rows = array
    inner = {(column, row) for column in range(1, columns + 1) for row in range(1, rows + 1)}
    assert live_positions(block) == inner


def test_dummies_on_all_four_sides(array):
    block, columns, rows = array
    units, across, up = grid(block)
    live = live_positions(block)
    sides = {"left": [(0, row) for row in range(up)], "right": [(across - 1, row) for row in range(up)],
             "bottom": [(column, 0) for column in range(across)], "top": [(column, up - 1) for column in range(across)]}
    for side, places in sides.items():
        assert not live & set(places), side
    top_metal, vias = merged(block.canvas, "topmetal1"), db.Region(block.cell.begin_shapes_rec(kit.layer(block.canvas.layout, "topvia1")))
    for place, box in units.items():
        if place in live:
            continue
        mim = db.Region(db.Box(*(dbu(value) for value in box)))
        plate = top_metal.interacting(mim)
        assert plate.count() == 1 and not (vias & plate).is_empty(), place


def test_ports(array):
    block, _, _ = array
    assert block.ports == ["PLUS", "MINUS", "VSS"]
    assert schematic.port_names(block.module) == block.ports
    assert {pin.name: pin.layer for pin in block.canvas.pins} == {"PLUS": "topmetal1", "MINUS": "metal5", "VSS": "metal1"}
    ring = block.anchors["ring"]
    assert block.anchors["MINUS"][1] == ring[1]


def test_registered_for_sign_off():
    assert {"cmim_array", "cmim_array_wide"} <= set(build.BLOCKS)


@pytest.mark.parametrize("parameters, message", [
    (dict(columns=0), "columns"),
    (dict(rows=0), "rows"),
    (dict(columns=1.5), "columns"),
    (dict(width=1.135), "width 1.135"),
    (dict(length=1.135), "length 1.135"),
    (dict(width=1.14, length=1.14), "area"),
    (dict(width=72.97, length=72.97), "8 pF"),
    (dict(width=5.002), "off the"),
])
def test_refusals(parameters, message):
    with pytest.raises(DrawError, match=message):
        cmim.cmim_array(kit.new_layout(), **parameters)


def test_largest_unit_is_drawn():
    block = cmim.cmim_array(kit.new_layout(), columns=1, rows=1, width=72.965, length=72.965)
    assert len(grid(block)[0]) == 9


def test_stack_climbs_to_top_metal():
    canvas = Canvas.new(kit.new_layout(), "scratch")
    canvas.stack(0.0, 0.0, 1.64, 1.64, "metal1", "topmetal1")
    for layer in ("metal4", "metal5", "topmetal1"):
        assert merged(canvas, layer).count() == 1
    assert db.Region(canvas.cell.begin_shapes_rec(kit.layer(canvas.layout, "topvia1"))).count() == 1
    for cut in ("via1", "via2", "via3", "via4"):
        cuts = list(layer_boxes(canvas.cell, canvas.layout, cut))
        columns, rows = len({box[0] for box in cuts}), len({box[1] for box in cuts})
        assert len(cuts) == columns * rows and min(columns, rows) <= 3, cut
