* BENCH BIAS
* IREF enters the replica, held in -1, at its OUTN, the replica cascode's drain. Follower 1 closes
* the replica loop and follower 2 drives the cells' base line from the filtered gate, as in the bias
* plan. The replica uses OUTN so that a fault planted on the dump path towards OUTP leaves it alone.
* With ramp=1 a transient starts from VHV = 0 and IREF = 0 (the power-up ramp of the states bench).
.param margin=0.1 vsw_above=0.3 iref=20u ramp=0 tramp=10u offset0=1.2 vsw_fixed=0 vcas_shift=0
vhv vhv 0 dc {vhv} pwl(0 {vhv*(1-ramp)} {tramp} {vhv})
* IREF comes through an hv pmos mirror from VHV. An ideal source pushes the replica drain above VHV
* at ss_cold and latches the loop with the replica npn saturated.
iref mirror 0 dc {iref} pwl(0 {iref*(1-ramp)} {0.2*tramp} {iref*(1-ramp)} {1.2*tramp} {iref})
xmirror1 mirror mirror vhv vhv sg13_hv_pmos w=4u l=1u ng=1
xmirror2 rep mirror vhv vhv sg13_hv_pmos w=4u l=1u ng=1
xrep cm rep cmdump vsw 0 vsw vbrep vcasrep 0 idac_unit
crep rep 0 1p
xfollow1 vhv rep vbrep 0 sg13_hv_nmos w=4u l=0.45u ng=1
ifollow1 vbrep 0 20u
rfilter rep filtered 1meg
cfilter filtered 0 5p
xfollow2 vhv filtered vb 0 sg13_hv_nmos w=4u l=0.45u ng=1
ifollow2 vb 0 20u

* CASCODE SERVO AND SWITCH RAIL
* Behavioural stand-ins. VCAS is VB plus an offset, offset0 plus what a leaky integrator adds until
* the replica collector sits the margin below VB, so VCAS follows VB while the bias starts.
* The cells' VCAS is the replica's plus vcas_shift. A shift moves the cells off the servo point while
* the replica, and with it VB and VSW, stays on it. At the default of 0 the two lines are one.
bservo 0 integral i = 1e-4 * (v(vbrep) - {margin} - v(xrep.col))
cintegral integral 0 10p
rintegral integral 0 1e8
bcascode vcasrep 0 v = max(0, min(v(vhv), v(vb) + max(0, min(2, {offset0} + v(integral)))))
vshift vcas vcasrep {vcas_shift}
bswitch vsw 0 v = {vsw_fixed} > 0 ? {vsw_fixed} : max(v(xrep.upp), v(xrep.upz)) + {vsw_above}
.nodeset v(vbrep)=1.0 v(vb)=1.0 v(filtered)=1.9 v(rep)=1.9 v(integral)=0
