* divide-by-2, bench model
.subckt div2 vddh vss ib in_p in_n out_p out_n

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 7k

* input load
cin_p in_p vss 20f
cin_n in_n vss 20f

* hold both latches cleared for the first 100 ps so the count starts from a known state
vclear clear vss pwl(0 1 100p 1 110p 0)

* master and slave latches, toggling on the rising differential input
bck ck vss v = 0.5*(1 + tanh(v(in_p,in_n)/20m))
bmaster vss m i = 1m*((1 - v(ck,vss))*(0.5*(1 - tanh((v(q,vss) - 0.5)/50m)) - v(m,vss))
+ - 10*v(clear,vss)*v(m,vss))
bslave vss q i = 1m*(v(ck,vss)*(0.5*(1 + tanh((v(m,vss) - 0.5)/50m)) - v(q,vss))
+ - 10*v(clear,vss)*v(q,vss))
cm m vss 10f
cq q vss 10f
rm m vss 1g
rq q vss 1g

* CML output, tail ten times ib into 400 ohm
rl1 vddh out_p 400
rl2 vddh out_n 400
cl1 out_p vss 25f
cl2 out_n vss 25f
b1 out_p vss i = 5*i(vbias)*(1 - tanh((v(q,vss) - 0.5)/50m))
b2 out_n vss i = 5*i(vbias)*(1 + tanh((v(q,vss) - 0.5)/50m))

* latch currents
blatch vddh vss i = 10*i(vbias)
.ends div2
