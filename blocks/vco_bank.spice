* voltage-controlled oscillator band bank
.subckt vco_bank tank_p tank_n vctrl b0 b1 b2 b3 vdd vss
* MOS diffusions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W the total width

* bit 0, 1 unit cell
* Each unit cell is a cap_cmim pair across one switch. The switch sides are pulled to the
* inverted bit, so an open switch sits reverse biased at vdd and a closed one at 0 V.
* The unit capacitor shrinks from 5.72 um in bit 0 to 5.46 um in bit 3, because the fixed
* parasitics of a switch node weigh more in a small bit. Equal cells made the MSB 8.8 LSB.
xmi0 bb0 b0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni0 bb0 b0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp0 sp0 bb0 vss rppd w=0.5u l=60u
xrn0 sn0 bb0 vss rppd w=0.5u l=60u
xcp0_0 tank_p sp0 cap_cmim w=5.72u l=5.72u
xcn0_0 tank_n sn0 cap_cmim w=5.72u l=5.72u
xms0 sp0 b0 sn0 vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=4.2p as=4.2p pd=28.6u ps=28.6u

* bit 1, 2 unit cells
xmi1 bb1 b1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni1 bb1 b1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp1 sp1 bb1 vss rppd w=0.5u l=60u
xrn1 sn1 bb1 vss rppd w=0.5u l=60u
xcp1_0 tank_p sp1 cap_cmim w=5.57u l=5.57u
xcn1_0 tank_n sn1 cap_cmim w=5.57u l=5.57u
xcp1_1 tank_p sp1 cap_cmim w=5.57u l=5.57u
xcn1_1 tank_n sn1 cap_cmim w=5.57u l=5.57u
xms1 sp1 b1 sn1 vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=8.4p as=8.4p pd=56.6u ps=56.6u

* bit 2, 4 unit cells
xmi2 bb2 b2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni2 bb2 b2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp2 sp2 bb2 vss rppd w=0.5u l=60u
xrn2 sn2 bb2 vss rppd w=0.5u l=60u
xcp2_0 tank_p sp2 cap_cmim w=5.49u l=5.49u
xcn2_0 tank_n sn2 cap_cmim w=5.49u l=5.49u
xcp2_1 tank_p sp2 cap_cmim w=5.49u l=5.49u
xcn2_1 tank_n sn2 cap_cmim w=5.49u l=5.49u
xcp2_2 tank_p sp2 cap_cmim w=5.49u l=5.49u
xcn2_2 tank_n sn2 cap_cmim w=5.49u l=5.49u
xcp2_3 tank_p sp2 cap_cmim w=5.49u l=5.49u
xcn2_3 tank_n sn2 cap_cmim w=5.49u l=5.49u
xms2 sp2 b2 sn2 vss sg13_lv_nmos w=56u l=0.13u ng=8 ad=16.8p as=16.8p pd=112.6u ps=112.6u

* bit 3, 8 unit cells
xmi3 bb3 b3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xni3 bb3 b3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xrp3 sp3 bb3 vss rppd w=0.5u l=60u
xrn3 sn3 bb3 vss rppd w=0.5u l=60u
xcp3_0 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_0 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_1 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_1 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_2 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_2 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_3 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_3 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_4 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_4 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_5 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_5 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_6 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_6 tank_n sn3 cap_cmim w=5.46u l=5.46u
xcp3_7 tank_p sp3 cap_cmim w=5.46u l=5.46u
xcn3_7 tank_n sn3 cap_cmim w=5.46u l=5.46u
xms3 sp3 b3 sn3 vss sg13_lv_nmos w=112u l=0.13u ng=16 ad=33.6p as=33.6p pd=224.6u ps=224.6u

* varactor bias ladder from vdd, one gate tap a group and an idle channel level at vdd/2
xrl0 vdd vg2 vss rppd w=0.5u l=2.31u
xrl1 vg2 vg1 vss rppd w=0.5u l=48.5u
xrl2 vg1 vg0 vss rppd w=0.5u l=53.1u
xrl3 vg0 vmid vss rppd w=0.5u l=11.5u
xrl4 vmid vss vss rppd w=0.5u l=115u
xcg0 vg0 vss cap_cmim w=8u l=8u
xcg1 vg1 vss cap_cmim w=8u l=8u
xcg2 vg2 vss cap_cmim w=8u l=8u
xcm vmid vss cap_cmim w=8u l=8u

* varactor groups, coupled to the tank
* Channels sit on vctrl, so a rising vctrl depletes them and raises f. The three groups' gates
* sit at 0.55, 0.78 and 0.99 of vdd, which flattens Kvco around mid.
xcvp0 tank_p gp0 cap_cmim w=12u l=12u
xcvn0 tank_n gn0 cap_cmim w=12u l=12u
xrvp0 vg0 gp0 vss rppd w=0.5u l=40u
xrvn0 vg0 gn0 vss rppd w=0.5u l=40u
xvp0 vctrl gp0 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1
xvn0 vctrl gn0 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1
xcvp1 tank_p gp1 cap_cmim w=12u l=12u
xcvn1 tank_n gn1 cap_cmim w=12u l=12u
xrvp1 vg1 gp1 vss rppd w=0.5u l=40u
xrvn1 vg1 gn1 vss rppd w=0.5u l=40u
xvp1 vctrl gp1 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1
xvn1 vctrl gn1 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1
xcvp2 tank_p gp2 cap_cmim w=12u l=12u
xcvn2 tank_n gn2 cap_cmim w=12u l=12u
xrvp2 vg2 gp2 vss rppd w=0.5u l=40u
xrvn2 vg2 gn2 vss rppd w=0.5u l=40u
xvp2 vctrl gp2 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1
xvn2 vctrl gn2 vctrl vss sg13_lv_nmos w=8.8u l=0.5u ng=2 ad=2.64p as=2.64p pd=18.2u ps=18.2u rfmode=1

* low-band varactor groups, channel on vctrl only while b3 is set
* They raise the tuning gain of the lower eight bands, where the larger tank capacitance
* would otherwise cut Kvco by 40%. With b3 clear their channel is parked at vdd/2, which
* holds their capacitance at its mid-range value, so the MSB step stays binary.
xnxc vctrl b3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpxc vctrl bb3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xnxm vmid bb3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xpxm vmid b3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcsx sx vss cap_cmim w=10u l=10u
xcxp0 tank_p gxp0 cap_cmim w=6.7u l=6.7u
xcxn0 tank_n gxn0 cap_cmim w=6.7u l=6.7u
xrxp0 vg0 gxp0 vss rppd w=0.5u l=40u
xrxn0 vg0 gxn0 vss rppd w=0.5u l=40u
xxp0 sx gxp0 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1
xxn0 sx gxn0 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1
xcxp1 tank_p gxp1 cap_cmim w=6.7u l=6.7u
xcxn1 tank_n gxn1 cap_cmim w=6.7u l=6.7u
xrxp1 vg1 gxp1 vss rppd w=0.5u l=40u
xrxn1 vg1 gxn1 vss rppd w=0.5u l=40u
xxp1 sx gxp1 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1
xxn1 sx gxn1 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1
xcxp2 tank_p gxp2 cap_cmim w=6.7u l=6.7u
xcxn2 tank_n gxn2 cap_cmim w=6.7u l=6.7u
xrxp2 vg2 gxp2 vss rppd w=0.5u l=40u
xrxn2 vg2 gxn2 vss rppd w=0.5u l=40u
xxp2 sx gxp2 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1
xxn2 sx gxn2 sx vss sg13_lv_nmos w=3.3u l=0.5u ng=1 ad=0.99p as=0.99p pd=7.2u ps=7.2u rfmode=1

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
