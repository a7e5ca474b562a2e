* CPU reference job
* This deck is the unit of CPU time for every figure the project quotes. Never change it:
* a changed deck needs its constant measured again.
.lib {kit}/cornerMOSlv.lib mos_tt
.lib {kit}/cornerHBT.lib hbt_typ
.option method=trap
.temp 27

vdd vdd 0 1.2
vddh vddh 0 1.5

* CMOS ring, eleven stages
.subckt stage in out vdd
xn out in 0 0 sg13_lv_nmos w=1u l=0.13u
xp out in vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
x1 r0 r1 vdd stage
x2 r1 r2 vdd stage
x3 r2 r3 vdd stage
x4 r3 r4 vdd stage
x5 r4 r5 vdd stage
x6 r5 r6 vdd stage
x7 r6 r7 vdd stage
x8 r7 r8 vdd stage
x9 r8 r9 vdd stage
x10 r9 r10 vdd stage
x11 r10 r0 vdd stage

* HBT CML ring, three differential stages
.subckt cml inp inn outp outn vddh
rp vddh outn 400
rn vddh outp 400
xq1 outn inp tail 0 npn13G2
xq2 outp inn tail 0 npn13G2
itail tail 0 1m
cp outp 0 50f
cn outn 0 50f
.ends
xc1 a1 b1 a2 b2 vddh cml
xc2 a2 b2 a3 b3 vddh cml
xc3 a3 b3 b1 a1 vddh cml

* start-up kicks
ikick0 r0 0 pulse(0 100u 10p 10p 10p 50p 1)
ikick1 a1 0 pulse(0 500u 10p 10p 10p 50p 1)
.control
tran 1p 80n
meas tran ring_period trig v(r0) val=0.6 rise=20 targ v(r0) val=0.6 rise=21
let cml = v(a1) - v(b1)
meas tran cml_period trig cml val=0 rise=20 targ cml val=0 rise=21
quit
.endc
.end
