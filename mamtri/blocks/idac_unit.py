from mamtri import kit, schematic
from mamtri.draw import TAP_WIDTH, Block, Canvas, DrawError, moved, on_grid, snap
from mamtri.primitives.mos import CONTROLS, OUTPUTS, UPPER, cascode_triple, switch_triple
from mamtri.primitives.npn import npn_quad
from mamtri.primitives.rppd import rppd_resistor

UNIT_PORTS = ["OUTP", "OUTN", "DUMP", "SWP_N", "SWN_N", "SWZ_N", "VB", "VCAS", "VSS"]

# FLOORPLAN SPACINGS (um)
BLOCK_GAP = 0.6  # ring to ring, and the top ring to the switch controls
TRUNK_SPACE = 0.8  # end of the quads' buses to the VB and collector trunks
TRUNK_WIDTH = 0.6
EMITTER_INSET = 0.5  # emitter trunk from the left end of the emitter buses
EMITTER_WIDTH = 1.0
STRAPS = 3  # metal1 from the resistor's ring to the lowest quad's ring
STRAP_WIDTH = 1.0
STRAP_INSET = 1.0  # outer straps from the ends of the span the two rings share

# SIZE LIMITS (um)
# Under 0.5 um the collector bar of the switches comes within M2.b of the gate pads.
SWITCH_WIDTH = (0.5, 10.0)
CASCODE_WIDTH = (0.5, 10.0)


def check_sizes(quads, segments, switch_width, cascode_width):
    for parameter, value, least in (("quads", quads, 1), ("segments", segments, 2)):
        if not isinstance(value, int) or isinstance(value, bool) or value < least:
            raise DrawError(f"idac_unit {parameter}={value!r}: a whole number of at least {least}")
    if segments % 2:
        raise DrawError(f"idac_unit segments={segments}: the degeneration needs an even number of segments")
    for parameter, value, (low, high) in (("switch_width", switch_width, SWITCH_WIDTH), ("cascode_width", cascode_width, CASCODE_WIDTH)):
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not low - 1e-9 <= value <= high + 1e-9:
            raise DrawError(f"idac_unit {parameter}={value!r}: from {low} um to {high} um")
        if not on_grid(value, kit.GRID):
            raise DrawError(f"idac_unit {parameter}={value} um is off the {kit.GRID} um grid")


def idac_unit(layout, name="idac_unit", quads=3, segments=10, switch_width=2.0, cascode_width=2.0):
    """Tri-level unit cell: quads of four npn13G2 over an rppd degeneration of segments in series,
    pmos steering switches, hv cascodes. The floorplan follows the blocks' boxes and anchors."""
    check_sizes(quads, segments, switch_width, cascode_width)
    switch_width, cascode_width = round(switch_width, 3), round(cascode_width, 3)
    module = schematic.module(name, UNIT_PORTS)
    canvas = Canvas.new(layout, name)

    # BLOCKS
    quad = npn_quad(layout, f"{name}_npn_quad", labels=False)
    resistor = rppd_resistor(layout, f"{name}_rppd", segments=segments, labels=False)
    switches = switch_triple(layout, f"{name}_switches", width=switch_width, labels=False)
    cascodes = cascode_triple(layout, f"{name}_cascodes", width=cascode_width, source_strip=switches.anchors["upper_strip"], labels=False)

    # FLOORPLAN
    # Neighbouring quads share one side of their rings. The resistor hangs below the lowest quad with
    # its PLUS under the emitter trunk, and the collector trunk runs up to the end of the switches' bar.
    quad_ring = quad.anchors["ring"]
    pitch = round(quad_ring[3] - quad_ring[1] - TAP_WIDTH, 3)
    rows = [round(index * pitch, 3) for index in range(quads)]
    top_ring = round(quad_ring[3] + rows[-1], 3)
    base_bus, collector_bus, emitter_bus = quad.anchors["B"], quad.anchors["C"], quad.anchors["E"]
    base_trunk = (round(base_bus[0] - TRUNK_SPACE - TRUNK_WIDTH, 3), round(base_bus[0] - TRUNK_SPACE, 3))
    collector_trunk = (round(collector_bus[2] + TRUNK_SPACE, 3), round(collector_bus[2] + TRUNK_SPACE + TRUNK_WIDTH, 3))
    emitter_trunk = (round(emitter_bus[0] + EMITTER_INSET, 3), round(emitter_bus[0] + EMITTER_INSET + EMITTER_WIDTH, 3))
    plus = resistor.anchors["PLUS"]
    rx = snap((emitter_trunk[0] + emitter_trunk[1] - plus[0] - plus[2]) / 2)
    ry = round(quad_ring[1] - BLOCK_GAP - resistor.anchors["ring"][3], 3)
    sx = round(collector_trunk[1] - switches.anchors["COL"][2], 3)
    sy = round(top_ring + BLOCK_GAP - switches.box[1], 3)
    cy = round(sy + switches.anchors["UPP"][3] - cascodes.anchors["UPP"][1], 3)

    # PLACEMENT
    for index, y in enumerate(rows):
        canvas.place(quad.cell, 0.0, y)
        schematic.place(module, f"quad{index}", quad.module, C="col", B="VB", E="emit", VSS="VSS")
    canvas.place(resistor.cell, rx, ry)
    schematic.place(module, "degeneration", resistor.module, PLUS="emit", MINUS="VSS", VSS="VSS")
    canvas.place(switches.cell, sx, sy)
    schematic.place(module, "switches", switches.module, COL="col", UPP="upp", UPN="upn", UPZ="upz", SWP_N="SWP_N", SWN_N="SWN_N", SWZ_N="SWZ_N")
    canvas.place(cascodes.cell, sx, cy)
    schematic.place(module, "cascodes", cascodes.module, OUTP="OUTP", OUTN="OUTN", DUMP="DUMP", UPP="upp", UPN="upn", UPZ="upz", VCAS="VCAS", VSS="VSS")

    # BASE TRUNK
    base_buses = [moved(base_bus, 0, y) for y in rows]
    for bus in base_buses:
        canvas.rect("metal2", base_trunk[0], bus[1], bus[0], bus[3])
    base = canvas.rect("metal2", base_trunk[0], base_buses[0][1], base_trunk[1], base_buses[-1][3])

    # COLLECTOR TRUNK
    collector_buses = [moved(collector_bus, 0, y) for y in rows]
    for bus in collector_buses:
        canvas.rect("metal2", bus[2], bus[1], collector_trunk[1], bus[3])
    column = moved(switches.anchors["COL"], sx, sy)
    canvas.rect("metal2", collector_trunk[0], collector_buses[0][1], collector_trunk[1], column[3])

    # EMITTER TRUNK
    plus = moved(plus, rx, ry)
    top_emitter = moved(emitter_bus, 0, rows[-1])
    canvas.rect("metal3", emitter_trunk[0], plus[1], emitter_trunk[1], top_emitter[3])
    canvas.stack(max(plus[0], emitter_trunk[0]), plus[1], min(plus[2], emitter_trunk[1]), plus[3], "metal2", "metal3")

    # SUBSTRATE
    minus = moved(resistor.anchors["MINUS"], rx, ry)
    resistor_ring = moved(resistor.anchors["ring"], rx, ry)
    canvas.rect("metal1", minus[0], round(resistor_ring[1] + 0.02, 3), minus[2], minus[3])
    left, right = max(resistor_ring[0], quad_ring[0]), min(resistor_ring[2], quad_ring[2])
    step = (right - left - 2 * STRAP_INSET - STRAP_WIDTH) / (STRAPS - 1)
    for index in range(STRAPS):
        x = snap(left + STRAP_INSET + index * step)
        canvas.rect("metal1", x, round(resistor_ring[3] - 0.3, 3), round(x + STRAP_WIDTH, 3), round(quad_ring[1] + 0.3, 3))
    for tap in cascodes.anchors["taps"]:
        tap = moved(tap, sx, cy)
        canvas.rect("metal1", round(tap[0] + 0.02, 3), round(top_ring - 0.3, 3), round(tap[2] - 0.02, 3), round(tap[1] + 0.1, 3))

    # PORTS
    anchors = {}
    for port in OUTPUTS:
        output = moved(cascodes.anchors[port], sx, cy)
        anchors[port] = (output[0], round(output[3] - 0.4, 3), output[2], output[3])
    for port in CONTROLS:
        control = moved(switches.anchors[port], sx, sy)
        anchors[port] = (control[0], control[1], control[2], round(control[1] + 0.4, 3))
    anchors["VB"] = (base[0], max(base[1], round(base[3] - 0.6, 3)), base[2], base[3])
    gate = moved(cascodes.anchors["VCAS"], sx, cy)
    anchors["VCAS"] = (gate[0], gate[1], round(gate[0] + 0.4, 3), gate[3])
    anchors["VSS"] = (round(quad_ring[0] + 0.02, 3), round(quad_ring[1] + 0.02, 3), round(quad_ring[0] + 0.38, 3), round(quad_ring[3] - 0.02, 3))
    for port in UNIT_PORTS:
        canvas.label(port, "metal1" if port == "VSS" else "metal2", anchors[port])

    # SWITCH-TO-CASCODE NODES
    for upper in UPPER:
        below, above = moved(switches.anchors[upper], sx, sy), moved(cascodes.anchors[upper], sx, cy)
        anchors[upper.lower()] = (below[0], below[1], below[2], above[3])
    return Block(name, module, canvas, UNIT_PORTS, anchors)
