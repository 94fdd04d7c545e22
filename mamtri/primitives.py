import math
from dataclasses import dataclass, field

from mamtri import kit
from mamtri import schematic
from mamtri.draw import Canvas, DrawError, bbox, layer_boxes, snap


@dataclass
class Block:
    name: str
    module: object
    canvas: Canvas
    ports: list
    anchors: dict = field(default_factory=dict)  # named boxes (um) that the level above wires to

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def box(self):
        return bbox(self.cell)


def moved(box, x, y):
    return (round(box[0] + x, 3), round(box[1] + y, 3), round(box[2] + x, 3), round(box[3] + y, 3))


def union(boxes):
    if not boxes:
        raise DrawError("no boxes to enclose")
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


# COMMON CENTROID
def centroid_order(counts):
    """One row of device letters, mirror-symmetric so that every device has its centroid in the
    middle, with each half interleaved as evenly as the counts allow. counts maps letter to units."""
    if not counts or any(not isinstance(count, int) or isinstance(count, bool) or count < 1 for count in counts.values()):
        raise DrawError(f"unit counts must be whole numbers of at least 1, got {counts}")
    odd = [letter for letter, count in counts.items() if count % 2]
    if len(odd) > 1:
        raise DrawError(f"no common-centroid order in one row: {', '.join(odd)} have odd unit counts")
    halves = {letter: count // 2 for letter, count in counts.items()}
    total = sum(halves.values())
    placed = {letter: 0 for letter in counts}
    half = []
    for position in range(1, total + 1):
        lag = lambda letter: halves[letter] * position / total - placed[letter]
        letter = max((letter for letter in counts if placed[letter] < halves[letter]), key=lag)
        placed[letter] += 1
        half.append(letter)
    return half + odd + half[::-1]


# GUARD RING
RING_CLEARANCE = 0.5
WELL_MARGIN = 0.4  # n-well beyond an n-tap ring (NW.e1 asks 0.24)


def guard_ring(canvas, boxes, kind="p", clearance=RING_CLEARANCE):
    """Closed tap ring around a set of boxes (um). clearance is one number or (x, y); an n ring
    gets an n-well over itself and all it encloses. Returns the ring's outer and inner boxes."""
    if kind not in ("p", "n"):
        raise DrawError(f"guard ring kind {kind!r}: p or n")
    dx, dy = clearance if isinstance(clearance, tuple) else (clearance, clearance)
    x1, y1, x2, y2 = union(boxes)
    inner = (snap(x1 - dx), snap(y1 - dy), snap(x2 + dx), snap(y2 + dy))
    outer = canvas.ring(*inner, kind=kind)
    if kind == "n":
        m = WELL_MARGIN
        canvas.rect("nwell", round(outer[0] - m, 3), round(outer[1] - m, 3), round(outer[2] + m, 3), round(outer[3] + m, 3))
    return outer, inner


def ring_label(canvas, port, outer, inner):
    """Port label over the left side of a ring."""
    canvas.label(port, "metal1", (round(outer[0] + 0.02, 3), round(outer[1] + 0.02, 3), round(inner[0] - 0.02, 3), round(outer[3] - 0.02, 3)))


# DUMMY EDGE
def dummy_edge(canvas, device, first, pitch, count, axis="x"):
    """count dummy copies of a device continuing an array's pitch from origin first; returns their origins."""
    if count < 1:
        raise DrawError(f"dummy edge of {count} devices")
    step = (pitch, 0.0) if axis == "x" else (0.0, pitch)
    origins = [(round(first[0] + index * step[0], 3), round(first[1] + index * step[1], 3)) for index in range(count)]
    for x, y in origins:
        canvas.place(device, x, y)
    return origins


# NPN QUAD
NPN_PITCH_X = 6.6  # PCell substrate rings 0.3 um apart
NPN_RING = (-3.35, -3.33, 3.35, 3.78)  # pSD ring of one Nx=1 device
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)


def npn_quad(layout, name="npn_quad", labels=True):
    """Four npn13G2 (Nx = 1) in one row, one dummy at each end, inside a p-tap ring."""
    ports = ["C", "B", "E", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "npn13G2", Nx=1)
    slots = ["dummy", "A", "A", "A", "A", "dummy"]

    # DEVICES
    centres = [round(index * NPN_PITCH_X, 3) for index in range(len(slots))]
    for index, (slot, x) in enumerate(zip(slots, centres)):
        canvas.place(device, x, 0.0)
        if slot == "dummy":
            schematic.add(module, f"qd{index}", schematic.npn13g2(), c="VSS", b="VSS", e="VSS", bn="VSS")
        else:
            schematic.add(module, f"q{index}", schematic.npn13g2(), c="C", b="B", e="E", bn="VSS")

    # RING
    ring, inner = guard_ring(canvas, [(NPN_RING[0], -4.7, round(centres[-1] + NPN_RING[2], 3), 4.6)], clearance=(0.5, 0.4))

    # BUSES
    active = [x for slot, x in zip(slots, centres) if slot != "dummy"]
    left, right = round(active[0] - 1.0, 3), round(active[-1] + 1.0, 3)
    collector_bus = canvas.rect("metal2", left, 4.1, right, 4.6)
    base_bus = canvas.rect("metal2", left, -4.7, right, -4.2)
    emitter_bus = canvas.rect("metal3", left, -0.5, right, 0.5)
    for x in active:
        canvas.rect("metal1", round(x - 0.25, 3), NPN_COLLECTOR[1], round(x + 0.25, 3), 4.6)
        canvas.stack(round(x - 0.25, 3), 4.1, round(x + 0.25, 3), 4.6, "metal1", "metal2")
        canvas.rect("metal1", round(x - 0.25, 3), -4.7, round(x + 0.25, 3), NPN_BASE[3])
        canvas.stack(round(x - 0.25, 3), -4.7, round(x + 0.25, 3), -4.2, "metal1", "metal2")
        canvas.stack(round(x - 0.5, 3), -0.5, round(x + 0.5, 3), 0.5, "metal2", "metal3")

    # DUMMIES TO THE RING
    for slot, x in zip(slots, centres):
        if slot == "dummy":
            canvas.rect("metal1", round(x - 0.3, 3), inner[1] - 0.1, round(x + 0.3, 3), inner[3] + 0.1)

    if labels:
        canvas.label("C", "metal2", collector_bus)
        canvas.label("B", "metal2", base_bus)
        canvas.label("E", "metal3", emitter_bus)
        ring_label(canvas, "VSS", ring, inner)
    anchors = {"C": collector_bus, "B": base_bus, "E": emitter_bus, "ring": ring, "inner": inner}
    return Block(name, module, canvas, ports, anchors)


# RPPD SEGMENTS
RPPD_HEAD = 0.61  # PCell implant and EXTBlock beyond the body at each end
RPPD_GAP = 1.0  # poly to poly between segments


def rppd_resistor(layout, name="rppd_resistor", segments=10, width=2.0, length=11.6, labels=True):
    """One resistor of equal rppd segments in series, one dummy segment at each end, inside a p-tap ring."""
    if segments < 2 or segments % 2:
        raise DrawError(f"rppd_resistor needs an even number of segments, got {segments}")
    ports = ["PLUS", "MINUS", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "rppd", w=f"{width}u", l=f"{length}u")
    pitch = round(width + RPPD_GAP, 3)

    # SEGMENTS
    slots = ["dummy"] + ["live"] * segments + ["dummy"]
    lefts = [round(index * pitch, 3) for index in range(len(slots))]
    for x in lefts:
        canvas.place(device, x, 0.0)
    bottom_head = (0.02, -0.43, round(width - 0.02, 3), -0.13)
    top_head = (0.02, round(length + 0.13, 3), round(width - 0.02, 3), round(length + 0.43, 3))

    # RING
    ring, inner = guard_ring(canvas, [(0.0, 0.0, round(lefts[-1] + width, 3), length)], clearance=(1.2, 1.5))

    # SERIES JOINTS
    live = [x for slot, x in zip(slots, lefts) if slot == "live"]
    nets = ["PLUS"] + [f"n{index}" for index in range(1, segments)] + ["MINUS"]
    for index, x in enumerate(live):
        schematic.add(module, f"r{index}", schematic.rppd(width, length), p=nets[index], n=nets[index + 1], b="VSS")
        if index + 1 < len(live):
            head = top_head if index % 2 == 0 else bottom_head
            canvas.rect("metal1", round(x + head[0], 3), head[1], round(live[index + 1] + head[2], 3), head[3])

    # TERMINALS
    plus = moved((0.3, -0.43, round(width - 0.3, 3), -0.13), live[0], 0)
    minus = moved((0.3, -0.43, round(width - 0.3, 3), -0.13), live[-1], 0)
    for box in (plus, minus):
        canvas.stack(*box, "metal1", "metal2")

    # DUMMIES TO THE RING
    for index, (slot, x) in enumerate(zip(slots, lefts)):
        if slot == "dummy":
            schematic.add(module, f"rd{index}", schematic.rppd(width, length), p="VSS", n="VSS", b="VSS")
            canvas.rect("metal1", round(x + 0.5, 3), round(inner[1] - 0.1, 3), round(x + width - 0.5, 3), -0.13)
            canvas.rect("metal1", round(x + 0.5, 3), round(length + 0.13, 3), round(x + width - 0.5, 3), round(inner[3] + 0.1, 3))

    if labels:
        canvas.label("PLUS", "metal2", plus)
        canvas.label("MINUS", "metal2", minus)
        ring_label(canvas, "VSS", ring, inner)
    anchors = {"PLUS": plus, "MINUS": minus, "ring": ring, "inner": inner}
    return Block(name, module, canvas, ports, anchors)


# SWITCH AND CASCODE COLUMNS
COLUMN_PITCH = 3.0
CASCODE_RISE = 3.6  # hv device origin above the switch origin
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


def switch_triple(layout, name="switch_triple", width=2.0, length=0.13, labels=True):
    """Three sg13_lv_pmos switches sharing their collector-side strip, in one n-well tied to VSW."""
    ports = ["COL"] + UPPER + CONTROLS + ["VSW"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "pmos", w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)

    # DEVICES
    origins = [round(index * COLUMN_PITCH, 3) for index in range(3)]
    controls, uppers = [], []
    for index, x in enumerate(origins):
        canvas.place(device, x, 0.0)
        schematic.add(module, f"m{PATHS[index].lower()}", schematic.lv_pmos(width, length), d=UPPER[index], g=CONTROLS[index], s="COL", b="VSW")
        pad = gate_contact(canvas, round(x + shape.gate, 3), shape.gate_bottom, length)
        controls.append(canvas.rect("metal2", pad[0], -2.6, pad[2], pad[3]))
        strip = round(x + shape.upper, 3)
        uppers.append(canvas.rect("metal1", round(strip - 0.08, 3), 1.0, round(strip + 0.08, 3), round(width + 0.6, 3)))

    # COLLECTOR BAR
    for x in origins:
        strip_landing(canvas, round(x + shape.lower, 3), round(width / 2, 3))
    collector = canvas.rect("metal2", round(origins[0] - 0.6, 3), round(width / 2 - 0.145, 3), round(origins[-1] + 3.2, 3), round(width / 2 + 0.145, 3))

    # WELL AND TIE
    tie = (-0.6, -1.6, round(origins[-1] + 1.4, 3), -1.1)
    canvas.tap(*tie, kind="n")
    canvas.rect("nwell", -1.0, -2.0, round(origins[-1] + 1.8, 3), round(width + 0.31, 3))

    if labels:
        canvas.label("COL", "metal2", collector)
        for index in range(3):
            canvas.label(UPPER[index], "metal1", (uppers[index][0], round(width + 0.2, 3), uppers[index][2], uppers[index][3]))
            canvas.label(CONTROLS[index], "metal2", (controls[index][0], -2.6, controls[index][2], -2.2))
        canvas.label("VSW", "metal1", (round(tie[0] + 0.02, 3), round(tie[1] + 0.02, 3), round(tie[2] - 0.02, 3), round(tie[3] - 0.02, 3)))
    anchors = {"COL": collector, "tie": tie, "upper_strip": shape.upper}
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
        sources.append(canvas.rect("metal1", round(source - 0.08, 3), -1.0, round(source + 0.08, 3), 1.0))
        strip = round(x + shape.upper, 3)
        canvas.rect("metal1", round(strip - 0.08, 3), 1.0, round(strip + 0.08, 3), round(width + 0.6, 3))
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


# LV CURRENT MIRROR
LV_WIDTH = (0.15, 10.0)  # nmos_minW and nmos_maxW in the kit's sg13g2_tech.json, the same for pmos
LV_LENGTH = (0.13, 10.0)  # nmos_minL and nmos_maxL
ACTIV_SPACE = 0.21
METAL1_SPACE = 0.18
LANDING = 0.145  # half of a via1 landing on a strip
TRACK = 0.3
TRACK_SPACE = 0.3
BUS = 0.5


def snap_up(value):
    return round(math.ceil(value / kit.GRID - 1e-6) * kit.GRID, 3)


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


@dataclass
class MirrorDevice:
    cell: object
    shape: Fingers
    activ: tuple  # bounding box of the diffusion
    strips: tuple  # bottom and top of both source and drain strips
    gate: tuple  # the gate poly box


def mirror_device(layout, kind, width, length):
    """One-finger sg13_lv PCell and the boxes the mirror routes to."""
    cell = kit.pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, cell)
    strips = layer_boxes(cell, layout, "metal1")
    return MirrorDevice(cell, shape, union(layer_boxes(cell, layout, "activ")), (strips[0][1], strips[0][3]), layer_boxes(cell, layout, "gatpoly")[0])


def mirror_gate(canvas, gate, top, via=True):
    """Contacted poly pad with its top at y = top under a gate box, bridged up to the gate when lower.
    Returns the metal1 (or metal2) box of the pad."""
    x1, bottom, x2, _ = gate
    centre = round(math.floor((x1 + x2) / 2 / kit.GRID + 1e-6) * kit.GRID, 3)
    half = snap_up(max(0.15, x2 - centre, centre - x1))
    if top < bottom:
        canvas.rect("gatpoly", x1, top, x2, bottom)
    canvas.rect("gatpoly", round(centre - half, 3), round(top - 0.30, 3), round(centre + half, 3), top)
    canvas.cuts("cont", round(centre - 0.08, 3), round(top - 0.23, 3), round(centre + 0.08, 3), round(top - 0.07, 3))
    pad = (round(centre - 0.15, 3), round(top - 0.30, 3), round(centre + 0.15, 3), top)
    if via:
        return canvas.stack(*pad, "metal1", "metal2")
    return canvas.rect("metal1", *pad)


def lv_mirror(layout, name="lv_mirror", kind="nmos", width=2.0, length=1.0, fingers=2, ratio=1, labels=True):
    """sg13_lv current mirror in one row: reference and output fingers interleaved mirror-symmetrically,
    the reference diode-connected, one dummy at each end, inside a p-tap (nmos) or n-tap and n-well (pmos) ring."""
    if kind not in ("nmos", "pmos"):
        raise DrawError(f"lv_mirror kind={kind!r}: nmos or pmos")
    for parameter, value in (("fingers", fingers), ("ratio", ratio)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise DrawError(f"lv_mirror {parameter}={value!r}: a whole number of at least 1")
    for parameter, value, (low, high) in (("width", width, LV_WIDTH), ("length", length, LV_LENGTH)):
        if not low - 1e-9 <= value <= high + 1e-9:
            raise DrawError(f"lv_mirror {parameter}={value} um: the kit's {kind} PCell takes {low} um to {high} um")
        if not on_grid(value, kit.GRID):
            raise DrawError(f"lv_mirror {parameter}={value} um is off the {kit.GRID} um grid")
    # Under 0.3 um the PCell fits no contact into a width that is an odd number of 5 nm steps.
    if width < 0.3 and not on_grid(width, 0.01):
        raise DrawError(f"lv_mirror width={width} um: under 0.3 um the kit's PCell draws contacts only on a 0.01 um step")
    counts = {"R": fingers, "O": fingers * ratio}
    try:
        order = centroid_order(counts)
    except DrawError as error:
        raise DrawError(f"lv_mirror fingers={fingers} ratio={ratio}: the reference count {fingers} and output count "
                        f"{fingers * ratio} are both odd, so no mirror-symmetric order exists ({error})") from error

    ports = ["IN", "OUT", "S", "B"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    width, length = round(width, 3), round(length, 3)
    device = mirror_device(layout, kind, width, length)
    model = schematic.lv_nmos if kind == "nmos" else schematic.lv_pmos
    shape = device.shape
    strip_bottom, strip_top = device.strips
    lower, upper = shape.lower, shape.upper

    # PITCH
    # The next source strip passes a drain's via1 landing, so metal1 can set the pitch before diffusion does.
    activ_pitch = device.activ[2] - device.activ[0] + ACTIV_SPACE
    landing_pitch = upper + LANDING + METAL1_SPACE + 0.08 - lower
    pitch = snap_up(max(activ_pitch, landing_pitch))

    # DEVICES
    slots = ["D"] + order + ["D"]
    live = [(round(index * pitch, 3), 0.0) for index in range(1, len(slots) - 1)]
    for x, y in live:
        canvas.place(device.cell, x, y)
    ends = dummy_edge(canvas, device.cell, (0.0, 0.0), round((len(slots) - 1) * pitch, 3), 2)
    origins = ends[:1] + live + ends[1:]
    drains = {"R": "IN", "O": "OUT"}
    for index, slot in enumerate(slots):
        if slot == "D":
            schematic.add(module, f"md{index}", model(width, length), d="S", g="S", s="S", b="B")
        else:
            schematic.add(module, f"m{slot.lower()}{index}", model(width, length), d=drains[slot], g="IN", s="S", b="B")

    # ROUTING HEIGHTS
    # Under 0.3 um the PCell strips can start less than 0.18 um above the gate end, so the pads drop to keep M1.b.
    pad_top = min(shape.gate_bottom, round(strip_bottom - METAL1_SPACE, 3))
    in_y = (round(strip_top + TRACK_SPACE, 3), round(strip_top + TRACK_SPACE + TRACK, 3))
    out_y = (round(in_y[1] + TRACK_SPACE, 3), round(in_y[1] + TRACK_SPACE + TRACK, 3))
    bus_y = (round(out_y[1] + TRACK_SPACE, 3), round(out_y[1] + TRACK_SPACE + BUS, 3))

    # GATES, SOURCES AND DRAINS
    pads, landings, stacks = [], {"R": [], "O": []}, []
    for slot, (x, _) in zip(slots, origins):
        gate = moved(device.gate, x, 0.0)
        source, drain = round(x + lower, 3), round(x + upper, 3)
        canvas.rect("metal1", round(source - 0.08, 3), strip_bottom, round(source + 0.08, 3), bus_y[1])
        stacks.append(canvas.stack(round(source - LANDING, 3), bus_y[0], round(source + LANDING, 3), bus_y[1], "metal1", "metal3"))
        if slot == "D":
            pad = mirror_gate(canvas, gate, pad_top, via=False)
            canvas.rect("metal1", round(source - 0.08, 3), pad[1], round(drain + 0.08, 3), pad[3])
            for strip in (source, drain):
                canvas.rect("metal1", round(strip - 0.08, 3), pad[1], round(strip + 0.08, 3), strip_top)
            continue
        pads.append(mirror_gate(canvas, gate, pad_top))
        track = in_y if slot == "R" else out_y
        canvas.rect("metal1", round(drain - 0.08, 3), strip_bottom, round(drain + 0.08, 3), track[1])
        landings[slot].append(canvas.stack(round(drain - LANDING, 3), track[0], round(drain + LANDING, 3), track[1], "metal1", "metal2"))

    # GATE LINE, TRACKS AND SOURCE BUS
    # The diode link rises over the left dummy, where no metal2 is drawn.
    dummy_gate = moved(device.gate, origins[0][0], 0.0)
    link_x = snap((dummy_gate[0] + dummy_gate[2]) / 2 - 0.15)
    link = canvas.rect("metal2", link_x, round(pad_top - 0.30, 3), round(link_x + 0.30, 3), in_y[1])
    gate_line = canvas.rect("metal2", link_x, round(pad_top - 0.30, 3), pads[-1][2], pad_top)
    in_track = canvas.rect("metal2", link_x, in_y[0], landings["R"][-1][2], in_y[1])
    out_track = canvas.rect("metal2", landings["O"][0][0], out_y[0], landings["O"][-1][2], out_y[1])
    bus = canvas.rect("metal3", stacks[0][0], bus_y[0], stacks[-1][2], bus_y[1])

    # RING
    ring, inner = guard_ring(canvas, [bbox(canvas.cell)], kind="p" if kind == "nmos" else "n")

    if labels:
        canvas.label("IN", "metal2", in_track)
        canvas.label("OUT", "metal2", out_track)
        canvas.label("S", "metal3", bus)
        ring_label(canvas, "B", ring, inner)
    anchors = {"IN": in_track, "OUT": out_track, "S": bus, "gate": gate_line, "link": link, "ring": ring, "inner": inner}
    return Block(name, module, canvas, ports, anchors)
