* tail of three fingers, a diode and a pair, as Magic writes them
.subckt fingers ib out vss vcc
X0 vss ib out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X1 out ib vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.5p ps=3u w=2u l=0.5u pre_layout=0
X2 vss ib out vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X3 ib ib vss vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.5u pre_layout=0
X4 out vcc vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.5u pre_layout=0
X5 out ib vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=4u l=0.5u pre_layout=0
X6 vcc out vss vss npn13G2 le=0.9u we=0.07u
X7 vcc out vss rppd l=2u w=1u b=0
Cw0 out vss 1.5e-15
.ends fingers
