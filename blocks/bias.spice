* reference current generator
.subckt bias vdd vddh vss en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv
* MOS junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u) of the total width W

* beta multiplier core on vdd, about 10 uA a branch
xmc1 nb nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ long for low DIBL
xmc2 pb nb ncs vss sg13_lv_nmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ four times xmc1
* rsil's positive TC offsets most of the mobility's, so the output currents are only mildly PTAT
xrc ncs ncr vss rppd w=1u l=24.8u  $ sets the core current
xrct ncr vss vss rsil w=0.5u l=429u  $ about 30% of the core resistance
xmc3 nb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ long for low DIBL
xmc4 pb pb vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ matches xmc3

* start-up, pulls pb low until the core conducts
xms1 su vss vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ weak pull-up, about 1 uA
xms2 su nb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ overrides xms1 once nb passes Vt
xms3 pb su vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ kick

* enable
xen enb en vdd vss sg13g2_inv_1

* pump reference: vdd/2 forced across R, with R in rppd of the loop resistor's width so both spread alike
xrd2 vdd d1 vss rppd w=1u l=192u  $ divider 2 x 50 kohm
xrd1 d1 vss vss rppd w=1u l=192u  $ matches xrd2
xrcp vr vss vss rppd w=2u l=253.4u  $ 33.3 kohm, 18 uA at tt
xot ot nb vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ tail, one core branch
xo1 oa vr ot vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ input pair
xo2 og d1 ot vss sg13_lv_nmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ input pair
xo3 oa oa vdd vdd sg13_lv_pmos w=2.7u l=2u ng=1 ad=0.81p as=0.81p pd=6u ps=6u  $ load, a third of xmpr for its current density
xo4 og oa vdd vdd sg13_lv_pmos w=2.7u l=2u ng=1 ad=0.81p as=0.81p pd=6u ps=6u  $ load
xco og vdd cap_cmim w=36.5u l=36.5u  $ 2 pF dominant pole, referred to vdd for supply rejection
xmpr vr og vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ long for mirror accuracy
xmpo pco og vdd vdd sg13_lv_pmos w=8u l=2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ matches xmpr
xsw ib_cp enb pco vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ enable switch, 10 mV drop

* vddh output mirror, 50 uA reference, gated by en at its foot
xmh1 nh nb nhs vss sg13_lv_nmos w=10u l=2u ng=5 ad=3p as=3p pd=20.6u ps=20.6u  $ five times xmc1
xmhs nhs en vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ enable switch, 5 mV drop
xmhp nh nh vddh vddh sg13_lv_pmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 50 uA diode
xo_vco ib_vco nh vddh vddh sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 100 uA
xo_buf ib_buf nh vddh vddh sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 100 uA
xo_div ib_div nh vddh vddh sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 100 uA
xo_cnv ib_cnv nh vddh vddh sg13_lv_pmos w=8u l=1u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 50 uA
xo_dbl ib_dbl nh vddh vddh sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 100 uA
xo_drv ib_drv nh vddh vddh sg13_lv_pmos w=16u l=1u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 100 uA

* wire loads
cw_nb nb vss 5f
cw_pb pb vss 10f
cw_og og vss 3f
cw_vr vr vss 3f
cw_nh nh vss 20f
cw_en en vss 5f
cw_enb enb vss 5f
cw_ib_cp ib_cp vss 20f
cw_ib_vco ib_vco vss 30f
cw_ib_buf ib_buf vss 30f
cw_ib_div ib_div vss 30f
cw_ib_cnv ib_cnv vss 30f
cw_ib_dbl ib_dbl vss 30f
cw_ib_drv ib_drv vss 30f
.ends bias
