* cell with fingers that must stay apart, extracted by Magic
.subckt cell d g s h vss
X0 d g s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X1 s g d vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X2 d g s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.26u pre_layout=0
X3 d h s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X4 d g s vss sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0
X5 d g s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=2u l=0.13u pre_layout=0 rfmode=1
X6 d g s vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=3u l=0.13u pre_layout=0
Cw0 d s 1e-15
.ends cell
