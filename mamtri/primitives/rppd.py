import string

from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, moved
from mamtri.primitives.centroid import centroid_order
from mamtri.primitives.rings import dummy_edge, guard_ring, ring_label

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


# DUMMY EDGE TEST CELL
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
