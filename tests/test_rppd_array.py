import re
from collections import Counter

import klayout.db as db
import pytest

from mamtri import build, kit, schematic
from mamtri.draw import DrawError
from mamtri.primitives import centroid, rppd

SHAPES = [(2, 4), (3, 2), (1, 3), (2, 6)]  # resistors, segments
CONDUCTORS = [("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)), ("via2", (29, 0)), ("metal3", (30, 0))]
BODY = (128, 0)
HEAD = 0.28  # head metal1 centre beyond each end of a body


class Drawn:
    """An rppd array written to GDS and read back, with its metal nets and segment bodies."""

    def __init__(self, block, path):
        build.write_gds(block, str(path))
        self.block = block
        self.layout = db.Layout()
        self.layout.read(str(path))
        self.cell = self.layout.top_cell()
        self.netlist = schematic.netlist(block.module)
        self.extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(self.layout, self.cell, []))
        self.layers = {name: self.extraction.make_layer(self.layout.layer(*number), name) for name, number in CONDUCTORS}
        for name, _ in CONDUCTORS:
            self.extraction.connect(self.layers[name])
        for (lower, _), (upper, _) in zip(CONDUCTORS, CONDUCTORS[1:]):
            self.extraction.connect(self.layers[lower], self.layers[upper])
        self.extraction.extract_netlist()
        region = db.Region(self.cell.begin_shapes_rec(self.layout.layer(*BODY)))
        self.bodies = sorted((box.left * kit.DBU, box.bottom * kit.DBU, box.right * kit.DBU, box.top * kit.DBU) for box in (polygon.bbox() for polygon in region.each()))

    def net(self, layer, x, y):
        found = self.extraction.probe_net(self.layers[layer], db.DPoint(x, y))
        return None if found is None else found.cluster_id

    def heads(self, body):
        centre = (body[0] + body[2]) / 2
        return self.net("metal1", centre, body[1] - HEAD), self.net("metal1", centre, body[3] + HEAD)

    def labels(self):
        found = {}
        for metal, number in (("metal1", 8), ("metal2", 10), ("metal3", 30)):
            for shape in self.cell.shapes(self.layout.layer(number, kit.LABEL_DATATYPE)).each():
                if shape.is_text():
                    found[shape.text_string] = (metal, shape.text.x * kit.DBU, shape.text.y * kit.DBU)
        return found

    def ring_net(self):
        ring = self.block.anchors["ring"]
        return self.net("metal1", ring[0] + 0.2, (ring[1] + ring[3]) / 2)

    def chain(self, plus, minus):
        """Bodies met walking from the net of one label to the net of another, segment by segment."""
        labels = self.labels()
        net, goal = self.net("metal2", *labels[plus][1:]), self.net("metal2", *labels[minus][1:])
        walked = []
        while net != goal:
            step = [body for body in self.bodies if body not in walked and net in self.heads(body)]
            assert len(step) == 1, f"{plus}: {len(step)} segments leave one joint"
            walked.append(step[0])
            bottom, top = self.heads(step[0])
            net = top if net == bottom else bottom
        return walked


def instances(text):
    """Name, nets and model of every device in a one-module netlist."""
    lines = text.splitlines()
    return [(line[1:], lines[index + 1].lstrip("+ ").split(), lines[index + 2].lstrip("+ ").strip())
            for index, line in enumerate(lines) if line.startswith("x")]


def schematic_chain(devices, plus, minus):
    net, used = plus, []
    while net != minus:
        step = [(name, nets) for name, nets, _ in devices if name not in used and net in nets[:2]]
        assert len(step) == 1, f"{plus}: {len(step)} devices leave net {net}"
        name, nets = step[0]
        used.append(name)
        net = nets[1] if nets[0] == net else nets[0]
    return used


def terminals(resistors):
    if resistors == 1:
        return [("PLUS", "MINUS")]
    return [(f"PLUS_{letter}", f"MINUS_{letter}") for letter in rppd.LETTERS[:resistors]]


@pytest.fixture(scope="module", params=SHAPES, ids=lambda shape: f"{shape[0]}x{shape[1]}")
def drawn(request, tmp_path_factory):
    resistors, segments = request.param
    block = rppd.rppd_array(kit.new_layout(), resistors=resistors, segments=segments)
    return Drawn(block, tmp_path_factory.mktemp("rppd") / "rppd_array.gds"), resistors, segments


def test_ports_in_order():
    block = rppd.rppd_array(kit.new_layout())
    assert block.ports == ["PLUS_A", "MINUS_A", "PLUS_B", "MINUS_B", "VSS"]
    assert schematic.port_names(block.module) == block.ports
    single = rppd.rppd_array(kit.new_layout(), resistors=1, segments=3)
    assert single.ports == ["PLUS", "MINUS", "VSS"]


def test_registered_cells():
    three = build.BLOCKS["rppd_array_three"](kit.new_layout())
    assert three.name == three.cell.name == "rppd_array_three"
    assert three.ports == ["PLUS_A", "MINUS_A", "PLUS_B", "MINUS_B", "PLUS_C", "MINUS_C", "VSS"]
    assert build.BLOCKS["rppd_array"](kit.new_layout()).cell.name == "rppd_array"


def test_segments_per_resistor_in_netlist(drawn):
    drawing, resistors, segments = drawn
    devices = instances(drawing.netlist)
    assert Counter(model for _, _, model in devices) == {"rppd": resistors * segments + 2}
    for plus, minus in terminals(resistors):
        assert len(schematic_chain(devices, plus, minus)) == segments, plus
    assert sum(nets == ["VSS", "VSS", "VSS"] for _, nets, _ in devices) == 2


def test_terminals_labelled(drawn):
    drawing, resistors, _ = drawn
    labels = drawing.labels()
    assert sorted(labels) == sorted(drawing.block.ports)
    assert labels["VSS"][0] == "metal1"
    for pair in terminals(resistors):
        for port in pair:
            metal, x, y = labels[port]
            box = drawing.block.anchors[port]
            assert metal == "metal2" and box[0] < x < box[2] and box[1] < y < box[3]
        assert drawing.net("metal2", *labels[pair[0]][1:]) != drawing.net("metal2", *labels[pair[1]][1:])


def test_common_centroid_from_layout(drawn):
    drawing, resistors, segments = drawn
    middle = (drawing.bodies[0][0] + drawing.bodies[-1][2]) / 2
    owned = []
    for plus, minus in terminals(resistors):
        walked = drawing.chain(plus, minus)
        assert len(walked) == segments, plus
        centres = [(body[0] + body[2]) / 2 for body in walked]
        assert sum(centres) / segments == pytest.approx(middle, abs=0.001), plus
        owned += walked
    assert len(set(owned)) == len(owned) == resistors * segments
    assert sorted(set(drawing.bodies) - set(owned)) == [drawing.bodies[0], drawing.bodies[-1]]


def test_netlist_order_is_row_order(drawn):
    drawing, resistors, segments = drawn
    live = [name for name, nets, _ in instances(drawing.netlist) if nets != ["VSS", "VSS", "VSS"]]
    x = [(body[0] + body[2]) / 2 for body in drawing.bodies[1:-1]]
    middle = (x[0] + x[-1]) / 2
    for letter in rppd.LETTERS[:resistors]:
        tag = "r" if resistors == 1 else f"r_{letter.lower()}"
        mine = [x[index] for index, name in enumerate(live) if re.fullmatch(rf"{tag}\d+", name)]
        assert len(mine) == segments
        assert sum(mine) / segments == pytest.approx(middle, abs=0.001), letter


def test_dummy_at_each_end(drawn):
    drawing, _, _ = drawn
    ring = drawing.ring_net()
    assert ring is not None
    for body in (drawing.bodies[0], drawing.bodies[-1]):
        assert drawing.heads(body) == (ring, ring)
        outline = db.Box(round((body[0] - 0.2) / kit.DBU), round((body[1] - rppd.RPPD_HEAD) / kit.DBU),
                         round((body[2] + 0.2) / kit.DBU), round((body[3] + rppd.RPPD_HEAD) / kit.DBU))
        metal = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(8, 0))) & db.Region(outline)
        for polygon in metal.merged().each():
            point = polygon.bbox().center()
            assert drawing.net("metal1", point.x * kit.DBU, point.y * kit.DBU) == ring
    for body in drawing.bodies[1:-1]:
        assert ring not in drawing.heads(body)


def test_ring_is_closed_p_tap(drawn):
    drawing, _, _ = drawn
    outer, inner = drawing.block.anchors["ring"], drawing.block.anchors["inner"]
    box = lambda b: db.Box(*(round(value / kit.DBU) for value in b))
    annulus = db.Region(box(outer)) - db.Region(box(inner))
    for number in ((1, 0), (14, 0)):
        drawn_layer = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(*number)))
        assert (annulus - drawn_layer).is_empty(), number
    assert all(body[0] > inner[0] and body[2] < inner[2] for body in drawing.bodies)


def test_terminal_under_a_track_leaves_on_a_stub(tmp_path):
    order = centroid.centroid_order({"A": 3, "B": 2})
    assert order == ["A", "B", "A", "B", "A"]
    block = rppd.rppd_row(kit.new_layout(), "rppd_row", order, 2.0, 11.6, True)
    drawing = Drawn(block, tmp_path / "rppd_row.gds")
    assert [len(drawing.chain(plus, minus)) for plus, minus in terminals(2)] == [3, 2]
    track = db.Region(drawing.cell.begin_shapes_rec(drawing.layout.layer(30, 0)))
    lowest = min(polygon.bbox().bottom for polygon in track.each()) * kit.DBU
    assert block.anchors["MINUS_B"][3] < lowest
    assert block.anchors["PLUS_B"][1] == -0.43


@pytest.mark.parametrize("parameters, message", [
    ({"resistors": 0}, "resistors"),
    ({"segments": 0}, "segments"),
    ({"resistors": 27}, "resistors=27"),
    ({"resistors": 2, "segments": 3}, "no common-centroid order"),
    ({"resistors": True}, "resistors"),
])
def test_bad_parameters_refused(parameters, message):
    with pytest.raises(DrawError, match=message):
        rppd.rppd_array(kit.new_layout(), **parameters)


def test_largest_array_drawn():
    block = rppd.rppd_array(kit.new_layout(), resistors=26, segments=2)
    assert len(block.ports) == 53


def test_rppd_resistor_keeps_its_netlist():
    text = schematic.netlist(rppd.rppd_resistor(kit.new_layout()).module)
    names = [name for name, _, _ in instances(text)]
    assert names == [f"r{index}" for index in range(10)] + ["rd0", "rd11"]
    assert ".SUBCKT rppd_resistor\n+ PLUS MINUS VSS" in text
