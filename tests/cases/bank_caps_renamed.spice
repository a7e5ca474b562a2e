* cell
.subckt cell tank_p vctrl vss
cw_tank_p tank_p vss 10f
cw_sx sx vss 3f
.ends cell
