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

Area, device count and total wiring capacitance come from the sign-off run `signoff run signoff/idac_unit.toml` of this issue, the wiring capacitance of single nets from `make wiring` (mamtri.measure.wiring on the netlist of `signoff extract`), and the operating point from `make study-unit-op` on the extracted cell.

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

The extracted netlist holds no junction for the switch wells, because Magic's SG13G2 extraction rules give the n-well no capacitance. Each well is 4.63 um2 with 9.34 um of edge. The kit's ddnwpsub diode (diodes.lib) of that size gives 6.6 fF at 1.9 V of reverse bias in ngspice (10.3 fF at 0 V), and 3.5 fF of it is a corner term that the model adds whatever the size. That model is characterised on an isolation box and not on a plain n-well, so we take the figure as an estimate only. It is large against the 4 fF target. `make study-wells-settle` and `make study-wells-states` rerun the settle and states benches with that junction added by hand to each node (see Switch n-well junction below).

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

## Benches

The benches in benches/idac_unit/ are plain ngspice decks that `signoff run signoff/idac_unit.toml` runs on the extracted cell at the five corners. Every bench feeds OUTP and OUTN from vcm (1.65 V) through 0 V sense sources and DUMP from its own vcm source through 50 Ohm. Each prints dump_mv, the largest distance of DUMP from vcm, which an own row of the configuration holds to 50 mV.

| Bench | Cells | Method | Figures |
|---|---|---|---|
| states | one | Operating points in +1, -1 and 0, with IREF off in 0 and in +1, a power-up ramp (VHV over 10 us, IREF from 2 us to 12 us, 40 us in all) and two turn-off transients (+1 to 0 and -1 to 0 at 5 ns) | i_zero_pct, vce_max, lv_vmax |
| rout | one | OUTP swept to 1.35 V, 1.65 V and 1.95 V in +1, then OUTN in -1; the smallest of the four chord resistances | rout_mohm |
| noise | one, and a second copy on a quiet VB | .noise at 1 MHz of the current into OUTP in +1 | in_1mhz_pa, in_cell_pa |
| settle | one | 0, +1, -1, 0, -1, +1, 0 with 5 ns per state, 50 ps edges, 50% points aligned, method=gear and a 2 ps maximum step | t_settle_ns, q_asym_pct, lv_vmax |
| mismatch | twenty, each in +1 into its own OUTP | Operating point of each of 40 Monte Carlo samples at tt | sigma_pct |

The figures follow the Verification section of the plan:
- i_zero_pct is the larger of the DC value (the larger current into OUTP or OUTN with the cell in 0) and the transient value (the mean current into the output that was left, from 1.2 ns to 62.5 ns after the edge, for both edges), as a share of the +1 current.
- vce_max is the largest VCE of the cell's and the replica's npn13G2 over every operating point and the whole ramp.
- t_settle_ns is the last time either output current leaves 1% of the unit current around its settled value, counted from the 50% point of the incoming control, worst over the six edges. The settled value is the mean over the last 0.5 ns before any control moves again. mamtri.measure.settling measures it from the waveform after each run and also counts a step of more than the band between two points as unsettled, so ringing never reads as settled.
- q_asym_pct is the difference of the 0 to +1 and 0 to -1 transition charges (from 0.5 ns before the edge to Tsub after it, against an ideal step) as a share of I Tsub.
- sigma_pct is the RMS deviation of the twenty cells' currents from their mean, as a share of the mean, within each sample. Every one of the 40 samples must hold.
- lv_vmax comes from mamtri.measure.voltages (doc/checks.md) after each states and settle run. It reads every operating point, every point of the ramp and the settle bench's six edges on a 10 ps grid, and takes the largest voltage across any terminal pair of any sg13_lv device. Two own rows (lv_voltage and lv_voltage_edges) hold it to the 1.65 V of the SG13G2 Process Specification (sections 2.1 to 2.3).

### Bench bias

The bias block is not built yet, so the benches carry a bias of their own (benches/idac_unit/bias.inc):
- IREF (20 uA) comes through an sg13_hv_pmos mirror from VHV and enters a second extracted cell, the replica, at its OUTN with the replica held in -1. An ideal current source there pushed the replica drain above VHV at ss_cold and latched the loop with the replica npn saturated (the start-up trap of the second review, case 1).
- An sg13_hv_nmos follower with its gate on the replica drain closes the loop and drives the replica's VB. A second, matched follower drives the cells' VB from the same gate through a 1 MOhm, 5 pF filter.
- VCAS is VB plus an offset that a behavioural integrator moves until the replica collector sits 0.1 V below VB. It starts from VB + 1.2 V, so VCAS follows VB while the bias starts. This servo is the only behavioural part besides the switch rail, and it stands in the benches only.
- VSW is the higher of the replica's two off switch-to-cascode nodes plus 0.3 V. The states bench prints vsw_margin_mv, the distance from VSW to the cell's highest off node, which came out at 300 mV to 345 mV.
- The control inputs are VDD logic levels, turned into the VSS / VSW swing by an ideal level shifter that stands in for the switch drivers.

The replica takes OUTN so that the planted dump_shorted fault, which moves the dump drain onto OUTP, leaves it unharmed. With the replica on OUTP the IREF-off points of the patched cell had no solution at ff_cold, and a voided run is no catch.

## Figures over corners

From `signoff run signoff/idac_unit.toml` on commit 133614d (the cell with one n-well per switch), on the extracted cell with the bench bias. The mismatch row runs 40 samples at tt. The run on commit 7241747 gave the same figures to within 0.05%.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| settle, t_settle_ns (ns) | 1.2 max | 0.933 | 0.904 | 0.945 | 0.777 | 0.764 | met without the well junctions, see below |
| zero_state, i_zero_pct (%) | 0.01 max | 0.00023 | 7.5e-7 | 0.0263 | 1.6e-6 | 0.0274 | missed at ss_hot and ff_hot |
| rout, rout_mohm (MOhm) | 5 min | 3076 | 3958 | 1788 | 3697 | 1878 | met |
| noise, in_1mhz_pa (pA/rtHz) | 2 max | 1.333 | 1.135 | 1.437 | 1.253 | 1.580 | met |
| vce, vce_max (V) | 1.5 max | 0.873 | 1.123 | 0.723 | 0.927 | 0.587 | met |
| asym, q_asym_pct (%, stretch) | 2 max | 1.20 | 1.15 | 0.59 | 1.53 | 0.53 | met |
| mismatch, sigma_pct (%) | 0.5 max, every sample | 0.164 to 0.333 over 40 samples, worst in sample 34 | | | | | met |
| lv_voltage, lv_vmax (V), own row | 1.65 max | 1.151 | 1.207 | 0.922 | 1.332 | 0.884 | met |
| lv_voltage_edges, lv_vmax of the settle bench (V), own row | 1.65 max | 1.162 | 1.220 | 0.931 | 1.344 | 0.891 | met |
| bench_unit_states, i_unit_ua (uA), own row | 19 to 21 | 20.03 | 19.89 | 19.96 | 20.10 | 20.14 | met, and the same in the noise and settle benches |
| dump_feed_states, dump_mv (mV), own row | 50 max | 2.30 | 2.33 | 2.37 | 2.23 | 2.26 | met |
| dump_feed_settle, dump_mv (mV), own row | 50 max | 1.22 | 1.27 | 1.19 | 1.48 | 1.20 | met |

DUMP stays within 1e-5 mV of vcm in the rout, noise and mismatch benches, where no cell is in 0. settle_driven is not measured, because the driven bench needs the switch driver.

Other figures that the same run printed:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Unit current in +1 (uA) | 20.03 | 19.89 | 19.96 | 20.10 | 20.14 |
| Zero-state current, DC value (%) | 3.2e-9 | 2.5e-9 | 0.00061 | 1.1e-9 | 0.00097 |
| Zero-state current, transient value (%) | 0.00023 | 7.5e-7 | 0.0263 | 1.6e-6 | 0.0274 |
| VSW above the highest off node (mV) | 306 | 345 | 300 | 318 | 300 |
| Noise of the cell alone on a quiet VB (pA/rtHz) | 0.981 | 0.844 | 1.061 | 0.919 | 1.147 |

The zero-state row fails on the turn-off tail, as the review's finding 21 foresaw. At ss_hot the +1 to 0 step leaves 29 nA flowing into OUTP 0.5 ns after the edge, 18 nA at 3 ns and 5.1 nA at 20 ns, and the mean from 1.2 ns to 62.5 ns is 5.2 nA (0.026%). The DC value is six hundred times smaller. The off node recharges through its cascode from the output, and the next issue restores it from the bias instead.

The bench bias adds 0.35 pA/rtHz to 0.43 pA/rtHz to the noise figure, mostly the flicker noise of the second follower (0.78 pA/rtHz of the 1.33 pA/rtHz at tt in a run with per-device contributions). That is a property of the bench bias, whose follower runs at 20 uA and is no design for noise, and the bias block has its own VB noise target.

## Hand checks

**Noise.** Degeneration divides the npn shot noise by 1 + gm RE, so the cell's output noise at 1 MHz is close to the thermal noise of RE. At tt RE is 15.39 kOhm (see above) and gm RE is 20 uA / 25.9 mV x 15.39 kOhm = 11.9:
- RE: sqrt(4kT / RE) = 1.037 pA/rtHz, times gm RE / (1 + gm RE) = 0.922, gives 0.956 pA/rtHz;
- collector shot noise: sqrt(2 q 20 uA) = 2.53 pA/rtHz, divided by 12.9, gives 0.196 pA/rtHz;
- together 0.976 pA/rtHz, against 0.981 pA/rtHz for the cell alone in the noise bench at tt.

The per-device listing of that run gives each of the ten rppd segments 0.298 pA/rtHz, which sums to 0.943 pA/rtHz, next to the 0.956 pA/rtHz above.

**Settling tail.** After the incoming switch turns on, the collector node recovers through the on switch and the cascode. From a one-device ngspice run at the tt operating point of the settle bench (VCAS 1.940 V, upp 0.925 V, col 0.878 V, OUTP 1.65 V), the cascode has gm = 156 uS at 20 uA, and the switch conducts with 1.5 kOhm. With about 20% more for the body effect, the node sees 1.5 kOhm + 1 / (1.2 x 156 uS) = 6.8 kOhm. With the 55 fF that the plan estimates for the collector node (twelve collectors, the switch drains and 18.6 fF of wiring), the time constant is 0.38 ns. A fit of the slowest edge of the tt run (-1 to +1, OUTP) gives 0.45 ns between 0.4 ns and 0.9 ns after the edge, and 0.53 ns to 0.70 ns earlier, where the incoming node's charge is still flowing. The hand figure is 15% to 45% short, which fits a collector capacitance nearer 65 fF.

## Switch n-well junction

The extracted netlist holds no junction for the switch wells (see Figures above), so the sign-off figures leave out a capacitance of several fF on each switch-to-cascode node. `make study-wells-settle` and `make study-wells-states` (studies/with_wells.sh) rerun the settle and states benches with the kit's ddnwpsub junction at the drawn well size (1.43 um x 3.24 um) added to upp, upn and upz of the extracted cell. From the runs on commit 7241747:

| Corner | t_settle_ns, signoff | t_settle_ns, with the wells | q_asym_pct, with the wells | i_zero_pct, with the wells |
|---|---|---|---|---|
| tt | 0.933 | 1.700 | 3.80 | 0.101 |
| ss_cold | 0.904 | 1.344 | 2.81 | no solution |
| ss_hot | 0.945 | 2.416 | 3.30 | 0.140 |
| ff_cold | 0.777 | 1.159 | 2.83 | 0.072 |
| ff_hot | 0.764 | 2.058 | 3.16 | 0.138 |

With the junction, settling fails at four corners and the turn-off tail grows about fivefold, because each node holds more charge to dump at turn-on and to recharge after turn-off. At ss_cold the IREF-off operating point of the states bench found no solution with the added diodes. ddnwpsub is characterised on an isolation box and adds a fixed corner term of 3.5 fF, so these figures are an upper estimate. They are the reason the settle row stays pending with a 'tool:' reason although signoff finds it met.

## Attempts

| # | Change | Run | Result |
|---|---|---|---|
| 1 | Three switches in one n-well on VSW (the cell as first drawn) | states bench at tt, ss_hot, ff_hot with the bench bias and its VSW from the replica's off nodes | VSW ran away to 3.7 V, because the off node follows the well through the p+ junction and the well is VSW. With VSW fixed at 1.9 V, the on switch has VSS on its gate and 1.9 V on its bulk, beyond the 1.65 V of the SG13G2 Process Specification. Any VSW that keeps the off switch off (0.3 V above an off node at 1.5 V to 1.8 V) breaks that limit with the gate at VSS |
| 2 | One n-well per switch, tied to its own upper node (commit 9b14170) | sign-off run on commit 7241747, table above | lv_vmax at most 1.33 V. Every row but zero_state is met on the extracted cell, but the well junction that Magic does not extract puts settling at 1.16 ns to 2.42 ns in the stand-in study |

The keeper of the next issue holds each off node from the bias, a little below its float level. With the off nodes held there, VSW can come down and the switches could share a well on VSW again within 1.65 V, which would take the well junction off the switch-to-cascode nodes.

## Settle map

The settle bench was swept on the extracted cell over the control skew (a 100 ps gap to a 100 ps overlap in 25 ps steps), the control edge time (50 ps, 100 ps, 150 ps and 250 ps) and a fixed VSW of 1.75 V and 2.0 V, at tt, ss_hot and ff_hot. `make study-settle-map` runs the 216 simulations and writes doc/settle_map.md, which holds every figure and the skew windows at each edge time. The map there comes from the run on commit 133614d (`make study-settle-map STUDY_JOBS=6`, 32 minutes). The extracted cell of that run has no switch n-well junctions (see Switch n-well junction), so every figure of the map is optimistic, and the next issue maps the changed cell again.

The cell meets the 1.2 ns settle row only in a narrow band of overlap, and the band moves with the edge time. The best overlap is about +25 ps at 50 ps edges, +50 ps at 100 ps, +75 ps at 150 ps and +100 ps or more at 250 ps. On either side of the best overlap the worst edge rises steeply, often by several tenths of a nanosecond within one 25 ps step.

With the three corners taken together, the switch driver must deliver the following timing:
- For 1.2 ns at VSW = 1.75 V, an overlap of +25 ps with edges of 50 ps to 100 ps, or an overlap of 0 to +25 ps with 50 ps edges.
- For 0.9 ns at VSW = 1.75 V, an overlap of +25 ps with 50 ps edges, which is the only point of the grid.
- For 1.2 ns at VSW = 2.0 V, 0 to +25 ps at 50 ps edges, a single skew at 100 ps and 150 ps edges, and nothing at 250 ps.
- For 0.9 ns at VSW = 2.0 V, nothing, because tt never gets below 0.93 ns.

No skew of the sweep meets 1.2 ns at ss_hot with 250 ps edges. The higher VSW raises the best figure at tt by 0.05 ns to 0.2 ns and narrows the windows at tt and ss_hot, which favours the low end of the switch rail's range.

A gap is never good. With 50 ps edges a gap of 25 ps to 100 ps takes 1.16 ns to 1.48 ns at tt and 1.47 ns to 2.06 ns at ss_hot, because the npn pulls the collector down while both paths are off. The driver must therefore guarantee an overlap at every corner, and not only a small skew.

Notes on the map:
- A first run of the map read every gap longer than the edge as unsettled for the whole state. The settling measure then took the settled value from the moment when both controls rested off. mamtri.measure.settling now takes a state's rest only where one control is low, with tests for both a gap and an overlap longer than the edge.
- The grid step of 25 ps is coarse against these windows, and several windows are a single grid point. A finer sweep around the best overlap is needed before the driver's timing limits are written.
- Some points settle in under 0.2 ns (ss_hot and ff_hot near the best overlap), where the switching transient happens to stay inside the 1% band. These points are narrow and are not a design target.
- The controls are ideal ramps between VSS and VSW. The driven row of the specification takes the extracted switch drivers in their place once they are built.

## Operating window

The bench bias takes a `vcas_shift` parameter that moves the VCAS of the cells while the replica, and with it VB and VSW, stays on the servo point. `make study-window` runs the states and rout benches with shifts of -25 mV, 0 and +25 mV at all five corners and writes doc/window.md. The table there comes from the run on commit e8fa577 (`make study-window STUDY_JOBS=2`, 3.6 minutes).

At the servo point the cell's own collector sits 99 mV to 114 mV below VB, close to the 0.1 V that the servo sets on the replica. A 25 mV shift of VCAS moves this by about 22 mV. Over the whole window:
- Rout stays above 1.6 GOhm and the largest VCE stays below 1.15 V (ss_cold, +25 mV), well inside their rows.
- The largest sg13_lv voltage is 1.353 V (ff_cold, -25 mV), 0.3 V below the limit.
- VSW above the off nodes falls by up to 61 mV at +25 mV, because VSW follows the replica while the off nodes follow the cell's own VCAS. The least is 262 mV at ff_cold.
- The DC zero-state current stays below 0.0011% of the unit current.

The transient zero-state figure misses the 0.01% row at ss_hot and ff_hot at every shift (0.026% to 0.028%). It is the mean current of the turn-off tail and hardly moves with VCAS, so a different VCAS setting will not fix that row.
