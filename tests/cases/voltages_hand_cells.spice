* divider whose midpoint drives an nmos gate
.subckt half top bottom
r1 top mid 10k
r2 mid bottom 10k
xn top mid bottom bottom sg13_lv_nmos w=1u l=0.13u
.ends half
