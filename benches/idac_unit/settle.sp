idac_unit settle: one cell through 0, +1, -1, 0, -1, +1, 0 with the bench bias
.include $ROOT/benches/idac_unit/bias.inc

* CELL AND FEEDS
xdut outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vcm cm 0 {vcm}
vsensep cm outp 0
vsensen cm outn 0
vcmdump cmdump 0 {vcm}
rdump cmdump dump 50

* CONTROLS
* The controls come from VDD logic levels (high = off) through an ideal level shifter to the VSS / VSW
* swing, standing in for the switch drivers.
* State k holds from t0 + k hold. At each change the incoming control falls with its 50% point
* skew/2 before the boundary and the outgoing one rises skew/2 after it, so a positive skew is an
* overlap and a negative one a gap. Each edge takes edge from 0 to 100%.
* Each keeper line is the complement of its own control, break-before-make by keep_gap: it rises
* ending keep_gap before its switch starts to turn on, and falls starting keep_gap after its switch
* is off.
.param t0=1n hold=5n skew=0 edge=50p keep_gap=0
.param t1={t0+hold} t2={t0+2*hold} t3={t0+3*hold} t4={t0+4*hold} t5={t0+5*hold} t6={t0+6*hold}
.param fall={-skew/2} rise={skew/2} half={edge/2}
.param kfall={fall-edge-keep_gap} krise={rise+edge+keep_gap}
vlogicp logicp 0 pwl(0 {vdd}
+ {t1+fall-half} {vdd} {t1+fall+half} 0 {t2+rise-half} 0 {t2+rise+half} {vdd}
+ {t5+fall-half} {vdd} {t5+fall+half} 0 {t6+rise-half} 0 {t6+rise+half} {vdd})
vlogicn logicn 0 pwl(0 {vdd}
+ {t2+fall-half} {vdd} {t2+fall+half} 0 {t3+rise-half} 0 {t3+rise+half} {vdd}
+ {t4+fall-half} {vdd} {t4+fall+half} 0 {t5+rise-half} 0 {t5+rise+half} {vdd})
vlogicz logicz 0 pwl(0 0
+ {t1+rise-half} 0 {t1+rise+half} {vdd} {t3+fall-half} {vdd} {t3+fall+half} 0
+ {t4+rise-half} 0 {t4+rise+half} {vdd} {t6+fall-half} {vdd} {t6+fall+half} 0)
vlogickp logickp 0 pwl(0 {vdd}
+ {t1+kfall-half} {vdd} {t1+kfall+half} 0 {t2+krise-half} 0 {t2+krise+half} {vdd}
+ {t5+kfall-half} {vdd} {t5+kfall+half} 0 {t6+krise-half} 0 {t6+krise+half} {vdd})
vlogickn logickn 0 pwl(0 {vdd}
+ {t2+kfall-half} {vdd} {t2+kfall+half} 0 {t3+krise-half} 0 {t3+krise+half} {vdd}
+ {t4+kfall-half} {vdd} {t4+kfall+half} 0 {t5+krise-half} 0 {t5+krise+half} {vdd})
vlogickz logickz 0 pwl(0 0
+ {t1+krise-half} 0 {t1+krise+half} {vdd} {t3+kfall-half} {vdd} {t3+kfall+half} 0
+ {t4+krise-half} 0 {t4+krise+half} {vdd} {t6+kfall-half} {vdd} {t6+kfall+half} 0)
bswp swp 0 v = v(vsw) * v(logicp) / {vdd}
bswn swn 0 v = v(vsw) * v(logicn) / {vdd}
bswz swz 0 v = v(vsw) * v(logicz) / {vdd}
bkp kp 0 v = v(vsw) * (1 - v(logickp) / {vdd})
bkn kn 0 v = v(vsw) * (1 - v(logickn) / {vdd})
bkz kz 0 v = v(vsw) * (1 - v(logickz) / {vdd})

.control
set filetype=ascii
tran 10p 36n 0 2p
let dump_mv = 1000 * vecmax(abs(v(dump) - v(cm)))
echo "dump_mv = $&dump_mv"
write settle.data i(vsensep) i(vsensen) v(swp) v(swn) v(swz) v(vsw) v(xdut.col) v(xdut.sw) v(kp) v(kn) v(kz) v(xdut.upp) v(xdut.upn) v(xdut.upz)
* EVERY NODE ON THE 10 PS PRINT GRID, FOR THE DEVICE VOLTAGE CHECK
linearize
write settle.raw
.endc
.end
