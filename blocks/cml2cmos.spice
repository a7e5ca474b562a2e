* CML to CMOS converter
.subckt cml2cmos vddh vdd vss ib in_p in_n out

* junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W total width

* bias reference, ib pin near 0.55 V
xmref ib ib vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* preamplifier, 0.6 mA into 670 ohm for 0.4 V swing without saturating on the DC-coupled input
xq1 amp_n in_p emit vss npn13G2 Nx=1
xq2 amp_p in_n emit vss npn13G2 Nx=1
xrl1 vddh amp_n vss rppd w=1u l=2.4u
xrl2 vddh amp_p vss rppd w=1u l=2.4u
xmt emit ib vss vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=7.2p as=7.2p pd=48.6u ps=48.6u

* AC coupling onto a self-biased inverter, which slices at the signal mean for a 50% duty cycle
* The 215 fF coupling capacitor keeps the divider loss to the inverter input below 15%.
xcc amp_p slice cap_cmim w=12u l=12u
xrf slice inv1 vss rppd w=0.5u l=40u
xmn1 inv1 slice vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp1 inv1 slice vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* rail-to-rail drivers
* A fan-out near one keeps the gain up at 3 GHz when slow and cold.
xmn2 inv2 inv1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp2 inv2 inv1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmn3 out inv2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmp3 out inv2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* wire loads
cw_amp_p amp_p vss 4f
cw_amp_n amp_n vss 4f
cw_emit emit vss 2f
cw_slice slice vss 2f
cw_inv1 inv1 vss 2f
cw_inv2 inv2 vss 2f
cw_out out vss 8f
cw_ib ib vss 5f
.ends cml2cmos
