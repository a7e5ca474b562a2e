* switch cell, extracted by Magic
.subckt cell d g s vss
X0 d g s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13x pre_layout=0
Cw0 d s 1e-15
.ends cell
