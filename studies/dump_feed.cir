idac_unit x 20 with every cell in 0, DUMP fed through 10 kOhm and through 50 Ohm, ideal bench sources
* Run by "make study-dump-feed", which extracts the cell first.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../build/extracted/idac_unit.spice
.param rfeed=10k
* Dummy npn13G2 make the first Jacobian singular; gmin stepping from the start and 1 TOhm to ground
* at every node get 20 cells through the operating point.
.option noopiter rshunt=1e12

* CELLS AND FEEDS
* Twenty separate instances, because one instance with m=20 gave other currents here (50 uA from VB, not 138 uA).
xcell0 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell1 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell2 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell3 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell4 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell5 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell6 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell7 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell8 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell9 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell10 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell11 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell12 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell13 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell14 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell15 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell16 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell17 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell18 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
xcell19 outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vcm cm 0 1.65
vsensep cm outp 0
vsensen cm outn 0
rdump cm dump {rfeed}
vcontrolp swp 0 1.9
vcontroln swn 0 1.9
vcontrolz swz 0 0
vkeeperp kp 0 0
vkeepern kn 0 0
vkeeperz kz 0 1.9
vbase vb 0 0.987
vcascodebase vcb 0 1.65
vcascode vcas 0 2.1
vkeep vkeep 0 1.64
vwell vnw 0 1.55

.control
op
let vce = v(xcell0.col) - v(xcell0.emit)
let ibase_ua = -i(vbase) * 1e6
print v(dump) vce ibase_ua
alterparam rfeed = 50
reset
op
let vce = v(xcell0.col) - v(xcell0.emit)
let ibase_ua = -i(vbase) * 1e6
print v(dump) vce ibase_ua
.endc
.end
