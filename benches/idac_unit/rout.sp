idac_unit rout: chord output resistance of one cell, OUTP in +1 and OUTN in -1
.include $ROOT/benches/idac_unit/bias.inc

* CELLS AND FEEDS
* OUTP and OUTN are swept in turn from their own sources; the other output stays at vcm.
.param vp={vcm} vn={vcm} sp=0 sn=1
xdut outp outn dump swp swn vsw kp kn 0 vb vcb vcas vkeep vnw 0 idac_unit
vcm cm 0 {vcm}
voutp drivep 0 {vp}
voutn driven 0 {vn}
vsensep drivep outp 0
vsensen driven outn 0
vcmdump cmdump 0 {vcm}
rdump cmdump dump 50

* CONTROLS
* The controls come from VDD logic levels (high = off) through an ideal level shifter to the VSS / VSW
* swing, standing in for the switch drivers.
vlogicp logicp 0 {sp*vdd}
vlogicn logicn 0 {sn*vdd}
bswp swp 0 v = v(vsw) * v(logicp) / {vdd}
bswn swn 0 v = v(vsw) * v(logicn) / {vdd}
bkp kp 0 v = v(vsw) * (1 - v(logicp) / {vdd})
bkn kn 0 v = v(vsw) * (1 - v(logicn) / {vdd})

.control
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2

* +1, OUTP SWEPT
dc voutp 1.35 1.95 0.3
let current = i(vsensep)
let below = 0.3 / (current[1] - current[0])
let above = 0.3 / (current[2] - current[1])
let dump = vecmax(abs(v(dump) - v(cm)))
let rout = min2(below, above)
let vds = 1.35 - v(xdut.upp)[0]
set rout_p = "$&rout" dump1 = "$&dump" below_p = "$&below" vds_p = "$&vds"
print current below above

* -1, OUTN SWEPT
alterparam sp=1
alterparam sn=0
reset
dc voutn 1.35 1.95 0.3
let current = i(vsensen)
let below = 0.3 / (current[1] - current[0])
let above = 0.3 / (current[2] - current[1])
let dump = vecmax(abs(v(dump) - v(cm)))
let rout = min2(below, above)
let vds = 1.35 - v(xdut.upn)[0]
set rout_n = "$&rout" dump2 = "$&dump" below_n = "$&below" vds_n = "$&vds"
print current below above

* FIGURES
let rout_mohm = min2($rout_p, $rout_n) / 1e6
let dump_mv = 1000 * max2($dump1, $dump2)
* THE OUTPUT AT ITS LOW END
* The chord from 1.35 V to 1.65 V and the output cascode's drain-source voltage with the output at
* 1.35 V, the smaller of the two paths each.
let rout_low_mohm = min2($below_p, $below_n) / 1e6
let cascode_vds_mv = 1000 * min2($vds_p, $vds_n)
echo "rout_mohm = $&rout_mohm"
echo "rout_low_mohm = $&rout_low_mohm"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "dump_mv = $&dump_mv"
.endc
.end
