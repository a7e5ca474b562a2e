* divide-by-16, bench model
.subckt div16 vdd vss in fb_ck

* toggle stage on normalised levels, clocked on the rising edge of ck
.subckt div16_toggle ck q vss
bmaster vss m i = 1m*(1 - v(ck,vss))*(0.5*(1 - tanh((v(q,vss) - 0.5)/50m)) - v(m,vss))
bslave vss q i = 1m*v(ck,vss)*(0.5*(1 + tanh((v(m,vss) - 0.5)/50m)) - v(q,vss))
cm m vss 10f
cq q vss 10f
rm m vss 1g
rq q vss 1g
.ends div16_toggle

* normalise the input, then four ripple stages
bck c0 vss v = 0.5*(1 + tanh((v(in,vss) - 0.5*v(vdd,vss))/20m))
x1 c0 q1 vss div16_toggle
bs1 c1 vss v = 0.5*(1 + tanh((v(q1,vss) - 0.5)/50m))
x2 c1 q2 vss div16_toggle
bs2 c2 vss v = 0.5*(1 + tanh((v(q2,vss) - 0.5)/50m))
x3 c2 q3 vss div16_toggle
bs3 c3 vss v = 0.5*(1 + tanh((v(q3,vss) - 0.5)/50m))
x4 c3 q4 vss div16_toggle

* output
bout o vss v = v(vdd,vss)*0.5*(1 + tanh((v(q4,vss) - 0.5)/50m))
rout o fb_ck 100
cout fb_ck vss 100f

* input load and supply load
cin in vss 5f
rsupply vdd vss 2k
.ends div16
