from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, snap
from mamtri.primitives.centroid import centroid_order, off_centre
from mamtri.primitives.rings import dummy_edge, guard_ring, ring_label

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
