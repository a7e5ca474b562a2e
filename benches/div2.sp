* divide-by-2 from the buffered VCO tank
* give the counter's dynamic nodes a DC path, because its clock input idles at mid-rail and the cold operating point does not converge without one
.option method=trap rshunt=1e10

* supplies and the bias block, its unused outputs into loads like their blocks' inputs
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}
xbias vdd vddh 0 vdd ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias
rcp ib_cp 0 30k
rvco ib_vco 0 7k
rdbl ib_dbl 0 7k
rdrv ib_drv 0 7k

* tank stand-in at the low end of its swing, 0.5 V peak differential, at its DC level, 50 ohm a side
vtank_p src_p 0 sin({vddh} 0.25 5.45g 0 0 0)
vtank_n src_n 0 sin({vddh} 0.25 5.45g 0 0 180)
rsrc_p src_p tank_p 50
rsrc_n src_n tank_n 50

* chain under test, loaded by the converter and the counter
xbuf vddh 0 ib_buf tank_p tank_n ck_p ck_n vco_buf
xdiv vddh 0 ib_div ck_p ck_n out_p out_n div2
xcnv vddh vdd 0 ib_cnv out_p out_n cmos cml2cmos
xcnt vdd 0 cmos fb_ck div16

.csparam vh = {vddh}

.control
set num_threads=1

* add a cold pass at the slow corner, found from its supply
set passes = ( 0 )
if vh lt 1.45
  set passes = ( 0 1 )
end

foreach pass $passes
  if $pass gt 0
    set temp = -40
  end
  op
  let vib = v(ib_div)
  echo "pass $pass at $temp C, ib_div pin at $&vib V"

  foreach fsel 0 1
    if $fsel eq 0
      set freq_hz = 5.45e9
      set sfx = "5g45"
      if $pass gt 0
        set sfx = "5g45_m40c"
      end
    else
      set freq_hz = 5.7e9
      set sfx = "5g70"
      if $pass gt 0
        set sfx = "5g70_m40c"
      end
    end
    alter @vtank_p[sin] = [ $&vh 0.25 $freq_hz 0 0 0 ]
    alter @vtank_n[sin] = [ $&vh 0.25 $freq_hz 0 0 180 ]
    tran 1p 6n 2n 2p

    * mean output period over eight cycles, as a multiple of the input period
    let dout = v(out_p) - v(out_n)
    let t_first = -1
    let t_last = -1
    meas tran t_first when dout=0 rise=1
    meas tran t_last when dout=0 rise=9
    if t_first gt 0 & t_last gt t_first
      let ratio = (t_last - t_first) / 8 * $freq_hz
      echo "div2_ratio_$sfx = $&ratio"
    else
      echo "error: div2 output does not toggle, div2_ratio_$sfx not measured"
    end

    * headroom of the clock-pair tails, the clock pair and the latch HBTs
    let vt = vecmin(v(xdiv.m_tail))
    let vt_s = vecmin(v(xdiv.s_tail))
    if vt_s lt vt
      let vt = vt_s
    end
    let vds = vecmin(v(xdiv.m_data) - v(xdiv.m_tail))
    let vce = vecmin(v(xdiv.m_p) - v(xdiv.m_data))
    let vce = min(vce, vecmin(v(xdiv.m_n) - v(xdiv.m_data)))
    let vce = min(vce, vecmin(v(xdiv.m_p) - v(xdiv.m_hold)))
    let vce = min(vce, vecmin(v(xdiv.m_n) - v(xdiv.m_hold)))
    let vce = min(vce, vecmin(v(out_p) - v(xdiv.s_data)))
    let vce = min(vce, vecmin(v(out_n) - v(xdiv.s_data)))
    let vce = min(vce, vecmin(v(out_p) - v(xdiv.s_hold)))
    let vce = min(vce, vecmin(v(out_n) - v(xdiv.s_hold)))
    let vt_buf = vecmin(v(xbuf.emit))
    let swing = vecmax(v(ck_p) - v(ck_n))
    echo "div2_tail_vds_min_v_$sfx = $&vt"
    echo "div2_clock_vds_min_v_$sfx = $&vds"
    echo "div2_vce_min_v_$sfx = $&vce"
    echo "vco_buf_tail_vds_min_v_$sfx = $&vt_buf"
    echo "vco_buf_out_peak_diff_v_$sfx = $&swing"
  end
end
.endc
.end
