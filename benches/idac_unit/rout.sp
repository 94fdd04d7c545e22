idac_unit rout: output resistance as the array sees it, one cell on and 19 off, on OUTP and on OUTN
.include $ROOT/benches/idac_unit/bias.inc

* CELLS AND FEEDS
* OUTP and OUTN are swept in turn from their own sources; the other output stays at vcm. Each output
* is swept with the cell on that path and again with the cell in 0, and the bench adds the on path to
* 19 times the off path, as one cell on and 19 cells in 0 meet on the array's bus.
.param vp={vcm} vn={vcm} sp=0 sn=1 sz=1
xdut outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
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
vlogicz logicz 0 {sz*vdd}
bswp swp 0 v = v(vsw) * v(logicp) / {vdd}
bswn swn 0 v = v(vsw) * v(logicn) / {vdd}
bswz swz 0 v = v(vsw) * v(logicz) / {vdd}
bkp kp 0 v = v(vsw) * (1 - v(logicp) / {vdd})
bkn kn 0 v = v(vsw) * (1 - v(logicn) / {vdd})
bkz kz 0 v = v(vsw) * (1 - v(logicz) / {vdd})

.control
define max2(a, b) (a + b + abs(a - b)) / 2
define min2(a, b) (a + b - abs(a - b)) / 2

* RESISTANCES OF ONE OUTPUT
* The sweep runs from 1.35 V to 1.95 V in 10 mV steps: point 0 is CM - 0.3 V, 30 is CM and 60 is
* CM + 0.3 V. The two 0.3 V chords and the 20 mV slopes at 1.35 V, 1.65 V and 1.95 V, the smallest.
define chord(curve, start, stop) 0.01 * (stop - start) / (curve[stop] - curve[start])

* +1, OUTP SWEPT
dc voutp 1.35 1.95 0.01
let onp = i(vsensep)
let dump = vecmax(abs(v(dump) - v(cm)))
let vds = 1.35 - v(xdut.upp)[0]
set dump1 = "$&dump" vds_p = "$&vds"
let below = chord(onp, 0, 30)
set on_p = "$&below"

* 0, OUTP SWEPT
alterparam sp=1
alterparam sz=0
reset
dc voutp 1.35 1.95 0.01
let bus = dc1.onp + 19 * i(vsensep)
let dump = vecmax(abs(v(dump) - v(cm)))
let offcurrent = vecmax(abs(i(vsensep)))
let rp = min2(min2(chord(bus, 0, 30), chord(bus, 30, 60)), min2(min2(chord(bus, 0, 2), chord(bus, 29, 31)), chord(bus, 58, 60)))
set rout_p = "$&rp" dump2 = "$&dump" off_p = "$&offcurrent"
print rp

* -1, OUTN SWEPT
alterparam sn=0
alterparam sz=1
reset
dc voutn 1.35 1.95 0.01
let onn = i(vsensen)
let dump = vecmax(abs(v(dump) - v(cm)))
let vds = 1.35 - v(xdut.upn)[0]
set dump3 = "$&dump" vds_n = "$&vds"
let below = chord(onn, 0, 30)
set on_n = "$&below"

* 0, OUTN SWEPT
alterparam sn=1
alterparam sz=0
reset
dc voutn 1.35 1.95 0.01
let bus = dc3.onn + 19 * i(vsensen)
let dump = vecmax(abs(v(dump) - v(cm)))
let offcurrent = vecmax(abs(i(vsensen)))
let rn = min2(min2(chord(bus, 0, 30), chord(bus, 30, 60)), min2(min2(chord(bus, 0, 2), chord(bus, 29, 31)), chord(bus, 58, 60)))
set rout_n = "$&rn" dump4 = "$&dump" off_n = "$&offcurrent"
print rn

* FIGURES
* rout_on_mohm is the chord from 1.35 V to 1.65 V of the on path alone, and cascode_vds_mv the output
* cascode's drain-source voltage with the output at 1.35 V, the smaller of the two paths each.
let rout_mohm = min2($rout_p, $rout_n) / 1e6
let rout_on_mohm = min2($on_p, $on_n) / 1e6
let off_na = max2($off_p, $off_n) * 1e9
let cascode_vds_mv = 1000 * min2($vds_p, $vds_n)
let dump_mv = 1000 * max2(max2($dump1, $dump2), max2($dump3, $dump4))
echo "rout_mohm = $&rout_mohm"
echo "rout_on_mohm = $&rout_on_mohm"
echo "off_na = $&off_na"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "dump_mv = $&dump_mv"
.endc
.end
