* cell
.subckt cell tank_p vctrl vss
cw_tank_p tank_p vss 10f
cw_sp0 sp1 vss 3f
.ends cell
