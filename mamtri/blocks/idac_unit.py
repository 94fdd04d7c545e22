from mamtri import kit, schematic
from mamtri.draw import TAP_WIDTH, Block, Canvas, DrawError, moved, on_grid, snap
from mamtri.primitives.mos import CONTROLS, GATES, KEEPERS, OUTPUTS, TRACK_PITCH, TRACK_WIDTH, UPPER, WELL_SPACE, cascode_gates, cascode_triple, keeper_triple, switch_triple
from mamtri.primitives.npn import NPN_PITCH_X, npn_array, npn_quad
from mamtri.primitives.rppd import rppd_resistor

UNIT_PORTS = ["OUTP", "OUTN", "DUMP", "SWP_N", "SWN_N", "SWZ_N", "SWP", "SWN", "SWZ", "VB", "VCB", "VCAS", "VKEEP", "VNW", "VSS"]

# FLOORPLAN SPACINGS (um)
BLOCK_GAP = 0.6  # ring to ring, and the top ring to the switch controls
TRUNK_SPACE = 0.8  # end of the quads' buses to the VB and collector trunks
TRUNK_WIDTH = 0.6
EMITTER_INSET = 0.5  # emitter trunk from the left end of the emitter buses
EMITTER_WIDTH = 1.0
STRAPS = 3  # metal1 from the resistor's ring to the lowest quad's ring
STRAP_WIDTH = 1.0
STRAP_INSET = 1.0  # outer straps from the ends of the span the two rings share
CASCODE_OFFSET = 3.0  # sink cascode device from the collector trunk, halfway to its own dummy
RISER_WIDTH = 1.0  # node sw from the sink cascode's collector bus up to the switches
VCB_REACH = 0.8  # VCB port beyond the sink cascode's ring
OXIDE_TO_NACTIV = 0.62  # NW.d1, keeper well to the cascodes' diffusion
OXIDE_SPACE = 0.86  # TGO.e, keeper oxide to cascode oxide
PAD_TO_TRACK = 0.15  # a gate pad of the cascode gate switches to the nearest track of its line
JOG_SPACE = 0.4  # the VKEEP jog beside the gate switches' well
GATE_TRACK_SPACE = 0.4  # the cascode gates' lowest drop, on metal3, above the keeper lines
VIA_REACH = 0.1  # a via stack beyond its 0.3 um track, for M4.d

# TRACK ORDER
# Outer, middle and inner track of each set of three. The dump path takes the middle, so the lines of
# P and N each have one neighbour, the same one.
TRACK_ORDER = (0, 2, 1)  # P, N, Z

# SIZE LIMITS (um)
# Under 0.5 um the collector bar of the switches comes within M2.b of the gate pads.
SWITCH_WIDTH = (0.5, 10.0)
CASCODE_WIDTH = (0.5, 10.0)


def track_levels(top, pitch):
    """Bottom and top of three tracks of TRACK_WIDTH below top at the given pitch, in TRACK_ORDER."""
    return [(round(top - slot * pitch - TRACK_WIDTH, 3), round(top - slot * pitch, 3)) for slot in TRACK_ORDER]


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
    """Tri-level unit cell: quads of four npn13G2 over an rppd degeneration of segments in series, an
    npn13G2 sink cascode, pmos steering switches with hv pmos keepers, hv cascodes. The floorplan
    follows the blocks' boxes and anchors."""
    check_sizes(quads, segments, switch_width, cascode_width)
    switch_width, cascode_width = round(switch_width, 3), round(cascode_width, 3)
    module = schematic.module(name, UNIT_PORTS)
    canvas = Canvas.new(layout, name)

    # BLOCKS
    quad = npn_quad(layout, f"{name}_npn_quad", labels=False)
    sink_cascode = npn_array(layout, f"{name}_npn_cascode", order="A", labels=False)
    resistor = rppd_resistor(layout, f"{name}_rppd", segments=segments, labels=False)
    switches = switch_triple(layout, f"{name}_switches", width=switch_width, labels=False)
    strip = switches.anchors["upper_strip"]
    keepers = keeper_triple(layout, f"{name}_keepers", drain_strip=strip, labels=False)
    cascodes = cascode_triple(layout, f"{name}_cascodes", width=cascode_width, source_strip=strip, labels=False)
    gates = cascode_gates(layout, f"{name}_gates", labels=False)

    # FLOORPLAN
    # Neighbouring quads share one side of their rings. The sink cascode's ring sits one gap above the
    # top quad's, because its contacts would not line up with the quad's on a shared side. The
    # resistor hangs below the lowest quad with its PLUS under the emitter trunk. The collector trunk
    # rises between the sink cascode and its right dummy to the cascode's emitter, and the switches sit
    # above the cascode's collector with the right end of their collector bar on it, outside the three
    # output columns.
    quad_ring = quad.anchors["ring"]
    pitch = round(quad_ring[3] - quad_ring[1] - TAP_WIDTH, 3)
    rows = [round(index * pitch, 3) for index in range(quads)]
    base_bus, collector_bus, emitter_bus = quad.anchors["B"], quad.anchors["C"], quad.anchors["E"]
    base_trunk = (round(base_bus[0] - TRUNK_SPACE - TRUNK_WIDTH, 3), round(base_bus[0] - TRUNK_SPACE, 3))
    collector_trunk = (round(collector_bus[2] + TRUNK_SPACE, 3), round(collector_bus[2] + TRUNK_SPACE + TRUNK_WIDTH, 3))
    emitter_trunk = (round(emitter_bus[0] + EMITTER_INSET, 3), round(emitter_bus[0] + EMITTER_INSET + EMITTER_WIDTH, 3))
    plus = resistor.anchors["PLUS"]
    rx = snap((emitter_trunk[0] + emitter_trunk[1] - plus[0] - plus[2]) / 2)
    ry = round(quad_ring[1] - BLOCK_GAP - resistor.anchors["ring"][3], 3)
    centre = round(collector_trunk[0] - CASCODE_OFFSET, 3)
    cascode_ring = sink_cascode.anchors["ring"]
    qx = round(centre - NPN_PITCH_X, 3)
    qy = round(rows[-1] + quad_ring[3] + BLOCK_GAP - cascode_ring[1], 3)
    top_ring = round(qy + cascode_ring[3], 3)
    sx = snap(centre - switches.anchors["COL"][2] + RISER_WIDTH / 2)
    sy = round(top_ring + BLOCK_GAP - switches.box[1], 3)
    ky = round(sy + switches.anchors["well"][3] + WELL_SPACE - keepers.anchors["well"][1], 3)
    cy = round(max(ky + keepers.anchors["well"][3] + OXIDE_TO_NACTIV, ky + keepers.anchors["oxide"][3] + OXIDE_SPACE - cascodes.anchors["oxide"][1]), 3)

    # The cascode gate switches sit left of the switch stack, their well NW.b1 from the switch well and
    # their upper gate pads just below the keeper lines, which run on to them. Their lower gate pads
    # take the switch controls from three tracks under the switches, and their gate lines reach the
    # cascodes on three tracks under the cascodes' gate pads.
    keeper_tracks = [moved(keepers.anchors[port], sx, ky) for port in KEEPERS]
    gx = round(sx + switches.anchors["well"][0] - WELL_SPACE - gates.anchors["well"][2], 3)
    gy = round(min(track[1] for track in keeper_tracks) - PAD_TO_TRACK - max(gates.anchors[port][3] for port in KEEPERS), 3)

    # PLACEMENT
    for index, y in enumerate(rows):
        canvas.place(quad.cell, 0.0, y)
        schematic.place(module, f"quad{index}", quad.module, C="col", B="VB", E="emit", VSS="VSS")
    canvas.place(sink_cascode.cell, qx, qy)
    schematic.place(module, "sink_cascode", sink_cascode.module, C="sw", B="VCB", E="col", VSS="VSS")
    canvas.place(resistor.cell, rx, ry)
    schematic.place(module, "degeneration", resistor.module, PLUS="emit", MINUS="VSS", VSS="VSS")
    canvas.place(switches.cell, sx, sy)
    schematic.place(module, "switches", switches.module, COL="sw", UPP="upp", UPN="upn", UPZ="upz", SWP_N="SWP_N", SWN_N="SWN_N", SWZ_N="SWZ_N", VNW="VNW")
    canvas.place(keepers.cell, sx, ky)
    schematic.place(module, "keepers", keepers.module, UPP="upp", UPN="upn", UPZ="upz", SWP="SWP", SWN="SWN", SWZ="SWZ", VKEEP="VKEEP")
    canvas.place(cascodes.cell, sx, cy)
    schematic.place(module, "cascodes", cascodes.module, OUTP="OUTP", OUTN="OUTN", DUMP="DUMP", UPP="upp", UPN="upn", UPZ="upz", GP="gp", GN="gn", GZ="gz", VSS="VSS")
    canvas.place(gates.cell, gx, gy)
    schematic.place(module, "gates", gates.module, GP="gp", GN="gn", GZ="gz", SWP_N="SWP_N", SWN_N="SWN_N", SWZ_N="SWZ_N", SWP="SWP", SWN="SWN", SWZ="SWZ", VCAS="VCAS", VKEEP="VKEEP")

    # BASE TRUNK
    base_buses = [moved(base_bus, 0, y) for y in rows]
    for bus in base_buses:
        canvas.rect("metal2", base_trunk[0], bus[1], bus[0], bus[3])
    base = canvas.rect("metal2", base_trunk[0], base_buses[0][1], base_trunk[1], base_buses[-1][3])

    # COLLECTOR TRUNK
    collector_buses = [moved(collector_bus, 0, y) for y in rows]
    for bus in collector_buses:
        canvas.rect("metal2", bus[2], bus[1], collector_trunk[1], bus[3])
    cascode_emitter = moved(sink_cascode.anchors["E"], qx, qy)
    canvas.rect("metal2", collector_trunk[0], collector_buses[0][1], collector_trunk[1], cascode_emitter[3])
    canvas.rect("metal3", cascode_emitter[2], cascode_emitter[1], collector_trunk[1], cascode_emitter[3])
    canvas.stack(collector_trunk[0], cascode_emitter[1], collector_trunk[1], cascode_emitter[3], "metal2", "metal3")

    # SWITCH NODE
    cascode_collector = moved(sink_cascode.anchors["C"], qx, qy)
    column = moved(switches.anchors["COL"], sx, sy)
    canvas.rect("metal2", round(centre - RISER_WIDTH / 2, 3), cascode_collector[1], round(centre + RISER_WIDTH / 2, 3), column[3])

    # CASCODE BASE
    cascode_base = moved(sink_cascode.anchors["B"], qx, qy)
    placed_ring = moved(cascode_ring, qx, qy)
    vcb = canvas.rect("metal2", round(placed_ring[0] - VCB_REACH, 3), cascode_base[1], cascode_base[2], cascode_base[3])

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
    top_quad = moved(quad_ring, 0, rows[-1])
    left, right = max(placed_ring[0], top_quad[0]), min(placed_ring[2], top_quad[2])
    for x in (round(left + STRAP_INSET, 3), round(right - STRAP_INSET - STRAP_WIDTH, 3)):
        canvas.rect("metal1", x, round(top_quad[3] - 0.3, 3), round(x + STRAP_WIDTH, 3), round(placed_ring[1] + 0.3, 3))
    for tap in cascodes.anchors["taps"]:
        tap = moved(tap, sx, cy)
        canvas.rect("metal1", round(tap[0] + 0.02, 3), round(top_ring - 0.3, 3), round(tap[2] - 0.02, 3), round(tap[1] + 0.1, 3))

    # SWITCH-TO-CASCODE NODES
    # One metal1 strip from each switch's upper strip through its keeper's drain to its cascode's source.
    anchors = {}
    for upper in UPPER:
        below, above = moved(switches.anchors[upper], sx, sy), moved(cascodes.anchors[upper], sx, cy)
        anchors[upper.lower()] = canvas.rect("metal1", below[0], below[1], below[2], above[3])

    # SWITCH CONTROLS TO THE GATE SWITCHES
    # Three metal3 tracks under the switches, each as long as the others. Every pad drop and every
    # switch control stub reaches the lowest track, so the columns keep the same metal2, and each meets
    # its own track through a via2. The stubs may reach down over the sink cascode's ring, left of its
    # collector bus.
    stubs = [moved(switches.anchors[port], sx, sy) for port in CONTROLS]
    lower_pads = [moved(gates.anchors[port], gx, gy) for port in CONTROLS]
    top = round(min(min(pad[1] for pad in lower_pads), min(stub[3] for stub in stubs) - TRACK_WIDTH) - PAD_TO_TRACK, 3)
    tracks = track_levels(top, TRACK_PITCH)
    lowest = min(track[0] for track in tracks)
    left, right = min(pad[0] for pad in lower_pads), max(stub[2] for stub in stubs)
    if lowest < cascode_collector[3] + TRACK_PITCH - 1e-9 and right > cascode_collector[0] - TRACK_PITCH + 1e-9:
        raise DrawError(f"{name}: the control tracks would reach the sink cascode's collector bus")
    for pad, stub, (bottom, upper) in zip(lower_pads, stubs, tracks):
        canvas.rect("metal2", pad[0], lowest, pad[2], pad[3])
        canvas.rect("metal2", stub[0], min(lowest, stub[1]), stub[2], stub[3])
        canvas.stack(pad[0], bottom, pad[2], upper, "metal2", "metal3")
        canvas.stack(stub[0], bottom, stub[2], upper, "metal2", "metal3")
        canvas.rect("metal3", left, bottom, right, upper)

    # KEEPER LINES TO THE GATE SWITCHES
    # The keeper tracks run on to the left, and every pad rise reaches the highest of them.
    upper_pads = [moved(gates.anchors[port], gx, gy) for port in KEEPERS]
    highest = max(track[3] for track in keeper_tracks)
    left = min(pad[0] for pad in upper_pads)
    for pad, track in zip(upper_pads, keeper_tracks):
        canvas.rect("metal2", pad[0], pad[1], pad[2], highest)
        canvas.stack(pad[0], track[1], pad[2], track[3], "metal2", "metal3")
        canvas.rect("metal3", left, track[1], track[0], track[3])

    # CASCODE GATE LINES
    # Three metal5 tracks from the cascodes' gate pads down to just above the keeper lines, each from
    # the leftmost riser to the rightmost pad. The tracks are spread over that height because an
    # incoming gate rises while the outgoing one falls, which doubles the coupling between neighbours.
    # Each pad drops on metal3 to the lowest track and each riser, on metal4, rises to the highest. Each
    # meets its own track through one via stack, long enough for the area rules of the layer between.
    cascode_pads = [moved(cascodes.anchors[port], sx, cy) for port in GATES]
    risers = [moved(gates.anchors[port], gx, gy) for port in GATES]
    top = min(pad[3] for pad in cascode_pads)
    floor = round(max(track[3] for track in keeper_tracks) + GATE_TRACK_SPACE, 3)
    pitch = snap((top - floor - TRACK_WIDTH) / 2)
    tracks = track_levels(top, pitch)
    lowest, highest = min(track[0] for track in tracks), max(track[1] for track in tracks)
    left, right = min(riser[0] for riser in risers), max(pad[2] for pad in cascode_pads)
    for pad, riser, (bottom, upper) in zip(cascode_pads, risers, tracks):
        canvas.stack(pad[0], pad[1], pad[2], pad[3], "metal2", "metal3")
        canvas.rect("metal3", pad[0], round(lowest - VIA_REACH, 3), pad[2], pad[3])
        canvas.stack(pad[0], round(bottom - VIA_REACH, 3), pad[2], round(upper + VIA_REACH, 3), "metal3", "metal5")
        canvas.rect("metal4", riser[0], riser[1], riser[2], round(highest + VIA_REACH, 3))
        canvas.stack(riser[0], round(bottom - VIA_REACH, 3), riser[2], round(upper + VIA_REACH, 3), "metal4", "metal5")
        canvas.rect("metal5", left, bottom, right, upper)

    # VKEEP TO THE GATE SWITCHES
    # The keepers' rail runs on to the left and drops beside the gate switches' well to their rail.
    rail = moved(keepers.anchors["VKEEP"], sx, ky)
    keep = moved(gates.anchors["VKEEP"], gx, gy)
    jog = round(gx + gates.anchors["well"][2] + JOG_SPACE, 3)
    canvas.rect("metal2", keep[0], keep[1], round(jog + TRACK_WIDTH, 3), keep[3])
    canvas.rect("metal2", jog, keep[1], round(jog + TRACK_WIDTH, 3), rail[3])
    canvas.rect("metal2", jog, rail[1], rail[0], rail[3])

    # PORTS
    for port in OUTPUTS:
        output = moved(cascodes.anchors[port], sx, cy)
        anchors[port] = (output[0], round(output[3] - 0.4, 3), output[2], output[3])
    for port in CONTROLS:
        control = moved(switches.anchors[port], sx, sy)
        anchors[port] = (control[0], control[1], control[2], round(control[1] + 0.4, 3))
    for port in KEEPERS:
        track = moved(keepers.anchors[port], sx, ky)
        anchors[port] = (track[0], track[1], round(track[0] + 0.4, 3), track[3])
    anchors["VB"] = (base[0], max(base[1], round(base[3] - 0.6, 3)), base[2], base[3])
    anchors["VCB"] = (vcb[0], vcb[1], round(vcb[0] + 0.4, 3), vcb[3])
    gate = moved(gates.anchors["VCAS"], gx, gy)
    anchors["VCAS"] = (gate[0], gate[1], round(gate[0] + 0.4, 3), gate[3])
    rail = moved(keepers.anchors["VKEEP"], sx, ky)
    anchors["VKEEP"] = (round(rail[2] - 0.4, 3), rail[1], rail[2], rail[3])
    well = moved(switches.anchors["VNW"], sx, sy)
    anchors["VNW"] = (well[0], well[1], round(well[0] + 0.4, 3), well[3])
    anchors["VSS"] = (round(quad_ring[0] + 0.02, 3), round(quad_ring[1] + 0.02, 3), round(quad_ring[0] + 0.38, 3), round(quad_ring[3] - 0.02, 3))
    layers = {"VSS": "metal1", **{port: "metal3" for port in KEEPERS}}
    for port in UNIT_PORTS:
        canvas.label(port, layers.get(port, "metal2"), anchors[port])
    return Block(name, module, canvas, UNIT_PORTS, anchors)
