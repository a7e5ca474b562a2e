* cell, extracted by Magic, parallel fingers merged
.subckt cell tank_p vctrl vss
X0 tank_p sp0 cap_cmim w=6.24u l=6.24u
X1 sp0 b0 sn0 vss sg13_lv_nmos w=7u l=0.13u m=6 ad=1.68p as=1.33p pd=9.8u ps=7.38u pre_layout=0
Cw0 tank_p vss 4.5e-15
Cw1 tank_p sp0 1.5e-15
Cw2 sp0 vss 2e-15
Cw3 sp0 sn0 0.25e-15
Rfloat0 body 0 1e15
.ends cell
