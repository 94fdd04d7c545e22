* idac_unit, extracted by Magic
.subckt idac_unit OUTP OUTN DUMP SWP_N SWN_N SWZ_N VB VCAS VSW VSS
X0 upp__a_4294_5920t0 SWP_N__label3xt0 col VSW__label8xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 net_17_6_n8 net_14_6_n20_03__a_2920_n4006t0 VSS__label9xt6 rppd l=11.6u w=2u b=0 postsim=1
X2 net_23_6_n8 net_26_6_n20_03 VSS__label9xt21 rppd l=11.6u w=2u b=0 postsim=1
X5 DUMP__label2xt0 VCAS__label7xt0 upz VSS__label9xt27 sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X7 OUTN__label1xt0 VCAS__label7xt1 upn VSS__label9xt26 sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X10 upz__a_5494_5920t0 SWZ_N__label5xt0 col VSW__label8xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X11 upn__a_4894_5920t0 SWN_N__label4xt0 col VSW__label8xt0 sg13_lv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X15 OUTP__label0xt0 VCAS__label7xt2 upp VSS__label9xt25 sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X18 col VB emit VSS npn13g2 nx=1
X19 col VB emit VSS npn13g2 nx=1
Rw0 emit emit__emitter1xt0 15.083
Rw1 SWZ_N SWZ_N__label5xt0 24.6077
Cw0 DUMP__label2xt0 OUTN__label1xt0 3.225e-17
Cw51 VB VSS 1.13327e-14
.ends idac_unit
