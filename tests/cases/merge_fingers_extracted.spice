* switch cell, extracted by Magic
.subckt cell d g s vss gv vc top bot r1 r2
X0 r1 r2 vss rhigh l=40u w=0.5u
X1 top bot cap_cmim l=6.24u w=6.24u
X2 vc gv vc vss sg13_lv_nmos ad=1.36p pd=8.68u as=5.018p ps=41.2u w=4u l=0.3u pre_layout=0 rfmode=1
X3 vc gv vc vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.3u pre_layout=0 rfmode=1
X4 s g d vss sg13_lv_nmos ad=1.33p pd=7.38u as=2.38p ps=14.68u w=7u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X6 vc gv vc vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.3u pre_layout=0 rfmode=1
X7 vc gv vc vss sg13_lv_nmos ad=0.76p pd=4.38u as=0 ps=0 w=4u l=0.3u pre_layout=0 rfmode=1
X8 s g d vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X9 d g s vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X10 s g d vss sg13_lv_nmos ad=1.33p pd=7.38u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
X11 d g s vss sg13_lv_nmos ad=2.38p pd=14.68u as=1.33p ps=7.38u w=7u l=0.13u pre_layout=0
Cw0 bot top 4.2138e-16
Cw1 bot vss 1.21421e-15
Cw2 d g 3.54695e-15
Cw3 d s 1.21814e-14
Cw4 gv vc 8.5609e-16
Cw5 net_70_56_0_99 vss 6.35764e-15
Cw6 top vss 8.3572e-16
Rfloat0 net_70_56_0_99 0 1e15
.ends cell
