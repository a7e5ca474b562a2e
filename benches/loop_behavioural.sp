* closed loop on bench models
* The preset and the reference phase come from a free-running run of this deck with pfd_en
* low: band 8 runs at 5.000 GHz with vctrl at 0.7878 V, and fb_ck rises at 0.196 ns + k*6.4 ns.
* The reference is placed to rise 100 ps after fb_ck, so the loop starts from a 100 ps step.
.param vdd=1.2 vddh=1.5
.param fref=156.25meg vpreset=0.7878 refphase=-14.69

* bench models and the top level
.include behavioural/refbuf.spice
.include behavioural/bias.spice
.include behavioural/pfd.spice
.include behavioural/cp.spice
.include behavioural/lpf.spice
.include behavioural/vco_core.spice
.include behavioural/vco_bank.spice
.include behavioural/vco_buf.spice
.include behavioural/div2.spice
.include behavioural/cml2cmos.spice
.include behavioural/div16.spice
.include behavioural/doubler.spice
.include behavioural/dbl_bank.spice
.include behavioural/outdrv.spice
.include ../blocks/pll_top.spice

.option method=trap

* supplies
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}

* reference, 0.8 Vpp about vdd/2 through 50 ohm
vref ref_src 0 sin({vdd/2} 0.4 {fref} 0 0 {refphase})
rref ref_src ref_in 50

* synthesiser into 100 ohm differential
xtop vdd vddh 0 ref_in out_p out_n b0 b1 b2 b3 d0 d1 d2 d3 t0 t1 t2 t3 frc0 frc1
+ pfd_en bias_en logic_ck fb_ck vctrl pll_top
rload out_p out_n 100
clogic logic_ck 0 10f

* band 8 on both banks, trim 5, force off, loop closed, bias on
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}
vt0 t0 0 {vdd}
vt1 t1 0 0
vt2 t2 0 {vdd}
vt3 t3 0 0
vfrc0 frc0 0 0
vfrc1 frc1 0 0
vpfd pfd_en 0 {vdd}
vbias bias_en 0 {vdd}

* preset filter
.ic v(vctrl)={vpreset} v(xtop.xlpf.mid)={vpreset}

.control
set num_threads=1
set norefvalue

* remove an old record so that a failed run cannot be measured
shell rm -f loop_behavioural.txt

* run 50 reference cycles
tran 1p 321n 0 2p
rusage time

* write the record and measure it
let ref_ck = v(xtop.ref_ck)
let fb_ck = v(fb_ck)
let vctrl = v(vctrl)
let out_p = v(out_p)
let out_n = v(out_n)
let vdd = v(vdd)
let vddh = v(vddh)
set wr_singlescale
set wr_vecnames
wrdata loop_behavioural.txt ref_ck fb_ck vctrl out_p out_n i(vvdd) i(vvddh) vdd vddh
shell python3 $inputdir/../scripts/loopmeas.py loop_behavioural.txt --kvco-sign 1 --tstep 0
.endc
.end
