* bias and reference buffer bench

* supplies, bias and refbuf on their own sources to read their currents
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddh vddh 0 {vddh}
ven en 0 0
vlo lo 0 0

* bias outputs through zero-volt meters into diode loads like the blocks' mirror inputs, two stacked
* NMOS diodes for the pump. An npn13G2 diode at zero current leaves the cold operating point at NaN
* at ss with hbt wcs, so the other loads are NMOS diodes as in vco_core.
xb vddb vddh 0 en m_cp m_vco m_buf m_div m_cnv m_dbl m_drv bias
vm_cp m_cp d_cp 0
vm_vco m_vco d_vco 0
vm_buf m_buf d_buf 0
vm_div m_div d_div 0
vm_cnv m_cnv d_cnv 0
vm_dbl m_dbl d_dbl 0
vm_drv m_drv d_drv 0
xd_cp1 d_cp d_cp d_cpm 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xd_cp2 d_cpm d_cpm 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xd_vco d_vco d_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xd_buf d_buf d_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xd_div d_div d_div 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xd_cnv d_cnv d_cnv 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xd_dbl d_dbl d_dbl 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xd_drv d_drv d_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* reference: 0.4 Vpp sine through 50 ohm; ref_ck into the detector, logic_ck into a logic clock pin
vref src 0 dc 0 sin(0 0.2 156.25e6)
rsrc src ref_in 50
xr vddr 0 ref_in ref_ck logic_ck refbuf
xp vdd 0 ref_ck lo vdd up upb dn dnb pfd
xl lck_n logic_ck vdd 0 sg13g2_inv_1
cl logic_ck 0 10f

* lost reference: source stopped, 5 mV of 156.25 MHz coupled in
vidle srci 0 dc 0 sin(0 5m 156.25e6)
rsrci srci ref_idle 50
xri vdd 0 ref_idle ref_ck_idle logic_ck_idle refbuf
xpi vdd 0 ref_ck_idle lo vdd upi upbi dni dnbi pfd
xli lcki_n logic_ck_idle vdd 0 sg13g2_inv_1

* threshold: a 156.25 MHz sine whose amplitude grows by 1 mV every 6.4 ns
vramp_on ramp_on 0 1
bramp srcr 0 v = v(ramp_on)*1e-3*floor(time/6.4e-9)*sin(6.283185307*156.25e6*time)
rsrcr srcr ref_ramp 50
xrr vdd 0 ref_ramp ref_ck_ramp logic_ck_ramp refbuf
xpr vdd 0 ref_ck_ramp lo vdd upr upbr dnr dnbr pfd

* start-up: a second bias block whose supplies and en ramp from 0 V in 1 us, into the same diode loads
vdds vdds 0 pwl(0 0 1u {vdd})
vddhs vddhs 0 pwl(0 0 1u {vddh})
xbs vdds vddhs 0 vdds s_cp s_vco s_buf s_div s_cnv s_dbl s_drv bias
vms_cp s_cp ds_cp 0
vms_vco s_vco ds_vco 0
xds_cp1 ds_cp ds_cp ds_cpm 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xds_cp2 ds_cpm ds_cpm 0 0 sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.4p as=2.4p pd=16.6u ps=16.6u
xds_vco ds_vco ds_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xds_buf s_buf s_buf 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xds_div s_div s_div 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xds_cnv s_cnv s_cnv 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xds_dbl s_dbl s_dbl 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xds_drv s_drv s_drv 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

.option method=trap

.control
set num_threads=1
let bad = 0

* bias outputs with en high, then low
echo "step: bias operating points"
op
let vdd_v = v(vddb)
set vddv = "$&vdd_v"
* take the largest with max(), since a bare '>' in a control line redirects its output to a file
let ib_off = max(abs(i(vm_cp)), abs(i(vm_vco)))
let ib_off = max(ib_off, abs(i(vm_buf)))
let ib_off = max(ib_off, abs(i(vm_div)))
let ib_off = max(ib_off, abs(i(vm_cnv)))
let ib_off = max(ib_off, abs(i(vm_dbl)))
let ib_off = max(ib_off, abs(i(vm_drv)))
let ib_off_na = ib_off*1e9
echo "ib_off_max_na = $&ib_off_na"
alter ven dc = $vddv
op
let a1 = i(vm_cp)*1e6
let a2 = i(vm_vco)*1e6
let a3 = i(vm_buf)*1e6
let a4 = i(vm_div)*1e6
let a5 = i(vm_cnv)*1e6
let a6 = i(vm_dbl)*1e6
let a7 = i(vm_drv)*1e6
let p1 = v(d_cp)
let p2 = v(d_vco)
let ibias_vdd = -i(vddb)*1e6
let ibias_vddh = -i(vddh)*1e6
set ib_cp_op = "$&a1"
set ib_vco_op = "$&a2"
echo "ib_cp_ua = $&a1"
echo "ib_vco_ua = $&a2"
echo "ib_buf_ua = $&a3"
echo "ib_div_ua = $&a4"
echo "ib_cnv_ua = $&a5"
echo "ib_dbl_ua = $&a6"
echo "ib_drv_ua = $&a7"
echo "ib_cp_pin_v = $&p1"
echo "ib_vco_pin_v = $&p2"
echo "bias_vdd_current_ua = $&ibias_vdd"
echo "bias_vddh_current_ua = $&ibias_vddh"

* clocks with bias en low
echo "step: clocks with bias en low"
alter ven dc = 0
tran 20p 160n 0 20p
meas tran tl1 when v(logic_ck)=0.6 rise=3
meas tran tl2 when v(logic_ck)=0.6 rise=11
meas tran tr1 when v(ref_ck)=0.6 rise=6
meas tran tr2 when v(ref_ck)=0.6 rise=22
meas tran tf1 when v(ref_ck)=0.6 fall=1 td=$&tr1
meas tran irb avg i(vddr) from=40n to=160n
meas tran idle_max max v(ref_ck_idle) from=20n to=160n
meas tran idle_min min v(ref_ck_idle) from=20n to=160n
meas tran lidle_max max v(logic_ck_idle) from=20n to=160n
meas tran lidle_min min v(logic_ck_idle) from=20n to=160n
meas tran t_first when v(ref_ck_ramp)=0.6 cross=1
if tl2 > tl1 and tr2 > tr1 and tf1 > tr1
  let f_logic = 8/(tl2 - tl1)/1e6
  let f_ref = 16/(tr2 - tr1)/1e6
  let duty = 100*(tf1 - tr1)*f_ref*1e6
  let i_rb = -irb*1e6
  echo "logic_ck_mhz = $&f_logic"
  echo "ref_ck_mhz = $&f_ref"
  echo "ref_ck_duty_pct = $&duty"
  echo "refbuf_current_ua = $&i_rb"
else
  echo "error: clock measurement failed"
end
let sw_idle = idle_max - idle_min
let sw_lidle = lidle_max - lidle_min
echo "idle_ref_ck_swing_v = $&sw_idle"
echo "idle_logic_ck_swing_v = $&sw_lidle"
if t_first > 0
  let thr = 2*1e3*1e-3*floor(t_first/6.4e-9)
  echo "toggle_threshold_mvpp = $&thr"
else
  echo "error: threshold measurement failed"
end

* supply ramp with the references stopped, so the step can grow
echo "step: bias start-up from 0 V"
alter @vref[sin] = [ 0 0 156.25e6 ]
alter @vidle[sin] = [ 0 0 156.25e6 ]
alter vramp_on dc = 0
tran 1n 1.2u 0 5n
meas tran is_cp avg i(vms_cp) from=1.1u to=1.2u
meas tran is_vco avg i(vms_vco) from=1.1u to=1.2u
let r_cp = is_cp/($ib_cp_op*1e-6)
let r_vco = is_vco/($ib_vco_op*1e-6)
let r_worst = abs(r_cp - 1) gt abs(r_vco - 1) ? r_cp : r_vco
let i_half = $ib_vco_op*0.5e-6
let t_half = -1
meas tran t_half when i(vms_vco)=$&i_half rise=1
echo "startup_ib_cp_ratio = $&r_cp"
echo "startup_ib_vco_ratio = $&r_vco"
echo "startup_ib_ratio = $&r_worst"

* Leakage alone starts the core in these models, late in the ramp, so the supply at which
* ib_vco reaches half its current is what shows the start-up circuit at work.
if t_half gt 0
  let v_half = t_half/1e-6*$vddv
  echo "startup_vdd_v = $&v_half"
else
  echo "error: ib_vco never reached half its operating current during the ramp"
end
.endc
.end
