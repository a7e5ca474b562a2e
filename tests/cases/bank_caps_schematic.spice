* cell
.subckt cell tank_p vctrl vss
xc tank_p sp0 cap_cmim w=6.24u l=6.24u
xm sp0 b0 sn0 vss sg13_lv_nmos w=42u l=0.13u ng=6
cw_tank_p tank_p vss 10f
cw_sp0 sp0 vss 3f
cw_vctrl vctrl vss 8f
.ends cell
