* loop filter, bench model
.subckt lpf vctrl vss
r1 vctrl mid 12k
c1 mid vss 80p
c2 vctrl vss 1.33p
.ends lpf
