* loop filter
.subckt lpf vctrl vss

* zero resistor
xr1 vctrl mid vss rppd w=2u l=92.6u  $ 12 kohm, width of the pump reference resistor so Icp*R holds

* integrating capacitor, 80 pF
xc1a mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1b mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1c mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1d mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1e mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1f mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1g mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF
xc1h mid vss cap_cmim w=81.6u l=81.6u  $ 10 pF

* ripple capacitor
* The varactors' control side adds about 0.2 to 0.4 pF, so 1.0 pF here makes the 1.33 pF of the loop design.
xc2 vctrl vss cap_cmim w=25.8u l=25.8u  $ 1.0 pF

* wire loads
cw_vctrl vctrl vss 10f
cw_mid mid vss 20f
.ends lpf
