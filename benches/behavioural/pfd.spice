* phase-frequency detector, bench model
.subckt pfd vdd vss ref_ck fb_ck en up upb dn dnb

* normalise the inputs
bref cr vss v = 0.5*(1 + tanh((v(ref_ck,vss) - 0.5*v(vdd,vss))/20m))
bfb cf vss v = 0.5*(1 + tanh((v(fb_ck,vss) - 0.5*v(vdd,vss))/20m))
ben ce vss v = 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd,vss))/20m))

* up flop, clocked by ref_ck, cleared by rst
bmu vss mu i = 1m*((1 - v(cr,vss))*(v(ce,vss) - v(mu,vss)) - 5*v(rst,vss)*v(mu,vss))
bqu vss qu i = 1m*(v(cr,vss)*(0.5*(1 + tanh((v(mu,vss) - 0.5)/50m)) - v(qu,vss)) - 5*v(rst,vss)*v(qu,vss))
cmu mu vss 10f
cqu qu vss 10f
rmu mu vss 1g
rqu qu vss 1g

* down flop, clocked by fb_ck
bmd vss md i = 1m*((1 - v(cf,vss))*(v(ce,vss) - v(md,vss)) - 5*v(rst,vss)*v(md,vss))
bqd vss qd i = 1m*(v(cf,vss)*(0.5*(1 + tanh((v(md,vss) - 0.5)/50m)) - v(qd,vss)) - 5*v(rst,vss)*v(qd,vss))
cmd md vss 10f
cqd qd vss 10f
rmd md vss 1g
rqd qd vss 1g

* reset: both flops set, delayed 150 ps on a matched line
band both vss v = 0.5*(1 + tanh((v(qu,vss) - 0.5)/50m))*0.5*(1 + tanh((v(qd,vss) - 0.5)/50m))*2
rsend both line 100
tdelay line vss far vss z0=100 td=150p
rfar far vss 100
brst rst vss v = 0.5*(1 + tanh((v(far,vss) - 0.5)/50m))

* outputs
bup u vss v = v(vdd,vss)*0.5*(1 + tanh((v(qu,vss) - 0.5)/50m))
bupb ub vss v = v(vdd,vss) - v(u,vss)
bdn d vss v = v(vdd,vss)*0.5*(1 + tanh((v(qd,vss) - 0.5)/50m))
bdnb db vss v = v(vdd,vss) - v(d,vss)
rup u up 100
rupb ub upb 100
rdn d dn 100
rdnb db dnb 100
cup up vss 50f
cupb upb vss 50f
cdn dn vss 50f
cdnb dnb vss 50f

* supply load
rsupply vdd vss 6k
.ends pfd
