* Written for tests/test_wiring.py: a flat subcircuit in the form that signoff extract writes.
.subckt small A B VSS
X0 A__n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u
Rw0 A A__n1 2.5
Cw0 A VSS 1.5e-15
Cw1 A__n1 VSS 0.5f
Cw2 A B 250a
Cw3 B VSS 1e-15
Cw4 A A__n1 3e-15
.ends small
