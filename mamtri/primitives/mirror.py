import math
from dataclasses import dataclass

from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, bbox, layer_boxes, moved, on_grid, snap, snap_up, union
from mamtri.primitives.centroid import centroid_order
from mamtri.primitives.mos import ACTIV_SPACE, Fingers, fingers
from mamtri.primitives.rings import dummy_edge, guard_ring, ring_label

# LV CURRENT MIRROR
LV_WIDTH = (0.15, 10.0)  # nmos_minW and nmos_maxW in the kit's sg13g2_tech.json, the same for pmos
LV_LENGTH = (0.13, 10.0)  # nmos_minL and nmos_maxL
METAL1_SPACE = 0.18
LANDING = 0.145  # half of a via1 landing on a strip
TRACK = 0.3
TRACK_SPACE = 0.3
BUS = 0.5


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
