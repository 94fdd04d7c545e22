from dataclasses import dataclass

from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, layer_boxes, moved, snap, snap_up, union

# SWITCH AND CASCODE COLUMNS
COLUMN_PITCH = 3.25  # one output path of switch, keeper and cascode
WELL_SPACE = 1.8  # NW.b1, p-well between n-wells on different nets
TIE_SIDE = (0.40, 0.36)  # one contact, over the 0.122 um2 of Act.d
TIE_ENCLOSURE = 0.24  # NW.e
TIE_ENCLOSURE_OXIDE = 0.62  # NW.e1, a tie inside thick oxide
TIE_ABOVE_BAR = 0.4  # switch well tap from the middle of the collector bar, M2.b from the bar
DRAIN_REACH = 0.2  # keeper drain strip beyond its diffusion, for M1.d on the cell alone
LANDING = 0.3  # metal1 for one via1
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.55
TRACK_DROP = 0.3  # first keeper track below the gate pads
TRACK_REACH = 1.5  # gate tracks and VKEEP rail left of the first keeper
PSD_TIE_SPACE = 0.03  # pSD.d1, pSD to N+Activ inside the well
ACTIV_SPACE = 0.21
PATHS = ["P", "N", "Z"]
OUTPUTS = ["OUTP", "OUTN", "DUMP"]
UPPER = ["UPP", "UPN", "UPZ"]
CONTROLS = ["SWP_N", "SWN_N", "SWZ_N"]
KEEPERS = ["SWP", "SWN", "SWZ"]


@dataclass
class Fingers:
    lower: float  # centre of the left source or drain strip
    upper: float  # centre of the right one
    gate: float  # centre of the gate
    gate_bottom: float
    oxide: tuple = None  # thick-oxide box, hv devices only


def fingers(layout, device):
    """Where a one-finger MOS PCell put its strips and gate, read from its shapes."""
    strips = sorted(layer_boxes(device, layout, "metal1"))
    gates = layer_boxes(device, layout, "gatpoly")
    if len(strips) != 2 or len(gates) != 1:
        raise DrawError(f"{device.name}: expected two metal1 strips and one gate, found {len(strips)} and {len(gates)}")
    oxide = layer_boxes(device, layout, "thickgateox")
    centre = lambda box: round((box[0] + box[2]) / 2, 3)
    return Fingers(centre(strips[0]), centre(strips[1]), centre(gates[0]), gates[0][1], oxide[0] if oxide else None)


def hv_device(layout, pcell, width, length):
    """A one-finger thick-oxide PCell and where it put its strips, gate and oxide."""
    device = kit.pcell(layout, pcell, w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)
    if shape.oxide is None:
        raise DrawError(f"{device.name}: no thick-oxide box in the hv PCell")
    return device, shape


def gate_contact(canvas, centre, bottom, length):
    """Poly pad below a gate ending at y = bottom, with Cont, metal1 and a via1 to metal2."""
    half = max(0.15, round(length / 2, 3))
    canvas.rect("gatpoly", round(centre - half, 3), round(bottom - 0.30, 3), round(centre + half, 3), bottom)
    canvas.cuts("cont", round(centre - 0.08, 3), round(bottom - 0.23, 3), round(centre + 0.08, 3), round(bottom - 0.07, 3))
    return canvas.stack(round(centre - 0.15, 3), round(bottom - 0.30, 3), round(centre + 0.15, 3), bottom, "metal1", "metal2")


def strip_landing(canvas, centre, y):
    """Metal1 widened around a source or drain strip so a via1 can land, joined to metal2."""
    return canvas.stack(round(centre - 0.145, 3), round(y - 0.145, 3), round(centre + 0.145, 3), round(y + 0.145, 3), "metal1", "metal2")


def switch_well(layout, device, width):
    """One n-well over the three switches and an n-tap in each gap between them, in the coordinates of
    the first switch. The taps sit above the collector bar."""
    activ = union(layer_boxes(device, layout, "activ"))
    implant = union(layer_boxes(device, layout, "psd"))
    own = union(layer_boxes(device, layout, "nwell"))
    left = snap_up(max(activ[2] + ACTIV_SPACE, implant[2] + PSD_TIE_SPACE))
    right = round(COLUMN_PITCH + min(activ[0] - ACTIV_SPACE, implant[0] - PSD_TIE_SPACE), 3)
    if right - left < TIE_SIDE[0] - 1e-9:
        raise DrawError(f"switch_triple: {right - left:.3f} um between the switches, no room for a well tap")
    x = snap((left + right - TIE_SIDE[0]) / 2)
    y = round(width / 2 + TIE_ABOVE_BAR, 3)
    ties = [moved((x, y, round(x + TIE_SIDE[0], 3), round(y + TIE_SIDE[1], 3)), index * COLUMN_PITCH, 0.0) for index in range(2)]
    top = max(own[3], round(y + TIE_SIDE[1] + TIE_ENCLOSURE, 3))
    well = (own[0], own[1], round(2 * COLUMN_PITCH + own[2], 3), top)
    return ties, well


def switch_triple(layout, name="switch_triple", width=2.0, length=0.13, labels=True):
    """Three sg13_lv_pmos switches sharing their collector-side strip, in one n-well on VNW."""
    ports = ["COL"] + UPPER + CONTROLS + ["VNW"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "pmos", w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)
    ties, well = switch_well(layout, device, width)

    # DEVICES
    origins = [round(index * COLUMN_PITCH, 3) for index in range(3)]
    controls, uppers = [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"m{PATHS[index].lower()}", schematic.lv_pmos(width, length), d=UPPER[index], g=CONTROLS[index], s="COL", b="VNW")
        pad = gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length)
        controls.append(canvas.rect("metal2", pad[0], -2.6, pad[2], pad[3]))
        strip = round(x + shape.upper, 3)
        uppers.append(canvas.rect("metal1", round(strip - 0.08, 3), round(width / 2, 3), round(strip + 0.08, 3), round(width + 0.6, 3)))

    # WELL AND TIES
    # The well sits on the DC rail VNW, so no well junction loads a switching node.
    canvas.rect("nwell", *well)
    for tie in ties:
        canvas.tap(*tie, kind="n")
        canvas.stack(*tie, "metal1", "metal2")
    rail = canvas.rect("metal2", round(origins[0] - 0.6, 3), ties[0][1], round(origins[-1] + 3.2, 3), ties[0][3])

    # COLLECTOR BAR
    for x in origins:
        strip_landing(canvas, round(x + shape.lower, 3), round(width / 2, 3))
    collector = canvas.rect("metal2", round(origins[0] - 0.6, 3), round(width / 2 - 0.145, 3), round(origins[-1] + 3.2, 3), round(width / 2 + 0.145, 3))

    if labels:
        canvas.label("COL", "metal2", collector)
        canvas.label("VNW", "metal2", rail)
        for index in range(3):
            canvas.label(UPPER[index], "metal1", (uppers[index][0], round(width + 0.2, 3), uppers[index][2], uppers[index][3]))
            canvas.label(CONTROLS[index], "metal2", (controls[index][0], -2.6, controls[index][2], -2.2))
    anchors = {"COL": collector, "VNW": rail, "upper_strip": shape.upper, "ties": ties, "well": well}
    for index in range(3):
        anchors[UPPER[index]] = uppers[index]
        anchors[CONTROLS[index]] = controls[index]
    return Block(name, module, canvas, ports, anchors)


def keeper_triple(layout, name="keeper_triple", width=0.5, length=0.5, drain_strip=0.66, labels=True):
    """Three sg13_hv_pmos keepers in one n-well on VKEEP, each drain on the upper node of its column.
    drain_strip is the x, within a column, where the drain strip must sit to meet the switch below it
    (the upper strip of switch_triple). Each gate comes out on a metal3 track of its own to the left."""
    ports = UPPER + KEEPERS + ["VKEEP"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device, shape = hv_device(layout, "pmosHV", width, length)
    activ = union(layer_boxes(device, layout, "activ"))
    implant = union(layer_boxes(device, layout, "psd"))
    own = union(layer_boxes(device, layout, "nwell"))

    # DEVICES
    origins = [round(index * COLUMN_PITCH + drain_strip - shape.lower, 3) for index in range(3)]
    pads, drains = [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"mk{PATHS[index].lower()}", schematic.hv_pmos(width, length), d=UPPER[index], g=KEEPERS[index], s="VKEEP", b="VKEEP")
        pads.append(gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length))
        strip = round(x + shape.lower, 3)
        drains.append(canvas.rect("metal1", round(strip - 0.08, 3), round(activ[1] - DRAIN_REACH, 3), round(strip + 0.08, 3), round(activ[3] + DRAIN_REACH, 3)))

    # SOURCES AND WELL TIES
    # Every source strip is joined on metal1 to a via landing on its right, the same shapes in each
    # column. A tap sits in each gap between the keepers, joined to the landing on its left; none goes
    # right of the last keeper, whose well would otherwise reach the cascodes' substrate tap.
    tie_left = snap_up(max(activ[2] + ACTIV_SPACE, implant[2] + PSD_TIE_SPACE))
    tie_bottom = snap((activ[1] + activ[3] - TIE_SIDE[1]) / 2)
    ties, landings = [], []
    for index, x in enumerate(origins):
        source = round(x + shape.upper, 3)
        landing = (round(source + 0.08, 3), tie_bottom, round(source + 0.08 + LANDING, 3), round(tie_bottom + TIE_SIDE[1], 3))
        canvas.stack(*landing, "metal1", "metal2")
        canvas.rect("metal1", round(source - 0.08, 3), landing[1], landing[2], landing[3])
        landings.append(landing)
        if index < len(origins) - 1:
            tie = (round(x + tie_left, 3), tie_bottom, round(x + tie_left + TIE_SIDE[0], 3), round(tie_bottom + TIE_SIDE[1], 3))
            canvas.tap(*tie, kind="n")
            canvas.rect("metal1", landing[0], tie[1], round(tie[0] + 0.1, 3), tie[3])
            ties.append(tie)
    well = (round(origins[0] + own[0], 3), own[1], round(origins[-1] + own[2], 3), own[3])
    for tie in ties:
        if tie[1] - well[1] < TIE_ENCLOSURE_OXIDE - 1e-9 or well[3] - tie[3] < TIE_ENCLOSURE_OXIDE - 1e-9:
            raise DrawError(f"keeper_triple w={width} um: the well taps need {TIE_ENCLOSURE_OXIDE} um of well around them")
    canvas.rect("nwell", *well)
    oxide = (round(origins[0] + shape.oxide[0], 3), shape.oxide[1], round(origins[-1] + shape.oxide[2], 3), shape.oxide[3])
    canvas.rect("thickgateox", *oxide)

    # VKEEP RAIL
    # It starts as far left as the gate tracks, so it passes every drain strip alike.
    rail = canvas.rect("metal2", round(origins[0] - TRACK_REACH, 3), landings[0][1], round(landings[-1][2] + 1.0, 3), landings[0][3])

    # GATE TRACKS
    # Each gate drops on metal2 to a metal3 track of its own, the first column's highest. Every track
    # runs across all three columns, so each switch-to-cascode node is crossed by all three lines alike.
    # Every drop reaches the lowest track, so the three drops beside the nodes are alike as well.
    tracks = []
    left, right = round(origins[0] - TRACK_REACH, 3), round(origins[-1] + 2.0, 3)
    lowest = round(pads[0][1] - TRACK_DROP - (len(pads) - 1) * TRACK_PITCH - TRACK_WIDTH, 3)
    for index, pad in enumerate(pads):
        top = round(pad[1] - TRACK_DROP - index * TRACK_PITCH, 3)
        bottom = round(top - TRACK_WIDTH, 3)
        canvas.rect("metal2", pad[0], lowest, pad[2], pad[3])
        canvas.stack(pad[0], bottom, pad[2], top, "metal2", "metal3")
        tracks.append(canvas.rect("metal3", left, bottom, right, top))

    if labels:
        canvas.label("VKEEP", "metal2", (round(rail[2] - 0.4, 3), rail[1], rail[2], rail[3]))
        for index in range(3):
            canvas.label(UPPER[index], "metal1", drains[index])
            canvas.label(KEEPERS[index], "metal3", (left, tracks[index][1], round(left + 0.4, 3), tracks[index][3]))
    anchors = {"VKEEP": rail, "ties": ties, "well": well, "oxide": oxide}
    for index in range(3):
        anchors[UPPER[index]] = drains[index]
        anchors[KEEPERS[index]] = tracks[index]
    return Block(name, module, canvas, ports, anchors)


def cascode_triple(layout, name="cascode_triple", width=2.0, length=0.45, source_strip=0.66, labels=True):
    """Three sg13_hv_nmos cascodes with one gate line. source_strip is the x, within a column, where the
    source strip must sit to meet the switch below it (the upper strip of switch_triple)."""
    ports = OUTPUTS + UPPER + ["VCAS", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device, shape = hv_device(layout, "nmosHV", width, length)

    # DEVICES
    origins = [round(index * COLUMN_PITCH + source_strip - shape.lower, 3) for index in range(3)]
    outputs, sources, pads = [], [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"mc{PATHS[index].lower()}", schematic.hv_nmos(width, length), d=OUTPUTS[index], g="VCAS", s=UPPER[index], b="VSS")
        pads.append(gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length))
        source = round(x + shape.lower, 3)
        sources.append(canvas.rect("metal1", round(source - 0.08, 3), -1.0, round(source + 0.08, 3), round(width / 2, 3)))
        strip = round(x + shape.upper, 3)
        canvas.rect("metal1", round(strip - 0.08, 3), round(width / 2, 3), round(strip + 0.08, 3), round(width + 0.6, 3))
        landing = strip_landing(canvas, strip, round(width + 0.45, 3))
        outputs.append(canvas.rect("metal2", landing[0], landing[1], landing[2], round(width + 2.0, 3)))
    gate_bar = canvas.rect("metal2", round(origins[0] - 1.2, 3), pads[0][1], round(origins[-1] + 2.1, 3), pads[0][3])
    oxide = (round(origins[0] + shape.oxide[0], 3), shape.oxide[1], round(origins[-1] + shape.oxide[2], 3), shape.oxide[3])
    canvas.rect("thickgateox", *oxide)

    # SUBSTRATE TIES
    left = (round(oxide[0] - 1.93, 3), -0.5, round(oxide[0] - 1.43, 3), round(width + 0.5, 3))
    right = (round(oxide[2] + 1.0, 3), -0.5, round(oxide[2] + 1.5, 3), round(width + 0.5, 3))
    canvas.tap(*left, kind="p")
    canvas.tap(*right, kind="p")

    if labels:
        for index in range(3):
            canvas.label(OUTPUTS[index], "metal2", (outputs[index][0], round(width + 1.6, 3), outputs[index][2], outputs[index][3]))
            canvas.label(UPPER[index], "metal1", (sources[index][0], -1.0, sources[index][2], -0.6))
        canvas.label("VCAS", "metal2", (gate_bar[0], gate_bar[1], round(gate_bar[0] + 0.4, 3), gate_bar[3]))
        canvas.label("VSS", "metal1", (round(left[0] + 0.02, 3), round(left[1] + 0.02, 3), round(left[2] - 0.02, 3), round(left[3] - 0.02, 3)))
    anchors = {"VCAS": gate_bar, "taps": (left, right), "oxide": oxide}
    for index in range(3):
        anchors[OUTPUTS[index]] = outputs[index]
        anchors[UPPER[index]] = sources[index]
    return Block(name, module, canvas, ports, anchors)
