* doubler locked to the VCO tail at band 8

* supplies, one source a block for the currents
vvco vddh_vco 0 {vddh}
vbuf vddh_buf 0 {vddh}
vdiv vddh_div 0 {vddh}
vdbl vddh_dbl 0 {vddh}
vdrv vddh_drv 0 {vddh}
vfree vddh_free 0 {vddh}
vlogic vdd 0 {vdd}
ivco 0 ib_vco 100u
ibuf 0 ib_buf 100u
idiv 0 ib_div 100u
idbl 0 ib_dbl 100u
idrv 0 ib_drv 100u
ifree 0 ib_free 100u
ifdrv 0 ib_fdrv 100u

* band 8 on both banks, 1.2 V CMOS through 50 Ohm
vb3 b3s 0 {vdd}
rb3 b3s b3 50
rlow blow 0 1

* control voltage behind the loop filter's shunt capacitor
vctl vctls 0 0.6
rctl vctls vctrl 1k
cctl vctrl 0 1.33p

* VCO with its next stages
xcore vddh_vco 0 ib_vco tank_p tank_n tail vco_core
xbank tank_p tank_n vctrl blow blow blow b3 vdd 0 vco_bank
xbuf vddh_buf 0 ib_buf tank_p tank_n buf_p buf_n vco_buf
xdiv vddh_div 0 ib_div buf_p buf_n div_p div_n div2
cw_tank_p tank_p 0 3f
cw_tank_n tank_n 0 3f
cw_tail tail 0 6f
cw_buf_p buf_p 0 4f
cw_buf_n buf_n 0 4f
cw_div_p div_p 0 4f
cw_div_n div_n 0 4f

* doubler on the tail, driver into 100 Ohm differential
xdbl vddh_dbl 0 ib_dbl tail dtank_p dtank_n doubler
xdbank dtank_p dtank_n vctrl blow blow blow b3 vdd 0 dbl_bank
xdrv vddh_drv 0 ib_drv dtank_p dtank_n out_p out_n outdrv
rload out_p out_n 100
cw_dtank_p dtank_p 0 3f
cw_dtank_n dtank_n 0 3f
cw_out_p out_p 0 20f
cw_out_n out_n 0 20f

* free-running copy, injection input on a tail-like load with no 2f0
* Its own bank and driver give it the same tank load as the locked copy.
vfree_dc free_dc 0 0.45
rfree free_dc free_src 2k
cfree free_src 0 1.35p
xlfree free_inj free_src 0 coil l=1.7n f=10g
cw_free_inj free_inj 0 6f
xfdbl vddh_free 0 ib_free free_inj ftank_p ftank_n doubler
xfbank ftank_p ftank_n vctrl blow blow blow b3 vdd 0 dbl_bank
xfdrv vddh_free 0 ib_fdrv ftank_p ftank_n fout_p fout_n outdrv
rfload fout_p fout_n 100
cw_ftank_p ftank_p 0 3f
cw_ftank_n ftank_n 0 3f

* kick both tanks at the start
ikick tank_p tank_n pulse(0 1m 20p 10p 10p 100p 1)
ifkick ftank_p ftank_n pulse(0 0.5m 20p 10p 10p 50p 1)

.option method=trap
.tran 2p 42n 0 2p

.control
run
let vvco = v(tank_p) - v(tank_n)
let vout = v(out_p) - v(out_n)
let vfree = v(fout_p) - v(fout_n)
let vdt = v(dtank_p) - v(dtank_n)

* sentinels mark a failed measurement
let fvco = -1
let fout = -1
let ffree = -1
let swing = -1

* window of 110 VCO periods, 21 to 24 ns, after 15 ns settling
meas tran ta when vvco=0 rise=1 from=15n
meas tran tb when vvco=0 rise=111 from=15n
let fvco = 110 / (tb - ta)
let window_ns = (tb - ta) * 1e9

* doubler output over the same window
meas tran oa when vout=0 rise=1 from=$&ta
meas tran ob when vout=0 rise=221 from=$&ta
let fout = 220 / (ob - oa)
let ratio = fout / fvco

* free-running copy over the same window
meas tran fa when vfree=0 rise=1 from=$&ta
meas tran fb when vfree=0 rise=221 from=$&ta
let ffree = 220 / (fb - fa)
let ferr = ffree - 2 * fvco

* phase of the doubler tank against the tail at 2f0, whole periods
let wt = 4 * pi * fvco * time
let tic = v(tail) * cos(wt)
let tis = v(tail) * sin(wt)
let dic = vdt * cos(wt)
let dis = vdt * sin(wt)
meas tran tc integ tic from=$&ta to=$&tb
meas tran ts integ tis from=$&ta to=$&tb
meas tran dc integ dic from=$&ta to=$&tb
meas tran ds integ dis from=$&ta to=$&tb
let tailamp = 2 * sqrt(tc^2 + ts^2) / (tb - ta)
let phase = ph((dc + j(ds)) / (tc + j(ts)))
let phase_deg = real(phase) * 180 / pi

* swing and currents
meas tran vhigh max vout from=$&ta to=$&tb
meas tran vlow min vout from=$&ta to=$&tb
let swing = vhigh - vlow
meas tran ivco avg i(vvco) from=$&ta to=$&tb
meas tran ibuf avg i(vbuf) from=$&ta to=$&tb
meas tran idiv avg i(vdiv) from=$&ta to=$&tb
meas tran idbl avg i(vdbl) from=$&ta to=$&tb
meas tran idrv avg i(vdrv) from=$&ta to=$&tb

* print the figures
let fvco_ghz = fvco / 1e9
let fout_ghz = fout / 1e9
let ffree_ghz = ffree / 1e9
let ferr_mhz = ferr / 1e6
let tail_mv = tailamp * 1000
let swing_mv = swing * 1000
let ivco_ma = -ivco * 1000
let ibuf_ma = -ibuf * 1000
let idiv_ma = -idiv * 1000
let idbl_ma = -idbl * 1000
let idrv_ma = -idrv * 1000
if fvco > 0
  echo "vco_freq_ghz = $&fvco_ghz"
  echo "window_ns = $&window_ns"
  echo "tail_2f0_mv = $&tail_mv"
else
  echo "error: VCO frequency not measured"
end
if fout > 0 and fvco > 0
  echo "dbl_out_freq_ghz = $&fout_ghz"
  echo "dbl_ratio = $&ratio"
  echo "dbl_phase_deg = $&phase_deg"
else
  echo "error: doubler output frequency not measured"
end
if ffree > 0 and fvco > 0
  echo "dbl_free_freq_ghz = $&ffree_ghz"
  echo "dbl_free_error_mhz = $&ferr_mhz"
else
  echo "error: free-running frequency not measured"
end
if swing > 0.05
  echo "out_swing_mvppd = $&swing_mv"
else
  echo "error: output swing not measured"
end
if idbl < 0 and idrv < 0
  echo "vco_current_ma = $&ivco_ma"
  echo "vco_buf_current_ma = $&ibuf_ma"
  echo "div2_current_ma = $&idiv_ma"
  echo "doubler_current_ma = $&idbl_ma"
  echo "outdrv_current_ma = $&idrv_ma"
else
  echo "error: supply currents not measured"
end
.endc
.end
