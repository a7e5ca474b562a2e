* TSPC divide-by-16
.subckt div16 vdd vss in fb_ck

* junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W total width

* stage 1, toggles on the rising edge of in, sized for 3 GHz at the slow corner
xmp1_1 a1 q1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmp2_1 x1 in a1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn1_1 x1 q1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmp3_1 y1 in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u
xmn2_1 y1 x1 b1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn3_1 b1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmp4_1 q1 y1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn4_1 q1 y1 c1 vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmn5_1 c1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* stage 2, 0.7 of stage 1 at half the rate
xmp1_2 a2 q2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmp2_2 x2 q1 a2 vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmn1_2 x2 q2 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.21p as=0.21p pd=2u ps=2u
xmp3_2 y2 q1 vdd vdd sg13_lv_pmos w=1.05u l=0.13u ng=1 ad=0.315p as=0.315p pd=2.7u ps=2.7u
xmn2_2 y2 x2 b2 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmn3_2 b2 q1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmp4_2 q2 y2 vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmn4_2 q2 y2 c2 vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u
xmn5_2 c2 q1 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.42p as=0.42p pd=3.4u ps=3.4u

* stage 3, half of stage 1
xmp1_3 a3 q3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmp2_3 x3 q2 a3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn1_3 x3 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmp3_3 y3 q2 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.225p as=0.225p pd=2.1u ps=2.1u
xmn2_3 y3 x3 b3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn3_3 b3 q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmp4_3 q3 y3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn4_3 q3 y3 c3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn5_3 c3 q2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* stage 4, half of stage 1
xmp1_4 a4 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmp2_4 x4 q3 a4 vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn1_4 x4 q4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmp3_4 y4 q3 vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1 ad=0.225p as=0.225p pd=2.1u ps=2.1u
xmn2_4 y4 x4 b4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn3_4 b4 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmp4_4 q4 y4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn4_4 q4 y4 c4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn5_4 c4 q3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* output buffer, the same two kit inverters that drive ref_ck in refbuf
* The loop settles where the two PFD clocks give equal charge, and that point moves by about
* 0.37 ps for each ps of difference in their rise times, so fb_ck copies ref_ck's driver and load.
xob ob q4 vdd vss sg13g2_inv_1
xout fb_ck ob vdd vss sg13g2_inv_4

* wire loads
cw_x1 x1 vss 1f
cw_y1 y1 vss 1f
cw_q1 q1 vss 4f
cw_x2 x2 vss 1f
cw_y2 y2 vss 1f
cw_q2 q2 vss 4f
cw_x3 x3 vss 1f
cw_y3 y3 vss 1f
cw_q3 q3 vss 4f
cw_x4 x4 vss 1f
cw_y4 y4 vss 1f
cw_q4 q4 vss 3f
cw_in in vss 4f
cw_ob ob vss 2f
cw_fb_ck fb_ck vss 20f
.ends div16
