* injection-locked doubler, bench model
.subckt doubler vddh vss ib inj dtank_p dtank_n

* bias input, diode-connected
vbias ib ibx 0
rbias ibx vss 7k

* injection input, AC-coupled and rebiased
cinj inj x 0.5p
rx x vss 2k

* tank: 0.6 nH differential, Q 10 at 10 GHz as a parallel loss, 0.3 pF fixed load a side
l1 vddh coil_p 0.3n
l2 vddh coil_n 0.3n
rs1 coil_p dtank_p 0.2
rs2 coil_n dtank_n 0.2
rp1 vddh dtank_p 188
rp2 vddh dtank_n 188
c1 dtank_p vss 0.3p
c2 dtank_n vss 0.3p

* The limiting pair drives the tank from the injection alone, so the output follows the
* tail's phase exactly and the model has no lock range; detuning only costs swing and phase.
bq1 dtank_p vss i = 13*i(vbias)*(1 - tanh(v(x,vss)/20m))
bq2 dtank_n vss i = 13*i(vbias)*(1 + tanh(v(x,vss)/20m))
.ends doubler
