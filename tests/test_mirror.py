from collections import Counter

import klayout.db as db
import pytest

from mamtri import build, kit, schematic
from mamtri.draw import DrawError, layer_boxes
from mamtri.primitives import centroid, mirror, mos

CELLS = {"lv_mirror_n": ("sg13_lv_nmos", "w='2u' l='1u'", 2, 1), "lv_mirror_p": ("sg13_lv_pmos", "w='4u' l='1u'", 2, 2)}
CONNECTED = ["gatpoly", "cont", "metal1", "via1", "metal2", "via2", "metal3"]
LABELLED = ("metal1", "metal2", "metal3")


@pytest.fixture(scope="module", params=sorted(CELLS))
def lv_mirror(request):
    return build.BLOCKS[request.param](kit.new_layout())


def instances(text):
    """Name, nets (d g s b), model and parameters of every device line group."""
    lines = text.splitlines()
    found = []
    for index, line in enumerate(lines):
        if line.startswith("xm"):
            nets = lines[index + 1].lstrip("+ ").split()
            found.append((line[1:], nets, lines[index + 2].lstrip("+ ").strip(), lines[index + 3]))
    return found


# LAYOUT READ-BACK
class Nets:
    """Connectivity from poly to metal3 of a drawn block, nets named by their port labels."""

    def __init__(self, block):
        layout = block.canvas.layout
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, block.cell, []))
        self.layers = {name: self.l2n.make_layer(kit.layer(layout, name), name) for name in CONNECTED}
        for layer in self.layers.values():
            self.l2n.connect(layer)
        for lower, upper in zip(CONNECTED, CONNECTED[1:]):
            self.l2n.connect(self.layers[lower], self.layers[upper])
        for name in LABELLED:
            text = self.l2n.make_text_layer(kit.layer(layout, name, kit.LABEL_DATATYPE), f"{name}_text")
            self.l2n.connect(self.layers[name], text)
        self.l2n.extract_netlist()

    def name(self, layer, x, y):
        net = self.l2n.probe_net(self.layers[layer], db.DPoint(x, y))
        return net.name if net is not None else None


def devices_by_x(block):
    """(x, drain net, gate net, source net) of every placed device, left to right."""
    layout = block.canvas.layout
    nets = Nets(block)
    row = []
    for instance in block.cell.each_inst():
        shape = mos.fingers(layout, instance.cell)
        activ = layer_boxes(instance.cell, layout, "activ")[0]
        x = instance.trans.disp.x * kit.DBU
        middle = (activ[1] + activ[3]) / 2
        row.append((round(x, 3), nets.name("metal1", x + shape.upper, middle), nets.name("gatpoly", x + shape.gate, middle),
                    nets.name("metal1", x + shape.lower, middle)))
    return sorted(row)


def expected_row(name):
    _, _, fingers, ratio = CELLS[name]
    return ["D"] + centroid.centroid_order({"R": fingers, "O": fingers * ratio}) + ["D"]


# PORTS
def test_ports_in_order(lv_mirror):
    assert lv_mirror.ports == ["IN", "OUT", "S", "B"]
    assert schematic.port_names(lv_mirror.module) == lv_mirror.ports


def test_ports_labelled_on_metal(lv_mirror):
    pins = {pin.name: pin.layer for pin in lv_mirror.canvas.pins}
    assert pins == {"IN": "metal2", "OUT": "metal2", "S": "metal3", "B": "metal1"}


# NETLIST
def test_device_counts_and_sizes(lv_mirror):
    model, size, fingers, ratio = CELLS[lv_mirror.name]
    found = instances(schematic.netlist(lv_mirror.module))
    assert Counter(entry[2] for entry in found) == {model: fingers * (1 + ratio) + 2}
    assert all(entry[3].lstrip("+ ").startswith(size + " ng='1'") for entry in found)
    drains = Counter(entry[1][0] for entry in found)
    assert drains == {"IN": fingers, "OUT": fingers * ratio, "S": 2}


def test_schematic_diode_and_dummies(lv_mirror):
    for name, nets, _, _ in instances(schematic.netlist(lv_mirror.module)):
        if name.startswith("md"):
            assert nets == ["S", "S", "S", "B"], name
        else:
            assert nets[1:] == ["IN", "S", "B"], name


# LAYOUT
def test_interleaving_read_from_layout(lv_mirror):
    letters = {"IN": "R", "OUT": "O", "S": "D"}
    row = devices_by_x(lv_mirror)
    assert [letters[drain] for _, drain, _, _ in row] == expected_row(lv_mirror.name)


def test_dummy_at_each_end(lv_mirror):
    row = devices_by_x(lv_mirror)
    for end in (row[0], row[-1]):
        assert end[1:] == ("S", "S", "S")
    assert all(drain != "S" for _, drain, _, _ in row[1:-1])


def test_gates_tied_to_reference_drain(lv_mirror):
    row = devices_by_x(lv_mirror)
    assert [gate for _, _, gate, _ in row[1:-1]] == ["IN"] * (len(row) - 2)
    assert {source for _, _, _, source in row} == {"S"}


def test_pmos_sit_in_the_ring_well():
    block = build.BLOCKS["lv_mirror_p"](kit.new_layout())
    layout = block.canvas.layout
    well = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "nwell")))
    activ = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "activ")))
    assert (activ - well).is_empty()
    assert well.merged().count() == 1


def test_nmos_ring_is_a_p_tap():
    block = build.BLOCKS["lv_mirror_n"](kit.new_layout())
    layout = block.canvas.layout
    assert db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "nwell"))).is_empty()
    ring = db.Region(db.DBox(*block.anchors["ring"]).to_itype(kit.DBU)) - db.Region(db.DBox(*block.anchors["inner"]).to_itype(kit.DBU))
    implant = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "psd")))
    assert (ring - implant).is_empty()


@pytest.mark.parametrize("width", [0.15, 0.2, 0.29, 0.3, 2.0])
def test_gate_pads_keep_metal1_space(width):
    layout = kit.new_layout()
    block = mirror.lv_mirror(layout, width=width, length=0.13)
    metal1 = db.Region(block.cell.begin_shapes_rec(kit.layer(layout, "metal1"))).merged()
    assert metal1.space_check(180).is_empty()  # M1.b, in database units


# LIMITS
def test_limits_are_accepted():
    layout = kit.new_layout()
    mirror.lv_mirror(layout, "smallest", width=0.15, length=0.13, fingers=1, ratio=2)
    mirror.lv_mirror(layout, "largest", kind="pmos", width=10.0, length=10.0, fingers=1, ratio=2)


@pytest.mark.parametrize("parameters, message", [
    ({"kind": "nmosHV"}, "kind='nmosHV'"),
    ({"fingers": 0}, "fingers=0"),
    ({"fingers": 2.0}, "fingers=2.0"),
    ({"ratio": 0}, "ratio=0"),
    ({"width": 0.145}, "width=0.145"),
    ({"width": 10.005}, "width=10.005"),
    ({"length": 0.125}, "length=0.125"),
    ({"length": 10.005}, "length=10.005"),
    ({"length": 0.1325}, "off the 0.005 um grid"),
    ({"width": 0.155}, "width=0.155"),
    ({"fingers": 3, "ratio": 1}, "both odd"),
    ({"fingers": 1, "ratio": 3}, "both odd"),
])
def test_bad_parameters_are_refused(parameters, message):
    with pytest.raises(DrawError, match=message.replace(".", r"\.")):
        mirror.lv_mirror(kit.new_layout(), **parameters)
