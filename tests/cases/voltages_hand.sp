voltages hand check
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.include cells.spice

* PMOS WITH FIXED TERMINALS
vd d 0 0.2
vg g 0 0
vs s 0 1.2
vb b 0 1.5
xp d g s b sg13_lv_pmos w=1u l=0.13u

* DIVIDER CELL AND HV DEVICE
vtop top 0 1.4
xhalf top 0 half
vhv hv 0 3.0
xhv hv g 0 0 sg13_hv_nmos w=1u l=0.45u

.control
op
dc vb 1.5 1.7 0.1
set filetype=ascii
write hand.raw op1.all dc1.all
.endc
.end
