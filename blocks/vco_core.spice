* voltage-controlled oscillator core
.subckt vco_core vddh vss ib tank_p tank_n tail
* MOS diffusions: ad=as=W*0.3u, pd=ps=2*(W+0.3u), W the total width

* tank coil halves, centre fed, 1.2 nH differential
xlp tank_p vddh vss coil l=0.6n f=5g
xln tank_n vddh vss coil l=0.6n f=5g

* fixed tank capacitance
* Sets band 0 near 5.45 GHz, since the pair, bank and buffer add only about 0.3 pF a side.
xct tank_p tank_n cap_cmim w=17.43u l=17.43u

* cross-coupled pair
* Nx=4 carries the 2.5 mA tail near peak fT with little base capacitance
xq1 tank_p bp tail vss npn13G2 Nx=4
xq2 tank_n bn tail vss npn13G2 Nx=4

* base coupling, about 3x the base capacitance
xcp tank_n bp cap_cmim w=11u l=11u
xcn tank_p bn cap_cmim w=11u l=11u

* base bias at 0.82 vddh
* The bases sit close to vddh so that the emitters, and with them the tail source, have headroom and the
* peak Vce stays near 1.25 V. Higher still, the on device saturates at -40 C on band 0.
* The divider runs at 80 uA so that its 2.7 kohm source drops little of the base current. An
* 11 kohm source took 0.1 V off the bases at slow, where the pair's beta is lowest, and starved the tail.
xrbt vddh vb vss rppd w=2u l=27.4u
xrbb vb vss vss rppd w=2u l=125u
xcb vb vss cap_cmim w=20u l=20u
xrbp vb bp vss rppd w=0.5u l=8u
xrbn vb bn vss rppd w=0.5u l=8u

* tail network
* The emitters follow the higher base and drive the tail as a 2f0 source of about 81 mV behind
* 91 ohm, capacitive, which the doubler takes from the tail port. The network alone (coil,
* source capacitor, mirror, wires and the doubler's input) resonates near 12.9 GHz and is
* inductive at 2f0, so it partly cancels the source's capacitance. With the pair, the node peaks
* near 9.56 GHz through the tank's common mode. The swing falls as the coil grows, 93, 77 and
* 68 mV for 2, 3 and 5 nH at tt on band 6, and 15 fF more than the floorplan's 18 fF route
* takes about 5% off it at tt and slow. 2 nH would give the most swing in the least area, but
* it moves f0 by -18 MHz, and the bands and the doubler are centred on 3 nH.
xlt tail src vss coil l=3n f=10g
xcs src vss cap_cmim w=30u l=30u

* degenerated tail mirror, about 24x from ib
* The bias block gives 15% more current at fast and 12% less at slow, and the coil's Q moves the
* same way, so a plain mirror left the fast swing twice the slow one. The copy is 144 fingers
* behind 90 ohm of rhigh, which drops 0.2 V, so the tail follows the diode's overdrive over the
* resistor rather than ib. The overdrive is smallest at fast, and rhigh rises when cold and falls
* when hot, which makes the tail about 10% lower at fast than at slow.
xrd ib gt vss rppd w=1u l=6u
xmd gt gt vss vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcg gt vss cap_cmim w=20u l=20u
xmt src gt ns vss sg13_lv_nmos w=576u l=1u ng=144 ad=172.8p as=172.8p pd=1152.6u ps=1152.6u
xrs ns vss vss rhigh w=20u l=1.2u

* wire loads
cw_tank_p tank_p vss 8f
cw_tank_n tank_n vss 8f
cw_bp bp vss 3f
cw_bn bn vss 3f
cw_tail tail vss 5f
cw_src src vss 4f
cw_vb vb vss 3f
cw_gt gt vss 3f
cw_ns ns vss 6f
.ends vco_core
