from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, bbox, snap, union
from mamtri.primitives.mos import fingers, gate_contact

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


# RING TEST CELL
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
