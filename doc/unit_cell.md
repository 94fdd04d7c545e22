# Unit cell idac_unit

The unit cell sinks one unit current from OUTP, OUTN or DUMP. Twelve npn13G2 devices share one emitter node over an rppd degeneration resistor and set the current from VB. A triple of sg13_lv_pmos switches steers the collector current into one of three paths, and an sg13_hv_nmos cascode on VCAS sits on top of each path. The switch gates swing between VSS (on) and the off level VSW of the switch drivers.

## Devices

| Instance | Device | Size | Count | Nets |
|---|---|---|---|---|
| quad0 to quad2 | npn13G2 | Nx = 1 | 3 x 4 live, 3 x 2 dummies | C = col, B = VB, E = emit |
| degeneration | rppd | w = 2 um, l = 11.6 um a segment | 10 live in series, 2 dummies | emit to VSS |
| switches | sg13_lv_pmos | w = 2 um, l = 0.13 um, ng = 1 | 3 | col to upp, upn, upz; bulk of each on its own upp, upn or upz |
| cascodes | sg13_hv_nmos | w = 2 um, l = 0.45 um, ng = 1 | 3 | upp, upn, upz to OUTP, OUTN, DUMP; gates on VCAS |

The degeneration is 116 um of 2 um wide rppd, about 15.4 kOhm with the contact heads (260 Ohm per square on 57.8 squares, plus 17.5 Ohm a head). Every dummy device has all its terminals on VSS.

Each switch sits in an n-well of its own, tied through a one-contact n-tap to its upper strip (upp, upn or upz). The upper strip is the side towards the cascode and the source while the switch conducts. A shared well on VSW would hold the on switch's bulk at 1.8 V to 2.05 V while its gate sits at VSS, beyond the 1.65 V that the SG13G2 Process Specification allows an sg13_lv device (VGS <= 1.65 V at 125 C, sections 2.1 to 2.3). With the bulk on the source, gate to bulk is the switch's own VGS.

The cost is the well's junction to the substrate, which now loads the switch-to-cascode node. We keep the well as small as the device allows: the PCell's own well grown upwards over the n-tap, 1.43 um x 3.24 um. The n-tap sits on the upper strip in the gap below the cascode, so the node gains no strip length. Wells on different nets keep 1.8 um of p-well between them (NW.b1), which sets the column pitch to 3.25 um. The sizes are a starting point, and the benches of the next issue set them.

## Ports

| Port | Layer | Function |
|---|---|---|
| OUTP, OUTN | metal2 | Differential outputs, current sinks |
| DUMP | metal2 | Dump node for the zero state |
| SWP_N, SWN_N, SWZ_N | metal2 | Switch controls, low = on |
| VB | metal2 | npn base line |
| VCAS | metal2 | Cascode gate line |
| VSS | metal1 | Guard rings, substrate, RE return |

The port order of the netlist is the order of this table.

## Floorplan

The cell is 43.65 um x 58.80 um (printed by `make`). From the bottom up:
- the rppd resistor in its own p-tap ring, joined to the quads' rings by three metal1 straps;
- three npn quads, each a row of four live devices between two dummies in a closed p-tap ring, with neighbouring quads sharing one side of their rings;
- the switch triple, each switch in its own n-well with an n-tap on its upper strip;
- the cascode triple under one thick-oxide region, with a p-tap on each side.

Each quad gathers its collectors on a metal2 bus above the devices, its bases on a metal2 bus below, and its emitters on a metal3 bus over the devices. Three trunks join the quads: VB on metal2 at the left, the collector node on metal2 at the right, and the emitter node on metal3 down to the resistor. Each switch's upper strip lines up with its cascode's source strip, so the switch-to-cascode node is one straight metal1 strip. The three output paths are the same drawing at a 3.25 um pitch, and the collector trunk and the VCAS bar join outside the three columns (test_output_paths_identical compares the columns shape by shape on the diffusion, poly, contact, metal1, via1 and metal2 layers).

The placement is computed from each block's bounding box and anchors, so that a change of size needs no new coordinates:
- Neighbouring quads are one ring height less one ring side apart (10.5 um by default).
- The resistor's ring sits 0.6 um below the lowest quad's ring, with PLUS centred under the emitter trunk. Three metal1 straps, 1 um wide, join the two rings, the outer ones 1 um inside the span that both rings cover.
- The VB and collector trunks are 0.6 um wide and run 0.8 um beyond the ends of the quads' buses. The emitter trunk is 1 um wide and starts 0.5 um inside the left end of the emitter buses.
- The switch controls end 0.6 um above the top quad's ring, and the switch triple sits where its collector bar ends on the collector trunk.
- The cascode triple sits where its source strips meet the switches' upper strips.

## Sizes

idac_unit takes four sizes as keyword arguments. The defaults give the cell described here.

| Parameter | Default | Allowed | Sets |
|---|---|---|---|
| quads | 3 | whole number, 1 or more | npn quads, four live npn13G2 each |
| segments | 10 | even whole number, 2 or more | rppd segments of the degeneration, in series |
| switch_width | 2 um | 0.5 um to 10 um on the 5 nm grid | w of each sg13_lv_pmos switch |
| cascode_width | 2 um | 0.5 um to 10 um on the 5 nm grid | w of each sg13_hv_nmos cascode |

Any other value raises a DrawError that names the parameter. Below 0.5 um the switches' collector bar would come closer than M2.b to their gate pads.

## Figures

Area, device count and total wiring capacitance come from the sign-off run `signoff run signoff/idac_unit.toml` of this issue, the wiring capacitance of single nets from `make wiring` (mamtri.extracted on the netlist of `signoff extract`), and the operating point from `make study-unit-op` on the extracted cell.

| Figure | Value | Run |
|---|---|---|
| Area | 2566.6 um2 | sign-off run, idac_unit.area_um2 |
| Devices matched in LVS | 36 (18 npn13G2, 12 rppd, 3 pmos, 3 hv nmos) | sign-off run, lvs |
| Wiring capacitance, whole cell | 90.6 fF | sign-off run, idac_unit.wiring_fF |
| Wiring capacitance of upp, upn, upz | 0.897 fF, 0.888 fF, 0.895 fF | make wiring |
| Wiring capacitance of col | 18.6 fF | make wiring |
| Wiring capacitance of emit | 16.2 fF | make wiring |
| Wiring capacitance of OUTP, OUTN, DUMP | 0.429 fF, 0.424 fF, 0.437 fF | make wiring |
| Unit current at tt, VB = 0.96 V, VCAS = 2.1 V | 18.41 uA | make study-unit-op |
| VB for 20 uA at tt | 0.987 V (interpolated between 0.985 V and 0.990 V) | make study-unit-op |
| V(emit) at 18.41 uA | 0.283 V | make study-unit-op |
| Off-path current into OUTN, switch gate at 1.75 V | 1.26 pA | make study-unit-op |

The switch-to-cascode nodes carry 0.90 fF of wiring. The cascode's source junction (0.68 um2 and 4.68 um in the extracted netlist) comes on top. The switch's own junction on the node is shorted by its bulk tie, and its collector-side junction now lies between col and the node.

The extracted netlist holds no junction for the switch wells, because Magic's SG13G2 extraction rules give the n-well no capacitance. Each well is 4.63 um2 with 9.34 um of edge. The kit's ddnwpsub diode (diodes.lib) of that size gives 6.6 fF at 1.9 V of reverse bias in ngspice (10.3 fF at 0 V), and 3.5 fF of it is a corner term that the model adds whatever the size. That model is characterised on an isolation box and not on a plain n-well, so we take the figure as an estimate only. It is large against the 4 fF target, so the benches must add the well junction to each node by hand, and the settle bench of the next issue measures the total.

As a hand check of the wiring figure we take upp with the coefficients of the kit's Magic extraction rules. The 1.6 um of metal1 strip over field gives 9 aF of area and 127 aF of fringe. The strip couples sideways to the switch's other strip (196 aF over 2 um at 0.35 um), to the cascode's drain strip (94 aF), to the cascode gate pad (67 aF) and to the collector landing (37 aF), and metal2 crossings add about 5 aF. That is 0.54 fF, and 0.85 fF if the strip's fringe over its own diffusion (8 um of edge) counts as over field. The 0.78 fF extracted with the three switches in one well on VSW lay between the two, and half or twice it would not.

With the well on upp, what lies over the well now counts on upp. The gate poly and pad outside the diffusion give 86 aF to SWP_N (17 aF before), and the collector bar adds 47 aF to col. The rest is 28 aF more to VCAS near the n-tap and 42 aF more to VSS. These replace the 80 aF that the strip had to the VSW well and bring upp from 0.78 fF to 0.90 fF.

As a hand check of the operating point, 10 segments of 11.6 um on 2.006 um of effective width give 15.04 kOhm, and 20 heads add 0.35 kOhm. With 15.39 kOhm, 0.283 V at the emitter is 18.41 uA, which equals the collector current that the run printed to within the base current.

## Emitter routes

Magic extracts no wire resistance on nets that reach an npn13G2, so the extracted cell holds the capacitance of the emitter routes but not their resistance. We estimate it by hand from the kit's Magic extraction rules (metal3 at 88 mOhm per square, 9 Ohm per via):

| Part | Resistance |
|---|---|
| Via1 under each emitter, 8 in parallel | 1.1 Ohm |
| Via2 stack on each emitter, 4 in parallel | 2.3 Ohm |
| Metal3 bus, 1 um wide, per 6.6 um device pitch | 0.58 Ohm |
| Metal3 trunk, 1 um wide, per 10.5 um quad pitch | 0.92 Ohm |

The farthest device sees about 1.7 Ohm of bus and 1.8 Ohm of trunk more than the nearest. With 1.7 uA a device and so 64 uS of gm, 3.5 Ohm moves that device's share by 0.02%, and the shared route to RE is about 2 Ohm against 15.4 kOhm. The emitter routes inside one cell are therefore not a mismatch term. The routes between cells of the array are, and they are drawn and estimated with the array.

## Settle map

The settle bench was swept on the extracted cell over the control skew (a 100 ps gap to a 100 ps overlap in 25 ps steps), the control edge time (50 ps, 100 ps, 150 ps and 250 ps) and a fixed VSW of 1.75 V and 2.0 V, at tt, ss_hot and ff_hot. `make study-settle-map` runs the 216 simulations and writes doc/settle_map.md, which holds every figure and the skew windows at each edge time. It took 33 minutes on six cores.

The cell meets the 1.2 ns settle row only in a narrow band of overlap, and the band moves with the edge time. The best overlap is about +25 ps at 50 ps edges, +50 ps at 100 ps, +75 ps at 150 ps and +100 ps or more at 250 ps. On either side of the best overlap the worst edge rises steeply, often by several tenths of a nanosecond within one 25 ps step.

With the three corners taken together, the switch driver must deliver the following timing:
- For 1.2 ns at VSW = 1.75 V, an overlap of +25 ps with edges of 50 ps to 100 ps, or an overlap of 0 to +25 ps with 50 ps edges.
- For 0.9 ns at VSW = 1.75 V, an overlap of +25 ps with 50 ps edges, which is the only point of the grid.
- For 1.2 ns at VSW = 2.0 V, 0 to +25 ps at 50 ps edges, a single skew at 100 ps and 150 ps edges, and nothing at 250 ps.
- For 0.9 ns at VSW = 2.0 V, nothing, because tt never gets below 0.93 ns.

No skew of the sweep meets 1.2 ns at ss_hot with 250 ps edges. The higher VSW raises the best figure at tt by 0.05 ns to 0.2 ns and narrows the windows at tt and ss_hot, which favours the low end of the switch rail's range.

A gap is never good. A gap of 50 ps or more with 50 ps edges, and of 100 ps with 100 ps edges, leaves the outputs unsettled at the end of the 5 ns state, with the unit current still up to 17% low. The driver must therefore guarantee an overlap at every corner, and not only a small skew.

Notes on the map:
- The grid step of 25 ps is coarse against these windows, and several windows are a single grid point. A finer sweep around the best overlap is needed before the driver's timing limits are written.
- Some points settle in under 0.2 ns (ss_hot and ff_hot near the best overlap), where the switching transient happens to stay inside the 1% band. These points are narrow and are not a design target.
- The controls are ideal ramps between VSS and VSW. The driven row of the specification takes the extracted switch drivers in their place once they are built.

## Operating window

The bench bias takes a `vcas_shift` parameter that moves the VCAS of the cells while the replica, and with it VB and VSW, stays on the servo point. `make study-window` runs the states and rout benches with shifts of -25 mV, 0 and +25 mV at all five corners and writes doc/window.md. It took 1.5 minutes on six cores.

At the servo point the cell's own collector sits 99 mV to 114 mV below VB, close to the 0.1 V that the servo sets on the replica. A 25 mV shift of VCAS moves this by about 22 mV. Over the whole window:
- Rout stays above 1.6 GOhm and the largest VCE stays below 1.15 V (ss_cold, +25 mV), well inside their rows.
- The largest sg13_lv voltage is 1.354 V (ff_cold, -25 mV), 0.3 V below the limit.
- VSW above the off nodes falls by up to 61 mV at +25 mV, because VSW follows the replica while the off nodes follow the cell's own VCAS. The least is 262 mV at ff_cold.
- The DC zero-state current stays below 0.0011% of the unit current.

The transient zero-state figure misses the 0.01% row at ss_hot and ff_hot at every shift (0.026% to 0.028%). It is the mean current of the turn-off tail and hardly moves with VCAS, so a different VCAS setting will not fix that row.
