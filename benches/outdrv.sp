* output driver from the locked doubler

* supplies and bias
vdbl vddh_dbl 0 {vddh}
vdrv vddh_drv 0 {vddh}
vlogic vdd 0 {vdd}
idbl 0 ib_dbl 100u
idrv 0 ib_drv 100u
vctrl vctrl 0 0.6

* band 8
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 {vdd}

* stand-in VCO tail: a node resonated near 2f0, driven with 0.2 Vpp through 50 Ohm
* The frequency is set in the control section, near the doubler's own.
vtail tail_src 0 dc 0.8 sin(0.8 0.1 9.82g)
rtail tail_src inj 50
vtail_dc tail_dc 0 0.8
xltail inj tail_dc 0 coil l=0.5n f=10g q=10
ctail inj 0 0.5p

* doubler, bank and driver into 100 Ohm differential
xdbl vddh_dbl 0 ib_dbl inj dtank_p dtank_n doubler
xbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank
xdrv vddh_drv 0 ib_drv dtank_p dtank_n out_p out_n outdrv
rload out_p out_n 100
cw_dtank_p dtank_p 0 3f
cw_dtank_n dtank_n 0 3f
cw_out_p out_p 0 20f
cw_out_n out_n 0 20f

.option method=trap

.control
* find the free-running frequency with the tail signal off
alter @vtail[sin] = [ 0.8 0 9.82g ]
tran 2p 6n 0 2p
let vfree = v(dtank_p) - v(dtank_n)
let fa = -1
let fb = -1
meas tran fa when vfree=0 rise=1 from=3n
meas tran fb when vfree=0 rise=21 from=3n
let finj = 20 / (fb - fa) + 20e6
set finj = "$&finj"
destroy

* lock to a tail signal 20 MHz above it, so the driver sees the settled tank
alter @vtail[sin] = [ 0.8 0.1 $finj ]
tran 2p 8n 0 2p
let vout = v(out_p) - v(out_n)

* sentinels mark a failed measurement
let swing = -1
let vlow = 0
let vhigh = 0
let trise = -1
let tfall = -1
let idrv = 0
let idbl = 0
let period = -1

* measure over the last 3 ns
meas tran vhigh max vout from=5n to=8n
meas tran vlow min vout from=5n to=8n
let swing = vhigh - vlow
let l20 = vlow + 0.2 * swing
let l80 = vlow + 0.8 * swing
meas tran tr20 when vout=$&l20 rise=1 from=6n
meas tran tr80 when vout=$&l80 rise=1 from=$&tr20
let trise = tr80 - tr20
meas tran tf80 when vout=$&l80 fall=1 from=6n
meas tran tf20 when vout=$&l20 fall=1 from=$&tf80
let tfall = tf20 - tf80
meas tran t1 when vout=0 rise=1 from=5n
meas tran t2 when vout=0 rise=21 from=5n
let period = (t2 - t1) / 20
meas tran idrv avg i(vdrv) from=5n to=8n
meas tran idbl avg i(vdbl) from=5n to=8n

* print the figures
let swing_mv = swing * 1000
let rise_ps = trise * 1e12
let fall_ps = tfall * 1e12
let freq_ghz = 1e-9 / period
let idrv_ma = -idrv * 1000
let idbl_ma = -idbl * 1000
if swing > 0.05
  echo "outdrv_swing_mvppd = $&swing_mv"
else
  echo "error: output swing not measured"
end
if trise > 0
  echo "outdrv_rise_ps = $&rise_ps"
  echo "outdrv_fall_ps = $&fall_ps"
else
  echo "error: rise time not measured"
end
let finj_ghz = $finj / 1e9
if period > 0 and abs(1 / period - $finj) < 1e6
  echo "outdrv_freq_ghz = $&freq_ghz"
  echo "tail_freq_ghz = $&finj_ghz"
else
  echo "error: output frequency not measured or not locked"
end
if idrv < 0
  echo "outdrv_current_ma = $&idrv_ma"
  echo "doubler_current_ma = $&idbl_ma"
else
  echo "error: supply current not measured"
end
.endc
.end
