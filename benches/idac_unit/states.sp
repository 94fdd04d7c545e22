idac_unit states: operating points, zero-state current and VCE with the bench bias
.include $ROOT/benches/idac_unit/bias.inc

* CONVERGENCE
* Plain Newton is kept here, with the 1 TOhm to ground of every bench. Starting with gmin stepping
* (noopiter) took the power-up ramp at ss_cold into a state with 1.72 V across the replica's on
* switch.

* CELL AND FEEDS
* The cell's outputs sit at vcm + swing, the replica's and DUMP stay at vcm. The zero state is taken
* at both ends of the output range and at vcm.
.param swing=0
xdut outp outn dump swp swn swz kp kn kz vb vcbdut vcas vkeep vnw 0 idac_unit
vsensecb vcb vcbdut 0
vcm cm 0 {vcm}
vout outbus 0 {vcm+swing}
vsensep outbus outp 0
vsensen outbus outn 0
vcmdump cmdump 0 {vcm}
rdump cmdump dump 50

* CONTROLS
* The controls come from VDD logic levels (high = off) through an ideal level shifter to the VSS / VSW
* swing, standing in for the switch drivers.
* The inputs step at tedge with 50 ps edges and hold their DC values for the operating points.
* Each keeper line is the complement of its own control, break-before-make by keep_gap: it turns off
* (rises) ending keep_gap before its switch starts to turn on, and turns on (falls) starting keep_gap
* after its switch is off.
.param tedge=5n edge=50p keep_gap=0
.param p0=0 p1=0 n0=1 n1=1 z0=1 z1=1
vlogicp logicp 0 dc {p0*vdd} pwl(0 {p0*vdd} {tedge-edge/2} {p0*vdd} {tedge+edge/2} {p1*vdd})
vlogicn logicn 0 dc {n0*vdd} pwl(0 {n0*vdd} {tedge-edge/2} {n0*vdd} {tedge+edge/2} {n1*vdd})
vlogicz logicz 0 dc {z0*vdd} pwl(0 {z0*vdd} {tedge-edge/2} {z0*vdd} {tedge+edge/2} {z1*vdd})
vlogickp logickp 0 dc {p0*vdd} pwl(0 {p0*vdd} {tedge-edge/2+(p1-p0)*(edge+keep_gap)} {p0*vdd} {tedge+edge/2+(p1-p0)*(edge+keep_gap)} {p1*vdd})
vlogickn logickn 0 dc {n0*vdd} pwl(0 {n0*vdd} {tedge-edge/2+(n1-n0)*(edge+keep_gap)} {n0*vdd} {tedge+edge/2+(n1-n0)*(edge+keep_gap)} {n1*vdd})
vlogickz logickz 0 dc {z0*vdd} pwl(0 {z0*vdd} {tedge-edge/2+(z1-z0)*(edge+keep_gap)} {z0*vdd} {tedge+edge/2+(z1-z0)*(edge+keep_gap)} {z1*vdd})
bswp swp 0 v = v(vsw) * v(logicp) / {vdd}
bswn swn 0 v = v(vsw) * v(logicn) / {vdd}
bswz swz 0 v = v(vsw) * v(logicz) / {vdd}
bkp kp 0 v = v(vsw) * (1 - v(logickp) / {vdd})
bkn kn 0 v = v(vsw) * (1 - v(logickn) / {vdd})
bkz kz 0 v = v(vsw) * (1 - v(logickz) / {vdd})

.control
set filetype=ascii
set appendwrite
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2
define vcepair(d, r) max2(vecmax(d), vecmax(r))
define vceall(dc, de, ds, rc, re, rs) max2(vcepair(dc - de, rc - re), vcepair(ds - dc, rs - rc))

* +1
op
let unit = i(vsensep)
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = abs(v(dump) - v(cm))
let offnode = max2(v(xdut.upn), v(xdut.upz))
let vbcol = v(vb) - v(xdut.col)
let cascode = v(xdut.sw) - v(xdut.col)
let base = i(vsensecb)
let caskeep = v(vcas) - v(vkeep)
set unit = "$&unit" vce1 = "$&vce" dump1 = "$&drift" off1 = "$&offnode" vbcol = "$&vbcol" cascode1 = "$&cascode" base = "$&base" caskeep = "$&caskeep"
write states.raw

* -1
alterparam p0=1
alterparam p1=1
alterparam n0=0
alterparam n1=0
reset
op
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = abs(v(dump) - v(cm))
let offnode = max2(v(xdut.upp), v(xdut.upz))
let cascode = v(xdut.sw) - v(xdut.col)
set vce2 = "$&vce" dump2 = "$&drift" off2 = "$&offnode" cascode2 = "$&cascode"
write states.raw

* 0 AT VCM, THEN AT THE TWO ENDS OF THE OUTPUT RANGE
alterparam n0=1
alterparam n1=1
alterparam z0=0
alterparam z1=0
reset
op
let zero = max2(abs(i(vsensep)), abs(i(vsensen)))
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = abs(v(dump) - v(cm))
let offnode = max2(v(xdut.upp), v(xdut.upn))
let vsw = v(vsw)
let cascode = v(xdut.sw) - v(xdut.col)
set zero_mid = "$&zero" vce3 = "$&vce" dump3 = "$&drift" off3 = "$&offnode" vsw = "$&vsw" cascode3 = "$&cascode"
write states.raw
alterparam swing=-0.3
reset
op
let zero = max2(abs(i(vsensep)), abs(i(vsensen)))
let drift = abs(v(dump) - v(cm))
set zero_low = "$&zero" dump9 = "$&drift"
write states.raw
alterparam swing=0.3
reset
op
let zero = max2(abs(i(vsensep)), abs(i(vsensen)))
let drift = abs(v(dump) - v(cm))
set zero_high = "$&zero" dump10 = "$&drift"
write states.raw
alterparam swing=0

* IREF OFF, IN 0 AND IN +1
alterparam iref=0
reset
op
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = abs(v(dump) - v(cm))
set vce4 = "$&vce" dump4 = "$&drift"
write states.raw
alterparam p0=0
alterparam p1=0
alterparam z0=1
alterparam z1=1
reset
op
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = abs(v(dump) - v(cm))
set vce5 = "$&vce" dump5 = "$&drift"
write states.raw

* POWER-UP RAMP IN +1
* VHV ramps over the first 10 us and IREF from 2 us to 12 us; the filter has settled by 40 us.
* The step is held to 20 ns. With 50 ns the run stopped at 8.2 us at tt with the timestep too small
* in the replica's sink cascode.
alterparam iref=20u
alterparam ramp=1
reset
tran 100n 40u 0 20n uic
let vce = vceall(v(xdut.col), v(xdut.emit), v(xdut.sw), v(xrep.col), v(xrep.emit), v(xrep.sw))
let drift = vecmax(abs(v(dump) - v(cm)))
meas tran unit_end find i(vsensep) at=39u
set vce6 = "$&vce" dump6 = "$&drift"
linearize
write states.raw

* TURN-OFF TAILS
* +1 to 0 and -1 to 0 at 5 ns, with the outputs at vcm and at the two ends of the range; the mean
* current into the output that was left, from 1.2 ns after the edge to 62.5 ns after it.
alterparam ramp=0
alterparam p1=1
alterparam z1=0
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensep) from=6.2n to=67.5n
meas tran tail_half find i(vsensep) at=5.5n
meas tran tail_three find i(vsensep) at=8n
meas tran tail_twenty find i(vsensep) at=25n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_p_mid = "$&tail" dump7 = "$&drift"
alterparam swing=-0.3
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensep) from=6.2n to=67.5n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_p_low = "$&tail" dump11 = "$&drift"
alterparam swing=0.3
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensep) from=6.2n to=67.5n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_p_high = "$&tail" dump12 = "$&drift"
alterparam swing=0
alterparam p0=1
alterparam p1=1
alterparam n0=0
alterparam n1=1
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensen) from=6.2n to=67.5n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_n_mid = "$&tail" dump8 = "$&drift"
alterparam swing=-0.3
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensen) from=6.2n to=67.5n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_n_low = "$&tail" dump13 = "$&drift"
alterparam swing=0.3
reset
tran 2p 67.5n 0 20p
meas tran tail avg i(vsensen) from=6.2n to=67.5n
let tail = abs(tail)
let drift = vecmax(abs(v(dump) - v(cm)))
set tail_n_high = "$&tail" dump14 = "$&drift"

* FIGURES
let low = max2(max2($zero_low, $tail_p_low), $tail_n_low)
let mid = max2(max2($zero_mid, $tail_p_mid), $tail_n_mid)
let high = max2(max2($zero_high, $tail_p_high), $tail_n_high)
let zero_dc = max2(max2($zero_low, $zero_mid), $zero_high)
let zero_tran = max2(max2(max2($tail_p_low, $tail_n_low), max2($tail_p_mid, $tail_n_mid)), max2($tail_p_high, $tail_n_high))
let i_zero_pct = 100 * max2(zero_dc, zero_tran) / $unit
let i_zero_dc_pct = 100 * zero_dc / $unit
let i_zero_tran_pct = 100 * zero_tran / $unit
let i_zero_low_pct = 100 * low / $unit
let i_zero_mid_pct = 100 * mid / $unit
let i_zero_high_pct = 100 * high / $unit
let i_unit_ua = $unit * 1e6
let vce_max = max2(max2(max2($vce1, $vce2), max2($vce3, $vce4)), max2($vce5, $vce6))
let dump_mv = 1000 * max2(max2(max2(max2($dump1, $dump2), max2($dump3, $dump4)), max2(max2($dump5, $dump6), max2($dump7, $dump8))), max2(max2(max2($dump9, $dump10), max2($dump11, $dump12)), max2($dump13, $dump14)))
let vsw_margin_mv = 1000 * ($vsw - max2(max2($off1, $off2), $off3))
let vb_col_mv = 1000 * $vbcol
let cascode_vce_mv = 1000 * min2(min2($cascode1, $cascode2), $cascode3)
let cascode_base_pct = 100 * $base / $unit
let vcas_keep_mv = 1000 * $caskeep
echo "i_zero_pct = $&i_zero_pct"
echo "i_zero_dc_pct = $&i_zero_dc_pct"
echo "i_zero_tran_pct = $&i_zero_tran_pct"
echo "i_zero_low_pct = $&i_zero_low_pct"
echo "i_zero_mid_pct = $&i_zero_mid_pct"
echo "i_zero_high_pct = $&i_zero_high_pct"
echo "i_unit_ua = $&i_unit_ua"
echo "vce_max = $&vce_max"
echo "dump_mv = $&dump_mv"
echo "vsw_margin_mv = $&vsw_margin_mv"
echo "vb_col_mv = $&vb_col_mv"
echo "cascode_vce_mv = $&cascode_vce_mv"
echo "cascode_base_pct = $&cascode_base_pct"
echo "vcas_keep_mv = $&vcas_keep_mv"
.endc
.end
