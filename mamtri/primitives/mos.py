from dataclasses import dataclass

from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, layer_boxes, moved, snap_up, union

# SWITCH AND CASCODE COLUMNS
COLUMN_PITCH = 3.25  # leaves NW.b1 between the switch wells
WELL_SPACE = 1.8  # NW.b1, p-well between n-wells on different nets
TIE_SIDE = (0.40, 0.36)  # one contact, over the 0.122 um2 of Act.d
TIE_ENCLOSURE = 0.24  # NW.e
PSD_TIE_SPACE = 0.03  # pSD.d1, pSD to N+Activ inside the well
ACTIV_SPACE = 0.21
PATHS = ["P", "N", "Z"]
OUTPUTS = ["OUTP", "OUTN", "DUMP"]
UPPER = ["UPP", "UPN", "UPZ"]
CONTROLS = ["SWP_N", "SWN_N", "SWZ_N"]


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


def gate_contact(canvas, centre, bottom, length):
    """Poly pad below a gate ending at y = bottom, with Cont, metal1 and a via1 to metal2."""
    half = max(0.15, round(length / 2, 3))
    canvas.rect("gatpoly", round(centre - half, 3), round(bottom - 0.30, 3), round(centre + half, 3), bottom)
    canvas.cuts("cont", round(centre - 0.08, 3), round(bottom - 0.23, 3), round(centre + 0.08, 3), round(bottom - 0.07, 3))
    return canvas.stack(round(centre - 0.15, 3), round(bottom - 0.30, 3), round(centre + 0.15, 3), bottom, "metal1", "metal2")


def strip_landing(canvas, centre, y):
    """Metal1 widened around a source or drain strip so a via1 can land, joined to metal2."""
    return canvas.stack(round(centre - 0.145, 3), round(y - 0.145, 3), round(centre + 0.145, 3), round(y + 0.145, 3), "metal1", "metal2")


def switch_well(layout, device, shape):
    """The n-tap above a switch's upper strip and the n-well over the device and the tap, both in
    the device's own coordinates."""
    activ = union(layer_boxes(device, layout, "activ"))
    implant = union(layer_boxes(device, layout, "psd"))
    own = union(layer_boxes(device, layout, "nwell"))
    bottom = snap_up(max(activ[3] + ACTIV_SPACE, implant[3] + PSD_TIE_SPACE))
    half = round(TIE_SIDE[0] / 2, 3)
    tie = (round(shape.upper - half, 3), bottom, round(shape.upper + half, 3), round(bottom + TIE_SIDE[1], 3))
    well = (min(own[0], round(tie[0] - TIE_ENCLOSURE, 3)), own[1], max(own[2], round(tie[2] + TIE_ENCLOSURE, 3)), round(tie[3] + TIE_ENCLOSURE, 3))
    return tie, well


def switch_triple(layout, name="switch_triple", width=2.0, length=0.13, labels=True):
    """Three sg13_lv_pmos switches sharing their collector-side strip, each in an n-well of its own
    tied to its upper strip."""
    ports = ["COL"] + UPPER + CONTROLS
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "pmos", w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)
    tie, well = switch_well(layout, device, shape)
    if COLUMN_PITCH - (well[2] - well[0]) < WELL_SPACE - 1e-9:
        raise DrawError(f"switch_triple l={length} um: wells {well[2] - well[0]:.3f} um wide leave less than {WELL_SPACE} um between them")

    # DEVICES
    origins = [round(index * COLUMN_PITCH, 3) for index in range(3)]
    controls, uppers, ties, wells = [], [], [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"m{PATHS[index].lower()}", schematic.lv_pmos(width, length), d=UPPER[index], g=CONTROLS[index], s="COL", b=UPPER[index])
        pad = gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length)
        controls.append(canvas.rect("metal2", pad[0], -2.6, pad[2], pad[3]))
        strip = round(x + shape.upper, 3)
        uppers.append(canvas.rect("metal1", round(strip - 0.08, 3), round(width / 2, 3), round(strip + 0.08, 3), round(width + 0.6, 3)))

    # WELLS AND TIES
    # Each tie sits on its switch's upper strip, the source while the switch conducts.
    for x in origins:
        ties.append(moved(tie, x, 0.0))
        canvas.tap(*ties[-1], kind="n")
        wells.append(canvas.rect("nwell", *moved(well, x, 0.0)))

    # COLLECTOR BAR
    for x in origins:
        strip_landing(canvas, round(x + shape.lower, 3), round(width / 2, 3))
    collector = canvas.rect("metal2", round(origins[0] - 0.6, 3), round(width / 2 - 0.145, 3), round(origins[-1] + 3.2, 3), round(width / 2 + 0.145, 3))

    if labels:
        canvas.label("COL", "metal2", collector)
        for index in range(3):
            canvas.label(UPPER[index], "metal1", (uppers[index][0], round(width + 0.2, 3), uppers[index][2], uppers[index][3]))
            canvas.label(CONTROLS[index], "metal2", (controls[index][0], -2.6, controls[index][2], -2.2))
    anchors = {"COL": collector, "upper_strip": shape.upper, "ties": ties, "wells": wells}
    for index in range(3):
        anchors[UPPER[index]] = uppers[index]
        anchors[CONTROLS[index]] = controls[index]
    return Block(name, module, canvas, ports, anchors)


def cascode_triple(layout, name="cascode_triple", width=2.0, length=0.45, source_strip=0.66, labels=True):
    """Three sg13_hv_nmos cascodes with one gate line. source_strip is the x, within a column, where the
    source strip must sit to meet the switch below it (the upper strip of switch_triple)."""
    ports = OUTPUTS + UPPER + ["VCAS", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "nmosHV", w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)
    if shape.oxide is None:
        raise DrawError(f"{device.name}: no thick-oxide box in the hv PCell")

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
    anchors = {"VCAS": gate_bar, "taps": (left, right)}
    for index in range(3):
        anchors[OUTPUTS[index]] = outputs[index]
        anchors[UPPER[index]] = sources[index]
    return Block(name, module, canvas, ports, anchors)
