* divide-by-16 after the CML to CMOS converter
* give the counter's dynamic stack nodes a DC path, so the cold operating point converges
.option method=trap rshunt=1e12
.csparam vd = {vdd}
.csparam vh = {vddh}

* supplies and bias current
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
icnv vddh ib_cnv dc 50u

* CML source at the divide-by-2 output levels, 40 ps edges, 50 ohm a side
vcml_p src_p 0 pulse({vddh-0.32} {vddh} 0 40p 40p 160p 400p)
vcml_n src_n 0 pulse({vddh} {vddh-0.32} 0 40p 40p 160p 400p)
rsrc_p src_p in_p 50
rsrc_n src_n in_n 50

* converter and counter under test
xcnv vddh vdd 0 ib_cnv in_p in_n cmos cml2cmos
xcnt vdd 0 cmos fb_ck div16

* PFD load: two flip-flop clock pins
xload1 q1 qn1 fb_ck 0 vdd vdd 0 sg13g2_dfrbp_1
xload2 q2 qn2 fb_ck 0 vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
let vmid = vd / 2
let vlo = vh - 0.32

foreach fsel 0 1
  if $fsel eq 0
    set period = 400e-12
    set width = 160e-12
    set sfx = "2g50"
    set stop = 43n
  else
    set period = 333.333e-12
    set width = 126.667e-12
    set sfx = "3g00"
    set stop = 38n
  end
  alter @vcml_p[pulse] = [ $&vlo $&vh 0 40e-12 40e-12 $width $period ]
  alter @vcml_n[pulse] = [ $&vh $&vlo 0 40e-12 40e-12 $width $period ]
  tran 2p $stop 10n 2p
  echo "input at period $period s, from 10 ns to $stop"

  * four fb_ck periods after start-up, each as a count of input periods
  let rise1 = -1
  let rise2 = -1
  let rise3 = -1
  let rise4 = -1
  let rise5 = -1
  meas tran rise1 when v(fb_ck)=vmid rise=1
  meas tran rise2 when v(fb_ck)=vmid rise=2
  meas tran rise3 when v(fb_ck)=vmid rise=3
  meas tran rise4 when v(fb_ck)=vmid rise=4
  meas tran rise5 when v(fb_ck)=vmid rise=5
  if rise1 gt 0 & rise5 gt rise4 & rise4 gt rise3 & rise3 gt rise2 & rise2 gt rise1
    let ratio = (rise5 - rise1) / 4 / $period
    let spread = abs(rise2 - rise1 - 16 * $period)
    let spread = max(spread, abs(rise3 - rise2 - 16 * $period))
    let spread = max(spread, abs(rise4 - rise3 - 16 * $period))
    let spread = max(spread, abs(rise5 - rise4 - 16 * $period))
    let spread = spread / $period
    echo "div16_ratio_$sfx = $&ratio"
    echo "div16_period_error_cycles_$sfx = $&spread"

    * duty cycles over whole periods
    let fb_high = v(fb_ck) gt vmid
    let cmos_high = v(cmos) gt vmid
    let fb_duty = -1
    let cnv_duty = -1
    meas tran fb_duty avg fb_high from=rise1 to=rise5
    meas tran cnv_duty avg cmos_high from=rise1 to=rise5
    let fb_duty = fb_duty * 100
    let cnv_duty = cnv_duty * 100
    echo "div16_fb_ck_duty_pct_$sfx = $&fb_duty"
    echo "cml2cmos_duty_pct_$sfx = $&cnv_duty"
  else
    echo "error: fb_ck does not toggle five times, div16_ratio_$sfx not measured"
  end
end
.endc
.end
