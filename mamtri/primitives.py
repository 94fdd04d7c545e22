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


# MIM ARRAY
CMIM_MIN_SIDE = 1.14  # PCell Wmin and Lmin (cmim_minLW)
CMIM_MIN_AREA = 1.3  # MIM.f, which a 1.14 um square misses
CMIM_MAX_C = 8e-12  # PCell Cmax (cmim_maxC)
CMIM_AREA_CAP = 1.5e-15  # F/um2 (cmim_caspec)
CMIM_EDGE_CAP = 4e-17  # F/um (cmim_cpspec)
CMIM_LWD = 0.01  # um (cmim_lwd)
TOP_WIDTH = 1.64  # TM1.a and TM1.b
MINUS_STRAP = 0.6
M5_SPACE = 0.3  # Mn.e asks 0.24
M5_WIDE = 10.0
M5_WIDE_SPACE = 0.6  # Mn.f, beside metal over M5_WIDE
TIE_PAD = 1.64
TIE_GAP = 0.9  # MIM edge to tie pad, so Via4 stays 0.81 from the MIM as Magic's MIM.i asks


def cmim_capacitance(width, length):
    """One unit's capacitance (F) as the PCell computes it against Cmax."""
    w, l = width + CMIM_LWD, length + CMIM_LWD
    return w * l * CMIM_AREA_CAP + 2 * (w + l) * CMIM_EDGE_CAP


def widened(box, minimum):
    """The box grown about its centre to at least minimum on each side, on the grid."""
    grown = list(box)
    for low, high in ((0, 2), (1, 3)):
        missing = minimum - (box[high] - box[low])
        if missing > 1e-9:
            step = math.ceil(missing / 2 / kit.GRID - 1e-9) * kit.GRID
            grown[low], grown[high] = round(box[low] - step, 3), round(box[high] + step, 3)
    return tuple(grown)


def tie_pad(mim, side):
    """The box of a dummy's tie stack beyond one side of its MIM."""
    cx, cy, half = snap((mim[0] + mim[2]) / 2), snap((mim[1] + mim[3]) / 2), round(TIE_PAD / 2, 3)
    near = {"left": mim[0] - TIE_GAP, "right": mim[2] + TIE_GAP, "down": mim[1] - TIE_GAP, "up": mim[3] + TIE_GAP}[side]
    far = near - TIE_PAD if side in ("left", "down") else near + TIE_PAD
    low, high = round(min(near, far), 3), round(max(near, far), 3)
    if side in ("left", "right"):
        return (low, round(cy - half, 3), high, round(cy + half, 3))
    return (round(cx - half, 3), low, round(cx + half, 3), high)


def bridge(pad, box, side):
    """The strip that joins a tie pad to the facing edge of a box, as wide as the pad."""
    return {"left": (pad[2], pad[1], box[0], pad[3]), "right": (box[2], pad[1], pad[0], pad[3]),
            "down": (pad[0], pad[3], pad[2], box[1]), "up": (pad[0], box[3], pad[2], pad[1])}[side]


def cmim_array(layout, name="cmim_array", columns=2, rows=2, width=5.0, length=5.0, labels=True):
    """columns x rows cap_cmim units in parallel inside one ring of dummy units at the same pitch, in a
    p-tap ring. The top plates are PLUS, the bottom plates MINUS, and every dummy plate is on VSS."""
    for parameter, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DrawError(f"cmim_array {parameter} must be a whole number of at least 1, got {count!r}")
    for parameter, side in (("width", width), ("length", length)):
        if side < CMIM_MIN_SIDE:
            raise DrawError(f"cmim_array {parameter} {side} um is below the cmim minimum of {CMIM_MIN_SIDE} um")
        if abs(snap(side) - side) > 1e-9:
            raise DrawError(f"cmim_array {parameter} {side} um is off the {kit.GRID} um grid")
    if width * length < CMIM_MIN_AREA:
        raise DrawError(f"cmim_array width x length {width} x {length} um is under the MIM area of {CMIM_MIN_AREA} um2")
    capacitance = cmim_capacitance(width, length)
    if capacitance > CMIM_MAX_C:
        raise DrawError(f"cmim_array width x length {width} x {length} um gives {capacitance * 1e12:.3f} pF, over the cmim maximum of 8 pF")

    ports = ["PLUS", "MINUS", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "cmim", w=f"{width}u", l=f"{length}u")
    mim = layer_boxes(device, layout, "mim")[0]
    plate = layer_boxes(device, layout, "metal5")[0]
    drawn_top = layer_boxes(device, layout, "topmetal1")[0]
    top = widened(drawn_top, TOP_WIDTH)

    # PITCH
    wide = max(plate[2] - plate[0], plate[3] - plate[1]) > M5_WIDE
    gap = round(MINUS_STRAP + 2 * (M5_WIDE_SPACE if wide else M5_SPACE), 3)
    pitch_x = round(max(plate[2] - plate[0] + gap, top[2] - top[0] + TOP_WIDTH), 3)
    pitch_y = round(max(plate[3] - plate[1] + gap, top[3] - top[1] + TOP_WIDTH), 3)
    xs = [round(index * pitch_x, 3) for index in range(columns + 2)]
    ys = [round(index * pitch_y, 3) for index in range(rows + 2)]

    # UNITS
    live = [(x, y) for y in ys[1:-1] for x in xs[1:-1]]
    for index, (x, y) in enumerate(live):
        canvas.place(device, x, y)
        schematic.add(module, f"c{index}", schematic.cmim(width, length), p="PLUS", n="MINUS")
    dummies = dummy_edge(canvas, device, (0.0, 0.0), pitch_x, columns + 2)
    dummies += dummy_edge(canvas, device, (0.0, ys[-1]), pitch_x, columns + 2)
    dummies += dummy_edge(canvas, device, (0.0, ys[1]), pitch_y, rows, axis="y")
    dummies += dummy_edge(canvas, device, (xs[-1], ys[1]), pitch_y, rows, axis="y")
    for index in range(len(dummies)):
        schematic.add(module, f"cd{index}", schematic.cmim(width, length), p="VSS", n="VSS")
    if top != drawn_top:
        for x, y in live + dummies:
            canvas.rect("topmetal1", *moved(top, x, y))

    # PLATES
    minus_plane = canvas.rect("metal5", *union([moved(plate, x, y) for x, y in live]))
    plus_plane = canvas.rect("topmetal1", *union([moved(top, x, y) for x, y in live]))

    # DUMMY TIES
    pads = []
    for x, y in dummies:
        side = "left" if x == xs[0] else "right" if x == xs[-1] else "down" if y == ys[0] else "up"
        pad = tie_pad(moved(mim, x, y), side)
        canvas.rect("metal5", *bridge(pad, moved(plate, x, y), side))
        canvas.rect("topmetal1", *bridge(pad, moved(top, x, y), side))
        canvas.stack(*pad, "metal1", "topmetal1")
        pads.append((pad, side))

    # RING
    outline = [moved(plate, x, y) for x, y in live + dummies] + [pad for pad, _ in pads]
    ring, inner = guard_ring(canvas, outline)
    for pad, side in pads:
        if side == "left":
            canvas.rect("metal1", round(inner[0] - 0.1, 3), pad[1], pad[0], pad[3])
        elif side == "right":
            canvas.rect("metal1", pad[2], pad[1], round(inner[2] + 0.1, 3), pad[3])
        elif side == "down":
            canvas.rect("metal1", pad[0], round(inner[1] - 0.1, 3), pad[2], pad[1])
        else:
            canvas.rect("metal1", pad[0], pad[3], pad[2], round(inner[3] + 0.1, 3))

    # MINUS STRAP
    # It leaves through the bottom dummy row, in the gap left of the middle live column, and ends
    # over the ring, so the level above meets MINUS at the edge of the block.
    column = columns // 2
    centre = snap((xs[column] + plate[2] + xs[column + 1] + plate[0]) / 2)
    half = round(MINUS_STRAP / 2, 3)
    strap = canvas.rect("metal5", round(centre - half, 3), ring[1], round(centre + half, 3), minus_plane[1])
    if strap[2] < minus_plane[0]:  # one live column, so a bar reaches over to the plane
        canvas.rect("metal5", strap[0], round(minus_plane[1] - MINUS_STRAP, 3), round(minus_plane[0] + MINUS_STRAP, 3), minus_plane[1])
    minus = (strap[0], ring[1], strap[2], inner[1])

    if labels:
        canvas.label("PLUS", "topmetal1", plus_plane)
        canvas.label("MINUS", "metal5", minus)
        ring_label(canvas, "VSS", ring, inner)
    anchors = {"PLUS": plus_plane, "MINUS": minus, "minus_plane": minus_plane, "ring": ring, "inner": inner}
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
