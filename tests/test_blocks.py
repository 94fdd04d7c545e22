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

PLAN_PORTS = ["OUTP", "OUTN", "DUMP", "SWP_N", "SWN_N", "SWZ_N", "VB", "VCAS", "VSS"]
NWELL_TO_HV_ACTIV = 0.62  # NW.d1
COLUMN_HALF = 1.2  # holds one column's shapes and none of the bar ends outside the columns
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
    assert per_module["idac_unit_rppd"]["rppd"] == 12
    assert per_module["idac_unit_switches"]["sg13_lv_pmos"] == 3
    assert per_module["idac_unit_cascodes"]["sg13_hv_nmos"] == 3
    assert per_module["idac_unit"]["idac_unit_npn_quad"] == 3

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

    assert flatten("idac_unit") == Counter({"npn13G2": 18, "rppd": 12, "sg13_lv_pmos": 3, "sg13_hv_nmos": 3})


def test_twelve_live_npn_and_dummies_tied_low(blocks):
    lines = schematic.netlist(blocks["npn_quad"].module).splitlines()
    nets = Counter(lines[index + 1].strip() for index, line in enumerate(lines) if line.startswith("xq"))
    assert nets == {"+ C B E VSS": 4, "+ VSS VSS VSS VSS": 2}


def test_primitive_ports_labelled(blocks):
    for block in blocks.values():
        assert sorted(labels(block)) == sorted(block.ports), block.name


def test_output_paths_identical(variant):
    """The three switch-and-cascode columns match shape by shape, each in a window around its
    switch-to-cascode strip."""
    _, unit = variant
    layout = unit.canvas.layout
    windows = []
    for node in ("upp", "upn", "upz"):
        strip = unit.anchors[node]
        centre = (strip[0] + strip[2]) / 2
        windows.append(db.Box(dbu(snap(centre - COLUMN_HALF)), dbu(round(strip[1] - 2.0, 3)), dbu(snap(centre + COLUMN_HALF)), dbu(unit.anchors["OUTP"][3])))
    for name in ("activ", "gatpoly", "cont", "metal1", "via1", "metal2"):
        shapes = db.Region(unit.cell.begin_shapes_rec(kit.layer(layout, name)))
        shapes.merge()
        first = (shapes & db.Region(windows[0])).moved(-windows[0].left, 0)
        assert not first.is_empty(), name
        for window in windows[1:]:
            other = (shapes & db.Region(window)).moved(-window.left, 0)
            assert (first ^ other).is_empty(), name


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


def test_every_switch_bulk_on_its_own_upper_net(blocks):
    lines = schematic.netlist(blocks["switch_triple"].module).splitlines()
    nets = sorted(lines[index + 1].strip() for index, line in enumerate(lines) if line.startswith("xm"))
    assert nets == ["+ UPN SWN_N COL UPN", "+ UPP SWP_N COL UPP", "+ UPZ SWZ_N COL UPZ"]
    assert "VSW" not in blocks["switch_triple"].ports


def test_switch_wells_apart_each_with_its_own_tap(blocks):
    block = blocks["switch_triple"]
    wells = [db.Region(well) for well in region(block, "nwell").each()]
    assert len(wells) == 3
    for index, well in enumerate(wells):
        for other in wells[index + 1:]:
            assert well.separation_check(other, dbu(mos.WELL_SPACE)).is_empty()

    # each upper strip reaches exactly one n-tap, inside a well of its own
    taps = (region(block, "activ") - region(block, "psd")) & region(block, "nwell")
    metal = region(block, "metal1")
    holders = []
    for upper in mos.UPPER:
        strip = db.Region(db.Box(*(dbu(value) for value in block.anchors[upper])))
        joined = [piece for piece in metal.each() if not (db.Region(piece) & strip).is_empty()]
        assert len(joined) == 1, upper
        tap = taps & db.Region(joined[0])
        assert tap.count() == 1, upper
        holders += [index for index, well in enumerate(wells) if (tap - well).is_empty()]
    assert sorted(holders) == [0, 1, 2]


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
    assert len(report.groups) == sizes.get("quads", 3) + 1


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
