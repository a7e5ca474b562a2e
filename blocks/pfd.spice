* tri-state phase-frequency detector
.subckt pfd vdd vss ref_ck fb_ck en up upb dn dnb
* MOS junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u) of the total width W

* state flip-flops, D tied high
xffu qu qun ref_ck vdd rstb vdd vss sg13g2_dfrbp_1
xffd qd qdn fb_ck vdd rstb vdd vss sg13g2_dfrbp_1

* reset when both are high or the detector is disabled
xen enb en vdd vss sg13g2_inv_1
xrs rstb qu qd enb vdd vss sg13g2_a21oi_2

* delay the reset into the output gates
* The kit flop clears its Q some 250 ps after RESET_B, too late for a short reset pulse, so the outputs
* are gated off by the delayed reset instead. Four inverters let both steering pairs of the pump switch
* over completely, which keeps the charge gain near lock within about 15% of Icp (two gave 40%).
xgd1 rs1 rstb vdd vss sg13g2_inv_1
xgd2 rs2 rs1 vdd vss sg13g2_inv_1
xgd3 rs3 rs2 vdd vss sg13g2_inv_1
xgd4 rsd rs3 vdd vss sg13g2_inv_1

* output gates, active low
xgu upg qu rsd vdd vss sg13g2_nand2_2
xgd dng qd rsd vdd vss sg13g2_nand2_2

* split each gate into true and complement: a pass gate and an inverter of equal delay
xuptn upt vdd upg vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ pass gate, delay of one inv_1
xuptp upt vss upg vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ pass gate
xupci upc upg vdd vss sg13g2_inv_1
xdntn dnt vdd dng vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ pass gate, delay of one inv_1
xdntp dnt vss dng vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ pass gate
xdnci dnc dng vdd vss sg13g2_inv_1

* final drivers, skewed so each steering pair is never both off
* The NMOS pair must cross high, so its drivers rise fast and fall slowly. The PMOS pair must cross low,
* so its drivers fall fast and rise slowly. Either way the pump's common node keeps its voltage.
xdup up upt vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ weak pull-up, slow rise
xdun up upt vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ strong pull-down, fast fall
xdubp upb upc vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ weak pull-up, slow rise
xdubn upb upc vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ strong pull-down, fast fall
xddp dn dnt vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ strong pull-up, fast rise
xddn dn dnt vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ weak pull-down, slow fall
xddbp dnb dnc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ strong pull-up, fast rise
xddbn dnb dnc vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ weak pull-down, slow fall

* wire loads
cw_qu qu vss 3f
cw_qd qd vss 3f
cw_enb enb vss 2f
cw_rstb rstb vss 5f
cw_rsd rsd vss 4f
cw_upg upg vss 3f
cw_dng dng vss 3f
cw_upt upt vss 2f
cw_upc upc vss 2f
cw_dnt dnt vss 2f
cw_dnc dnc vss 2f
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f
.ends pfd
