* cascoded charge pump
.subckt cp vdd vss iref up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl
* MOS junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u) of the total width W

* reference input
* The level-shift diode lifts the pin to about 0.8 V, and the cascode keeps the unit at the bank's drain voltage.
xmls iref iref vbn vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ level shift, narrow for a high Vgs
xmncr vbn vcn nr vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit cascode
xmnr nr vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit sink, weak inversion for a low knee

* PMOS reference from one unit
xmnp np1 vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit
xmnpc vbp vcn np1 vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit cascode
xmpcr vbp vcp pr vdd sg13_lv_pmos w=24u l=0.3u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ unit cascode
xmpr pr vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ unit source

* cascode gate biases
xmnb1 nb1 vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit
xmnb2 vcp vcn nb1 vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ unit cascode
xmpb vcp vcp vdd vdd sg13_lv_pmos w=4u l=0.5u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ long diode sets the PMOS cascode gate a knee below its source
xmpb1 pb1 vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ unit
xmpb2 vcn vcp pb1 vdd sg13_lv_pmos w=24u l=0.3u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ unit cascode
xmnbd vcn vcn vss vss sg13_lv_nmos w=1.5u l=1u ng=1 ad=0.45p as=0.45p pd=3.6u ps=3.6u  $ long diode sets the NMOS cascode gate a knee above its source

* start-up
* The cascode gate biases feed each other, and with vcn low no current flows anywhere, so at -40 C
* leakage alone does not start them before the loop closes. The kick holds vcn up until the PMOS
* reference conducts.
xsus sk vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ a third of a unit, senses the PMOS reference
xsud sk vdd vss vss sg13_lv_nmos w=0.15u l=20u ng=1 ad=0.045p as=0.045p pd=0.9u ps=0.9u  $ weak pull-down, 0.7 to 1.9 uA, well under the sense current
xsuk vcn sk vdd vdd sg13_lv_pmos w=0.5u l=4u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ kick, 2.6 to 6.1 uA into the diode, under 0.2 nA once sk is high

* trim bit complements
xti0 t0b t0 vdd vss sg13g2_inv_1
xti1 t1b t1 vdd vss sg13g2_inv_1
xti2 t2b t2 vdd vss sg13g2_inv_1
xti3 t3b t3 vdd vss sg13g2_inv_1

* cascode gate switches per trim group
xsn0a cgn0 t0 vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn0b cgn0 t0b vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn0c cgn0 t0b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsp0a cgp0 t0 vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp0b cgp0 t0b vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp0c cgp0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsn1a cgn1 t1 vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn1b cgn1 t1b vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn1c cgn1 t1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsp1a cgp1 t1 vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp1b cgp1 t1b vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp1c cgp1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsn2a cgn2 t2 vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn2b cgn2 t2b vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn2c cgn2 t2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsp2a cgp2 t2 vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp2b cgp2 t2b vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp2c cgp2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsn3a cgn3 t3 vcn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn3b cgn3 t3b vcn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsn3c cgn3 t3b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off
xsp3a cgp3 t3 vcp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp3b cgp3 t3b vcp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, static
xsp3c cgp3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u  $ minimum, holds the group off

* sink bank, 8 fixed units and binary trim groups
xmnf nf vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=19.2p as=19.2p pd=128.6u ps=128.6u  $ 8 units
xmnfc ndn vcn nf vss sg13_lv_nmos w=64u l=0.3u ng=16 ad=19.2p as=19.2p pd=128.6u ps=128.6u  $ 8 unit cascodes
xmn0 nt0 vbn vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 1 unit
xmn0c ndn cgn0 nt0 vss sg13_lv_nmos w=8u l=0.3u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ 1 unit cascode
xmn1 nt1 vbn vss vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 2 units
xmn1c ndn cgn1 nt1 vss sg13_lv_nmos w=16u l=0.3u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ 2 unit cascodes
xmn2 nt2 vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u  $ 4 units
xmn2c ndn cgn2 nt2 vss sg13_lv_nmos w=32u l=0.3u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u  $ 4 unit cascodes
xmn3 nt3 vbn vss vss sg13_lv_nmos w=64u l=0.5u ng=16 ad=19.2p as=19.2p pd=128.6u ps=128.6u  $ 8 units
xmn3c ndn cgn3 nt3 vss sg13_lv_nmos w=64u l=0.3u ng=16 ad=19.2p as=19.2p pd=128.6u ps=128.6u  $ 8 unit cascodes

* source bank
xmpf pf vbp vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ad=57.6p as=57.6p pd=384.6u ps=384.6u  $ 8 units
xmpfc nup vcp pf vdd sg13_lv_pmos w=192u l=0.3u ng=48 ad=57.6p as=57.6p pd=384.6u ps=384.6u  $ 8 unit cascodes
xmp0 pt0 vbp vdd vdd sg13_lv_pmos w=24u l=0.5u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ 1 unit
xmp0c nup cgp0 pt0 vdd sg13_lv_pmos w=24u l=0.3u ng=6 ad=7.2p as=7.2p pd=48.6u ps=48.6u  $ 1 unit cascode
xmp1 pt1 vbp vdd vdd sg13_lv_pmos w=48u l=0.5u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ 2 units
xmp1c nup cgp1 pt1 vdd sg13_lv_pmos w=48u l=0.3u ng=12 ad=14.4p as=14.4p pd=96.6u ps=96.6u  $ 2 unit cascodes
xmp2 pt2 vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=28.8p as=28.8p pd=192.6u ps=192.6u  $ 4 units
xmp2c nup cgp2 pt2 vdd sg13_lv_pmos w=96u l=0.3u ng=24 ad=28.8p as=28.8p pd=192.6u ps=192.6u  $ 4 unit cascodes
xmp3 pt3 vbp vdd vdd sg13_lv_pmos w=192u l=0.5u ng=48 ad=57.6p as=57.6p pd=384.6u ps=384.6u  $ 8 units
xmp3c nup cgp3 pt3 vdd sg13_lv_pmos w=192u l=0.3u ng=48 ad=57.6p as=57.6p pd=384.6u ps=384.6u  $ 8 unit cascodes

* steering switches, idle current goes to the buffered copy of vctrl
xsdn vctrl dn ndn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ wide, keeps the drop small at 414 uA
xsdnb vbuf dnb ndn vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ matches xsdn
xsup vctrl upb nup vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ wide, keeps the drop small at 414 uA
xsupb vbuf up nup vdd sg13_lv_pmos w=16u l=0.13u ng=8 ad=4.8p as=4.8p pd=32.6u ps=32.6u  $ matches xsup

* unity-gain buffer with NMOS and PMOS input pairs so it follows vctrl from rail to rail
xbnt bnt vbn vss vss sg13_lv_nmos w=32u l=0.5u ng=8 ad=9.6p as=9.6p pd=64.6u ps=64.6u  $ 4 units of tail, recovers vbuf within a cycle
xbn1 bn1 vctrl bnt vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ input pair
xbn2 vbuf vbuf bnt vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ input pair
xbl1 bn1 bn1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ long load for gain
xbl2 vbuf bn1 vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ long load for gain
xbpt bpt vbp vdd vdd sg13_lv_pmos w=96u l=0.5u ng=24 ad=28.8p as=28.8p pd=192.6u ps=192.6u  $ 4 units of tail, recovers vbuf within a cycle
xbp1 bp1 vctrl bpt vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ input pair
xbp2 vbuf vbuf bpt vdd sg13_lv_pmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ input pair
xbl3 bp1 bp1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ long load for gain
xbl4 vbuf bp1 vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ long load for gain
* The buffer output cap is the dominant pole and holds vbuf while one branch is steered to vctrl.
xcb vbuf vss cap_cmim w=36.5u l=36.5u  $ 2 pF

* force decode
xf0 frc0b frc0 vdd vss sg13g2_inv_1
xf1 frc1b frc1 vdd vss sg13g2_inv_1
xfl sel1 frc1 frc0b vdd vss sg13g2_nor2_1
xfm sel2 frc0 frc1b vdd vss sg13g2_nor2_1
xfh sel3 frc0 frc1 vdd vss sg13g2_and2_1
xfo idle frc0 frc1 vdd vss sg13g2_nor2_1
xfl2 sel1b sel1 vdd vss sg13g2_inv_1
xfm2 sel2b sel2 vdd vss sg13g2_inv_1
xfh2 sel3b sel3 vdd vss sg13g2_inv_1

* force ladder, 6 x 1 kohm rppd, powered only while forcing
xlt lad6 idle vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 ad=24p as=24p pd=160.6u ps=160.6u  $ 25 ohm, 0.4% of the 6 kohm ladder
xrl6 lad6 lad5 vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter
xrl5 lad5 lad4 vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter
xrl4 lad4 lad3 vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter
xrl3 lad3 lad2 vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter
xrl2 lad2 lad1 vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter
xrl1 lad1 vss vss rppd w=2u l=7.4u  $ 1 kohm, low source impedance into the filter

* force switches onto a common node, then one series switch to vctrl
* When no force is selected, the common node is held at vbuf, so the series switch sees almost no voltage
* and leaks almost nothing onto vctrl, even at 125 C.
xfsln fnode sel1 lad2 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ about 1 kohm with the PMOS near mid-supply
xfslp fnode sel1b lad2 vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ about 1 kohm with the NMOS near mid-supply
xfsmn fnode sel2 lad3 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ about 1 kohm with the PMOS near mid-supply
xfsmp fnode sel2b lad3 vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ about 1 kohm with the NMOS near mid-supply
xfshn fnode sel3 lad4 vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ about 1 kohm with the PMOS near mid-supply
xfshp fnode sel3b lad4 vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ about 1 kohm with the NMOS near mid-supply
xfa active idle vdd vss sg13g2_inv_1
xfsn vctrl active fnode vss sg13_lv_nmos w=4u l=0.2u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u  $ series switch, about 1 kohm with the PMOS near mid-supply
xfsp vctrl idle fnode vdd sg13_lv_pmos w=8u l=0.2u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u  $ series switch
xfhn vbuf idle fnode vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u  $ holds the common node at vbuf
xfhp vbuf active fnode vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u  $ holds the common node at vbuf

* wire loads
cw_vbn vbn vss 15f
cw_vbp vbp vss 15f
cw_vcn vcn vss 15f
cw_vcp vcp vss 15f
cw_sk sk vss 3f
cw_ndn ndn vss 10f
cw_nup nup vss 10f
cw_vbuf vbuf vss 10f
cw_vctrl vctrl vss 10f
cw_iref iref vss 5f
cw_lad3 lad3 vss 5f
cw_idle idle vss 5f
cw_fnode fnode vss 5f
.ends cp
