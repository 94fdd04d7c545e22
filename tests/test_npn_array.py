from collections import Counter

import klayout.db as db
import pytest

from mamtri import build, kit, schematic
from mamtri.draw import DrawError
from mamtri.primitives import centroid, npn

PAIR_PORTS = ["C_A", "B_A", "C_B", "B_B", "E", "VSS"]
SPLIT_PORTS = ["C_A", "B_A", "C_B", "B_B", "E_A", "E_B", "VSS"]
CONDUCTORS = {"metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0)}
LABELS = {"metal1": (8, 25), "metal2": (10, 25), "metal3": (30, 25)}


def instances(block):
    """(name, nets, model) of every instance, in netlist order."""
    lines = schematic.netlist(block.module).splitlines()
    return [(line, lines[index + 1].lstrip("+ ").strip(), lines[index + 2].lstrip("+ ").strip())
            for index, line in enumerate(lines) if line.startswith("x")]


def terminals(block, tmp_path):
    """Collector, base and emitter net of every npn13G2, left to right, traced through the
    metal of the written GDS and named by its labels."""
    path = str(tmp_path / f"{block.name}.gds")
    build.write_gds(block, path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    centres = sorted(instance.dcplx_trans.disp.x for instance in top.each_inst()
                     if layout.cell(instance.cell_index).name.startswith("npn13G2"))
    top.flatten(-1, True)

    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_polygon_layer(layout.layer(*pair), name) for name, pair in CONDUCTORS.items()}
    chain = list(CONDUCTORS)
    for lower, upper in zip(chain, chain[1:]):
        extractor.connect(layers[lower])
        extractor.connect(layers[lower], layers[upper])
    extractor.connect(layers[chain[-1]])
    for name, pair in LABELS.items():
        extractor.connect(layers[name], extractor.make_text_layer(layout.layer(*pair), f"{name}_label"))
    extractor.extract_netlist()

    def net(layer, x, y):
        found = extractor.probe_net(layers[layer], db.DPoint(x, y))
        return found.name if found is not None else None

    return [(x, net("metal1", x, 1.13), net("metal1", x, -1.14), net("metal2", x, 0.0)) for x in centres]


@pytest.fixture(scope="module")
def pair():
    return npn.npn_pair(kit.new_layout())


@pytest.fixture(scope="module")
def split():
    return build.BLOCKS["npn_array_split"](kit.new_layout())


# PORTS
def test_pair_ports_in_order(pair):
    assert pair.ports == PAIR_PORTS
    assert schematic.port_names(pair.module) == PAIR_PORTS
    assert [pin.name for pin in pair.canvas.pins] == PAIR_PORTS


def test_split_ports_in_order(split):
    assert split.ports == SPLIT_PORTS
    assert schematic.port_names(split.module) == SPLIT_PORTS
    assert [pin.name for pin in split.canvas.pins] == SPLIT_PORTS
    assert set(SPLIT_PORTS[:-1]) | {"ring", "inner"} == set(split.anchors)


def test_one_letter_keeps_quad_ports():
    block = npn.npn_array(kit.new_layout(), order="AAAAAA", common_emitter=False)
    assert block.ports == ["C", "B", "E", "VSS"]
    assert npn.npn_quad(kit.new_layout()).ports == ["C", "B", "E", "VSS"]


# DEVICES
def test_device_counts(pair, split):
    for block in (pair, split):
        models = Counter(model for _, _, model in instances(block))
        assert models == {"npn13G2": 6}, block.name
    assert Counter(model for _, _, model in instances(npn.npn_pair(kit.new_layout(), units=4))) == {"npn13G2": 10}


def test_dummies_at_both_ends_tied_low(pair, split):
    for block in (pair, split):
        rows = instances(block)
        assert [nets for _, nets, _ in (rows[0], rows[-1])] == ["VSS VSS VSS VSS"] * 2
        assert all("VSS VSS VSS" not in nets for _, nets, _ in rows[1:-1])


def test_split_emitters_apart(split):
    nets = {nets for _, nets, _ in instances(split)}
    assert nets == {"VSS VSS VSS VSS", "C_A B_A E_A VSS", "C_B B_B E_B VSS"}


# ROW READ BACK FROM THE GDS
@pytest.mark.parametrize("order, common", [("ABBA", True), ("ABBA", False), ("ABCCBA", False), ("ABBAABBA", False)])
def test_row_read_back(order, common, tmp_path):
    block = npn.npn_array(kit.new_layout(), order=order, common_emitter=common)
    row = terminals(block, tmp_path)
    assert [nets for _, *nets in (row[0], row[-1])] == [["VSS", "VSS", "VSS"]] * 2
    live = row[1:-1]
    assert "".join(collector[-1] for _, collector, _, _ in live) == order
    for _, collector, base, emitter in live:
        letter = collector[-1]
        assert base == f"B_{letter}"
        assert emitter == ("E" if common else f"E_{letter}")

    middle = sum(x for x, *_ in live) / len(live)
    for letter in set(order):
        centres = [x for x, collector, _, _ in live if collector == f"C_{letter}"]
        assert sum(centres) / len(centres) == pytest.approx(middle, abs=1e-6), letter


def test_netlist_order_matches_row(pair, tmp_path):
    row = terminals(pair, tmp_path)
    rows = instances(pair)
    assert [nets.split()[0] for _, nets, _ in rows] == [collector for _, collector, _, _ in row]


def test_pair_of_four_units_is_common_centroid():
    order = "".join(centroid.centroid_order({"A": 4, "B": 4}))
    block = npn.npn_pair(kit.new_layout(), units=4)
    collectors = [nets.split()[0] for _, nets, _ in instances(block)][1:-1]
    assert "".join(collector[-1] for collector in collectors) == order
    assert not centroid.off_centre(order)


# REFUSALS
@pytest.mark.parametrize("order, named", [("AABB", "A, B"), ("ABAB", "A, B"), ("AAB", "A, B"), ("ABCBCA", "B, C")])
def test_off_centre_order_is_refused(order, named):
    with pytest.raises(DrawError, match=f"{order}'.*centroid of {named}"):
        npn.npn_array(kit.new_layout(), order=order)


@pytest.mark.parametrize("order", ["", None, ["A", "A"]])
def test_empty_order_is_refused(order):
    with pytest.raises(DrawError, match="order"):
        npn.npn_array(kit.new_layout(), order=order)


@pytest.mark.parametrize("order, letter", [("@@", "@"), ("[[", r"\["), ("abba", "a"), ("A A", "' '")])
def test_letter_outside_a_to_z_is_refused(order, letter):
    with pytest.raises(DrawError, match=f"{letter}.*A to Z"):
        npn.npn_array(kit.new_layout(), order=order)


def test_common_emitter_must_be_bool():
    with pytest.raises(DrawError, match="common_emitter"):
        npn.npn_array(kit.new_layout(), order="ABBA", common_emitter="no")


@pytest.mark.parametrize("units", [0, 1, 3, -2, 2.0, True])
def test_bad_pair_units_are_refused(units):
    with pytest.raises(DrawError, match=f"units {units!r}"):
        npn.npn_pair(kit.new_layout(), units=units)


@pytest.mark.parametrize("counts", [{"A": 2}, {"A": 2, "B": 2}, {"A": 4, "B": 2, "C": 1}, {"A": 6, "B": 4, "C": 2}])
def test_centroid_order_rows_are_centred(counts):
    order = centroid.centroid_order(counts)
    assert not centroid.off_centre(order)
    npn.npn_array(kit.new_layout(), order="".join(order))
