idac_unit operating point at tt on the extracted cell, ideal bench sources
* Run by "make study-unit-op", which extracts the cell first.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../build/extracted/idac_unit.spice

* DUT AND FEEDS
xunit outp outn dump swp swn swz kp kn kz vb vcb vcas vkeep vnw 0 idac_unit
vcm cm 0 1.65
vsensep cm outp 0
vsensen cm outn 0
rdump cm dump 50
vcontrolp swp 0 0
vcontroln swn 0 1.9
vcontrolz swz 0 1.9
vkeeperp kp 0 1.9
vkeepern kn 0 0
vkeeperz kz 0 0
vbase vb 0 0.96
vcascodebase vcb 0 1.62
vcascode vcas 0 2.1
vkeep vkeep 0 1.61
vwell vnw 0 1.55

.control
op
let unit_ua = i(vsensep) * 1e6
let leak_pa = i(vsensen) * 1e12
let vre = v(xunit.emit)
let vcol = v(xunit.col)
let vsw = v(xunit.sw)
print unit_ua leak_pa vre vcol vsw v(xunit.upp) v(xunit.upn)
dc vbase 0.95 1.02 0.005
let unit_ua = i(vsensep) * 1e6
print unit_ua
.endc
.end
