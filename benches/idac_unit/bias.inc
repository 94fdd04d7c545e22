* BENCH BIAS
* IREF enters the replica, held in -1, at its OUTN, the replica cascode's drain. Follower 1 closes
* the replica loop and follower 2 drives the cells' base line from the filtered gate, as in the bias
* plan. The replica uses OUTN so that a fault planted on the dump path towards OUTP leaves it alone.
* The replica is a whole cell, so its switch well sits on VNW like the cells'.
* With ramp=1 a transient starts from VHV = 0 and IREF = 0 (the power-up ramp of the states bench).
.param margin=0.1 sw_above=0.15 keep_above=0.65 vnw=1.55 vnw_below_keep=0 vsw_above=0.3
.param iref=20u ramp=0 tramp=10u vsw_fixed=0
.param vcb_shift=0 vcas_shift=0 vkeep_shift=0 rline=5k cline=2p
vhv vhv 0 dc {vhv} pwl(0 {vhv*(1-ramp)} {tramp} {vhv})
* IREF comes through an hv pmos mirror from VHV. An ideal source pushes the replica drain above VHV
* at ss_cold and latches the loop with the replica npn saturated.
iref mirror 0 dc {iref} pwl(0 {iref*(1-ramp)} {0.2*tramp} {iref*(1-ramp)} {1.2*tramp} {iref})
xmirror1 mirror mirror vhv vhv sg13_hv_pmos w=4u l=1u ng=1
xmirror2 rep mirror vhv vhv sg13_hv_pmos w=4u l=1u ng=1
xrep cm rep cmdump vsw 0 vsw 0 vsw 0 vbrep vcbrep vcasrep vkeeprep vnw 0 idac_unit
crep rep 0 1p
xfollow1 vhv rep vbrep 0 sg13_hv_nmos w=4u l=0.45u ng=1
ifollow1 vbrep 0 20u
rfilter rep filtered 1meg
cfilter filtered 0 5p
xfollow2 vhv filtered vb 0 sg13_hv_nmos w=4u l=0.45u ng=1
ifollow2 vb 0 20u

* SERVOS AND RAILS
* Behavioural stand-ins for the bias block. Each line is the replica's VB plus an offset, so the lines
* follow VB while the bias starts. Two leaky integrators move the offsets of VCB and VCAS until the
* replica's collector sits the margin below VB and its sink cascode's collector sw sits sw_above over
* the collector. VKEEP is VB plus keep_above, held to VNW + 0.3 V as the bias plan's start-up asks.
* VNW is vnw, or with vnw_below_keep set that far below VB plus keep_above (the bottom of its
* window, 0.3 V below the off nodes that the keepers hold).
* The integrators leak to a DC gain of 100, so each target is held within a few mV. With a gain of
* 1e4 the operating point of the noise bench was lost at tt and ff_hot.
bservocb 0 integralcb i = 1e-4 * (v(vbrep) - {margin} - v(xrep.col))
cintegralcb integralcb 0 10p
rintegralcb integralcb 0 1e6
bservocas 0 integralcas i = 1e-4 * (v(xrep.col) + {sw_above} - v(xrep.sw))
cintegralcas integralcas 0 10p
rintegralcas integralcas 0 1e6
bvcb vcbrep 0 v = max(0, min(v(vhv), v(vbrep) + max(0, min(1.5, 0.65 + v(integralcb)))))
bvcas vcasrep 0 v = max(0, min(v(vhv), v(vbrep) + max(0, min(2.5, 1.1 + v(integralcas)))))
bvkeep vkeeprep 0 v = max(0, min(v(vbrep) + {keep_above}, v(vnw) + 0.3))
bvnw vnw 0 v = max(0, min(v(vhv), {vnw_below_keep} > 0 ? v(vbrep) + {keep_above} - {vnw_below_keep} : {vnw}))
bswitch vsw 0 v = {vsw_fixed} > 0 ? {vsw_fixed} : max(v(xrep.upp), v(xrep.upz)) + {vsw_above}

* LINES TO THE CELLS
* Each line reaches the cells through the output resistance of a follower at about 20 uA and the
* line's decoupling, the source impedance for one cell. The array's VCAS line, which charges every
* incoming cascode gate, needs far less (unit cell note, Bench bias). A shift moves the cells off
* the servo point while the replica, and with it VB and VSW, stays on it. At the default of 0 the
* cells see the replica's levels.
vshiftcb vcbline vcbrep {vcb_shift}
rlinecb vcbline vcb {rline}
clinecb vcb 0 {cline}
vshiftcas vcasline vcasrep {vcas_shift}
rlinecas vcasline vcas {rline}
clinecas vcas 0 {cline}
vshiftkeep vkeepline vkeeprep {vkeep_shift}
rlinekeep vkeepline vkeep {rline}
clinekeep vkeep 0 {cline}
.nodeset v(vbrep)=1.0 v(vb)=1.0 v(filtered)=1.9 v(rep)=1.9 v(integralcb)=0 v(integralcas)=0
