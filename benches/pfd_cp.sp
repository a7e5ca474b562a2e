* pfd and charge pump bench

* supplies and static levels
vdd vdd 0 {vdd}
vddh vddh 0 {vddh}
von on 0 {vdd}
voff off 0 0
ven en 0 {vdd}
vfrc0 frc0 0 0
vfrc1 frc1 0 0

* reference through 50 ohm into the reference buffer
vref src 0 dc 0 sin(0 0.2 156.25e6)
rsrc src ref_in 50
xrb vdd 0 ref_in ref_ck logic_ck refbuf
cl_logic logic_ck 0 5f

* feedback edges through 50 ohm: aligned with ref_ck, then 2.5 ns late, 2.5 ns early, aligned twice,
* 30 ps late and 30 ps early
vfb fb_src 0 pwl(0 0 0.55n 0 0.6n {vdd} 3.2n {vdd} 3.25n 0 9.45n 0 9.5n {vdd} 10.4n {vdd} 10.45n 0
+ 10.9n 0 10.95n {vdd} 14n {vdd} 14.05n 0 19.75n 0 19.8n {vdd} 22.4n {vdd} 22.45n 0 26.15n 0 26.2n {vdd}
+ 28.8n {vdd} 28.85n 0 32.58n 0 32.63n {vdd} 35.2n {vdd} 35.25n 0 38.92n 0 38.97n {vdd} 41.6n {vdd} 41.65n 0)
rfb fb_src fb_ck 50

* bias, detector, pump at trim 5 and filter
xb vdd vddh 0 on ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias
xp vdd 0 ref_ck fb_ck en up upb dn dnb pfd
xc vdd 0 ib_cp up upb dn dnb on off on off frc0 frc1 vctrl cp
vmeas vctrl vf 0
xf vf 0 lpf

* hold vctrl near 0.6 V: a large capacitor for the pulses, a source through 1 ohm for leakage
chold vf 0 1n
vhold hold 0 0.6
rhold hold vf 1e12

* HBT reference outputs into diode loads
xq1 ib_vco ib_vco 0 0 npn13G2 Nx=1
xq2 ib_buf ib_buf 0 0 npn13G2 Nx=1
xq3 ib_div ib_div 0 0 npn13G2 Nx=1
xq4 ib_cnv ib_cnv 0 0 npn13G2 Nx=1
xq5 ib_dbl ib_dbl 0 0 npn13G2 Nx=1
xq6 ib_drv ib_drv 0 0 npn13G2 Nx=1

.ic v(vf)=0.6 v(xf.mid)=0.6
.option method=trap

.control
set num_threads=1
let bad = 0

* leakage onto vctrl with the detector disabled, positive when the pump sinks current
echo "step: leakage"
alter ven dc = 0
alter rhold = 1
op
let leak = -i(vhold)*1e9
let vdd_v = v(vdd)
set vddv = "$&vdd_v"
echo "leakage_na = $&leak"

* force voltages for codes 1, 2 and 3
echo "step: force codes"
alter rhold = 1e12
alter vfrc0 dc = $vddv
op
let vf1 = v(vctrl)
let r1 = vf1/v(vdd)
echo "force_low_v = $&vf1"
echo "force_low_ratio = $&r1"
alter vfrc0 dc = 0
alter vfrc1 dc = $vddv
op
let vf2 = v(vctrl)
let r2 = vf2/v(vdd)
echo "force_mid_v = $&vf2"
echo "force_mid_ratio = $&r2"
alter vfrc0 dc = $vddv
op
let vf3 = v(vctrl)
let r3 = vf3/v(vdd)
echo "force_high_v = $&vf3"
echo "force_high_ratio = $&r3"

* pump pulses
echo "step: pump pulses"
alter vfrc0 dc = 0
alter vfrc1 dc = 0
alter ven dc = $vddv
tran 5p 43n 0 5p
meas tran t_ref2 when v(ref_ck)=0.6 rise=1 td=5n
meas tran t_fb2 when v(fb_ck)=0.6 rise=1 td=8n
meas tran t_fb3 when v(fb_ck)=0.6 rise=1 td=10.6n
meas tran t_ref3 when v(ref_ck)=0.6 rise=1 td=12n
meas tran t_ref5 when v(ref_ck)=0.6 rise=1 td=25n
meas tran t_fb5 when v(fb_ck)=0.6 rise=1 td=25n
meas tran t_ref6 when v(ref_ck)=0.6 rise=1 td=31.5n
meas tran t_fb6 when v(fb_ck)=0.6 rise=1 td=31.5n
meas tran t_ref7 when v(ref_ck)=0.6 rise=1 td=37.9n
meas tran t_fb7 when v(fb_ck)=0.6 rise=1 td=37.9n
if t_ref2 > 0 and t_fb3 > 0 and t_ref5 > 0
  let off_lag = (t_fb2 - t_ref2)*1e12
  let off_lead = (t_ref3 - t_fb3)*1e12
  let off_aligned = (t_fb5 - t_ref5)*1e12
  echo "fb_lag_ps = $&off_lag"
  echo "fb_lead_ps = $&off_lead"
  echo "fb_aligned_offset_ps = $&off_aligned"
else
  let bad = 1
end

* up and dn currents late in each long pulse, after the switching transient
let w1 = t_ref2 + 1.6n
let w2 = t_ref2 + 2.2n
meas tran iup avg i(vmeas) from=$&w1 to=$&w2
let u1 = t_fb3 + 1.6n
let u2 = t_fb3 + 2.2n
meas tran idn avg i(vmeas) from=$&u1 to=$&u2
let iup_ua = iup*1e6
let idn_ua = -idn*1e6
let mis = 200*(iup_ua - idn_ua)/(iup_ua + idn_ua)
if iup_ua < 10 or idn_ua < 10
  let bad = 1
end

* reset pulse: the short dn pulse while up is long
meas tran rst trig v(dn) val=0.6 rise=1 td=8n targ v(dn) val=0.6 fall=1 td=8n
let rst_ps = rst*1e12
if rst_ps < 10
  let bad = 1
end

* net charge of an aligned cycle, and of cycles 30 ps either side for the charge gain near lock
let c1 = t_ref5 - 1n
let c2 = t_ref5 + 3n
meas tran qal integ i(vmeas) from=$&c1 to=$&c2
let c1 = t_ref6 - 1n
let c2 = t_ref6 + 3n
meas tran qlate integ i(vmeas) from=$&c1 to=$&c2
let c1 = t_ref7 - 1n
let c2 = t_ref7 + 3n
meas tran qearly integ i(vmeas) from=$&c1 to=$&c2
let q_fc = qal*1e15
let off_late = (t_fb6 - t_ref6)*1e12
let off_early = (t_fb7 - t_ref7)*1e12
let gain = (qlate - qearly)*1e15/(off_late - off_early)
let gain_ratio = gain/((iup_ua + idn_ua)/2)*1e3
if gain < 0.01
  let bad = 1
end
let spo = off_aligned - q_fc/gain

if bad = 0
  echo "up_current_ua = $&iup_ua"
  echo "dn_current_ua = $&idn_ua"
  echo "mismatch_pct = $&mis"
  echo "reset_pulse_ps = $&rst_ps"
  echo "aligned_charge_fc = $&q_fc"
  echo "charge_gain_fc_per_ps = $&gain"
  echo "charge_gain_over_icp = $&gain_ratio"
  echo "static_offset_ps = $&spo"
else
  echo "error: pump pulse measurement failed"
end
.endc
.end
