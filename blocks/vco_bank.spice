* voltage-controlled oscillator band bank
.subckt vco_bank tank_p tank_n vctrl b0 b1 b2 b3 vdd vss
* MOS diffusions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W the total width

* bit 0, 1 unit cell
* Each unit cell is a cap_cmim pair across one switch. The switch sides are pulled to the
* inverted bit, so an open switch sits reverse biased at vdd and a closed one at 0 V.
* The unit capacitor shrinks from 6.24 um in bit 0 to 6.09 um in bit 3, because the fixed
* parasitics of a switch node weigh more in a small bit. Equal cells made the MSB 8.8 LSB.
* Switches are 42 um a unit cell, three times the first bank's, since their on-resistance
* set half the bank's loss on band 15. Long rhigh feeds keep the switch nodes' loss small.
xmi0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp0 sp0 bb0 vss rhigh w=0.5u l=40u
xrn0 sn0 bb0 vss rhigh w=0.5u l=40u
xcp0_0 tank_p sp0 cap_cmim w=6.24u l=6.24u
xcn0_0 tank_n sn0 cap_cmim w=6.24u l=6.24u
xms0 sp0 b0 sn0 vss sg13_lv_nmos w=42u l=0.13u ng=6 ad=12.6p as=12.6p pd=84.6u ps=84.6u

* bit 1, 2 unit cells
xmi1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp1 sp1 bb1 vss rhigh w=0.5u l=40u
xrn1 sn1 bb1 vss rhigh w=0.5u l=40u
xcp1_0 tank_p sp1 cap_cmim w=6.15u l=6.15u
xcn1_0 tank_n sn1 cap_cmim w=6.15u l=6.15u
xcp1_1 tank_p sp1 cap_cmim w=6.15u l=6.15u
xcn1_1 tank_n sn1 cap_cmim w=6.15u l=6.15u
xms1 sp1 b1 sn1 vss sg13_lv_nmos w=84u l=0.13u ng=12 ad=25.2p as=25.2p pd=168.6u ps=168.6u

* bit 2, 4 unit cells
xmi2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp2 sp2 bb2 vss rhigh w=0.5u l=40u
xrn2 sn2 bb2 vss rhigh w=0.5u l=40u
xcp2_0 tank_p sp2 cap_cmim w=6.11u l=6.11u
xcn2_0 tank_n sn2 cap_cmim w=6.11u l=6.11u
xcp2_1 tank_p sp2 cap_cmim w=6.11u l=6.11u
xcn2_1 tank_n sn2 cap_cmim w=6.11u l=6.11u
xcp2_2 tank_p sp2 cap_cmim w=6.11u l=6.11u
xcn2_2 tank_n sn2 cap_cmim w=6.11u l=6.11u
xcp2_3 tank_p sp2 cap_cmim w=6.11u l=6.11u
xcn2_3 tank_n sn2 cap_cmim w=6.11u l=6.11u
xms2 sp2 b2 sn2 vss sg13_lv_nmos w=168u l=0.13u ng=24 ad=50.4p as=50.4p pd=336.6u ps=336.6u

* bit 3, 8 unit cells
xmi3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp3 sp3 bb3 vss rhigh w=0.5u l=40u
xrn3 sn3 bb3 vss rhigh w=0.5u l=40u
xcp3_0 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_0 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_1 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_1 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_2 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_2 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_3 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_3 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_4 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_4 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_5 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_5 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_6 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_6 tank_n sn3 cap_cmim w=6.09u l=6.09u
xcp3_7 tank_p sp3 cap_cmim w=6.09u l=6.09u
xcn3_7 tank_n sn3 cap_cmim w=6.09u l=6.09u
xms3 sp3 b3 sn3 vss sg13_lv_nmos w=336u l=0.13u ng=48 ad=100.8p as=100.8p pd=672.6u ps=672.6u

* varactor bias ladder from vdd, one gate tap a group and an idle channel level at vdd/2
xrl0 vdd vg2 vss rppd w=0.5u l=2.30u
xrl1 vg2 vg1 vss rppd w=0.5u l=43.78u
xrl2 vg1 vg0 vss rppd w=0.5u l=59.91u
xrl3 vg0 vmid vss rppd w=0.5u l=9.45u
xrl4 vmid vss vss rppd w=0.5u l=114.97u
xcg0 vg0 vss cap_cmim w=8u l=8u
xcg1 vg1 vss cap_cmim w=8u l=8u
xcg2 vg2 vss cap_cmim w=8u l=8u
xcm vmid vss cap_cmim w=8u l=8u

* varactor groups, coupled to the tank
* Channels sit on vctrl, so a rising vctrl depletes them and raises f. The three groups' gates
* sit at 0.54, 0.80 and 0.99 of vdd, with widths 1.2, 0.75 and 1.1 of 21.7 um, which flattens
* Kvco around mid at every corner. With equal groups the short varactors' gentler C-V step
* left the top of the range 14% flat at tt. The top group's weight follows the tank swing, which
* rounds the C-V step. With the degenerated tail the swing fell 15% at tt and 30% at fast, and at
* 1.3 the top of the range came out 11% steep at fast.
* Varactors are 0.3 um long in fingers of 4 to 7 um. At 0.5 um the kit's RF model gave them a Q
* near 5 through the C-V step. Gates are fed through 118 kohm of rhigh, since 21 kohm of rppd
* loaded each gate node as much as the varactor itself.
xcvp0 tank_p gp0 cap_cmim w=12u l=12u
xcvn0 tank_n gn0 cap_cmim w=12u l=12u
xrvp0 vg0 gp0 vss rhigh w=0.5u l=40u
xrvn0 vg0 gn0 vss rhigh w=0.5u l=40u
xvp0 vctrl gp0 vctrl vss sg13_lv_nmos w=26.04u l=0.3u ng=4 ad=7.812p as=7.812p pd=52.68u ps=52.68u rfmode=1
xvn0 vctrl gn0 vctrl vss sg13_lv_nmos w=26.04u l=0.3u ng=4 ad=7.812p as=7.812p pd=52.68u ps=52.68u rfmode=1
xcvp1 tank_p gp1 cap_cmim w=12u l=12u
xcvn1 tank_n gn1 cap_cmim w=12u l=12u
xrvp1 vg1 gp1 vss rhigh w=0.5u l=40u
xrvn1 vg1 gn1 vss rhigh w=0.5u l=40u
xvp1 vctrl gp1 vctrl vss sg13_lv_nmos w=16.27u l=0.3u ng=4 ad=4.882p as=4.882p pd=33.15u ps=33.15u rfmode=1
xvn1 vctrl gn1 vctrl vss sg13_lv_nmos w=16.27u l=0.3u ng=4 ad=4.882p as=4.882p pd=33.15u ps=33.15u rfmode=1
xcvp2 tank_p gp2 cap_cmim w=12u l=12u
xcvn2 tank_n gn2 cap_cmim w=12u l=12u
xrvp2 vg2 gp2 vss rhigh w=0.5u l=40u
xrvn2 vg2 gn2 vss rhigh w=0.5u l=40u
xvp2 vctrl gp2 vctrl vss sg13_lv_nmos w=24u l=0.3u ng=4 ad=7.2p as=7.2p pd=48.6u ps=48.6u rfmode=1
xvn2 vctrl gn2 vctrl vss sg13_lv_nmos w=24u l=0.3u ng=4 ad=7.2p as=7.2p pd=48.6u ps=48.6u rfmode=1

* low-band varactor groups, channel on vctrl only while b3 is set
* They raise the tuning gain of the lower eight bands, where the larger tank capacitance
* would otherwise cut Kvco by 40%. With b3 clear their channel is parked at vdd/2, which
* holds their capacitance at its mid-range value, so the MSB step stays binary. Their widths
* fall from 15.8 to 1 um with rising gate tap, which lifts the low bands' slope at low vctrl.
xnxc vctrl b3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpxc vctrl bb3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xnxm vmid bb3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpxm vmid b3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcsx sx vss cap_cmim w=10u l=10u
xcxp0 tank_p gxp0 cap_cmim w=6.7u l=6.7u
xcxn0 tank_n gxn0 cap_cmim w=6.7u l=6.7u
xrxp0 vg0 gxp0 vss rhigh w=0.5u l=40u
xrxn0 vg0 gxn0 vss rhigh w=0.5u l=40u
xxp0 sx gxp0 sx vss sg13_lv_nmos w=15.84u l=0.3u ng=2 ad=4.752p as=4.752p pd=32.28u ps=32.28u rfmode=1
xxn0 sx gxn0 sx vss sg13_lv_nmos w=15.84u l=0.3u ng=2 ad=4.752p as=4.752p pd=32.28u ps=32.28u rfmode=1
xcxp1 tank_p gxp1 cap_cmim w=6.7u l=6.7u
xcxn1 tank_n gxn1 cap_cmim w=6.7u l=6.7u
xrxp1 vg1 gxp1 vss rhigh w=0.5u l=40u
xrxn1 vg1 gxn1 vss rhigh w=0.5u l=40u
xxp1 sx gxp1 sx vss sg13_lv_nmos w=7.26u l=0.3u ng=2 ad=2.178p as=2.178p pd=15.12u ps=15.12u rfmode=1
xxn1 sx gxn1 sx vss sg13_lv_nmos w=7.26u l=0.3u ng=2 ad=2.178p as=2.178p pd=15.12u ps=15.12u rfmode=1
xcxp2 tank_p gxp2 cap_cmim w=6.7u l=6.7u
xcxn2 tank_n gxn2 cap_cmim w=6.7u l=6.7u
xrxp2 vg2 gxp2 vss rhigh w=0.5u l=40u
xrxn2 vg2 gxn2 vss rhigh w=0.5u l=40u
xxp2 sx gxp2 sx vss sg13_lv_nmos w=1u l=0.3u ng=2 ad=0.3p as=0.3p pd=2.6u ps=2.6u rfmode=1
xxn2 sx gxn2 sx vss sg13_lv_nmos w=1u l=0.3u ng=2 ad=0.3p as=0.3p pd=2.6u ps=2.6u rfmode=1

* wire loads
cw_tank_p tank_p vss 10f
cw_tank_n tank_n vss 10f
cw_vctrl vctrl vss 8f
cw_vmid vmid vss 3f
cw_vg0 vg0 vss 3f
cw_gp0 gp0 vss 2f
cw_gn0 gn0 vss 2f
cw_gxp0 gxp0 vss 2f
cw_gxn0 gxn0 vss 2f
cw_vg1 vg1 vss 3f
cw_gp1 gp1 vss 2f
cw_gn1 gn1 vss 2f
cw_gxp1 gxp1 vss 2f
cw_gxn1 gxn1 vss 2f
cw_vg2 vg2 vss 3f
cw_gp2 gp2 vss 2f
cw_gn2 gn2 vss 2f
cw_gxp2 gxp2 vss 2f
cw_gxn2 gxn2 vss 2f
cw_sx sx vss 3f
cw_sp0 sp0 vss 3f
cw_sn0 sn0 vss 3f
cw_bb0 bb0 vss 2f
cw_sp1 sp1 vss 4f
cw_sn1 sn1 vss 4f
cw_bb1 bb1 vss 2f
cw_sp2 sp2 vss 6f
cw_sn2 sn2 vss 6f
cw_bb2 bb2 vss 2f
cw_sp3 sp3 vss 10f
cw_sn3 sn3 vss 10f
cw_bb3 bb3 vss 2f
.ends vco_bank
