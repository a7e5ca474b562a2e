* reference clock buffer
.subckt refbuf vdd vss ref_in ref_ck logic_ck
* MOS junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u) of the total width W

* input coupling and self-biased first inverter
xcin ref_in n1 cap_cmim w=31.6u l=31.6u  $ 1.5 pF, well above the inverter's input load
xi1n n2 n1 vss vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ gain at 156 MHz for a 0.4 Vpp input
xi1p n2 n1 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=2 ad=1.5p as=1.5p pd=10.6u ps=10.6u  $ trip point near vdd/2
xrf n1 n2 vss rppd w=0.5u l=96u  $ 50 kohm, input corner near 2 MHz with the Miller gain

* Schmitt trigger
* The hysteresis keeps a few millivolts of coupling from toggling ref_ck when the reference is lost.
xs1n sn n2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ lower stack
xs2n n3 n2 sn vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ lower stack
xs3n vdd n3 sn vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.18p as=0.18p pd=1.8u ps=1.8u  $ feedback, sets the upper threshold
xs1p sp n2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ upper stack
xs2p n3 n2 sp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ upper stack
xs3p vss n3 sp vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u  $ feedback, sets the lower threshold

* squaring and drive
xb1 n4 n3 vdd vss sg13g2_inv_1
xb2 ref_ck n4 vdd vss sg13g2_inv_4

* logic clock divider, needs no bias and no reset
xb3 ckd n4 vdd vss sg13g2_inv_1
xdv dq dqn ckd dqn vdd vdd vss sg13g2_dfrbp_1
xb4 logic_ck dq vdd vss sg13g2_buf_2

* wire loads
cw_n1 n1 vss 3f
cw_n2 n2 vss 3f
cw_n3 n3 vss 3f
cw_n4 n4 vss 5f
cw_ckd ckd vss 3f
cw_dq dq vss 3f
cw_dqn dqn vss 3f
cw_ref_ck ref_ck vss 20f
cw_logic_ck logic_ck vss 30f
cw_ref_in ref_in vss 20f
.ends refbuf
