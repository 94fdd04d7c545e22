# Unit cell idac_unit

The unit cell sinks one unit current from OUTP, OUTN or DUMP. Twelve npn13G2 devices share one emitter node over an rppd degeneration resistor and set the current from VB. An npn13G2 in common base, the sink cascode, passes that current from the collector node col to a small node sw. A triple of sg13_lv_pmos switches steers it from sw into one of three paths, and an sg13_hv_nmos cascode sits on top of each path. Each cascode's gate is switched: a pair of sg13_hv_pmos puts it on VCAS while its path is on and on VKEEP while its path is off. Each switch-to-cascode node (upp, upn, upz) has a keeper, an sg13_hv_pmos that holds the node at VKEEP while its path is off. The switch gates swing between VSS (on) and the off level VSW of the switch drivers, and each keeper's gate line is the complement of its switch's control.

The sink cascode keeps the large collector node (twelve collectors and 18 fF of wiring) quiet and leaves the switches a node of about 14 fF, so the cell settles through a time constant of about 0.13 ns instead of the 0.45 ns that col gave. The keepers restore an off node from the bias rather than through its cascode from the output, which ends the turn-off tail. The switches share one n-well on the DC rail VNW, so no well junction sits on a switching node. An off cascode has VKEEP on its gate and on its source, so it stays off whichever of its terminals is lower, and the outputs can sit anywhere from 1.35 V to 1.95 V (see Output range).

## Devices

| Instance | Device | Size | Count | Nets |
|---|---|---|---|---|
| quad0 to quad2 | npn13G2 | Nx = 1 | 3 x 4 live, 3 x 2 dummies | C = col, B = VB, E = emit |
| sink_cascode | npn13G2 | Nx = 1 | 1 live, 2 dummies | C = sw, B = VCB, E = col |
| degeneration | rppd | w = 2 um, l = 11.6 um a segment | 10 live in series, 2 dummies | emit to VSS |
| switches | sg13_lv_pmos | w = 2 um, l = 0.13 um, ng = 1 | 3 | sw to upp, upn, upz; gates SWP_N, SWN_N, SWZ_N; bulk on VNW |
| keepers | sg13_hv_pmos | w = 0.5 um, l = 0.5 um, ng = 1 | 3 | upp, upn, upz to VKEEP; gates SWP, SWN, SWZ; bulk on VKEEP |
| cascodes | sg13_hv_nmos | w = 2 um, l = 0.45 um, ng = 1 | 3 | upp, upn, upz to OUTP, OUTN, DUMP; gates gp, gn, gz |
| gates, P1 | sg13_hv_pmos | w = 4 um, l = 0.5 um, ng = 1 | 3 | VCAS to gp, gn, gz; gates SWP_N, SWN_N, SWZ_N; bulk on VCAS |
| gates, P2 | sg13_hv_pmos | w = 1 um, l = 0.5 um, ng = 1 | 3 | VKEEP to gp, gn, gz; gates SWP, SWN, SWZ; bulk on VCAS |

The degeneration is 116 um of 2 um wide rppd, about 15.4 kOhm with the contact heads (260 Ohm per square on 57.8 squares, plus 17.5 Ohm a head). Every dummy device has all its terminals on VSS. The twelve sink devices stay separate instances, because the kit models npn13G2 mismatch as 10% of IS for each instance whatever its size.

The switch well sits on VNW. With the on switch's gate at VSS, VNW must stay at or below the 1.65 V that the SG13G2 Process Specification allows an sg13_lv device (VGS <= 1.65 V at 125 C, sections 2.1 to 2.3). At the hot corners it must also stay no more than 0.3 V below the highest off node, which the keepers hold at VKEEP, or the off switch's drain is forward-biased into the well. The keepers sit in a well of their own on VKEEP. An sg13_hv_pmos takes VSW on its gate against VKEEP and the node without coming near its own 3.3 V limit, which an sg13_lv keeper could not.

The gate switches of the cascodes sit in one well on VCAS, the highest of their terminals at rest. P1 is driven by its path's control and P2 by its keeper line, so neither needs a driver of its own. Because the lines swing only up to VSW, which lies 0.06 V (ff_cold) to 0.26 V (ss_hot) below VCAS in the bench bias, the off P1 and the on path's P2 are held just below threshold and not hard off. P1 sets the speed of the incoming gate's rise from VKEEP to VCAS. It is 4 um wide, where the settle figure stops improving: the settle deck at ss_hot on the extracted netlist of the cell with 2 um devices, with only P1's width and junctions changed, gave 0.874 ns, 0.687 ns, 0.441 ns and 0.436 ns for 2 um, 3 um, 4 um and 5 um. 0.5 um is the length at which the SG13G2 Process Specification rates an sg13_hv_pmos for 3.3 V, since the on P1 has VCAS (up to 2.3 V) from gate to source. As P1 turns off, the outgoing gate overshoots VCAS through P1's gate-drain capacitance, and the largest voltage across any hv device of the cell, 2.69 V from gate to bulk of an output cascode at ss_cold over the settle edges, comes from that overshoot. For that moment the p+ drains of the outgoing pair sit above their well, by 0.34 V at ss_hot in the rerun described under Hand checks.

## Ports

| Port | Layer | Function |
|---|---|---|
| OUTP, OUTN | metal2 | Differential outputs, current sinks |
| DUMP | metal2 | Dump node for the zero state |
| SWP_N, SWN_N, SWZ_N | metal2 | Switch controls, low = on |
| SWP, SWN, SWZ | metal3 | Keeper gate lines, the complements of the switch controls |
| VB | metal2 | npn base line |
| VCB | metal2 | Base line of the sink cascode |
| VCAS | metal2 | Gate level of an on cascode, through its gate switch, and the gate switches' well; supplies the charge of each incoming cascode gate |
| VKEEP | metal2 | Keeper rail for the off switch-to-cascode nodes, and gate level of an off cascode |
| VNW | metal2 | Switch n-well rail |
| VSS | metal1 | Guard rings, substrate, RE return |

The port order of the netlist is the order of this table.

## Floorplan

The cell is 43.65 um x 73.93 um (printed by `make`). From the bottom up:
- the rppd resistor in its own p-tap ring, joined to the quads' rings by three metal1 straps;
- three npn quads, each a row of four live devices between two dummies in a closed p-tap ring, with neighbouring quads sharing one side of their rings;
- the sink cascode's row, one live npn13G2 between two dummies in a p-tap ring of its own, 0.6 um above the top quad's ring and joined to it by two metal1 straps (its ring contacts would not line up with the quad's on a shared side);
- the switch triple in its VNW well;
- the keeper triple in its VKEEP well, 1.8 um (NW.b1) above the switch well;
- the cascode triple under one thick-oxide region, 0.86 um (TGO.e) above the keepers' thick oxide, with a p-tap on each side;
- left of the switches and keepers, the cascode gate switches in their VCAS well, 1.8 um (NW.b1) from the switch well, in the space that the quads leave above the sink cascode's row.

Each quad gathers its collectors on a metal2 bus above the devices, its bases on a metal2 bus below, and its emitters on a metal3 bus over the devices. VB runs on a metal2 trunk at the left and the emitter node on a metal3 trunk down to the resistor. The collector trunk rises on metal2 at the right of the quads, between the sink cascode and its right dummy, and meets the cascode's emitter bus through a short metal3 run. A 1 um metal2 riser takes sw from the cascode's collector bus to the right end of the switches' collector bar, outside the three output columns. VCB leaves on the cascode's base bus to the left.

Each switch-to-cascode node is one straight metal1 strip from the switch's upper strip through its keeper's drain to its cascode's source. The keeper gate lines run on metal3 tracks across all three columns, so every node is crossed by all three lines alike. The three output columns are the same drawing at a 3.25 um pitch up to metal2, and only the via2 of each keeper gate differs (test_output_paths_identical compares the columns shape by shape).

Each gate pair of P1 and P2 meets its cascode's gate through a metal4 riser, a metal5 track and a metal3 drop from the cascode's gate pad. The three metal5 tracks run from the leftmost riser to the rightmost pad, so the three gate lines have the same length, and the dump path's track lies between the other two, so gp and gn each have one neighbour, the same one. The tracks are spread over the 2.8 um between the keeper lines and the cascodes' gate pads, because an incoming gate rises while the outgoing one falls, which doubles the coupling between neighbours. The switch controls reach P1 on three metal3 tracks under the switches, to which the switch control stubs reach down over the top of the sink cascode's ring, and the keeper lines reach P2 where their tracks run on to the left. VKEEP reaches the pairs through a metal2 jog beside their well.

The placement is computed from each block's bounding box and anchors, so that a change of size needs no new coordinates.

## Sizes

idac_unit takes four sizes as keyword arguments. The defaults give the cell described here. The sink cascode, the keepers and the gate switches have fixed sizes.

| Parameter | Default | Allowed | Sets |
|---|---|---|---|
| quads | 3 | whole number, 1 or more | npn quads, four live npn13G2 each |
| segments | 10 | even whole number, 2 or more | rppd segments of the degeneration, in series |
| switch_width | 2 um | 0.5 um to 10 um on the 5 nm grid | w of each sg13_lv_pmos switch |
| cascode_width | 2 um | 0.5 um to 10 um on the 5 nm grid | w of each sg13_hv_nmos cascode |

Any other value raises a DrawError that names the parameter. Below 0.5 um the switches' collector bar would come closer than M2.b to their gate pads.

## Figures

Area, device count and total wiring capacitance come from the sign-off run `signoff run signoff/idac_unit.toml` named under Figures over corners, the wiring capacitance of single nets from `make wiring` (mamtri.measure.wiring on the netlist of `signoff extract`), and the operating point from `make study-unit-op` on the extracted cell with ideal sources (VCB 1.62 V, VCAS 2.1 V, VKEEP 1.61 V, VNW 1.55 V, off level 1.9 V).

| Figure | Value | Run |
|---|---|---|
| Area | 3227.0 um2 | sign-off run, idac_unit.area_um2 |
| Devices matched in LVS | 48 (21 npn13G2, 12 rppd, 3 lv pmos, 3 hv nmos, 9 hv pmos) | sign-off run, lvs |
| Wiring capacitance, whole cell | 131.7 fF | sign-off run, idac_unit.wiring_fF |
| Wiring capacitance of upp, upn, upz | 1.255 fF, 1.253 fF, 1.251 fF | make wiring |
| Wiring capacitance of gp, gn, gz | 4.12 fF, 4.38 fF, 4.92 fF | make wiring |
| Wiring capacitance of sw | 4.93 fF | make wiring |
| Wiring capacitance of col | 18.0 fF | make wiring |
| Wiring capacitance of emit | 16.2 fF | make wiring |
| Wiring capacitance of OUTP, OUTN, DUMP | 0.427 fF, 0.423 fF, 0.432 fF | make wiring |
| Wiring capacitance of SWP, SWN, SWZ | 6.06 fF, 8.78 fF, 5.86 fF | make wiring |
| Wiring capacitance of SWP_N, SWN_N, SWZ_N | 5.72 fF, 5.80 fF, 8.76 fF | make wiring |
| Unit current at tt, VB = 0.96 V | 18.38 uA | make study-unit-op |
| VB for 20 uA at tt | 0.987 V (interpolated between 0.985 V and 0.990 V) | make study-unit-op |
| V(emit), V(col), V(sw) at 18.38 uA | 0.283 V, 0.877 V, 1.043 V | make study-unit-op |
| Off-path current into OUTN, switch gate at 1.9 V, keeper on, cascode gate on VKEEP | 0.0013 pA | make study-unit-op |

The switch-to-cascode nodes carry 1.25 fF of wiring each, equal to 5 aF. The gate lines differ by up to 0.8 fF, because gz lies between the other two and each riser and drop crosses the other tracks at a different place. The middle keeper line carries more wiring than the outer two, and SWZ_N more than the other controls, because of the order of their tracks. These load the drivers, not a switching node.

As a hand check of the operating point, 10 segments of 11.6 um on 2.006 um of effective width give 15.04 kOhm, and 20 heads add 0.35 kOhm. With 15.39 kOhm, 0.283 V at the emitter is 18.41 uA. The run printed 18.38 uA at the output, 0.2% less, which is the base current of the sink devices and that of the sink cascode (0.13% each at tt, see Sink cascode).

## What the extraction leaves out

Magic's extraction rules for the kit give the n-well no junction capacitance. Every well of the cell sits on a DC rail (the switch well on VNW, 20.8 um2, the keeper well on VKEEP, 15.5 um2, and the gate switches' well on VCAS, 41.4 um2), so the missing junctions load the bias's VNW, VKEEP and VCAS lines and no switching node. The bias must count them on those lines. The junctions of the switch, keeper and gate-switch drains to their wells are part of the device models (ad, pd) and are in the extracted netlist.

Magic also extracts no wire resistance on nets that reach an npn13G2, which leaves out the emitter routes (below).

## Emitter routes

The extracted cell holds the capacitance of the emitter routes but not their resistance. We estimate it by hand from the kit's Magic extraction rules (metal3 at 88 mOhm per square, 9 Ohm per via):

| Part | Resistance |
|---|---|
| Via1 under each emitter, 8 in parallel | 1.1 Ohm |
| Via2 stack on each emitter, 4 in parallel | 2.3 Ohm |
| Metal3 bus, 1 um wide, per 6.6 um device pitch | 0.58 Ohm |
| Metal3 trunk, 1 um wide, per 10.5 um quad pitch | 0.92 Ohm |

The farthest device sees about 1.7 Ohm of bus and 1.8 Ohm of trunk more than the nearest. With 1.7 uA a device and so 64 uS of gm, 3.5 Ohm moves that device's share by 0.02%, and the shared route to RE is about 2 Ohm against 15.4 kOhm. The emitter routes inside one cell are therefore not a mismatch term. The routes between cells of the array are, and they are drawn and estimated with the array.

## Benches

The benches in benches/idac_unit/ are plain ngspice decks that `signoff run signoff/idac_unit.toml` runs on the extracted cell at the five corners. Every bench feeds OUTP and OUTN through 0 V sense sources, from vcm (1.65 V) unless the bench moves them over the output range, and DUMP from its own vcm source through 50 Ohm. Each prints dump_mv, the largest distance of DUMP from vcm, which an own row of the configuration holds to 50 mV.

| Bench | Cells | Method | Figures |
|---|---|---|---|
| states | one | Operating points in +1 and -1, in 0 with the outputs at 1.35 V, 1.65 V and 1.95 V, with IREF off in 0 and in +1, a power-up ramp (VHV over 10 us, IREF from 2 us to 12 us, 40 us in all) and two turn-off transients (+1 to 0 and -1 to 0 at 5 ns) at each of the three output levels | i_zero_pct, i_zero_low_pct, i_zero_mid_pct, i_zero_high_pct, vce_max, lv_vmax, cascode_vce_mv, cascode_base_pct |
| rout | one | OUTP swept from 1.35 V to 1.95 V in 10 mV steps in +1 and in 0, then OUTN in -1 and in 0; the on path plus 19 times the off path, as one cell on and 19 in 0 meet on the array's bus | rout_mohm, rout_on_mohm, off_na, cascode_vds_mv |
| noise | one, and a second copy on a quiet VB | .noise at 1 MHz of the current into OUTP in +1 | in_1mhz_pa, in_cell_pa |
| settle | one | 0, +1, -1, 0, -1, +1, 0 with 5 ns per state, 50 ps edges, 50% points aligned, keeper lines break-before-make, method=gear and a 2 ps maximum step | t_settle_ns, q_asym_pct, lv_vmax |
| mismatch | twenty, each in +1 into its own OUTP | Operating point of each of 40 Monte Carlo samples at tt | sigma_pct |

The controls come from VDD logic levels through an ideal level shifter to the VSS / VSW swing, standing in for the switch drivers. Each keeper line is the complement of its own control, timed break-before-make by keep_gap (0 by default) against its own switch: it rises, turning its keeper off, ending keep_gap before its switch starts to turn on, and it falls only keep_gap after its switch is off. In the states bench the same timing applies to the two turn-off transients.

The figures follow the Verification section of the plan:
- i_zero_pct is the largest of the DC values (the larger magnitude of the current into OUTP or OUTN with the cell in 0, in either direction) and the transient values (the magnitude of the mean current into the output that was left, from 1.2 ns to 62.5 ns after the edge, for both edges), with the cell's outputs at 1.35 V, 1.65 V and 1.95 V while DUMP and the replica stay at vcm, as a share of the +1 current. i_zero_low_pct, i_zero_mid_pct and i_zero_high_pct give the same at each output level. The turn-off transients use a 20 ps maximum step. One run of the states deck of commit c21e16c at ss_hot with the 2 ps step of the settle bench read the transient value as 0.000739% against 0.000746% with 20 ps, 1% lower.
- rout_mohm is the smallest of the chords from 1.35 V to 1.65 V and from 1.65 V to 1.95 V and the 20 mV slopes at 1.35 V, 1.65 V and 1.95 V of the on path plus 19 times the off path, on OUTP and on OUTN. rout_on_mohm is the chord from 1.35 V to 1.65 V of the on path alone, off_na the largest off-path current over the sweep and cascode_vds_mv the output cascode's drain-source voltage with the output at 1.35 V.
- vce_max is the largest VCE of the cell's and the replica's npn13G2, the sink cascodes included, over every operating point and the whole ramp.
- cascode_vce_mv is the smallest VCE of the sink cascode (sw minus col) over +1, -1 and 0, and cascode_base_pct its base current in +1, taken from VCB through a sense source, as a share of the unit current.
- t_settle_ns is the last time either output current leaves 1% of the unit current around its settled value, counted from the 50% point of the incoming control, worst over the six edges. mamtri.measure.settling measures it from the waveform after each run. A state rests only while every control and every keeper line sits at a rail and one control is low, and its settled value is the mean over the last 0.5 ns of the longest such stretch, so no keeper edge of the next change enters it. A step of more than the band between two points also counts as unsettled, so ringing never reads as settled.
- q_asym_pct is the difference of the 0 to +1 and 0 to -1 transition charges as a share of I Tsub. Each charge is the integral of the output current from 0.5 ns before the 50% point of the incoming control to Tsub after it, less that of an ideal step at the 50% point from the previous settled level to the new one. The current's integral takes the trapezoids of the sampled waveform with both ends of the window interpolated, and the ideal step is integrated exactly, so the charge does not move with where the 50% point falls between time points.
- sigma_pct is the RMS deviation of the twenty cells' currents from their mean, as a share of the mean, within each sample. Every one of the 40 samples must hold.
- lv_vmax comes from mamtri.measure.voltages (doc/checks.md) after each states and settle run. It reads every operating point, every point of the ramp and the settle bench's six edges on a 10 ps grid, and takes the largest voltage across any terminal pair of any sg13_lv device. Two own rows (lv_voltage and lv_voltage_edges) hold it to the 1.65 V of the SG13G2 Process Specification (sections 2.1 to 2.3). The same check prints hv_vmax and hv_over for the sg13_hv devices against 3.3 V and gates nothing. The devices that it counts over 3.3 V are the bench bias's two followers, whose drains sit on VHV (3.63 V at the ff corners). The cell's own hv devices reach 2.69 V at most, an output cascode's gate to bulk at ss_cold during the settle edges, read from the states and settle runs of the sign-off run at every corner with the same check's functions over the cell's devices alone.

Every bench ties every node to ground through 1 TOhm (rshunt in the spice options of signoff/idac_unit.toml). The dummy npn13G2, every terminal on VSS, leave internal nodes that make the first Jacobian singular, and without that path the operating points of the rout and noise benches were lost at ff_cold and the -1 point of the cell with the planted dump short at ff_cold. The 1 TOhm adds 1.65 pA to an output's reading (8e-6% of a unit), lowers a 4 GOhm chord by 0.4% and adds 0.13 fA/rtHz of noise. The mismatch deck also starts with gmin stepping (noopiter), because plain Newton on 21 cells spends half a minute on the singular start. The states deck keeps plain Newton, because starting with gmin stepping took its power-up ramp at ss_cold into a state with 1.72 V across the replica's on switch (see Power-up below).

### Bench bias

The bias block is not built yet, so the benches carry a bias of their own (benches/idac_unit/bias.inc). It delivers every line of the cell the way the bias plan will:
- IREF (20 uA) comes through an sg13_hv_pmos mirror from VHV and enters a second extracted cell, the replica, at its OUTN with the replica held in -1. The replica is a whole cell, so its switch well sits on VNW like the cells' and its on switch shares their body effect.
- An sg13_hv_nmos follower with its gate on the replica drain closes the loop and drives the replica's VB. A second, matched follower drives the cells' VB from the same gate through a 1 MOhm, 5 pF filter.
- VCB is VB plus an offset that a behavioural integrator moves until the replica's collector sits 0.1 V (margin) below VB.
- VCAS is VB plus an offset that a second integrator moves until the replica's sw sits 0.15 V (sw_above) above its collector, so the sink cascode keeps its VCE.
- VKEEP is VB + 0.65 V (keep_above), the rule of the planning runs, held to at most VNW + 0.3 V as the bias's start-up rule asks.
- VNW is 1.55 V (vnw), inside its window at every corner. With vnw_below_keep set it sits that far below VB + 0.65 V instead, the bottom of the window.
- VSW is the higher of the replica's two off switch-to-cascode nodes, which its keepers hold at VKEEP, plus 0.3 V.
- VCB, VCAS and VKEEP each reach the cells through 5 kOhm and 2 pF to ground, the output resistance of an hv nmos follower at about 20 uA (1/gm) and the decoupling of a line. This is the source impedance for one cell. Every change of state charges one cascode gate from VCAS and empties one into VKEEP, so the array's shared lines must meet the Bias section of the architecture plan instead: VCAS held within 5 mV, at most 0.7 kOhm from the VCAS servo to the farthest cell and 10 Ohm from its decoupling, or about 1 pF in each cell, because twenty gates charging at once draw about 1 mA. A resistor from a source holds VKEEP both ways, sourcing the turn-off charge and sinking the keepers' static return.
- The control inputs are VDD logic levels, turned into the VSS / VSW swing by an ideal level shifter that stands in for the switch drivers.

The two integrators leak to a DC gain of 100, so each target is held within a few mV (VB - V(col) 98.8 mV to 100.9 mV over the corners). With a gain of 1e4 the operating point of the noise bench was lost at tt and ff_hot. On the cell of commit c21e16c, before the cascode gates were switched, the lines' source impedance hardly moved the figures: a settle run with 1 Ohm in place of 5 kOhm gave 0.4944 ns at tt and 0.6606 ns at ss_hot, against 0.4947 ns and 0.6606 ns (`signoff sim signoff/idac_unit.toml settle --corner tt,ss_hot --at rline=1`). That run was not repeated on the current cell, whose VCAS carries the gate charge. VCAS and VCB are derived from the replica's VB, not from the cells' VB line, so the cells' own edges do not reach them through the bias. The cell as first built had VCAS follow the cells' VB line, and a second simulation found that alone moved its settle figure by about 10%.

The replica takes OUTN so that the planted dump_shorted fault, which moves the dump drain onto OUTP, leaves it unharmed.

## Figures over corners

From `signoff run signoff/idac_unit.toml` on the tree of commit d37766a, on the extracted cell with the bench bias. The mismatch row runs 40 samples at tt.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| settle, t_settle_ns (ns) | 1.2 max | 0.327 | 0.324 | 0.439 | 0.335 | 0.347 | met |
| zero_state, i_zero_pct (%) | 0.01 max | 0.00015 | 0.00016 | 0.00021 | 0.00012 | 0.00014 | met |
| rout, rout_mohm (MOhm) | 5 min | 346 | 529 | 56.3 | 2108 | 202 | met |
| noise, in_1mhz_pa (pA/rtHz) | 2 max | 1.336 | 1.139 | 1.443 | 1.254 | 1.582 | met |
| vce, vce_max (V) | 1.5 max | 1.116 | 1.035 | 1.089 | 0.885 | 0.939 | met |
| asym, q_asym_pct (%, stretch) | 2 max | 0.0508 | 0.0494 | 0.0640 | 0.0440 | 0.0500 | met |
| mismatch, sigma_pct (%) | 0.5 max, every sample | 0.140 to 0.343 over 40 samples, worst in sample 34 | | | | | met |
| lv_voltage, lv_vmax (V), own row | 1.65 max | 1.550 | 1.550 | 1.587 | 1.550 | 1.550 | met |
| lv_voltage_edges, lv_vmax of the settle bench (V), own row | 1.65 max | 1.550 | 1.550 | 1.550 | 1.550 | 1.550 | met |
| cascode_vce, cascode_vce_mv (mV), own row | 100 min | 141.9 | 134.4 | 141.7 | 143.7 | 152.0 | met |
| bench_unit_states, i_unit_ua (uA), own row | 19 to 21 | 20.03 | 19.89 | 19.96 | 20.10 | 20.14 | met, and the same in the noise and settle benches |
| dump_feed_states, dump_mv (mV), own row | 50 max | 2.17 | 2.21 | 2.26 | 2.10 | 2.15 | met |
| dump_feed_settle, dump_mv (mV), own row | 50 max | 1.07 | 1.07 | 1.05 | 1.08 | 1.06 | met |

DUMP stays within 1.01 mV of vcm in the rout bench and within 1e-6 mV in the noise and mismatch benches, where no cell is in 0. settle_driven is not measured, because the driven bench needs the switch driver.

Other figures that the same run printed:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Zero-state current, largest DC value (%) | 1.9e-5 | 2.0e-5 | 2.0e-5 | 1.9e-5 | 2.0e-5 |
| Zero-state current, largest transient value (%) | 0.00015 | 0.00016 | 0.00021 | 0.00012 | 0.00014 |
| Current into OUTP 0.5 ns after +1 to 0, outputs at 1.65 V (nA) | 39.7 | 33.5 | 122.7 | 7.7 | 60.0 |
| Largest off-path current over 1.35 V to 1.95 V, rout bench (pA) | 3.9 | 3.9 | 4.0 | 3.9 | 4.0 |
| VB - V(col) in +1 (mV) | 100.1 | 100.9 | 99.5 | 100.7 | 98.8 |
| VCAS - VKEEP (mV) | 461 | 526 | 557 | 362 | 385 |
| VSW above the highest off node (mV) | 300 | 300 | 300 | 300 | 300 |
| Sink cascode base current (% of the unit) | 0.135 | 0.126 | 0.417 | 0.039 | 0.133 |
| Noise of the cell alone on a quiet VB (pA/rtHz) | 0.984 | 0.848 | 1.070 | 0.920 | 1.149 |

The off paths now leak a few pA. The DC value is about 3.9 pA into either output at every corner and output level, of which 1.65 pA at 1.65 V is the 1 TOhm to ground. The transient values are the larger, 21 pA to 42 pA on average over the sample, because the outgoing cascode's gate falls to VKEEP through P2 over about 1 ns and its path conducts on a little while it does. At ss_hot the +1 to 0 step still carries 123 nA into OUTP 0.5 ns after the edge.

The bench bias adds 0.35 pA/rtHz to 0.43 pA/rtHz to the noise figure, mostly the flicker noise of the second follower. That is a property of the bench bias, whose follower runs at 20 uA and is no design for noise, and the bias block has its own VB noise target.

## Output range

The outputs sit on the consumer's virtual ground at 1.65 V and must work from 1.35 V to 1.95 V. An off path has VKEEP on its cascode's gate and on the cascode's source, which its keeper holds. Its gate therefore never rises above its source, and with the output anywhere from 1.35 V up it sits at most VKEEP - 1.35 V above the drain, so the cascode stays off whichever of its terminals is lower. In the rout bench the current of an off path stays at 4.0 pA or less over the whole range at every corner. The states bench takes the zero state at both ends of the range and at 1.65 V, and the rout bench sweeps the range with one cell on and 19 off.

| Zero state, i_zero (%), DC and transient | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Outputs at 1.35 V (i_zero_low_pct) | 0.00014 | 0.00014 | 0.00021 | 0.00011 | 0.00014 |
| Outputs at 1.65 V (i_zero_mid_pct) | 0.00015 | 0.00016 | 0.00021 | 0.00012 | 0.00014 |
| Outputs at 1.95 V (i_zero_high_pct) | 0.00015 | 0.00016 | 0.00021 | 0.00012 | 0.00014 |

| Output resistance | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| On path plus 19 off paths, smallest chord or slope (MOhm) | 346 | 529 | 56.3 | 2108 | 202 |
| On path alone, chord from 1.35 V to 1.65 V (MOhm) | 635 | 1326 | 100 | 4038 | 307 |
| Output cascode VDS with the output at 1.35 V (mV) | 306 | 201 | 383 | 260 | 458 |

The off-path current changes by a few pA over the range, so the bus figure is set by the on path, and its smallest value lies below the on path's 0.3 V chord because one of the on path's 20 mV slopes is steeper than the chord. The cold corners are the tightest for headroom, because VBE, and with it every node above the emitter, is highest there, and the cascode still keeps 201 mV at ss_cold.

## Sink cascode

The sink cascode runs at 134 mV to 152 mV of VCE over the corners, with its base-collector junction about 0.6 V forward, because VCAS sets sw only 0.15 V above col to keep the output's headroom. The own row cascode_vce holds this VCE at 100 mV or more. Below that its base current, which the output loses, rises quickly. `make study-cascode-base` holds one kit npn13G2 at the tt operating point of the states bench and sweeps its VCE:

| VCE (V) | 0.02 | 0.05 | 0.10 | 0.14 | 0.20 | 0.30 |
|---|---|---|---|---|---|---|
| Base current (% of collector current) | 0.654 | 0.229 | 0.148 | 0.136 | 0.131 | 0.130 |

As a second simulation of the states bench's cascode_base_pct, the same study sets the device's base, collector and emitter to the voltages of the cell's sink cascode at the states bench's +1 operating point at tt (1.633 V, 1.030 V and 0.888 V, read from states.raw). It takes 27.13 nA of base current at 20.03 uA, 0.1354% of the collector current, against cascode_base_pct = 0.1355% in the sign-off run on commit 1bc3699. With the base-collector junction at 0 V the same device has a beta of 774 (0.129%), so the forward junction adds about 5%. The base current is largest at ss_hot (0.42%), where beta is lowest. In the bias the replica takes its own cascode's base current from VCB as well, so the unit current that reaches the output follows IREF (19.89 uA to 20.14 uA in the bench_unit rows).

## Well rail

`make study-well-rail` runs the states bench at ss_hot and ff_hot with VNW at both ends of its window, 0.3 V below the off nodes that the keepers hold (VB + 0.65 V - 0.3 V) and 1.65 V. From the run on commit 1bc3699:

| Corner | VNW (V) | Off nodes (V) | Zero state (%) | VCE max (V) | sg13_lv max (V) |
|---|---|---|---|---|---|
| ss_hot | 1.247 | 1.547 | 0.00069 | 0.918 | 1.587 |
| ss_hot | 1.650 | 1.547 | 0.00080 | 1.081 | 1.650 |
| ff_hot | 1.168 | 1.468 | 0.00058 | 0.834 | 1.470 |
| ff_hot | 1.650 | 1.468 | 0.00068 | 0.928 | 1.650 |

At both ends the zero-state row holds with a wide margin, so the window's floor of 0.3 V below the off nodes costs nothing at the hot corners. At 1.65 V the on switch has 1.65 V from gate to bulk, the limit itself, and the device voltage check counts it as reaching the limit (lv_over = 2). The bias must therefore hold VNW below 1.65 V by its own tolerance, and 1.55 V leaves 0.1 V. The zero-state current rises by 15% from the bottom of the window to its top, because the off switches' drain junctions to the well are reverse-biased further.

## Power-up

The states bench's ramp brings VHV up over 10 us and IREF from 2 us to 12 us, with the bench bias's lines following VB and VNW taken from VHV up to its 1.55 V. On the path that the sign-off run takes, the largest sg13_lv voltage over the ramp is 1.59 V (ss_hot) and the largest VCE 1.12 V (tt). The ramp is not unique, though. A run at ss_cold that started its operating points with gmin stepping (noopiter) took the ramp into a state in which the replica's on switch had 1.72 V from drain to gate at 10.5 us and VCE reached 1.47 V. That is the hazard of finding 32 of the plan's review: an on path without current floats up towards VCAS less a threshold while its switch gate sits at VSS. The bench bias has no start-up order beyond its lines following VB, so the bias block must bring VCAS up only once the current flows, and its power-up bench must show it at every corner (idac:bias:startup).

## Hand checks

**Noise.** Degeneration divides the npn shot noise by 1 + gm RE, so the cell's output noise at 1 MHz is close to the thermal noise of RE. At tt RE is 15.39 kOhm (see above) and gm RE is 20 uA / 25.9 mV x 15.39 kOhm = 11.9:
- RE: sqrt(4kT / RE) = 1.037 pA/rtHz, times gm RE / (1 + gm RE) = 0.922, gives 0.956 pA/rtHz;
- collector shot noise: sqrt(2 q 20 uA) = 2.53 pA/rtHz, divided by 12.9, gives 0.196 pA/rtHz;
- together 0.976 pA/rtHz, against 0.984 pA/rtHz for the cell alone in the noise bench at tt.

The sink cascode adds its own base shot noise, sqrt(2 q 27 nA) = 0.09 pA/rtHz, which lands in the output as a loss of the collector current. Summed in quadrature with the above it adds 0.004 pA/rtHz.

**Settling tail.** After the incoming switch turns on, sw recovers through the on switch and the hv cascode, while col stays put behind the sink cascode. With the cascode's 1/gm of 5.3 kOhm at 20 uA (156 uS with 20% for the body effect) and 1.5 kOhm of switch, the node sees 6.8 kOhm. Its capacitance is 4.9 fF of wiring, the sink cascode's collector, three switch sources and the on path's upper node, about 14 fF as the plan estimates, so the time constant is 0.095 ns. With the switched gates the incoming cascode also waits for its own gate. A rerun of the settle deck of the sign-off run on commit d37766a at ss_hot that also wrote gn, gz and VCAS showed the edge 0 to -1 as follows:
- gn is pushed about 0.1 V up as the keeper line SWN rises and back down as SWN_N falls (the gate-drain capacitances of P2 and P1), then rises from VKEEP (1.55 V) to 2.059 V at 0.15 ns and 2.078 V at 0.2 ns after the edge, 17 mV below VCAS;
- meanwhile the sink pulls sw down to 0.924 V, about 10 mV below where it ends the state, and the output current overshoots by 0.8% at 0.4 ns while sw and upn recharge from the output, so OUTN settles in 0.263 ns.

The worst edges at ss_hot are +1 to -1 on OUTN (0.439 ns) and the outputs that are left on +1 to -1 and +1 to 0 (0.40 ns to 0.42 ns). gz overshoots VCAS by 0.34 V as SWZ_N rises and falls to VKEEP through P2 in about 1 ns, which does not enter the settling of OUTN.

**Transition charge.** As a second computation of q_asym_pct, the tt waveform of the sign-off run on commit d37766a was read again by a separate script. It finds the 50% points from the controls alone, takes the levels before and after each edge as means over 0.5 ns, resamples the current on a 0.05 ps grid and sums it, and subtracts the ideal step integrated exactly. It gave -2.2562 fC for 0 to +1 and -2.2875 fC for 0 to -1, an asymmetry of 0.0499%, against -2.2558 fC, -2.2876 fC and 0.0508% printed by the measure. The 0 to -1 charge is the larger at every corner, by 0.03 fC to 0.04 fC, and gn carries 0.26 fF more wiring than gp.

## Attempts

| # | Change | Run | Result |
|---|---|---|---|
| 1 | Three switches in one n-well on VSW (the cell as first drawn) | states bench at tt, ss_hot, ff_hot with the bench bias and its VSW from the replica's off nodes | VSW ran away to 3.7 V, because the off node follows the well through the p+ junction and the well is VSW. With VSW fixed at 1.9 V, the on switch has VSS on its gate and 1.9 V on its bulk, beyond the 1.65 V of the SG13G2 Process Specification |
| 2 | One n-well per switch, tied to its own upper node (commit 9b14170) | sign-off run on commit 7241747 | lv_vmax at most 1.33 V and every row but zero_state met on the extracted cell, but the well junction that Magic does not extract put settling at 1.16 ns to 2.42 ns in a stand-in study with the kit's junction added, and the turn-off tail gave 0.026% to 0.027% at ss_hot and ff_hot |
| 3 | An npn13G2 sink cascode, sg13_hv_pmos keepers on VKEEP and the switch well on VNW (commit ea60f5d) | sign-off run on commit 1bc3699 | Every row met at every corner with the outputs at 1.65 V: settling 0.39 ns to 0.66 ns, zero state 0.00077% or less, Rout 100 MOhm or more |
| 4 | The cascodes' gates switched between VCAS and VKEEP (this cell) | sign-off run named under Figures over corners | Every row met at every corner over the output range: settling 0.32 ns to 0.44 ns, zero state 0.00021% or less, Rout 56 MOhm or more as the array sees it |

## Settle map and operating window

doc/settle_map.md and doc/window.md still hold the maps of the cell as first built (no sink cascode, no keepers, each well on its own node), from runs on commits 133614d and e8fa577. On that cell the settle window was about one 25 ps step of skew wide, and the transient zero-state figure missed its row at every VCAS shift. The changed cell is mapped again over the driver's box, with the keeper timing as a further axis, before the switch driver is designed.
