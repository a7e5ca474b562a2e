* pump reference start-up: bias and cp as pll_top wires them, from a supply ramp with no initial condition

* vdd and vddh ramp from 0 V in 10 ns; bias_en rises 1 us later, as the logic raises it on its
* first clock after reset. The sources carry no dc value, since ngspice would then start the
* transient from it; the operating point is taken with the waveforms held flat at their ends.
vdd vdd 0 pwl(0 0 10n {vdd})
vddh vddh 0 pwl(0 0 10n {vddh})
ven en 0 pwl(0 0 1.01u 0 1.0101u {vdd})

xb vdd vddh 0 en m_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias

* ib_cp through a zero-volt meter into the pump, idle as the PFD leaves it before pfd_en
* (up and dn low, upb and dnb high), force off, trim 5, vctrl held at vdd/2
vm_cp m_cp ib_cp 0
xcp vdd 0 ib_cp 0 vdd 0 vdd vdd 0 vdd 0 0 0 vctrl cp
evctrl vctrl 0 vdd 0 0.5

* every other bias output into its block's own reference devices
* vco_core: rppd and diode, with the mirror's gate capacitor
xrd_vco ib_vco gt_vco 0 rppd w=1u l=6u
xmd_vco gt_vco gt_vco 0 0 sg13_lv_nmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xcg_vco gt_vco 0 cap_cmim w=20u l=20u
* vco_buf, div2, cml2cmos and doubler: diodes
xmr_buf ib_buf ib_buf 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmr_div ib_div ib_div 0 0 sg13_lv_nmos w=4u l=0.5u ng=2 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmr_cnv ib_cnv ib_cnv 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xmr_dbl ib_dbl ib_dbl 0 0 sg13_lv_nmos w=2u l=0.5u ng=2 ad=0.6p as=0.6p pd=4.6u ps=4.6u
* outdrv: rppd and diode
xrd_drv ib_drv gt_drv 0 rppd w=1u l=7u
xmd_drv gt_drv gt_drv 0 0 sg13_lv_nmos w=8u l=0.5u ng=4 ad=2.4p as=2.4p pd=16.6u ps=16.6u

* pll_top's wire loads on the bias nets
cw_ib_cp ib_cp 0 21f
cw_ib_vco ib_vco 0 21f
cw_ib_buf ib_buf 0 21f
cw_ib_div ib_div 0 21f
cw_ib_cnv ib_cnv 0 21f
cw_ib_dbl ib_dbl 0 21f
cw_ib_drv ib_drv 0 21f

.option method=trap
.csparam vd = {vdd}
.csparam vh = {vddh}

.control
set num_threads=1

* add a pass at -40 C, 1.14 V and 1.425 V at tt and slow, found from their supply (fast is already cold)
set passes = ( 0 )
if vd lt 1.25
  set passes = ( 0 1 )
end

foreach pass $passes
  set sfx = ""
  let v1 = vd
  let v2 = vh
  if $pass gt 0
    set temp = -40
    set sfx = "_m40c"
    let v1 = 1.14
    let v2 = 1.425
  end

  echo "step: pump reference operating point, pass $pass at $temp C"
  alter @vdd[pwl] = [ 0 $&v1 1 $&v1 ]
  alter @vddh[pwl] = [ 0 $&v2 1 $&v2 ]
  alter @ven[pwl] = [ 0 $&v1 1 $&v1 ]
  op
  let i_op = i(vm_cp)
  set i_op_a = "$&i_op"
  let i_op_ua = i_op*1e6
  echo "cp_start_op_ua$sfx = $&i_op_ua"

  * The logic enables the PFD 11,488 logic_ck cycles (147.05 us) after bias_en, so the pump's
  * reference current is read over the microsecond before that.
  echo "step: supply ramp from 0 V, pass $pass"
  alter @vdd[pwl] = [ 0 0 10n $&v1 ]
  alter @vddh[pwl] = [ 0 0 10n $&v2 ]
  alter @ven[pwl] = [ 0 0 1.01u 0 1.0101u $&v1 ]
  tran 10n 148.1u 0 20n uic
  let t_end = time[length(time) - 1]
  meas tran i_close avg i(vm_cp) from=147.06u to=148.06u
  if t_end lt 148.05e-6
    echo "error: the transient stopped at $&t_end s, so no ratio is printed"
  else
    let ratio = i_close/$i_op_a
    echo "cp_start_ratio$sfx = $&ratio"
  end
end
.endc
.end
