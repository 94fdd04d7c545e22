from mamtri import primitives, schematic
from mamtri.draw import Canvas
from mamtri.primitives import Block, moved

UNIT_PORTS = ["OUTP", "OUTN", "DUMP", "SWP_N", "SWN_N", "SWZ_N", "VB", "VCAS", "VSS"]

# FLOORPLAN (um, origin at the first quad's row of devices)
QUAD_PITCH = 10.5  # neighbouring quads share one side of their rings
QUADS = 3
RESISTOR_ORIGIN = (2.6, -19.6)
SWITCH_ORIGIN = (21.0, 29.6)
BASE_TRUNK = (4.2, 4.8)
COLLECTOR_TRUNK = (30.1, 30.7)
EMITTER_TRUNK = (6.1, 7.1)


def idac_unit(layout, name="idac_unit"):
    """Tri-level unit cell: twelve npn13G2 over rppd degeneration, pmos steering switches, hv cascodes."""
    module = schematic.module(name, UNIT_PORTS)
    canvas = Canvas.new(layout, name)

    # BLOCKS
    quad = primitives.npn_quad(layout, f"{name}_npn_quad", labels=False)
    resistor = primitives.rppd_resistor(layout, f"{name}_rppd", labels=False)
    switches = primitives.switch_triple(layout, f"{name}_switches", labels=False)
    cascodes = primitives.cascode_triple(layout, f"{name}_cascodes", source_strip=switches.anchors["upper_strip"], labels=False)

    rows = [round(index * QUAD_PITCH, 3) for index in range(QUADS)]
    for index, y in enumerate(rows):
        canvas.place(quad.cell, 0.0, y)
        schematic.place(module, f"quad{index}", quad.module, C="col", B="VB", E="emit", VSS="VSS")
    rx, ry = RESISTOR_ORIGIN
    canvas.place(resistor.cell, rx, ry)
    schematic.place(module, "degeneration", resistor.module, PLUS="emit", MINUS="VSS", VSS="VSS")
    sx, sy = SWITCH_ORIGIN
    cy = round(sy + primitives.CASCODE_RISE, 3)
    canvas.place(switches.cell, sx, sy)
    schematic.place(module, "switches", switches.module, COL="col", UPP="upp", UPN="upn", UPZ="upz", SWP_N="SWP_N", SWN_N="SWN_N", SWZ_N="SWZ_N")
    canvas.place(cascodes.cell, sx, cy)
    schematic.place(module, "cascodes", cascodes.module, OUTP="OUTP", OUTN="OUTN", DUMP="DUMP", UPP="upp", UPN="upn", UPZ="upz", VCAS="VCAS", VSS="VSS")

    # BASE TRUNK
    base_buses = [moved(quad.anchors["B"], 0, y) for y in rows]
    for bus in base_buses:
        canvas.rect("metal2", BASE_TRUNK[0], bus[1], bus[0], bus[3])
    base = canvas.rect("metal2", BASE_TRUNK[0], base_buses[0][1], BASE_TRUNK[1], base_buses[-1][3])

    # COLLECTOR TRUNK
    collector_buses = [moved(quad.anchors["C"], 0, y) for y in rows]
    for bus in collector_buses:
        canvas.rect("metal2", bus[2], bus[1], COLLECTOR_TRUNK[1], bus[3])
    column = moved(switches.anchors["COL"], sx, sy)
    canvas.rect("metal2", COLLECTOR_TRUNK[0], collector_buses[0][1], COLLECTOR_TRUNK[1], column[3])

    # EMITTER TRUNK
    plus = moved(resistor.anchors["PLUS"], rx, ry)
    top_emitter = moved(quad.anchors["E"], 0, rows[-1])
    canvas.rect("metal3", EMITTER_TRUNK[0], plus[1], EMITTER_TRUNK[1], top_emitter[3])
    canvas.stack(max(plus[0], EMITTER_TRUNK[0]), plus[1], min(plus[2], EMITTER_TRUNK[1]), plus[3], "metal2", "metal3")

    # SUBSTRATE
    minus = moved(resistor.anchors["MINUS"], rx, ry)
    resistor_ring = moved(resistor.anchors["ring"], rx, ry)
    quad_ring = quad.anchors["ring"]
    canvas.rect("metal1", minus[0], round(resistor_ring[1] + 0.02, 3), minus[2], minus[3])
    for x in (rx + 2.0, rx + 18.0, rx + 34.0):
        canvas.rect("metal1", round(x, 3), round(resistor_ring[3] - 0.3, 3), round(x + 1.0, 3), round(quad_ring[1] + 0.3, 3))
    top_ring = round(quad_ring[3] + rows[-1], 3)
    for tap in cascodes.anchors["taps"]:
        tap = moved(tap, sx, cy)
        canvas.rect("metal1", round(tap[0] + 0.02, 3), round(top_ring - 0.3, 3), round(tap[2] - 0.02, 3), round(tap[1] + 0.1, 3))

    # PORTS
    for index, port in enumerate(primitives.OUTPUTS):
        output = moved(cascodes.anchors[port], sx, cy)
        canvas.label(port, "metal2", (output[0], round(output[3] - 0.4, 3), output[2], output[3]))
    for port in primitives.CONTROLS:
        control = moved(switches.anchors[port], sx, sy)
        canvas.label(port, "metal2", (control[0], control[1], control[2], round(control[1] + 0.4, 3)))
    canvas.label("VB", "metal2", (base[0], round(base[3] - 0.6, 3), base[2], base[3]))
    gate = moved(cascodes.anchors["VCAS"], sx, cy)
    canvas.label("VCAS", "metal2", (gate[0], gate[1], round(gate[0] + 0.4, 3), gate[3]))
    canvas.label("VSS", "metal1", (round(quad_ring[0] + 0.02, 3), round(quad_ring[1] + 0.02, 3), round(quad_ring[0] + 0.38, 3), round(quad_ring[3] - 0.02, 3)))
    return Block(name, module, canvas, UNIT_PORTS)
