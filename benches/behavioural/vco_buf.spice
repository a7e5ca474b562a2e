* oscillator buffer, bench model
.subckt vco_buf vddh vss ib in_p in_n out_p out_n

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 7k

* CML pair, tail ten times ib into 400 ohm
rl1 vddh out_p 400
rl2 vddh out_n 400
cl1 out_p vss 25f
cl2 out_n vss 25f
b1 out_p vss i = 5*i(vbias)*(1 - tanh(v(in_p,in_n)/50m))
b2 out_n vss i = 5*i(vbias)*(1 + tanh(v(in_p,in_n)/50m))

* emitter followers
bfollow vddh vss i = 5*i(vbias)
.ends vco_buf
