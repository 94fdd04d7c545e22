import re
import tomllib
from collections import Counter

import klayout.db as db
import pytest

from mamtri import build, kit, schematic
from mamtri.blocks import idac_unit
from mamtri.draw import DrawError, dbu, snap
from mamtri.measure import rules
from mamtri.primitives import mos, rppd

PLAN_PORTS = ["OUTP", "OUTN", "DUMP", "SWP_N", "SWN_N", "SWZ_N", "SWP", "SWN", "SWZ", "VB", "VCB", "VCAS", "VKEEP", "VNW", "VSS"]
NWELL_TO_HV_ACTIV = 0.62  # NW.d1
COLUMN = (1.2, 1.1)  # left and right of an upper strip, one column's devices and none of the taps between columns
METALS = {(8, 25): "metal1", (10, 25): "metal2", (30, 25): "metal3", (50, 25): "metal4", (67, 25): "metal5", (126, 25): "topmetal1"}


def devices(text):
    """Kit devices of every subcircuit body, keyed by model name."""
    count = Counter()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.startswith("x") and index + 2 < len(lines):
            model = lines[index + 2].lstrip("+ ").strip()
            count[model] += 1
    return count


def labels(block):
    found = {}
    layout = block.canvas.layout
    for (number, datatype), metal in METALS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in block.cell.shapes(index).each():
            if shape.is_text():
                found[shape.text_string] = metal
    return found


def test_unit_ports_in_plan_order(unit):
    assert schematic.port_names(unit.module) == PLAN_PORTS
    assert unit.ports == PLAN_PORTS


def test_every_unit_port_labelled_on_metal_in_top_cell(unit):
    assert sorted(labels(unit)) == sorted(PLAN_PORTS)


def test_unit_devices(unit):
    text = schematic.netlist(unit.module)
    assert "npn_quad" in text and "rppd_resistor" not in text
    per_module = {}
    for block in text.split(".SUBCKT ")[1:]:
        name = block.split()[0]
        per_module[name] = devices(block)
    assert per_module["idac_unit_npn_quad"]["npn13G2"] == 6
    assert per_module["idac_unit_npn_cascode"]["npn13G2"] == 3
    assert per_module["idac_unit_rppd"]["rppd"] == 12
    assert per_module["idac_unit_switches"]["sg13_lv_pmos"] == 3
    assert per_module["idac_unit_keepers"]["sg13_hv_pmos"] == 3
    assert per_module["idac_unit_cascodes"]["sg13_hv_nmos"] == 3
    assert per_module["idac_unit_gates"]["sg13_hv_pmos"] == 6
    assert per_module["idac_unit"]["idac_unit_npn_quad"] == 3
    assert per_module["idac_unit"]["idac_unit_npn_cascode"] == 1

    # FLATTENED THROUGH THE HIERARCHY
    def flatten(name):
        total = Counter()
        for child, count in per_module[name].items():
            if child in per_module:
                for device, number in flatten(child).items():
                    total[device] += number * count
            else:
                total[child] += count
        return total

    assert flatten("idac_unit") == Counter({"npn13G2": 21, "rppd": 12, "sg13_lv_pmos": 3, "sg13_hv_nmos": 3, "sg13_hv_pmos": 9})


def test_twelve_live_npn_and_dummies_tied_low(blocks):
    lines = schematic.netlist(blocks["npn_quad"].module).splitlines()
    nets = Counter(lines[index + 1].strip() for index, line in enumerate(lines) if line.startswith("xq"))
    assert nets == {"+ C B E VSS": 4, "+ VSS VSS VSS VSS": 2}


def test_primitive_ports_labelled(blocks):
    for block in blocks.values():
        assert sorted(labels(block)) == sorted(block.ports), block.name


def test_output_paths_identical(variant):
    """The three output columns of switch, keeper and cascode match shape by shape up to metal2, each in
    a window around its switch-to-cascode strip. Only the via2 of each keeper gate differs, one to the
    gate's own metal3 track."""
    _, unit = variant
    layout = unit.canvas.layout
    windows = []
    for node in ("upp", "upn", "upz"):
        strip = unit.anchors[node]
        centre = (strip[0] + strip[2]) / 2
        windows.append(db.Box(dbu(snap(centre - COLUMN[0])), dbu(round(strip[1] - 2.0, 3)), dbu(snap(centre + COLUMN[1])), dbu(unit.anchors["OUTP"][3])))
    differing = set()
    for name in ("activ", "gatpoly", "cont", "metal1", "via1", "metal2"):
        shapes = db.Region(unit.cell.begin_shapes_rec(kit.layer(layout, name)))
        shapes.merge()
        first = (shapes & db.Region(windows[0])).moved(-windows[0].left, 0)
        assert not first.is_empty(), name
        for window in windows[1:]:
            other = (shapes & db.Region(window)).moved(-window.left, 0)
            if not (first ^ other).is_empty():
                differing.add(name)
    assert not differing, sorted(differing)


def test_odd_segment_count_is_refused():
    with pytest.raises(DrawError, match="even"):
        rppd.rppd_resistor(kit.new_layout(), segments=9)


def test_cascode_source_meets_switch_strip():
    layout = kit.new_layout()
    switches = mos.switch_triple(layout)
    cascodes = mos.cascode_triple(layout, source_strip=switches.anchors["upper_strip"])
    for upper in mos.UPPER:
        below, above = switches.anchors[upper], cascodes.anchors[upper]
        assert (below[0], below[2]) == (above[0], above[2])


def test_switch_to_cascode_node_is_one_straight_strip(variant):
    _, unit = variant
    metal = db.Region(unit.cell.begin_shapes_rec(kit.layer(unit.canvas.layout, "metal1")))
    for node in ("upp", "upn", "upz"):
        strip = db.Region(db.Box(*(dbu(value) for value in unit.anchors[node])))
        assert (strip - metal).is_empty(), node


def region(block, name):
    shapes = db.Region(block.cell.begin_shapes_rec(kit.layer(block.canvas.layout, name)))
    shapes.merge()
    return shapes


def boxed(box):
    return db.Region(db.Box(*(dbu(value) for value in box)))


def label_spot(block, name):
    """A small region around the label of that name in the block's top cell."""
    layout = block.canvas.layout
    for number, datatype in METALS:
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        for shape in block.cell.shapes(index).each():
            if shape.is_text() and shape.text_string == name:
                return db.Region(db.Box(shape.text_pos, shape.text_pos).enlarged(1, 1))
    raise AssertionError(f"no label {name} in {block.name}")


def joined(block, start):
    """The metal1 and metal2 pieces connected to the metal1 region start through via1."""
    metal1, metal2, via = region(block, "metal1"), region(block, "metal2"), region(block, "via1")
    lower, upper = metal1.interacting(start), db.Region()
    while True:
        upper_next = metal2.interacting(via & lower)
        lower_next = metal1.interacting(start + (via & upper_next))
        if (lower_next.count(), upper_next.count()) == (lower.count(), upper.count()):
            return lower, upper
        lower, upper = lower_next, upper_next


def part(unit, suffix):
    return next(instance for instance in unit.cell.each_inst() if instance.cell.name == f"{unit.name}_{suffix}")


def placed(unit, suffix, name):
    """One layer of one block of the unit cell, in the unit cell's coordinates."""
    holder = part(unit, suffix)
    return db.Region(holder.cell.begin_shapes_rec(kit.layer(unit.canvas.layout, name))).transformed(holder.trans)


def device_strips(unit, suffix):
    """The two metal1 strips of each kit device in one block of the unit cell, left to right."""
    holder = part(unit, suffix)
    layer = kit.layer(unit.canvas.layout, "metal1")
    strips = []
    for device in sorted(holder.cell.each_inst(), key=lambda instance: instance.trans.disp.x):
        shapes = db.Region(device.cell.begin_shapes_rec(layer)).transformed(holder.trans * device.trans).merged()
        strips.append(sorted((db.Region(piece) for piece in shapes.each()), key=lambda piece: piece.bbox().left))
    return strips


def connections(text, instance):
    """Port or terminal to net of one instance of a netlist."""
    lines = text.splitlines()
    index = lines.index(f"x{instance}")
    nets, target = lines[index + 1].split()[1:], lines[index + 2].split()[1]
    if target in schematic.KIT_DEVICES:
        ports = schematic.KIT_DEVICES[target][0]
    else:
        ports = lines[lines.index(f".SUBCKT {target}") + 1].split()[1:]
    return dict(zip(ports, nets))


# SWITCH WELL
def test_every_switch_bulk_on_vnw(blocks):
    block = blocks["switch_triple"]
    text = schematic.netlist(block.module)
    assert "VNW" in block.ports
    assert [connections(text, f"m{path.lower()}")["b"] for path in mos.PATHS] == ["VNW"] * 3


def well_taps(block, devices):
    """The n-taps of a block that has one n-well holding all its p+ devices, of which there are so many."""
    well = region(block, "nwell")
    inside = region(block, "activ") & region(block, "psd")
    assert well.count() == 1 and inside.count() == devices and (inside - well).is_empty()
    return (region(block, "activ") - region(block, "psd")) & well


def test_switch_well_tapped_only_to_vnw(blocks):
    block = blocks["switch_triple"]
    taps = well_taps(block, 3)
    assert taps.count() >= 1

    # no tap may reach a switching node
    for tap in taps.each():
        lower, upper = joined(block, region(block, "metal1").interacting(region(block, "cont") & db.Region(tap)))
        assert not upper.interacting(label_spot(block, "VNW")).is_empty()
        for node in mos.UPPER:
            assert lower.interacting(boxed(block.anchors[node])).is_empty(), node


# KEEPERS
def test_keepers_hold_each_upper_node_to_vkeep():
    block = mos.keeper_triple(kit.new_layout())
    text = schematic.netlist(block.module)
    for path, upper, gate in zip(mos.PATHS, mos.UPPER, mos.KEEPERS):
        assert connections(text, f"mk{path.lower()}") == {"d": upper, "g": gate, "s": "VKEEP", "b": "VKEEP"}


def test_keeper_well_clear_of_switch_well(variant):
    _, unit = variant
    wells = region(unit, "nwell")
    switch, keeper = (wells.interacting(placed(unit, suffix, "nwell")) for suffix in ("switches", "keepers"))
    assert switch.count() == keeper.count() == 1 and (switch & keeper).is_empty()
    assert switch.separation_check(keeper, dbu(mos.WELL_SPACE)).is_empty()


def test_upper_strip_joins_switch_keeper_and_cascode(variant):
    _, unit = variant
    sides = {"switches": 1, "keepers": 0, "cascodes": 0}  # switch drain, keeper drain, cascode source
    for column, node in enumerate(("upp", "upn", "upz")):
        lower, _ = joined(unit, boxed(unit.anchors[node]))
        for suffix, side in sides.items():
            reached = [(index, place) for index, strips in enumerate(device_strips(unit, suffix))
                       for place, strip in enumerate(strips) if not lower.interacting(strip).is_empty()]
            assert reached == [(column, side)], (node, suffix)


# CASCODE GATE SWITCHES
def test_gate_switches_take_each_cascode_gate_to_vcas_or_vkeep(blocks):
    text = schematic.netlist(blocks["cascode_gates"].module)
    for path, gate, control, keeper in zip(mos.PATHS, mos.GATES, mos.CONTROLS, mos.KEEPERS):
        assert connections(text, f"ma{path.lower()}") == {"d": gate, "g": control, "s": "VCAS", "b": "VCAS"}
        assert connections(text, f"mb{path.lower()}") == {"d": gate, "g": keeper, "s": "VKEEP", "b": "VCAS"}


def test_each_cascode_gate_is_its_own_paths(unit):
    text = schematic.netlist(unit.module)
    cascodes, gates = connections(text, "cascodes"), connections(text, "gates")
    assert [cascodes[gate] for gate in mos.GATES] == [gates[gate] for gate in mos.GATES] == ["gp", "gn", "gz"]
    assert [gates[port] for port in mos.CONTROLS + mos.KEEPERS] == mos.CONTROLS + mos.KEEPERS
    assert "VCAS" not in cascodes.values()
    assert [connections(text, "switches")[port] for port in mos.CONTROLS] == mos.CONTROLS


def test_gate_switch_well_tapped_only_to_vcas(blocks):
    block = blocks["cascode_gates"]
    taps = well_taps(block, 6)
    assert taps.count() == 2
    for tap in taps.each():
        _, upper = joined(block, region(block, "metal1").interacting(region(block, "cont") & db.Region(tap)))
        assert not upper.interacting(label_spot(block, "VCAS")).is_empty()
        assert upper.interacting(label_spot(block, "VKEEP")).is_empty()


def test_gate_switch_drains_too_short_to_bridge_are_refused():
    with pytest.raises(DrawError, match="the drains overlap by 0.260 um, under 0.6 um"):
        mos.cascode_gates(kit.new_layout(), keep_width=0.5)


def test_gate_switch_well_clear_of_other_wells(variant):
    _, unit = variant
    wells = region(unit, "nwell")
    gates = wells.interacting(placed(unit, "gates", "nwell"))
    others = wells - gates
    assert gates.count() == 1 and others.count() == 2
    assert gates.separation_check(others, dbu(mos.WELL_SPACE)).is_empty()


# SINK CASCODE
def test_sink_cascode_between_quads_and_switches(unit):
    text = schematic.netlist(unit.module)
    assert connections(text, "sink_cascode") == {"C": "sw", "B": "VCB", "E": "col", "VSS": "VSS"}
    assert connections(text, "switches")["COL"] == "sw"
    assert {connections(text, f"quad{index}")["C"] for index in range(3)} == {"col"}


def test_multi_finger_device_is_refused():
    layout = kit.new_layout()
    device = kit.pcell(layout, "pmos", w="2u", l="0.13u", ng="2")
    with pytest.raises(DrawError, match="two metal1 strips"):
        mos.fingers(layout, device)


def test_every_built_block_is_a_signoff_cell():
    with open("signoff/idac_unit.toml", "rb") as stream:
        cells = tomllib.load(stream)["library"]["cells"]
    assert sorted(cells) == sorted(build.BLOCKS)


# UNIT CELL SIZES
VARIANTS = {
    "unit_default": {},
    "unit_narrow": {"quads": 2, "switch_width": 3.0},
    "unit_short": {"segments": 6, "cascode_width": 1.0},
}


@pytest.fixture(scope="module", params=sorted(VARIANTS))
def variant(request):
    sizes = VARIANTS[request.param]
    return sizes, idac_unit.idac_unit(kit.new_layout(), request.param, **sizes)


def test_variant_keeps_ports_labelled(variant):
    _, block = variant
    assert block.ports == PLAN_PORTS
    assert sorted(labels(block)) == sorted(PLAN_PORTS)


def test_variant_devices_follow_sizes(variant):
    sizes, block = variant
    text = schematic.netlist(block.module)
    per_module = {chunk.split()[0]: devices(chunk) for chunk in text.split(".SUBCKT ")[1:]}
    assert per_module[block.name][f"{block.name}_npn_quad"] == sizes.get("quads", 3)
    assert per_module[f"{block.name}_rppd"]["rppd"] == sizes.get("segments", 10) + 2
    switches = text.split(f".SUBCKT {block.name}_switches")[1].split(".ENDS")[0]
    cascodes = text.split(f".SUBCKT {block.name}_cascodes")[1].split(".ENDS")[0]
    assert f"w='{sizes.get('switch_width', 2.0):g}u'" in switches
    assert f"w='{sizes.get('cascode_width', 2.0):g}u'" in cascodes


def test_variant_passes_layout_rule_check(variant, tmp_path):
    sizes, block = variant
    path = tmp_path / f"{block.name}.gds"
    build.write_gds(block, str(path))
    report = rules.check(str(path))
    assert not report.violations
    assert len(report.groups) == sizes.get("quads", 3) + 2


def test_variant_switch_wells_clear_of_cascodes(variant):
    _, block = variant
    wells = region(block, "nwell")
    cascodes = region(block, "activ") & region(block, "thickgateox")
    assert not cascodes.is_empty()
    assert wells.separation_check(cascodes, dbu(NWELL_TO_HV_ACTIV)).is_empty()


@pytest.mark.parametrize("sizes, message", [
    ({"switch_width": -1.0}, "switch_width=-1.0"),
    ({"cascode_width": 0.0}, "cascode_width=0.0"),
    ({"switch_width": 12.0}, "from 0.5 um to 10.0 um"),
    ({"switch_width": 2.002}, "off the 0.005 um grid"),
    ({"cascode_width": "2"}, "cascode_width='2'"),
    ({"quads": 0}, "quads=0: a whole number of at least 1"),
    ({"quads": 2.0}, "quads=2.0"),
    ({"quads": True}, "quads=True"),
    ({"segments": 0}, "segments=0: a whole number of at least 2"),
    ({"segments": 7}, "even number of segments"),
])
def test_bad_unit_size_is_refused(sizes, message):
    layout = kit.new_layout()
    with pytest.raises(DrawError, match=re.escape(message)):
        idac_unit.idac_unit(layout, **sizes)
    assert not layout.has_cell("idac_unit")
