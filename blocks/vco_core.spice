* voltage-controlled oscillator core
.subckt vco_core vddh vss ib tank_p tank_n tail
* MOS diffusions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W the total width

* tank coil halves, centre fed, 1.2 nH differential
xlp tank_p vddh vss coil l=0.6n f=5g
xln tank_n vddh vss coil l=0.6n f=5g

* fixed tank capacitance
* Sets band 0 near 5.45 GHz, since the pair, bank and buffer add only about 0.25 pF a side.
xct tank_p tank_n cap_cmim w=19u l=19u

* cross-coupled pair
* Nx=4 carries the 3 mA tail near peak fT with little base capacitance
xq1 tank_p bp tail vss npn13G2 Nx=4
xq2 tank_n bn tail vss npn13G2 Nx=4

* base coupling, about 3x the base capacitance
xcp tank_n bp cap_cmim w=11u l=11u
xcn tank_p bn cap_cmim w=11u l=11u

* base bias at 0.87 vddh
* The bases sit close to vddh so that the emitters, and with them the tail source, have headroom and the
* peak Vce stays near 1.2 V. Higher still, the on device saturates at -40 C on band 0.
xrbt vddh vb vss rppd w=0.5u l=17u
xrbb vb vss vss rppd w=0.5u l=125u
xcb vb vss cap_cmim w=20u l=20u
xrbp vb bp vss rppd w=0.5u l=8u
xrbn vb bn vss rppd w=0.5u l=8u

* tail resonator at 2f0
* The coil resonates near 10 GHz with the emitter node, its own oxide and the injection load, so the
* emitters carry the 2f0 swing that the doubler takes from the tail port.
xlt tail src vss coil l=3n f=10g
xcs src vss cap_cmim w=30u l=30u

* tail mirror, 29x from ib
* Both devices run at W/L = 4 and L = 1 um to stay in strong inversion, where the 0.3 V drain
* difference moves the copy by a few percent only. The rppd lifts the ib pin above 0.5 V.
xrd ib gt vss rppd w=1u l=6u
xmd gt gt vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcg gt vss cap_cmim w=20u l=20u
xmt src gt vss vss sg13_lv_nmos w=116u l=1u ng=29 ad=34.8p as=34.8p pd=232.6u ps=232.6u

* wire loads
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_tail tail vss 5f
cw_src src vss 4f
cw_vb vb vss 3f
cw_gt gt vss 3f
.ends vco_core
