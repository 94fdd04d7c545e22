import math
import string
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


def off_centre(order):
    """Letters of a row whose units do not have their centroid in the middle of the row."""
    twice_middle = len(order) - 1
    off = []
    for letter in sorted(set(order)):
        positions = [index for index, slot in enumerate(order) if slot == letter]
        if 2 * sum(positions) != twice_middle * len(positions):
            off.append(letter)
    return off


# GUARD RING
RING_CLEARANCE = 0.5
WELL_MARGIN = 0.4  # n-well beyond an n-tap ring (NW.e1 asks 0.24)
WELL_SPACING = 0.5  # n-well to a p-tap outside it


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


# RING AND EDGE TEST CELLS
def guard_rings(layout, name="guard_ring", width=1.0, length=0.13, labels=True):
    """One sg13_lv_pmos inside an n-tap ring and its n-well, inside a p-tap ring."""
    ports = ["D", "G", "S", "VNW", "VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "pmos", w=f"{width}u", l=f"{length}u", ng="1")
    shape = fingers(layout, device)
    canvas.place(device, 0.0, 0.0)
    schematic.add(module, "mp", schematic.lv_pmos(width, length), d="D", g="G", s="S", b="VNW")
    pad = gate_contact(canvas, shape.gate, shape.gate_bottom, length)
    pad = canvas.rect("metal2", pad[0], round(pad[1] - 0.3, 3), pad[2], pad[3])  # M2.d area
    contents = [bbox(device), pad]

    well_ring, well_inner = guard_ring(canvas, contents, kind="n")
    well = (round(well_ring[0] - WELL_MARGIN, 3), round(well_ring[1] - WELL_MARGIN, 3), round(well_ring[2] + WELL_MARGIN, 3), round(well_ring[3] + WELL_MARGIN, 3))
    ring, inner = guard_ring(canvas, [well], clearance=WELL_SPACING)
    if labels:
        canvas.label("S", "metal1", (round(shape.lower - 0.08, 3), round(width / 2 - 0.1, 3), round(shape.lower + 0.08, 3), round(width / 2 + 0.1, 3)))
        canvas.label("D", "metal1", (round(shape.upper - 0.08, 3), round(width / 2 - 0.1, 3), round(shape.upper + 0.08, 3), round(width / 2 + 0.1, 3)))
        canvas.label("G", "metal2", pad)
        ring_label(canvas, "VNW", well_ring, well_inner)
        ring_label(canvas, "VSS", ring, inner)
    return Block(name, module, canvas, ports, {"G": pad, "VNW": well_ring, "ring": ring, "inner": inner, "well": well})


def rppd_dummy_edge(layout, name="dummy_edge", count=3, width=2.0, length=11.6, labels=True):
    """A row of dummy rppd segments at the array pitch, heads tied to the p-tap ring around them."""
    ports = ["VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "rppd", w=f"{width}u", l=f"{length}u")
    origins = dummy_edge(canvas, device, (0.0, 0.0), round(width + RPPD_GAP, 3), count)
    ring, inner = guard_ring(canvas, [(0.0, 0.0, round(origins[-1][0] + width, 3), length)], clearance=RPPD_CLEARANCE)
    for index, (x, _) in enumerate(origins):
        schematic.add(module, f"rd{index}", schematic.rppd(width, length), p="VSS", n="VSS", b="VSS")
        rppd_dummy_ties(canvas, x, width, length, inner)
    if labels:
        ring_label(canvas, "VSS", ring, inner)
    return Block(name, module, canvas, ports, {"ring": ring, "inner": inner})


# NPN ROWS
NPN_PITCH_X = 6.6  # PCell substrate rings 0.3 um apart
NPN_RING = (-3.35, -3.33, 3.35, 3.78)  # pSD ring of one Nx=1 device
NPN_COLLECTOR = (-0.925, 1.01, 0.925, 1.25)
NPN_BASE = (-0.975, -1.26, 0.975, -1.02)
NPN_EMITTER = (-0.925, -0.785, 0.925, 0.77)  # metal2 plate of the PCell
NPN_BUS = 0.5
NPN_BUS_PITCH = 1.0
NPN_COLLECTOR_BUS = 4.1  # bottom of the lowest collector bus
NPN_BASE_BUS = -4.2  # top of the highest base bus
NPN_EMITTER_REACH = 0.5  # own emitter metal2 to the nearest collector or base bus


def npn_array(layout, name="npn_array", order="AAAA", common_emitter=True, labels=True):
    """npn13G2 (Nx = 1) in one row, one unit per letter of order and the units of a letter wired
    as one device, one dummy at each end, inside a p-tap ring. Each letter has its own collector
    and base bus. The emitters share one bus unless common_emitter is False; a row of one letter
    always has the ports of npn_quad."""
    if not isinstance(order, str) or not order:
        raise DrawError(f"npn_array order {order!r}: give one or more letters A to Z")
    for letter in order:
        if letter not in "ABCDEFGHIJKLMNOPQRSTUVWXYZ":
            raise DrawError(f"npn_array order {order!r}: {letter!r} is not a letter A to Z")
    off = off_centre(order)
    if off:
        raise DrawError(f"npn_array order {order!r}: centroid of {', '.join(off)} is off the middle of the row")
    if not isinstance(common_emitter, bool):
        raise DrawError(f"npn_array common_emitter {common_emitter!r}: True or False")
    letters = sorted(set(order))
    single = len(letters) == 1
    shared = single or common_emitter
    suffix = (lambda letter: "") if single else (lambda letter: f"_{letter}")
    emitters = ["E"] if shared else [f"E_{letter}" for letter in letters]
    ports = [f"{terminal}{suffix(letter)}" for letter in letters for terminal in ("C", "B")] + emitters + ["VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "npn13G2", Nx=1)
    slots = ["dummy"] + list(order) + ["dummy"]

    # DEVICES
    centres = [round(index * NPN_PITCH_X, 3) for index in range(len(slots))]
    for index, (slot, x) in enumerate(zip(slots, centres)):
        if slot == "dummy":
            dummy_edge(canvas, device, (x, 0.0), NPN_PITCH_X, 1)
            schematic.add(module, f"qd{index}", schematic.npn13g2(), c="VSS", b="VSS", e="VSS", bn="VSS")
        else:
            canvas.place(device, x, 0.0)
            emitter = "E" if shared else f"E_{slot}"
            schematic.add(module, f"q{index}", schematic.npn13g2(), c=f"C{suffix(slot)}", b=f"B{suffix(slot)}", e=emitter, bn="VSS")

    # EMITTER TRACKS
    half = NPN_BUS / 2
    if shared:
        tracks = {letter: (-0.5, 0.5) for letter in letters}
    else:
        tracks = {}
        for rank, letter in enumerate(letters):
            y = round((rank - (len(letters) - 1) / 2) * NPN_BUS_PITCH, 3)
            tracks[letter] = (round(y - half, 3), round(y + half, 3))
    emitter_top = max(NPN_EMITTER[3], max(top for _, top in tracks.values()))
    emitter_bottom = min(NPN_EMITTER[1], min(bottom for bottom, _ in tracks.values()))
    collector_floor = max(NPN_COLLECTOR_BUS, snap(emitter_top + NPN_EMITTER_REACH))
    base_ceiling = min(NPN_BASE_BUS, snap(emitter_bottom - NPN_EMITTER_REACH))

    # BUSES
    active = [x for slot, x in zip(slots, centres) if slot != "dummy"]
    left, right = round(active[0] - 1.0, 3), round(active[-1] + 1.0, 3)
    collector_buses, base_buses, emitter_buses = {}, {}, {}
    for rank, letter in enumerate(letters):
        rise = round(rank * NPN_BUS_PITCH, 3)
        collector_buses[letter] = canvas.rect("metal2", left, round(collector_floor + rise, 3), right, round(collector_floor + rise + NPN_BUS, 3))
        base_buses[letter] = canvas.rect("metal2", left, round(base_ceiling - rise - NPN_BUS, 3), right, round(base_ceiling - rise, 3))
    if shared:
        emitter_buses["E"] = canvas.rect("metal3", left, -0.5, right, 0.5)
    else:
        for letter in letters:
            y1, y2 = tracks[letter]
            emitter_buses[f"E_{letter}"] = canvas.rect("metal3", left, y1, right, y2)

    # RING
    top = collector_buses[letters[-1]][3]
    bottom = base_buses[letters[-1]][1]
    ring, inner = guard_ring(canvas, [(NPN_RING[0], bottom, round(centres[-1] + NPN_RING[2], 3), top)], clearance=(0.5, 0.4))

    # STUBS
    # A stub runs on metal1 past the other letters' buses and drops a via only on its own.
    for slot, x in zip(slots, centres):
        if slot == "dummy":
            continue
        x1, x2 = round(x - 0.25, 3), round(x + 0.25, 3)
        collector = collector_buses[slot]
        canvas.rect("metal1", x1, NPN_COLLECTOR[1], x2, collector[3])
        canvas.stack(x1, collector[1], x2, collector[3], "metal1", "metal2")
        base = base_buses[slot]
        canvas.rect("metal1", x1, base[1], x2, NPN_BASE[3])
        canvas.stack(x1, base[1], x2, base[3], "metal1", "metal2")
        y1, y2 = tracks[slot]
        if y1 < NPN_EMITTER[1] or y2 > NPN_EMITTER[3]:
            canvas.rect("metal2", round(x - 0.5, 3), min(y1, -0.5), round(x + 0.5, 3), max(y2, 0.5))
        canvas.stack(round(x - 0.5, 3), y1, round(x + 0.5, 3), y2, "metal2", "metal3")

    # DUMMIES TO THE RING
    for slot, x in zip(slots, centres):
        if slot == "dummy":
            canvas.rect("metal1", round(x - 0.3, 3), round(inner[1] - 0.1, 3), round(x + 0.3, 3), round(inner[3] + 0.1, 3))

    anchors = {}
    for letter in letters:
        anchors[f"C{suffix(letter)}"] = collector_buses[letter]
        anchors[f"B{suffix(letter)}"] = base_buses[letter]
    anchors.update(emitter_buses)
    if labels:
        for port, box in anchors.items():
            canvas.label(port, "metal3" if port in emitter_buses else "metal2", box)
        ring_label(canvas, "VSS", ring, inner)
    anchors.update(ring=ring, inner=inner)
    return Block(name, module, canvas, ports, anchors)


def npn_quad(layout, name="npn_quad", labels=True):
    """Four npn13G2 (Nx = 1) of one device in one row, one dummy at each end, inside a p-tap ring."""
    return npn_array(layout, name, order="AAAA", labels=labels)


def npn_pair(layout, name="npn_pair", units=2, labels=True):
    """Differential pair of npn13G2: devices A and B of units each, common-centroid, common emitter."""
    if not isinstance(units, int) or isinstance(units, bool) or units < 1 or units % 2:
        raise DrawError(f"npn_pair units {units!r}: an even number of at least 2")
    order = "".join(centroid_order({"A": units, "B": units}))
    return npn_array(layout, name, order=order, common_emitter=True, labels=labels)


# RPPD SEGMENTS
RPPD_HEAD = 0.61  # PCell implant and EXTBlock beyond the body at each end
RPPD_GAP = 1.0  # poly to poly between segments
RPPD_CLEARANCE = (1.2, 1.5)  # row to the inner edge of its ring
RPPD_INSET = 0.3  # via stacks and stubs on a head, from the segment's sides
TRACK_WIDTH = 0.4
TRACK_OFFSET = 0.4  # head metal1 to the nearest track
TRACK_PITCH = 0.8
LETTERS = string.ascii_uppercase


def rppd_dummy_ties(canvas, x, width, length, inner):
    """Metal1 from both heads of the dummy segment at x out to the ring whose inner box is given."""
    canvas.rect("metal1", round(x + 0.5, 3), round(inner[1] - 0.1, 3), round(x + width - 0.5, 3), -0.13)
    canvas.rect("metal1", round(x + 0.5, 3), round(length + 0.13, 3), round(x + width - 0.5, 3), round(inner[3] + 0.1, 3))


def rppd_resistor(layout, name="rppd_resistor", segments=10, width=2.0, length=11.6, labels=True):
    """One resistor of equal rppd segments in series, one dummy segment at each end, inside a p-tap ring."""
    if segments < 2 or segments % 2:
        raise DrawError(f"rppd_resistor needs an even number of segments, got {segments}")
    return rppd_array(layout, name, resistors=1, segments=segments, width=width, length=length, labels=labels)


def rppd_array(layout, name="rppd_array", resistors=2, segments=4, width=2.0, length=11.6, labels=True):
    """Resistors A, B, ... of equal rppd segments in series, interleaved in one common-centroid row
    with one dummy segment at each end, inside a p-tap ring."""
    for parameter, value in (("resistors", resistors), ("segments", segments)):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise DrawError(f"rppd_array needs {parameter} of at least 1, got {value!r}")
    if resistors > len(LETTERS):
        raise DrawError(f"rppd_array names resistors A to Z, so at most {len(LETTERS)}, got resistors={resistors}")
    try:
        order = centroid_order({letter: segments for letter in LETTERS[:resistors]})
    except DrawError as error:
        raise DrawError(f"rppd_array with resistors={resistors}, segments={segments}: {error}") from None
    return rppd_row(layout, name, order, width, length, labels)


def track_levels(spans):
    """Level of each span (first, last), counted outward from the heads: the nearest level on which
    it overlaps no span placed before it, taking spans from the left."""
    ends, levels = [], {}
    for first, last in sorted(spans):
        level = next((index for index, end in enumerate(ends) if end < first), len(ends))
        if level == len(ends):
            ends.append(last)
        ends[level] = last
        levels[(first, last)] = level
    return levels


def rppd_row(layout, name, order, width, length, labels):
    """Segments in the given row of resistor letters, each resistor in series from left to right."""
    letters = sorted(set(order))
    single = len(letters) == 1
    suffix = {letter: "" if single else f"_{letter.lower()}" for letter in letters}  # keeps resistor D off the dummy names
    terminals = {letter: ("PLUS", "MINUS") if single else (f"PLUS_{letter}", f"MINUS_{letter}") for letter in letters}
    ports = [port for letter in letters for port in terminals[letter]] + ["VSS"]
    module = schematic.module(name, ports)
    canvas = Canvas.new(layout, name)
    device = kit.pcell(layout, "rppd", w=f"{width}u", l=f"{length}u")
    pitch = round(width + RPPD_GAP, 3)

    # SEGMENTS
    slots = ["dummy"] + list(order) + ["dummy"]
    lefts = [round(index * pitch, 3) for index in range(len(slots))]
    for x in lefts[1:-1]:
        canvas.place(device, x, 0.0)
    dummy_edge(canvas, device, (lefts[0], 0.0), pitch, 1)
    dummy_edge(canvas, device, (lefts[-1], 0.0), pitch, 1)
    heads = {"bottom": (0.02, -0.43, round(width - 0.02, 3), -0.13),
             "top": (0.02, round(length + 0.13, 3), round(width - 0.02, 3), round(length + 0.43, 3))}
    stacks = {side: (RPPD_INSET, head[1], round(width - RPPD_INSET, 3), head[3]) for side, head in heads.items()}

    # JOINTS
    # The k-th joint of a resistor is at the top for even k, so its first head is free at the bottom.
    positions = {letter: [index for index, slot in enumerate(slots) if slot == letter] for letter in letters}
    straps, spans = [], {"top": [], "bottom": []}
    for letter in letters:
        chain = positions[letter]
        for index in range(len(chain) - 1):
            side = "top" if index % 2 == 0 else "bottom"
            first, last = chain[index], chain[index + 1]
            if last == first + 1:
                straps.append((side, first, last))
            else:
                spans[side].append((first, last))
    levels = {side: track_levels(spans[side]) for side in spans}
    free = {}
    for letter in letters:
        chain = positions[letter]
        free[letter] = [(chain[0], "bottom"), (chain[-1], "top" if len(chain) % 2 else "bottom")]
    covered = [(position, side) for ends in free.values() for position, side in ends
               if any(first < position < last for first, last in spans[side])]
    depth = {side: len(set(levels[side].values())) + any(end[1] == side for end in covered) for side in spans}

    def track(side, level):
        if side == "bottom":
            top = round(heads["bottom"][1] - TRACK_OFFSET - level * TRACK_PITCH, 3)
            return (round(top - TRACK_WIDTH, 3), top)
        bottom = round(heads["top"][3] + TRACK_OFFSET + level * TRACK_PITCH, 3)
        return (bottom, round(bottom + TRACK_WIDTH, 3))

    def stub(position, side, level):
        """Metal2 from a head's via stack out to a track level; returns the stub's box at that level."""
        x1, y1, x2, y2 = moved(stacks[side], lefts[position], 0)
        low, high = track(side, level)
        canvas.stack(x1, y1, x2, y2, "metal1", "metal2")
        canvas.rect("metal2", x1, min(y1, low), x2, max(y2, high))
        return (x1, low, x2, high)

    # RING
    right = round(lefts[-1] + width, 3)
    body = (0.0, round(-depth["bottom"] * TRACK_PITCH, 3), right, round(length + depth["top"] * TRACK_PITCH, 3))
    ring, inner = guard_ring(canvas, [body], clearance=RPPD_CLEARANCE)

    # SEGMENTS IN SERIES
    nets = {}
    for letter in letters:
        middle = [f"n{suffix[letter]}{index}" for index in range(1, len(positions[letter]))]
        nets[letter] = [terminals[letter][0]] + middle + [terminals[letter][1]]
    for position, slot in enumerate(slots):
        if slot != "dummy":
            index = positions[slot].index(position)
            chain = nets[slot]
            schematic.add(module, f"r{suffix[slot]}{index}", schematic.rppd(width, length), p=chain[index], n=chain[index + 1], b="VSS")
    for side, first, last in straps:
        head = heads[side]
        canvas.rect("metal1", round(lefts[first] + head[0], 3), head[1], round(lefts[last] + head[2], 3), head[3])
    for side in spans:
        for (first, last), level in levels[side].items():
            start = stub(first, side, level)
            end = stub(last, side, level)
            canvas.rect("metal3", start[0], start[1], end[2], end[3])
            for box in (start, end):
                canvas.stack(*box, "metal2", "metal3")

    # TERMINALS
    # A free head under a track gets a stub out past the outermost track, and its port goes there.
    anchors = {}
    for letter in letters:
        for port, (position, side) in zip(terminals[letter], free[letter]):
            if (position, side) in covered:
                anchors[port] = stub(position, side, depth[side] - 1)
            else:
                anchors[port] = canvas.stack(*moved(stacks[side], lefts[position], 0), "metal1", "metal2")

    # DUMMIES TO THE RING
    for index, (slot, x) in enumerate(zip(slots, lefts)):
        if slot == "dummy":
            schematic.add(module, f"rd{index}", schematic.rppd(width, length), p="VSS", n="VSS", b="VSS")
            rppd_dummy_ties(canvas, x, width, length, inner)

    if labels:
        for port in ports[:-1]:
            canvas.label(port, "metal2", anchors[port])
        ring_label(canvas, "VSS", ring, inner)
    anchors.update(ring=ring, inner=inner)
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
        if not on_grid(side, kit.GRID):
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
COLUMN_PITCH = 3.25  # leaves NW.b1 between the switch wells
WELL_SPACE = 1.8  # NW.b1, p-well between n-wells on different nets
TIE_SIDE = (0.40, 0.36)  # one contact, over the 0.122 um2 of Act.d
TIE_ENCLOSURE = 0.24  # NW.e
PSD_TIE_SPACE = 0.03  # pSD.d1, pSD to N+Activ inside the well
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
