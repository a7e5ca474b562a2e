* oscillator core, bench model
.subckt vco_core vddh vss ib tank_p tank_n tail

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 7k

* tank: 1.2 nH differential, Q 10 at 5 GHz as a parallel loss, 0.5 pF fixed load a side
l1 vddh coil_p 0.6n
l2 vddh coil_n 0.6n
rs1 coil_p tank_p 0.2
rs2 coil_n tank_n 0.2
rp1 vddh tank_p 188
rp2 vddh tank_n 188
c1 tank_p vss 0.5p
c2 tank_n vss 0.5p

* cross-coupled pair, tail 25 times ib for about 0.55 V differential peak
bq1 tank_p vss i = 12.5*i(vbias)*(1 - tanh(v(tank_p,tank_n)/50m))
bq2 tank_n vss i = 12.5*i(vbias)*(1 + tanh(v(tank_p,tank_n)/50m))

* start-up kick. The inductors carry the peak tank current when the source steps off at
* 20 ps, so the oscillation starts at full swing with a fixed phase.
ikick tank_n tank_p pwl(0 16m 20p 16m 21p 0)

* tail node at 2f0, from the rectified tank swing
btail tx vss v = 0.4 + 0.5*min(v(tank_p,tank_n)^2, 1)
rtail tx tail 200

* base bias network
rbase vddh vss 3k
.ends vco_core
