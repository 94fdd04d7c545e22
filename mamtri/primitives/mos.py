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
GATES = ["GP", "GN", "GZ"]

# CASCODE GATE SWITCHES
# Each pair is P1 (to VCAS) and, turned through 180 degrees, P2 (to VKEEP), so the two drains face
# each other across a gap and the gate pads of P1 sit below the pair and those of P2 above it.
PAIR_PITCH = 3.7  # NW tap with Act.b and pSD.d1 on both sides between pairs
PAIR_GAP = 0.5  # P1 diffusion to P2 diffusion
P2_RISE = 0.24  # top of P2's diffusion above the top of P1's
PAD_TAIL = 0.2  # metal2 beyond a gate pad that no line reaches inside the block, for M2.d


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


def gate_contact(canvas, centre, edge, length, above=False):
    """Poly pad below a gate ending at y = edge (above one when above is set), with Cont, metal1 and a
    via1 to metal2."""
    half = max(0.15, round(length / 2, 3))
    bottom = edge + 0.30 if above else edge
    canvas.rect("gatpoly", round(centre - half, 3), round(bottom - 0.30, 3), round(centre + half, 3), round(bottom, 3))
    canvas.cuts("cont", round(centre - 0.08, 3), round(bottom - 0.23, 3), round(centre + 0.08, 3), round(bottom - 0.07, 3))
    return canvas.stack(round(centre - 0.15, 3), round(bottom - 0.30, 3), round(centre + 0.15, 3), round(bottom, 3), "metal1", "metal2")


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
    """Three sg13_hv_nmos cascodes, each with its own gate pad. source_strip is the x, within a column,
    where the source strip must sit to meet the switch below it (the upper strip of switch_triple)."""
    ports = OUTPUTS + UPPER + GATES + ["VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device, shape = hv_device(layout, "nmosHV", width, length)

    # DEVICES
    origins = [round(index * COLUMN_PITCH + source_strip - shape.lower, 3) for index in range(3)]
    outputs, sources, pads = [], [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"mc{PATHS[index].lower()}", schematic.hv_nmos(width, length), d=OUTPUTS[index], g=GATES[index], s=UPPER[index], b="VSS")
        pad = gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length)
        canvas.rect("metal2", pad[0], round(pad[1] - PAD_TAIL, 3), pad[2], pad[3])
        pads.append(pad)
        source = round(x + shape.lower, 3)
        sources.append(canvas.rect("metal1", round(source - 0.08, 3), -1.0, round(source + 0.08, 3), round(width / 2, 3)))
        strip = round(x + shape.upper, 3)
        canvas.rect("metal1", round(strip - 0.08, 3), round(width / 2, 3), round(strip + 0.08, 3), round(width + 0.6, 3))
        landing = strip_landing(canvas, strip, round(width + 0.45, 3))
        outputs.append(canvas.rect("metal2", landing[0], landing[1], landing[2], round(width + 2.0, 3)))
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
            canvas.label(GATES[index], "metal2", pads[index])
        canvas.label("VSS", "metal1", (round(left[0] + 0.02, 3), round(left[1] + 0.02, 3), round(left[2] - 0.02, 3), round(left[3] - 0.02, 3)))
    anchors = {"taps": (left, right), "oxide": oxide}
    for index in range(3):
        anchors[OUTPUTS[index]] = outputs[index]
        anchors[UPPER[index]] = sources[index]
        anchors[GATES[index]] = pads[index]
    return Block(name, module, canvas, ports, anchors)


def cascode_gates(layout, name="cascode_gates", width=4.0, keep_width=1.0, length=0.5, labels=True):
    """The gate switches of the three output cascodes: per path an sg13_hv_pmos P1 from VCAS, gated by
    the path's control (on with the path), and P2 from VKEEP, gated by its keeper line (on while the
    path is off), in one n-well on VCAS. Each pair's drains meet on a metal1 bridge that is stacked up
    to metal4 for the gate line."""
    ports = GATES + CONTROLS + KEEPERS + ["VCAS", "VKEEP"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    on, on_shape = hv_device(layout, "pmosHV", width, length)
    off, off_shape = hv_device(layout, "pmosHV", keep_width, length)
    activ = union(layer_boxes(on, layout, "activ"))
    implant = union(layer_boxes(on, layout, "psd"))
    off_implant = union(layer_boxes(off, layout, "psd"))
    own = union(layer_boxes(on, layout, "nwell"))
    reach = round(activ[2] + PAIR_GAP + activ[2], 3)  # P1 origin to P2's turned origin
    top = round(width + P2_RISE, 3)  # P2's diffusion top, its turned origin
    bridge = (max(0.0, round(top - keep_width, 3)), min(width, top))
    if bridge[1] - bridge[0] < 0.6 - 1e-9:
        raise DrawError(f"cascode_gates w={width} um, {keep_width} um: the drains overlap by {bridge[1] - bridge[0]:.3f} um, under 0.6 um")

    # DEVICES
    origins = [round(index * PAIR_PITCH, 3) for index in range(3)]
    lower_pads, upper_pads, stacks = [], [], []
    for index, x in enumerate(origins):
        path = PATHS[index].lower()
        canvas.place(on, x, 0.0)
        canvas.place(off, round(x + reach, 3), top, rotation=180)
        schematic.add(module, f"ma{path}", schematic.hv_pmos(width, length), d=GATES[index], g=CONTROLS[index], s="VCAS", b="VCAS")
        schematic.add(module, f"mb{path}", schematic.hv_pmos(keep_width, length), d=GATES[index], g=KEEPERS[index], s="VKEEP", b="VCAS")
        lower = gate_contact(canvas, round(x + on_shape.gate, 3), on_shape.gate_bottom, length)
        upper = gate_contact(canvas, round(x + reach - off_shape.gate, 3), round(top - off_shape.gate_bottom, 3), length, above=True)
        canvas.rect("metal2", lower[0], round(lower[1] - PAD_TAIL, 3), lower[2], lower[3])
        canvas.rect("metal2", upper[0], upper[1], upper[2], round(upper[3] + PAD_TAIL, 3))
        lower_pads.append(lower)
        upper_pads.append(upper)

        # P1 AND P2 IMPLANTS JOINED
        # The two pSD regions would otherwise face each other closer than pSD.b.
        canvas.rect("psd", round(x + implant[2], 3), max(implant[1], round(top - off_implant[3], 3)), round(x + reach - off_implant[2], 3), min(implant[3], round(top - off_implant[1], 3)))

        # GATE NODE
        near, far = round(x + on_shape.upper, 3), round(x + reach - off_shape.upper, 3)
        canvas.rect("metal1", round(near - 0.08, 3), round(bridge[0] + 0.08, 3), round(far + 0.08, 3), round(bridge[1] - 0.08, 3))
        middle = snap((near + far) / 2)
        stacks.append(canvas.stack(round(middle - 0.25, 3), round(bridge[0] + 0.08, 3), round(middle + 0.25, 3), round(bridge[0] + 0.38, 3), "metal1", "metal4"))

        # SOURCE LANDINGS
        vcas_landing = strip_landing(canvas, round(x + on_shape.lower, 3), 0.42)
        vkeep_landing = strip_landing(canvas, round(x + reach - off_shape.lower, 3), round(top - 0.22, 3))

    # WELL AND TIES
    # One tap in each gap between pairs, inside the thick oxide, under the VCAS rail.
    ties = []
    for x in origins[1:]:
        turned = round(x - PAIR_PITCH + reach, 3)  # the previous P2's origin, the right edge of its diffusion
        left = snap_up(max(round(turned + ACTIV_SPACE, 3), round(turned - off_implant[0] + PSD_TIE_SPACE, 3)))
        tie = (left, 0.24, round(left + TIE_SIDE[0], 3), round(0.24 + TIE_SIDE[1], 3))
        if tie[2] > round(x + implant[0] - PSD_TIE_SPACE, 3) + 1e-9:
            raise DrawError(f"cascode_gates: no room for a well tap between pairs at {PAIR_PITCH} um")
        canvas.tap(*tie, kind="n")
        canvas.stack(*tie, "metal1", "metal2")
        ties.append(tie)
    well = (round(origins[0] + own[0], 3), own[1], round(origins[-1] + reach - own[0], 3), round(top - own[1], 3))
    canvas.rect("nwell", *well)
    canvas.rect("thickgateox", *well)

    # RAILS
    vcas = canvas.rect("metal2", round(well[0] + 0.2, 3), vcas_landing[1], round(well[2] - 0.2, 3), vcas_landing[3])
    vkeep = canvas.rect("metal2", round(well[0] + 0.2, 3), vkeep_landing[1], round(well[2] - 0.2, 3), vkeep_landing[3])

    if labels:
        canvas.label("VCAS", "metal2", (vcas[0], vcas[1], round(vcas[0] + 0.4, 3), vcas[3]))
        canvas.label("VKEEP", "metal2", (vkeep[0], vkeep[1], round(vkeep[0] + 0.4, 3), vkeep[3]))
        for index in range(3):
            canvas.label(GATES[index], "metal4", stacks[index])
            canvas.label(CONTROLS[index], "metal2", lower_pads[index])
            canvas.label(KEEPERS[index], "metal2", upper_pads[index])
    anchors = {"VCAS": vcas, "VKEEP": vkeep, "ties": ties, "well": well}
    for index in range(3):
        anchors[GATES[index]] = stacks[index]
        anchors[CONTROLS[index]] = lower_pads[index]
        anchors[KEEPERS[index]] = upper_pads[index]
    return Block(name, module, canvas, ports, anchors)
