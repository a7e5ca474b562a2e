* reference buffer, bench model
.subckt refbuf vdd vss ref_in ref_ck logic_ck

* input load
cin ref_in vss 0.5p

* slice at vdd/2
bslice sl vss v = v(vdd,vss)*0.5*(1 + tanh((v(ref_in,vss) - 0.5*v(vdd,vss))/5m))
rslice sl ref_ck 100
cslice ref_ck vss 100f

* divide ref_ck by two for logic_ck
bclock ck vss v = 0.5*(1 + tanh((v(ref_ck,vss) - 0.5*v(vdd,vss))/20m))
bmaster vss m i = 1m*(1 - v(ck,vss))*(0.5*(1 - tanh((v(q,vss) - 0.5)/50m)) - v(m,vss))
bslave vss q i = 1m*v(ck,vss)*(0.5*(1 + tanh((v(m,vss) - 0.5)/50m)) - v(q,vss))
cm m vss 10f
cq q vss 10f
rm m vss 1g
rq q vss 1g
blogic lg vss v = v(vdd,vss)*0.5*(1 + tanh((v(q,vss) - 0.5)/50m))
rlogic lg logic_ck 100
clogic logic_ck vss 100f

* supply load
rsupply vdd vss 2k
.ends refbuf
