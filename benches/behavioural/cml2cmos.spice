* CML to CMOS converter, bench model
.subckt cml2cmos vddh vdd vss ib in_p in_n out

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 14k

* input load
cin_p in_p vss 10f
cin_n in_n vss 10f

* slice the differential input to vdd levels
bslice sl vss v = v(vdd,vss)*0.5*(1 + tanh(v(in_p,in_n)/20m))
rslice sl out 100
cslice out vss 100f

* stage currents
bstage vddh vss i = 10*i(vbias)
.ends cml2cmos
