idac_unit mismatch: 20 instances of the cell, each in +1 into its own OUTP, with the bench bias
.include $ROOT/benches/idac_unit/bias.inc

* CONVERGENCE
* Plain Newton on 21 cells spends half a minute on a singular first Jacobian before gmin stepping
* takes over, so we start with gmin stepping.
.option noopiter

* CONTROLS IN +1
* The controls come from VDD logic levels (high = off) through an ideal level shifter to the VSS / VSW
* swing, standing in for the switch drivers.
vlogicp logicp 0 0
vlogicoff logicoff 0 {vdd}
bswp swp 0 v = v(vsw) * v(logicp) / {vdd}
bswn swn 0 v = v(vsw) * v(logicoff) / {vdd}
bswz swz 0 v = v(vsw) * v(logicoff) / {vdd}
bkp kp 0 v = v(vsw) * (1 - v(logicp) / {vdd})
bkn kn 0 v = v(vsw) * (1 - v(logicoff) / {vdd})
bkz kz 0 v = v(vsw) * (1 - v(logicoff) / {vdd})

* CELLS AND FEEDS
vcm cm 0 {vcm}
vcmdump cmdump 0 {vcm}
rdump cmdump dump 50
xcell0 out0 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense0 cm out0 0
xcell1 out1 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense1 cm out1 0
xcell2 out2 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense2 cm out2 0
xcell3 out3 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense3 cm out3 0
xcell4 out4 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense4 cm out4 0
xcell5 out5 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense5 cm out5 0
xcell6 out6 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense6 cm out6 0
xcell7 out7 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense7 cm out7 0
xcell8 out8 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense8 cm out8 0
xcell9 out9 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense9 cm out9 0
xcell10 out10 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense10 cm out10 0
xcell11 out11 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense11 cm out11 0
xcell12 out12 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense12 cm out12 0
xcell13 out13 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense13 cm out13 0
xcell14 out14 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense14 cm out14 0
xcell15 out15 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense15 cm out15 0
xcell16 out16 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense16 cm out16 0
xcell17 out17 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense17 cm out17 0
xcell18 out18 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense18 cm out18 0
xcell19 out19 cm cmdump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vsense19 cm out19 0

.control
op
let unit = vector(20)
compose unit values i(vsense0) i(vsense1) i(vsense2) i(vsense3) i(vsense4) i(vsense5) i(vsense6) i(vsense7) i(vsense8) i(vsense9) i(vsense10) i(vsense11) i(vsense12) i(vsense13) i(vsense14) i(vsense15) i(vsense16) i(vsense17) i(vsense18) i(vsense19)
let average = mean(unit)
let deviation = unit - average
let sigma_pct = 100 * sqrt(mean(deviation * deviation)) / average
let spread_pct = 100 * (vecmax(unit) - vecmin(unit)) / average
let i_unit_ua = average * 1e6
let dump_mv = 1000 * abs(v(dump) - v(cm))
print unit
echo "sigma_pct = $&sigma_pct"
echo "spread_pct = $&spread_pct"
echo "i_unit_ua = $&i_unit_ua"
echo "dump_mv = $&dump_mv"
.endc
.end
