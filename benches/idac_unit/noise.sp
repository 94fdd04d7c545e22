idac_unit noise: output current noise into OUTP in +1 at 1 MHz with the bench bias
.include $ROOT/benches/idac_unit/bias.inc

* CELL AND FEEDS
xdut outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vcm cm 0 dc {vcm} ac 1
vsensep cm outp 0
vsensen cm outn 0
vcmdump cmdump 0 {vcm}
rdump cmdump dump 50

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

* CURRENT TO VOLTAGE, 1 V PER A
hsense sense 0 vsensep 1

* THE CELL ALONE
* A second instance takes VB from a plain source set to the bias's VB, so its figure leaves out the
* bench bias. A controlled source would copy the bias noise too.
vvbquiet vbquiet 0 1
xalone outalone cm cmdump swp swn swz kp kn kz vbquiet vcb vcas vkeep vnw 0 idac_unit
vsensealone cm outalone 0
hsensealone sensealone 0 vsensealone 1

.control
op
let vbop = v(vb)
alter vvbquiet dc = vbop
op
let dump_mv = 1000 * abs(v(dump) - v(cm))
let unit_ua = i(vsensep) * 1e6
set dump_mv = "$&dump_mv" unit_ua = "$&unit_ua"
noise v(sense) vcm dec 1 1meg 1meg
let in_1mhz_pa = onoise_spectrum * 1e12
set in_1mhz_pa = "$&in_1mhz_pa"
noise v(sensealone) vcm dec 1 1meg 1meg
let in_cell_pa = onoise_spectrum * 1e12
echo "in_1mhz_pa = $in_1mhz_pa"
echo "in_cell_pa = $&in_cell_pa"
echo "dump_mv = $dump_mv"
echo "i_unit_ua = $unit_ua"
.endc
.end
