* vco output buffer
.subckt vco_buf vddh vss ib in_p in_n out_p out_n

* junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W total width

* bias reference, ib pin near 0.55 V
xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* emitter followers on the tank, single emitters to keep the base load small
xqf1 vddh in_p fol_p vss npn13G2 Nx=1
xqf2 vddh in_n fol_n vss npn13G2 Nx=1
* 0.2 mA sinks, enough to slew the coupling load at 5 GHz
xmf1 fol_p ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xmf2 fol_n ib vss vss sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* rebias level near 1.17 V
* The level follows a replica Vbe, so the CML tail keeps its headroom when cold.
xrref1 vddh vref vss rppd w=1u l=23u
xqref vref vref vref_e vss npn13G2 Nx=1
xrref2 vref_e vss vss rppd w=1u l=28u
xcref vref vss cap_cmim w=10u l=10u

* AC coupling into the CML pair, 150 fF and 20 kohm, corner near 50 MHz
xcc1 fol_p base_p cap_cmim w=10u l=10u
xcc2 fol_n base_n cap_cmim w=10u l=10u
xrb1 base_p vref vss rppd w=0.5u l=38u
xrb2 base_n vref vss rppd w=0.5u l=38u

* CML limiter, 0.8 mA tail and 500 ohm loads for 0.4 V swing
xq1 out_n base_p emit vss npn13G2 Nx=1
xq2 out_p base_n emit vss npn13G2 Nx=1
xrl1 vddh out_n vss rppd w=1u l=1.7u
xrl2 vddh out_p vss rppd w=1u l=1.7u
xmt emit ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ad=9.6p as=9.6p pd=64.6u ps=64.6u

* wire loads
cw_fol_p fol_p vss 4f
cw_fol_n fol_n vss 4f
cw_base_p base_p vss 3f
cw_base_n base_n vss 3f
cw_emit emit vss 3f
cw_out_p out_p vss 6f
cw_out_n out_n vss 6f
cw_vref vref vss 5f
cw_vref_e vref_e vss 2f
cw_ib ib vss 5f
.ends vco_buf
