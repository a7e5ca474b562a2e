* output driver, bench model
.subckt outdrv vddh vss ib in_p in_n out_p out_n

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 7k

* CML pair, 8 mA tail, 50 ohm back-termination a side
rl1 vddh out_p 50
rl2 vddh out_n 50
cl1 out_p vss 100f
cl2 out_n vss 100f
b1 out_p vss i = 40*i(vbias)*(1 - tanh(v(in_p,in_n)/50m))
b2 out_n vss i = 40*i(vbias)*(1 + tanh(v(in_p,in_n)/50m))

* predriver
bpre vddh vss i = 15*i(vbias)
.ends outdrv
