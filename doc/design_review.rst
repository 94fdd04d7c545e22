Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and each finding was shown with a hand calculation or a schematic run with an ideal bias. The first table keeps those findings as the document "Design review of the plan" gives them, with the fix that the plan took and the test or run that covers it in this repository. A second set of cases came later from reading the plan and the specification, and the second table keeps those that held for the plan.

"Open" in the last column means that the covering bench or part is not written yet. Every open item stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Array at ss_hot, all 20 cells in 0: 0.26 uA to 0.48 uA into OUTP (1.3% to 2.4% of a unit), because the off node floats to 1.22 V to 1.42 V, above a 1.08 V gate
     - serious
     - Switch gates swing VSS to VSW, about 0.3 V above the highest off node. Array row measured with every cell in 0; unit-cell row 0.01%
     - states bench of idac_unit at every corner (row zero_state, met): with the gates at VSW, 300 mV above the off nodes that the keepers hold, the zero-state current is 0.00075% of a unit or less (ss_hot), the transient value included. The array's row is open (idac:*)
   * - 2
     - Array at ss_hot, one cell in +1 and 19 in 0: Rout 5.7 MOhm, 4.3 MOhm with VCAS 25 mV high
     - serious
     - Leakage fix of finding 1; rout row measured with one cell on and 19 off
     - Open: rout bench of the array (idac:*)
   * - 3
     - ff_hot, +1, VCAS a diode drop below VB: VCE 0.13 V or less, Rout 0.55 MOhm to 1.3 MOhm, unit current 14.9 uA to 16 uA
     - serious
     - VCAS servoed from a replica of the whole path; hot corners are the headroom corners; switch sized by width
     - states and rout benches of idac_unit at every corner, with the bench bias's servos holding the replica collector 0.1 V below VB (VCB) and its sw 0.15 V above the collector (VCAS): vce_max 1.09 V or less, Rout 100 MOhm or more (ss_hot), and with OUTP at 1.35 V the chord to 1.65 V as the rout bench prints it (rout_low_mohm). ``make study-window`` (doc/window.md) holds the VCAS window of the cell as first built; the changed cell's window is the next issue's
   * - 4
     - ss_hot, 0 to +1 with a 2/0.4 um switch: settling 1.25 ns at 50 ps overlap, 2.13 ns at 150 ps, 1.69 ns with 5 fF more on each switch node
     - serious
     - Overlap 0 to 50 ps with both ends benched; low on-resistance switches; switch-node capacitance near 4 fF
     - Layout: switches drawn at l = 0.13 um, each switch-to-cascode node one straight metal1 strip with 1.25 fF of wiring, and the switch well on the DC rail VNW. The npn sink cascode leaves the switches the node sw (4.9 fF of wiring). Settle bench at every corner with 50 ps edges and aligned 50% points (row settle, met): 0.39 ns to 0.66 ns. The box of overlap and gap is the next issue's settle map
   * - 5
     - tt, +1 to 0 at a 2 ps step: the trapezoidal method makes the output current flip by 2.6 uA each step for about 1 ns
     - serious
     - method=gear and a 2 ps maximum step across edges in the configurations' spice options
     - method=gear in the spice options of signoff/idac_unit.toml and a 2 ps maximum step in the settle bench. tests/test_settling.py fails a waveform that alternates step to step. One settle run at tt with method=trap gave 0.934 ns against 0.933 ns with gear, so the 2.6 uA flips did not recur on this cell, though the fast edges read 0.08 ns to 0.10 ns with trap against 0.02 ns to 0.06 ns. The tail is compared with a hand C/gm estimate in doc/unit_cell.md
   * - 6
     - DUMP joined to OUTP while ideal sources hold both at 1.65 V: no voltage across the short, or a singular matrix
     - serious
     - The planted fault moves the dump cascode's drain onto OUTP; benches feed DUMP through a resistor and the outputs through 0 V sources
     - dump_shorted fault (tests/faults/dump_shorted.patch) moves the dump drain onto OUTP in layout and schematic. The states bench reads 100% of a unit at every corner on the patched cell, and signoff counts the catch now that the clean zero_state row holds
   * - 7
     - ss_cold, replica without cascode: VCE 1.71 V; with the switch, 3.6 uA of IREF escaped into VDD
     - serious
     - Replica is the whole cell path, IREF entering at the replica cascode's drain; no well current from VDD
     - Open: bias (idac:*). The unit cell has no VDD connection, and its switch well is on VNW
   * - 8
     - tt, filter inside the replica loop: a 10% IREF step swings the loop node toward 5.1 V with a 5 us ring
     - serious
     - Filter between two matched followers' gates, outside the loop
     - Open: bias (idac:*, mamtri:study:filter)
   * - 9
     - ff_hot and ff_cold: 27 nV/rtHz on VB gives 2.08 pA/rtHz and 2.09 pA/rtHz
     - serious
     - VB noise limit 25 nV/rtHz at every corner, target 15 nV/rtHz
     - Open: noise bench of the array (idac:*)
   * - 10
     - Power-up with VCAS up while the filtered VB is still low: VCE 1.44 V at ss_cold, 1.52 V with VCAS 0.1 V higher
     - serious
     - VCAS derived from the filtered VB so it follows during power-up
     - power-up ramp of the states bench (vce_max over the whole ramp, the replicas and sink cascodes included): 1.09 V or less with the bench bias, whose lines follow VB. The bias block's own ramp is open (idac:bias:startup)
   * - 11
     - Eight npn instances: 0.31% per sample gives a worst of 40 with a median near 0.42%
     - serious
     - Twelve instances (three quads); emitter routes matched and extracted with "rc"
     - mismatch bench of idac_unit: 20 extracted cells, 40 samples at tt, worst 0.355% (sample 24). The array's row is open (idac:*)
   * - 12
     - Codes -16 to -15 with rotation -1: 3 changes in the load step, not 4 + 1
     - minor
     - Load step reported, not constrained (3 to 20 changes)
     - tests/test_dem.py counts this step by hand (3 changes) and enumerates every code pair in both directions (3 to 20 changes), with the table in doc/dem_load_steps.md. The +1 to -1 swaps occur only between codes of opposite sign 12 or more apart, and tests/cases/dem_large_steps.codes covers every such step
   * - 13
     - A 20-cell transient costs about 27 s per 4 ns at a 1 ps step on one core
     - minor
     - Fewest edges that cover the table, fine step only across them
     - Open: array settle bench and its CI time (idac:*)

The review's one finding not taken (making the array's zero-state figure a ratio of bus currents) stays not taken, because the requirement holds the array's current into either output against 0.2% of one unit.

Second review
-------------

These cases were found by reading the plan and the specification, without simulation. Each held for the plan as written. Case 2 is covered by the DUMP feed of every unit-cell bench and shown with 20 extracted unit cells (``make study-dump-feed``). The parts that carry the fixes of the other cases are not built yet, so each stands in signoff/pending, under a row of its own or in the reason of the rows it concerns, and the rule it sets is written here for the part that will carry it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Rule for the part
     - Covered by
   * - 1
     - Bias at power-up with VB and VCAS at 0 and IREF turned on: the replica cascode is off, its drain rises, the replica npn saturates and the 20 cells draw their emitter current from VB. VB sticks near 1.3 V, the servo keeps VCAS low, and the state is stable with no output current. The ramp passes every row the plan names
     - serious
     - The bias needs a start-up path that raises VCAS whenever IREF is present, and a clamp on the replica drain. The power-up ramp must end with 19 uA to 21 uA in every cell, and the sg13_lv voltage check runs over the whole ramp
     - Open: idac:bias:startup
   * - 2
     - Every cell in 0: DUMP must carry 20 x 20 uA = 400 uA, and a 10 kOhm feed from 1.65 V supplies 165 uA at most, so DUMP falls towards VSS and the npn devices saturate. The zero-state, rout, noise, mismatch and settle benches then measure at a false collector voltage
     - serious
     - Every bench feeds DUMP from its own vcm source through 50 Ohm or less (20 mV at 400 uA) and fails when DUMP leaves 1.65 V by more than 50 mV. The dump-short fault still moves the dump cascode's drain onto OUTP, so the short carries current through the 0 V sense source of OUTP
     - every bench of idac_unit feeds DUMP through 50 Ohm, prints dump_mv, and the own rows dump_feed_* hold it to 50 mV; the largest seen is 2.34 mV (states, ss_hot). ``make study-dump-feed`` at tt with ideal VB = 0.987 V, VCB = 1.65 V, VCAS = 2.1 V, VKEEP = 1.64 V and the off gates at 1.9 V: through 10 kOhm, DUMP sits at 0.774 V and the sink devices' VCE is 0.432 V; through 50 Ohm, DUMP sits at 1.630 V and VCE is 0.596 V. The sink cascode now keeps the sink devices out of saturation with DUMP collapsed, so the 50 mV rule on DUMP is what catches a weak feed
   * - 3
     - VSW feeds 60 switch drivers, and a load step of 20 changes takes about 1 pC, which drops a 5 pF rail by 0.2 V out of its 0.3 V margin. No bench switches more than one cell, so a VSW generator good for 20 uA passes every row while the off switches leak in use
     - serious
     - VSW gets limits for its average current, load-step charge and droop, and a bench runs the DEM pattern on all 20 cells, a 20-change load step included, with VSW preloaded to its average current
     - Open: idac:bias:vsw_load
   * - 4
     - The array is driven at its 1.2 V inputs through thick-oxide level shifters with 1.08 V of gate drive at the ss corners. With 150 ps of rise-to-fall skew, 50 ps of overlap at the inputs becomes 200 ps at the switch gates, where settling reads 1.2 ns to 2.1 ns. No block has a limit for driver delay, edge time or gate overlap
     - serious
     - The switch driver is designed with the unit cell and gets limits for delay, edge time and gate overlap at every corner, generates the overlap itself, and states the timing it needs at the array inputs
     - Open: idac:driver:timing

Third review
------------

One reviewer with the requirements and the plan read the settling, driver and bias changes, and showed each finding with runs of the extracted drawn cell. The numbers follow the document "Design review of the plan".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 18
     - tt, 50% points aligned: 0.91 ns with 50 ps edges, 1.27 ns with 100 ps, 1.78 ns with 250 ps; VSW 2.0 V moves 0.91 ns to 0.99 ns
     - serious
     - The settle bench maps the figure over skew, edge time and VSW, and the driver stays inside the box
     - ``make study-settle-map`` (doc/settle_map.md) at tt, ss_hot and ff_hot. The box for the driver is set in the next issue, on the re-sized cell
   * - 19
     - The cell alone takes 0.82 ns to 0.90 ns at ideal timing, leaving 0.30 ns to 0.38 ns for the driver
     - serious
     - 0.3 ns for the driver's delay and 0.9 ns for the cell over the box
     - Open: idac_unit:spec:settle_driven. With the sink cascode the settle bench reads 0.39 ns to 0.66 ns at ideal timing, which leaves the 0.9 ns share of the cell 0.24 ns of room
   * - 20
     - Start-up with VSW tracking VCAS at 0 V: 139 uA to 420 uA flows into VSW through the switch wells
     - serious
     - Start-up from IREF alone, replica drain clamped, VSW never more than 0.3 V below a collector or switch node
     - Open: idac:bias:startup. The switch well now sits on VNW, not on VSW
   * - 21
     - ss_hot, +1 to 0: 30 nA at 0.5 ns, 4.6 nA at 20 ns into OUTP; DC below 1 pA
     - serious
     - Zero-state figure takes the larger of the DC value and the mean after a step to 0; the off node restored from the bias
     - states bench, transient zero-state value. Without keepers: 29 nA at 0.5 ns, 5.1 nA at 20 ns, mean 0.026% at ss_hot and 0.027% at ff_hot. With the keepers: 11.8 nA at 0.5 ns and the DC level of 0.15 nA from 3 ns on at ss_hot, mean 0.00075% (row zero_state, met)
   * - 22
     - The sequence 0, +1, 0, -1, +1, 0 has no -1 to 0 and no +1 to -1
     - minor
     - Sequence 0, +1, -1, 0, -1, +1, 0
     - settle bench: every run prints the six directed edges one by one (post.log of each corner), and the figure is the worst of them
   * - 23
     - Edge time and VSW move the figure after the cell is signed off
     - minor
     - The driver step re-sizes the cell over the driver's box and freezes its layout
     - The cell now has its sink cascode and keepers. Open: the settle box of the changed cell, and the switch driver

Fourth review
-------------

One reviewer with the requirements and the plan read the move of the switch wells onto a rail VNW, the keepers, the bias signed off alone, the VB noise limit and the plain-SPICE path, and checked them with operating points of single kit devices. Only the last two findings concern parts built so far.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - ss_hot, every cell in 0, wells on a rail at the on switch's source level (0.93 V): the off node is forward-biased into its well, 5.6 nA per off path
     - serious
     - VNW of its own, at or below 1.65 V and no lower than 0.3 V below the highest off node at every corner
     - The switch well sits on VNW (1.55 V in the bench bias). ``make study-well-rail`` runs the states bench at ss_hot and ff_hot with VNW 0.3 V below VB + 0.65 V and at 1.65 V (doc/unit_cell.md, Well rail). The bias's VNW over corners is open (idac_bias:*)
   * - 25
     - ss_hot, VKEEP as the well rail 0.1 V below a 1.73 V float level: 1.7 nA per off path and 1.63 V from gate to well
     - serious
     - Wells on VNW, never on VKEEP
     - The switch well is on VNW and the keepers on VKEEP, two rails. The sg13_lv check over every state, ramp and edge reads 1.59 V or less (rows lv_voltage and lv_voltage_edges). The run with VCAS 25 mV high is the next issue's window study
   * - 26
     - sg13_lv_nmos keeper with its gate at VSW while its path is off: 0.16 V to 0.38 V over 1.65 V
     - serious
     - A keeper whose every terminal pair stays inside its own limit
     - The keepers are sg13_hv_pmos (0.5 um by 0.5 um) with source and well on VKEEP and the gate on the complement of the path's control. The device voltage check (doc/checks.md) judges them against 3.3 V in every state and edge, and the cell's hv devices reach 2.32 V at most (a cascode's gate to bulk at ss_cold)
   * - 27
     - ss_hot, static code: 40 keepers return about 68 nA into VKEEP
     - minor
     - VKEEP and VNW held within 50 mV in both directions
     - The bench bias holds VKEEP through 5 kOhm from a source, both ways. The bias block's rail_droop row is open (idac_bias:*)
   * - 28
     - A well above its source adds 29 mV to the on switch's drop at ss_hot, which the replica must share
     - minor
     - Replica switch in a well on the same rail; settle map and window rerun
     - The bench bias's replica is a whole cell, so its switch well sits on VNW like the cells'. The settle map and window of the changed cell are the next issue's. The bias block is open (idac_bias:*)
   * - 29
     - The bias's rows would gate nothing while CI runs two configurations
     - minor
     - ``make test`` runs every configuration in CONFIGS
     - ``make test`` loops over CONFIGS, which holds signoff/idac_unit.toml. The bias's configuration is open (idac_bias:*)
   * - 30
     - On Python 3.13 alone hdl21 7.0 does not install, so a test that builds both ways cannot run
     - minor
     - Hdl21 netlists committed as generated files; the plain path compared with them on every machine
     - tests/test_netlists.py: the committed netlists in tests/cases/netlists (``make netlists``) equal Hdl21's output wherever requirements.txt installs it, and every block built with hdl21 hidden from the import path matches them device by device. ``.ci/run`` with PYTHON_BASE=/usr/bin/python3 (Python 3.13, plain path) passed on a clean clone of the commit that brought the plain path, with the same GDS and the same netlist bodies as the Hdl21 build

Fifth review
------------

One reviewer with the requirements and the plan read the sink cascode, keeper and well-rail change, and worked its cases with operating points and DC sweeps of single kit devices. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - A keeper still on while its switch conducts feeds 9.5 uA to 17.5 uA into the sink, and more than about 0.15 ns of keeper overlap breaks the cell's 0.9 ns
     - serious
     - Two driver outputs per control, break-before-make against their own switch, keeper timing an axis of the settle box
     - The settle and states benches drive each keeper line break-before-make against its own switch (keep_gap, 0 by default), and the settling measure takes no state's rest while a keeper line moves. The keeper timing as an axis of the box is the next issue's. Open: idac_unit:spec:settle_driven and idac:driver:timing
   * - 32
     - Power-up with VCAS raised on IREF while VNW follows a low VB: 0.42 mA to 0.82 mA into VNW, or up to 1.9 V VCE on the sink cascode
     - serious
     - Power-up order of VNW, VKEEP, VCB and VCAS
     - The states bench's ramp with the bench bias, whose lines only follow VB, showed the hazard: on the sign-off path the sg13_lv voltages stay at 1.59 V or less, but a run that started with gmin stepping took the ramp at ss_cold into a state with 1.72 V across the replica's on switch (doc/unit_cell.md, Power-up). Open: idac:bias:startup and idac_bias:* (row startup)
   * - 33
     - VCAS - VKEEP held at its tt value gives 0.61 nA per off path at ff_hot, 6.6 nA to 22 nA at the ss value
     - minor
     - VKEEP = VB + 0.65 V, or from VCAS through an hv nmos replica at a fixed small current
     - The bench bias sets VKEEP = VB + 0.65 V, and the states bench prints VCAS - VKEEP at every corner (362 mV to 557 mV, doc/unit_cell.md). The zero-state current is 0.00075% or less. The bias's VKEEP over corners is open (idac_bias:*)

Architecture change
-------------------

The cell's own benches and a stand-in study showed the cell as first built missing two rows. The plan took a sink cascode, keepers and a well rail, which the fifth review read. This cell is built and signed off with them.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The cell as first built: each switch n-well on its own switch-to-cascode node, with a junction that Magic's extraction leaves out, settled in 1.16 ns to 2.42 ns with the junction added, and its turn-off tail gave 0.026% to 0.027% of a unit at ss_hot and ff_hot. The settle window was one 25 ps step of skew wide, set by the 60 fF collector node behind 7 kOhm
     - serious
     - An npn13G2 common-base sink cascode (base on VCB) between the sink's collectors and the switches; an sg13_hv_pmos keeper to VKEEP on each switch-to-cascode node; the switch well on the DC rail VNW; new ports VCB, VKEEP, VNW, SWP, SWN, SWZ
     - ``signoff run signoff/idac_unit.toml`` on the extracted cell at the five corners: settle 0.39 ns to 0.66 ns, zero_state 0.00075% or less, Rout 100 MOhm or more, noise 1.58 pA/rtHz or less, vce 1.09 V or less, mismatch 0.355% in the worst of 40 samples, and the own row cascode_vce 134 mV or more (doc/unit_cell.md, Figures over corners). No well sits on a switching node, so the stand-in study of the well junctions is gone
   * - Outputs at 1.35 V: off paths conducted backwards from VKEEP, 1.69% of a unit at ss_cold
     - serious
     - Cascode gates switched to VKEEP while off, two sg13_hv_pmos per path
     - states and rout benches at 1.35, 1.65 and 1.95 V
   * - Ideal step integrated on time points moved each charge by up to half a step; asymmetry printed 0.023% against 0.087% at tt
     - minor
     - Ideal step integrated exactly
     - tests with the 50% point on and off time points
   * - Unit cell note set 5 kOhm, 2 pF as the bias lines' limit; switched gates draw each change's charge from VCAS
     - minor
     - Stated as one cell's; array lines meet the plan's Bias section
     - Unit cell note, Bench bias and Ports
