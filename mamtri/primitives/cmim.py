import math

from mamtri import kit, schematic
from mamtri.draw import Block, Canvas, DrawError, layer_boxes, moved, on_grid, snap, union
from mamtri.primitives.rings import dummy_edge, guard_ring, ring_label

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
