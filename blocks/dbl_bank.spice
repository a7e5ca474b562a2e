* doubler tank bank
.subckt dbl_bank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd vss
* MOS diffusions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W the total width
* Every device on the tank is the VCO bank's at half its capacitance, so each band and
* control voltage lands near twice the VCO frequency with the same code. The unit capacitors
* are 2% under that, which tilts the free-running error up by about 35 MHz from band 0 to
* band 15. The corners move the error by 30 to 60 MHz against each other, lowest at slow and
* highest at fast, and without the tilt no fixed capacitor leaves errors of both signs at every
* corner.

* fixed tank capacitance
xcf dtank_p dtank_n cap_cmim w=12.05u l=12.05u $ centres the free-running error over the corners

* bit 0, 1 unit cell
* Each unit cell is a cap_cmim pair across one switch. The switch sides are pulled to the
* inverted bit, so an open switch sits reverse biased at vdd and a closed one at 0 V.
xmi0 db0 d0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ logic level, as in the VCO bank
xni0 db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic level, as in the VCO bank
xrp0 sp0 db0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrn0 sn0 db0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xcp0_0 dtank_p sp0 cap_cmim w=4.37u l=4.37u $ 2% under half the VCO bank's
xcn0_0 dtank_n sn0 cap_cmim w=4.37u l=4.37u $ 2% under half the VCO bank's
xms0 sp0 d0 sn0 vss sg13_lv_nmos w=21u l=0.13u ng=3 ad=6.3p as=6.3p pd=42.6u ps=42.6u $ half the VCO bank's switch

* bit 1, 2 unit cells
xmi1 db1 d1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ logic level, as in the VCO bank
xni1 db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic level, as in the VCO bank
xrp1 sp1 db1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrn1 sn1 db1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xcp1_0 dtank_p sp1 cap_cmim w=4.32u l=4.32u $ 2% under half the VCO bank's
xcn1_0 dtank_n sn1 cap_cmim w=4.32u l=4.32u $ 2% under half the VCO bank's
xcp1_1 dtank_p sp1 cap_cmim w=4.32u l=4.32u $ 2% under half the VCO bank's
xcn1_1 dtank_n sn1 cap_cmim w=4.32u l=4.32u $ 2% under half the VCO bank's
xms1 sp1 d1 sn1 vss sg13_lv_nmos w=42u l=0.13u ng=6 ad=12.6p as=12.6p pd=84.6u ps=84.6u $ half the VCO bank's switch

* bit 2, 4 unit cells
xmi2 db2 d2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ logic level, as in the VCO bank
xni2 db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic level, as in the VCO bank
xrp2 sp2 db2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrn2 sn2 db2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xcp2_0 dtank_p sp2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn2_0 dtank_n sn2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp2_1 dtank_p sp2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn2_1 dtank_n sn2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp2_2 dtank_p sp2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn2_2 dtank_n sn2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp2_3 dtank_p sp2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn2_3 dtank_n sn2 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xms2 sp2 d2 sn2 vss sg13_lv_nmos w=84u l=0.13u ng=12 ad=25.2p as=25.2p pd=168.6u ps=168.6u $ half the VCO bank's switch

* bit 3, 8 unit cells
xmi3 db3 d3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u $ logic level, as in the VCO bank
xni3 db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u $ logic level, as in the VCO bank
xrp3 sp3 db3 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrn3 sn3 db3 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xcp3_0 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_0 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_1 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_1 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_2 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_2 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_3 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_3 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_4 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_4 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_5 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_5 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_6 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_6 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcp3_7 dtank_p sp3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xcn3_7 dtank_n sn3 cap_cmim w=4.30u l=4.30u $ 2% under half the VCO bank's
xms3 sp3 d3 sn3 vss sg13_lv_nmos w=168u l=0.13u ng=24 ad=50.4p as=50.4p pd=336.6u ps=336.6u $ half the VCO bank's switch

* varactor bias ladder from vdd, one gate tap a group and an idle channel level at vdd/2
xrl0 vdd vg2 vss rppd w=0.5u l=2.30u $ bias feed, as in the VCO bank
xrl1 vg2 vg1 vss rppd w=0.5u l=43.78u $ bias feed, as in the VCO bank
xrl2 vg1 vg0 vss rppd w=0.5u l=59.91u $ bias feed, as in the VCO bank
xrl3 vg0 vmid vss rppd w=0.5u l=9.45u $ bias feed, as in the VCO bank
xrl4 vmid vss vss rppd w=0.5u l=114.97u $ bias feed, as in the VCO bank
xcg0 vg0 vss cap_cmim w=8u l=8u $ grounds the bias at 10 GHz
xcg1 vg1 vss cap_cmim w=8u l=8u $ grounds the bias at 10 GHz
xcg2 vg2 vss cap_cmim w=8u l=8u $ grounds the bias at 10 GHz
xcm vmid vss cap_cmim w=8u l=8u $ grounds the bias at 10 GHz

* varactor groups, coupled to the tank
* Channels sit on vctrl, so a rising vctrl depletes them and raises f. The groups' gates are
* spread over the ladder to flatten Kvco around mid.
xcvp0 dtank_p gp0 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xcvn0 dtank_n gn0 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xrvp0 vg0 gp0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrvn0 vg0 gn0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xvp0 vctrl gp0 vctrl vss sg13_lv_nmos w=9.66u l=0.3u ng=2 ad=2.898p as=2.898p pd=19.92u ps=19.92u rfmode=1 $ half the VCO bank's varactor
xvn0 vctrl gn0 vctrl vss sg13_lv_nmos w=9.66u l=0.3u ng=2 ad=2.898p as=2.898p pd=19.92u ps=19.92u rfmode=1 $ half the VCO bank's varactor
xcvp1 dtank_p gp1 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xcvn1 dtank_n gn1 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xrvp1 vg1 gp1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrvn1 vg1 gn1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xvp1 vctrl gp1 vctrl vss sg13_lv_nmos w=6.04u l=0.3u ng=2 ad=1.811p as=1.811p pd=12.68u ps=12.68u rfmode=1 $ half the VCO bank's varactor
xvn1 vctrl gn1 vctrl vss sg13_lv_nmos w=6.04u l=0.3u ng=2 ad=1.811p as=1.811p pd=12.68u ps=12.68u rfmode=1 $ half the VCO bank's varactor
xcvp2 dtank_p gp2 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xcvn2 dtank_n gn2 cap_cmim w=8.292u l=8.292u $ half the VCO bank's
xrvp2 vg2 gp2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrvn2 vg2 gn2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xvp2 vctrl gp2 vctrl vss sg13_lv_nmos w=10.47u l=0.3u ng=2 ad=3.14p as=3.14p pd=21.53u ps=21.53u rfmode=1 $ half the VCO bank's varactor
xvn2 vctrl gn2 vctrl vss sg13_lv_nmos w=10.47u l=0.3u ng=2 ad=3.14p as=3.14p pd=21.53u ps=21.53u rfmode=1 $ half the VCO bank's varactor

* low-band varactor groups, channel on vctrl only while d3 is set
* They raise the tuning gain of the lower eight bands, where the larger tank capacitance
* would otherwise cut Kvco by 40%. With d3 clear their channel is parked at vdd/2, which
* holds their capacitance at its mid-range value, so the MSB step stays binary.
xnxc vctrl d3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ logic level, as in the VCO bank
xpxc vctrl db3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ logic level, as in the VCO bank
xnxm vmid db3 sx vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u $ logic level, as in the VCO bank
xpxm vmid d3 sx vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u $ logic level, as in the VCO bank
xcsx sx vss cap_cmim w=10u l=10u $ grounds the bias at 10 GHz
xcxp0 dtank_p gxp0 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xcxn0 dtank_n gxn0 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xrxp0 vg0 gxp0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrxn0 vg0 gxn0 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xxp0 sx gxp0 sx vss sg13_lv_nmos w=8.50u l=0.3u ng=1 ad=2.549p as=2.549p pd=17.59u ps=17.59u rfmode=1 $ half the VCO bank's varactor
xxn0 sx gxn0 sx vss sg13_lv_nmos w=8.50u l=0.3u ng=1 ad=2.549p as=2.549p pd=17.59u ps=17.59u rfmode=1 $ half the VCO bank's varactor
xcxp1 dtank_p gxp1 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xcxn1 dtank_n gxn1 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xrxp1 vg1 gxp1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrxn1 vg1 gxn1 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xxp1 sx gxp1 sx vss sg13_lv_nmos w=3.89u l=0.3u ng=1 ad=1.168p as=1.168p pd=8.388u ps=8.388u rfmode=1 $ half the VCO bank's varactor
xxn1 sx gxn1 sx vss sg13_lv_nmos w=3.89u l=0.3u ng=1 ad=1.168p as=1.168p pd=8.388u ps=8.388u rfmode=1 $ half the VCO bank's varactor
xcxp2 dtank_p gxp2 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xcxn2 dtank_n gxn2 cap_cmim w=4.63u l=4.63u $ half the VCO bank's
xrxp2 vg2 gxp2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xrxn2 vg2 gxn2 vss rhigh w=0.5u l=40u $ bias feed, as in the VCO bank
xxp2 sx gxp2 sx vss sg13_lv_nmos w=1.42u l=0.3u ng=1 ad=0.4248p as=0.4248p pd=3.432u ps=3.432u rfmode=1 $ half the VCO bank's varactor
xxn2 sx gxn2 sx vss sg13_lv_nmos w=1.42u l=0.3u ng=1 ad=0.4248p as=0.4248p pd=3.432u ps=3.432u rfmode=1 $ half the VCO bank's varactor

* wire loads
cw_dtank_p dtank_p vss 5f
cw_dtank_n dtank_n vss 5f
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
cw_db0 db0 vss 2f
cw_sp1 sp1 vss 4f
cw_sn1 sn1 vss 4f
cw_db1 db1 vss 2f
cw_sp2 sp2 vss 6f
cw_sn2 sn2 vss 6f
cw_db2 db2 vss 2f
cw_sp3 sp3 vss 10f
cw_sn3 sn3 vss 10f
cw_db3 db3 vss 2f
.ends dbl_bank
