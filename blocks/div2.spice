* divide-by-2 of BiCMOS latches
.subckt div2 vddh vss ib in_p in_n out_p out_n

* junctions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W total width

* bias reference, ib pin near 0.55 V
xmref ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* clock bias near 1.0 V
* A replica of the clock device at its own current density sets the gates one Vgs above
* a 0.3 V tail node, so the tail keeps its headroom as Vth rises when cold.
xrck1 vddh vck vss rppd w=1u l=40u
xmck vck vck vck_s vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.36p as=0.36p pd=3u ps=3u
xrck2 vck_s vss vss rppd w=1u l=25u
xcck vck vss cap_cmim w=10u l=10u

* AC coupling of the clock onto the bias, corner near 50 MHz
xcc1 in_p ck_p cap_cmim w=10u l=10u
xcc2 in_n ck_n cap_cmim w=10u l=10u
xrc1 ck_p vck vss rppd w=0.5u l=38u
xrc2 ck_n vck vss rppd w=0.5u l=38u

* master latch, transparent while ck_p is high
* Clock devices of 10 um steer 0.8 mA with a 0.5 V peak differential clock.
xqm1 m_p out_p m_data vss npn13G2 Nx=1
xqm2 m_n out_n m_data vss npn13G2 Nx=1
xqm3 m_p m_n m_hold vss npn13G2 Nx=1
xqm4 m_n m_p m_hold vss npn13G2 Nx=1
xmm1 m_data ck_p m_tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3p as=3p pd=20.6u ps=20.6u
xmm2 m_hold ck_n m_tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3p as=3p pd=20.6u ps=20.6u
* 0.8 mA tail, 8 times the reference
xmmt m_tail ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ad=9.6p as=9.6p pd=64.6u ps=64.6u
* 400 ohm loads, 0.32 V swing keeps the held pair out of saturation
xrm1 vddh m_p vss rppd w=1u l=1.3u
xrm2 vddh m_n vss rppd w=1u l=1.3u

* slave latch, transparent while ck_n is high
xqs1 out_n m_p s_data vss npn13G2 Nx=1
xqs2 out_p m_n s_data vss npn13G2 Nx=1
xqs3 out_p out_n s_hold vss npn13G2 Nx=1
xqs4 out_n out_p s_hold vss npn13G2 Nx=1
xms1 s_data ck_n s_tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3p as=3p pd=20.6u ps=20.6u
xms2 s_hold ck_p s_tail vss sg13_lv_nmos w=10u l=0.13u ng=5 ad=3p as=3p pd=20.6u ps=20.6u
xmst s_tail ib vss vss sg13_lv_nmos w=32u l=0.5u ng=16 ad=9.6p as=9.6p pd=64.6u ps=64.6u
xrs1 vddh out_p vss rppd w=1u l=1.3u
xrs2 vddh out_n vss rppd w=1u l=1.3u

* wire loads
cw_ck_p ck_p vss 5f
cw_ck_n ck_n vss 5f
cw_m_p m_p vss 5f
cw_m_n m_n vss 5f
cw_out_p out_p vss 5f
cw_out_n out_n vss 5f
cw_m_data m_data vss 2f
cw_m_hold m_hold vss 2f
cw_s_data s_data vss 2f
cw_s_hold s_hold vss 2f
cw_m_tail m_tail vss 3f
cw_s_tail s_tail vss 3f
cw_vck vck vss 5f
cw_vck_s vck_s vss 2f
cw_ib ib vss 5f
.ends div2
