# Primitives

Every block of Mamtri is built from a small set of primitives in mamtri/primitives/, one module per device family. Each primitive is a Python generator that returns its schematic module (Hdl21, or the plain path of mamtri.schematic) and its layout (the kit's SG13_dev PCells placed with klayout.db, with our own wiring), so schematic and layout come from one source. Each one is also a cell of its own in signoff/idac_unit.toml, so that DRC, LVS and extraction judge it alone before a block uses it.

## Cells

| Cell | Generator | Ports | Devices | Size (um) |
|---|---|---|---|---|
| npn_quad | npn.npn_quad | C B E VSS | 4 npn13G2 of one device, 2 dummies | 41.70 x 11.10 |
| npn_pair | npn.npn_pair(units=2) | C_A B_A C_B B_B E VSS | 2 x 2 npn13G2 in A B B A, common emitter, 2 dummies | 41.70 x 13.10 |
| npn_array_split | npn.npn_array(order="ABBA", common_emitter=False) | C_A B_A C_B B_B E_A E_B VSS | as npn_pair, one emitter bus a device | 41.70 x 13.10 |
| rppd_resistor | rppd.rppd_resistor(segments=10) | PLUS MINUS VSS | 10 rppd segments in series, 2 dummies | 38.40 x 15.60 |
| rppd_array | rppd.rppd_array(resistors=2, segments=4) | PLUS_A MINUS_A PLUS_B MINUS_B VSS | 2 x 4 segments in A B A B B A B A, 2 dummies | 32.40 x 18.00 |
| rppd_array_three | rppd.rppd_array(resistors=3, segments=2) | PLUS_A MINUS_A ... PLUS_C MINUS_C VSS | 3 x 2 segments in A B C C B A, 2 dummies | 26.40 x 17.20 |
| lv_mirror_n | mirror.lv_mirror(kind="nmos", w 2, l 1, fingers 2, ratio 1) | IN OUT S B | 6 sg13_lv_nmos in D R O O R D | 13.13 x 6.48 |
| lv_mirror_p | mirror.lv_mirror(kind="pmos", w 4, l 1, fingers 2, ratio 2) | IN OUT S B | 8 sg13_lv_pmos in D O R O O R O D | 18.13 x 9.08 |
| cmim_array | cmim.cmim_array(columns=2, rows=2, 5 x 5 um) | PLUS MINUS VSS | 4 cap_cmim, 12 dummies around them | 34.28 x 34.28 |
| cmim_array_wide | cmim.cmim_array(columns=4, rows=1, 5 x 5 um) | PLUS MINUS VSS | 4 cap_cmim, 14 dummies around them | 49.08 x 26.88 |
| switch_triple | mos.switch_triple | COL UPP UPN UPZ SWP_N SWN_N SWZ_N VNW | 3 sg13_lv_pmos in one n-well on VNW | 10.30 x 5.20 |
| keeper_triple | mos.keeper_triple(w 0.5, l 0.5) | UPP UPN UPZ SWP SWN SWZ VKEEP | 3 sg13_hv_pmos in one n-well on VKEEP | 10.41 x 3.30 |
| cascode_triple | mos.cascode_triple | OUTP OUTN DUMP UPP UPN UPZ GP GN GZ VSS | 3 sg13_hv_nmos, each with its own gate | 11.80 x 5.00 |
| cascode_gates | mos.cascode_gates(w 4 and 1, l 0.5) | GP GN GZ SWP_N SWN_N SWZ_N SWP SWN SWZ VCAS VKEEP | 6 sg13_hv_pmos in one n-well on VCAS | 11.50 x 5.60 |
| guard_ring | rings.guard_rings | D G S VNW VSS | 1 sg13_lv_pmos in an n-tap ring inside a p-tap ring | 6.03 x 6.69 |
| dummy_edge | rppd.rppd_dummy_edge(count=3) | VSS | 3 dummy rppd segments | 11.40 x 15.60 |

The generators are named by their module in mamtri/primitives/, and the sizes are those that `make` prints (`python -m mamtri.build`). In the order columns D is a dummy, R a reference finger and O an output finger.

## Common-centroid rows

All matched rows are one row of devices. centroid_order takes the unit count of each device and returns a mirror-symmetric order whose two halves interleave the devices as evenly as the counts allow (A B B A, A B A B B A B A, B A B B B B A B for 2 and 6 units). Every device then has its centroid in the middle of the row, so a linear gradient along the row cancels. At most one device may have an odd unit count, and it takes the middle. Two or more odd counts have no mirror-symmetric order and are refused. A one-row order does not cancel a gradient across the row, and a two-dimensional cross-coupled quad is not built yet.

Every row has one dummy at each end at the row's own pitch, placed by dummy_edge, and a closed guard ring around the whole row. A dummy has every terminal on the ring's net.

## npn13G2 rows

npn_array draws one npn13G2 (Nx = 1) for each letter of its order and wires the units of a letter as one device. Each letter gets its own collector bus on metal2 above the row and its own base bus on metal2 below it, 1 um apart. A stub crosses the other letters' buses on metal1 and drops its via only on its own bus. The emitters share one metal3 bus over the row, or with common_emitter=False each letter has its own metal3 track. A row of one letter keeps the ports of npn_quad, which the unit cell places three times. npn_pair is the differential input pair of the next release's comparator.

The kit's npn13G2 mismatch is 10% of IS per instance whatever its size, so matching comes from separate instances, and a device is always a set of Nx = 1 units.

## rppd arrays

rppd_array draws resistors A, B, C and so on, each of the same number of equal rppd segments, in one common-centroid row. Each resistor runs in series from left to right, with joints alternating between the top and the bottom heads. Two neighbouring segments of one resistor join with a metal1 strap across their heads. Other joints leave each head on a metal2 stub and run on a metal3 track 0.4 um wide outside the heads, and tracks that do not overlap share a level. Each resistor's free heads carry its ports. rppd_resistor is the one-resistor case, which the unit cell uses for its degeneration.

## sg13_lv mirror

lv_mirror draws a reference device of `fingers` fingers and an output device of `fingers * ratio` fingers, interleaved by centroid_order, from one-finger PCells. The reference drain is tied to the gate line inside the cell. Drains rise on metal1 to an IN and an OUT track on metal2, sources to an S bus on metal3 above them. The nmos mirror sits in a p-tap ring and the pmos mirror in an n-tap ring with its n-well, and the ring is the body port B. Each finger is its own PCell with its own diffusion, so there is no shared source or drain. The PCell draws no contacts for widths under 0.3 um that are an odd number of 5 nm steps, and lv_mirror refuses those.

## cap_cmim array

cmim_array draws columns x rows live MIM units (Metal5 bottom plate, TopMetal1 top plate) in parallel, with one ring of dummy units at the same pitch on every side (7.4 um for 5 um units) and a p-tap guard ring around it all. A TopMetal1 plane over the live units is PLUS, so the level above lands on it from TopMetal2. MINUS is a Metal5 plane led out through one gap in the bottom dummy row. Each dummy ties both plates to the ring through one stack from metal1 to TopMetal1 on a tab that faces outward. Units are refused below 1.14 um a side, below 1.3 um2, and above the PCell's 8 pF.

Canvas.stack climbs to TopMetal1 with the cut rules of the SG13G2 layout rules (Via3 and Via4 as Via2, TopVia1 0.42 um cuts at 0.42 um), and a block of more than 3 x 3 vias or 4 x 4 contacts is drawn at the wider spacing of V*.b1 and Cnt.b1. Every Via4 keeps 0.81 um from the MIM (MIM.i of Magic's rules), which the KLayout deck does not check.

## Switch, keeper and cascode triples, and the cascode gate switches

switch_triple draws three one-finger sg13_lv_pmos switches at a 3.25 um pitch, with their collector-side strips joined by a metal2 bar (COL). The three switches share one n-well on the DC rail VNW, so no well junction sits on a switching node. An n-tap in each of the two gaps between the switches, above the collector bar, joins the well to a metal2 rail (VNW) that runs over the devices. The well needs a tap for any switch width, so the taps are placed from the collector bar and the well grows over them where the device is short.

keeper_triple draws three sg13_hv_pmos keepers (0.5 um by 0.5 um) at the same pitch in one n-well on VKEEP, under the PCells' thick oxide. Each drain strip lines up with the upper strip of the switch below it. Every source strip is joined on metal1 to a via landing on its right and on to a metal2 rail (VKEEP), and an n-tap sits in each gap between the keepers. No tap goes right of the last keeper, because the well around it would reach the cascodes' substrate tap. Each gate drops on metal2 to a metal3 track of its own, and the three tracks run across all three columns, so every switch-to-cascode node is crossed by every keeper line alike. The drops all reach the lowest track for the same reason, and only the via2 of each drop differs between the columns.

cascode_triple draws three sg13_hv_nmos under one thick-oxide region at the same pitch. Each source strip lines up with the upper strip of the switch below it, so the unit cell joins switch, keeper and cascode with one straight metal1 strip. Each gate has a pad of its own (GP, GN, GZ), because the gates are switched.

cascode_gates draws the gate switches of the three cascodes, one pair for each path in one n-well on VCAS under one thick-oxide region. P1 (4 um by 0.5 um) connects the gate to VCAS and is driven by the path's own control, so it conducts while the path is on. P2 (1 um by 0.5 um) connects the gate to VKEEP and is driven by the path's keeper line, so it conducts while the path is off. P2 is placed turned through 180 degrees, so the two drains face each other across a 0.5 um gap and meet on a metal1 bridge, which a via stack takes up to metal4 for the gate line. The gate pads of P1 sit below the pairs and those of P2 above them, and the two pSD regions of a pair are joined (pSD.b). The sources land on a VCAS rail and a VKEEP rail on metal2, and an n-tap under the VCAS rail sits in each gap between the pairs. The bridge needs 0.6 um of overlap between the two drains, so P2 is refused below 0.84 um of width.

## Guard ring and dummy edge

guard_ring draws a closed p-tap or n-tap ring around any set of boxes at a clearance that may differ in x and y, and an n-tap ring also gets an n-well over itself and everything inside (0.4 um beyond the ring). A p-tap ring outside an n-well keeps 0.5 um from the well. dummy_edge places dummy copies of a device at an array's pitch past its edge. The guard_ring cell puts one pmos inside an n-tap ring inside a p-tap ring, and the dummy_edge cell is a row of three dummy rppd segments in a p-tap ring.

## Layout rule check

`python -m mamtri.measure.rules GDS ...` reads layouts only and checks that every group of npn13G2 devices and every rppd array has a dummy on each edge and a closed p-tap guard ring. `make test` runs it on every layout in build/gds.

| Term | Meaning in the check |
|---|---|
| Device | An npn13G2 is a TRANS (26/0) shape. An rppd is a PolyRes (128/0) body with the poly heads that touch it |
| Group | Devices of one kind whose outlines lie within 3 um of each other, joined transitively |
| Row, column | Devices of a group whose centres share y (or x) within 0.1 um |
| Dummy | Every metal1 shape inside the device's outline is on a net that reaches a contacted p-tap |
| Closed ring | A contacted p-tap (Activ with pSD, outside NWell) whose merged shape has a hole that holds the whole group |

A group passes when a closed ring holds it, and when the first and last device of each row are dummies. A group of two or more rows also needs a dummy at each end of every column. Each violation is printed with the group's and the device's location in the cell's own um.

| Line | Meaning | Exit status |
|---|---|---|
| PASS | Every group has its ring and edge dummies | 0 |
| FAIL | Followed by one line for each violation | 1 |
| NONE | The layout holds no npn13G2 and no rppd, so nothing was checked | 0 |
| ERROR | A missing, empty or unreadable file, a folder, a layout without a cell or with an empty one, or more than one top cell | 2 |

The check does not look at n-tap rings, at rings around MOS devices or MIM capacitors, or at the metal1 of the ring itself. It does not check that the dummies stand at the array's pitch. A device that carries no TRANS or PolyRes shape is not seen. The planted fault guard_ring_opened (tests/faults/guard_ring_opened.patch) leaves the top side of every ring one grid step short of its right side, and the check must then report "no closed, contacted p-tap ring".
