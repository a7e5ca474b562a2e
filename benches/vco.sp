* voltage-controlled oscillator bands and tuning

* supplies, the core on its own vddh source
vvddh vddh 0 {vddh}
vvddhs vddhs 0 {vddh}
vvdd vdd 0 {vdd}
ven en 0 {vdd}

* bias block, outputs of blocks not in this deck loaded as in the blocks bench
xbias vdd vddhs 0 en ib_cp ib_vco ib_buf ib_div ib_cnv ib_dbl ib_drv bias
rcp ib_cp 0 30k
rcnv ib_cnv 0 7k

* oscillator
xcore vddh 0 ib_vco tank_p tank_n tail vco_core
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank

* control voltage behind the loop filter's shunt capacitor
vctl vctls 0 dc 0.6
rctl vctls vctrl 1k
cctl vctrl 0 1.33p

* band code at vdd CMOS levels through 50 ohm
vb0 b0s 0 dc 0
vb1 b1s 0 dc 0
vb2 b2s 0 dc 0
vb3 b3s 0 dc 0
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50
rb3 b3s b3 50
rd0 b0s d0 50
rd1 b1s d1 50
rd2 b2s d2 50
rd3 b3s d3 50

* next stages on the tank
xbuf vddhs 0 ib_buf tank_p tank_n buf_p buf_n vco_buf
xdiv vddhs 0 ib_div buf_p buf_n div_p div_n div2

* doubler on the tail with its bank and driver, and the top level's tail route
xdbl vddhs 0 ib_dbl tail dtank_p dtank_n doubler
xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank
xdrv vddhs 0 ib_drv dtank_p dtank_n out_p out_n outdrv
rload out_p out_n 100
cpad_p out_p 0 100f
cpad_n out_n 0 100f
cw_tail tail 0 18f

* kick the tank
ikick tank_n tank_p pulse(0 4m 10p 10p 10p 100p 1)

.option method=trap noinit

.control
set num_threads=1

* settings
let vddv = @vvdd[dc]
let nband = 16
let nper = 8
let vlist = vector(3)
let vlist[0] = 0.3
let vlist[1] = 0.6
let vlist[2] = vddv - 0.3
let linband = vector(4)
let linband[0] = 0
let linband[1] = 5
let linband[2] = 10
let linband[3] = 15
let linv = vector(4)
let linv[0] = vddv / 3
let linv[1] = vddv / 2 - 0.1
let linv[2] = vddv / 2 + 0.1
let linv[3] = 2 * vddv / 3

* results, kept in the constant plot
setplot const
let tupns = -1
let freq = vector(48)
let vcepk = vector(48)
let tailamp = vector(48)
let iddh = vector(48)
let voxpk = vector(48)
let vgbpk = vector(48)
let vbcfwd = vector(48)
let vbcrev = vector(48)
let flin = vector(16)
let fail = 0

* run list: 16 bands at three control voltages, then four bands at four more
let run = 0
let nrun = nband * 3 + 16
while run < nrun
  if run < nband * 3
    let band = floor(run / 3)
    let vc = vlist[run - 3 * band]
  else
    let band = linband[floor((run - nband * 3) / 4)]
    let vc = linv[run - nband * 3 - 4 * floor((run - nband * 3) / 4)]
  end

  * apply the band code
  let bit = band
  let j = 0
  while j < 4
    let level = vddv * (bit - 2 * floor(bit / 2))
    if j = 0
      alter vb0 dc = level
    end
    if j = 1
      alter vb1 dc = level
    end
    if j = 2
      alter vb2 dc = level
    end
    if j = 3
      alter vb3 dc = level
    end
    let bit = floor(bit / 2)
    let j = j + 1
  end
  alter vctl dc = vc
  tran 2p 4n 0 2p

  * time eight periods of the differential tank voltage after 1.5 ns
  let vd = v(tank_p) - v(tank_n)
  let ta = -1
  let tb = -1
  meas tran ta when vd=0 rise=1 td=1.5n
  meas tran tb when vd=0 rise=9 td=1.5n
  if ta > 0 and tb > ta
    let f0 = nper / (tb - ta)
    if run < nband * 3
      let const.freq[run] = f0

      * peak Vce of either device
      let vce1 = v(tank_p) - v(tail)
      let vce2 = v(tank_n) - v(tail)
      meas tran vce1pk max vce1 from=$&ta to=$&tb
      meas tran vce2pk max vce2 from=$&ta to=$&tb
      let const.vcepk[run] = max(vce1pk, vce2pk)

      * tail amplitude at 2f0, by quadrature over whole periods
      let wt = 4 * pi * f0 * time
      let tc = v(tail) * cos(wt)
      let ts = v(tail) * sin(wt)
      meas tran tci integ tc from=$&ta to=$&tb
      meas tran tsi integ ts from=$&ta to=$&tb
      let const.tailamp[run] = 2 * sqrt(tci^2 + tsi^2) / (tb - ta)

      * core supply current
      meas tran iavg avg i(vvddh) from=$&ta to=$&tb
      let const.iddh[run] = -iavg

      * peak gate oxide voltage on the main varactors, gate to channel and gate to bulk
      let vox = 0
      let vgb = 0
      foreach gate gp0 gn0 gp1 gn1 gp2 gn2
        let ox = v(xbank.$gate) - v(vctrl)
        meas tran oxhi max ox from=$&ta to=$&tb
        meas tran oxlo min ox from=$&ta to=$&tb
        let vox = max(vox, max(oxhi, -oxlo))
        let gb = v(xbank.$gate)
        meas tran gbhi max gb from=$&ta to=$&tb
        meas tran gblo min gb from=$&ta to=$&tb
        let vgb = max(vgb, max(gbhi, -gblo))
      end

      * the same on the low-band varactors, whose channel is sx
      foreach gate gxp0 gxn0 gxp1 gxn1 gxp2 gxn2
        let ox = v(xbank.$gate) - v(xbank.sx)
        meas tran oxhi max ox from=$&ta to=$&tb
        meas tran oxlo min ox from=$&ta to=$&tb
        let vox = max(vox, max(oxhi, -oxlo))
        let gb = v(xbank.$gate)
        meas tran gbhi max gb from=$&ta to=$&tb
        meas tran gblo min gb from=$&ta to=$&tb
        let vgb = max(vgb, max(gbhi, -gblo))
      end

      * gate to drain and gate to source on the band switches
      foreach bit 0 1 2 3
        foreach side sp sn
          let ox = v(b$bit) - v(xbank.$side$bit)
          meas tran oxhi max ox from=$&ta to=$&tb
          meas tran oxlo min ox from=$&ta to=$&tb
          let vox = max(vox, max(oxhi, -oxlo))
        end
      end
      let const.voxpk[run] = vox
      let const.vgbpk[run] = vgb

      * base-collector voltage of the pair, forward and reverse
      let vbc1 = v(xcore.bp) - v(tank_p)
      let vbc2 = v(xcore.bn) - v(tank_n)
      meas tran bc1hi max vbc1 from=$&ta to=$&tb
      meas tran bc2hi max vbc2 from=$&ta to=$&tb
      meas tran bc1lo min vbc1 from=$&ta to=$&tb
      meas tran bc2lo min vbc2 from=$&ta to=$&tb
      let const.vbcfwd[run] = max(bc1hi, bc2hi)
      let const.vbcrev[run] = -min(bc1lo, bc2lo)
    else
      let const.flin[run - nband * 3] = f0
    end
  else
    echo "error: no oscillation at band $&band vctrl $&vc"
    let const.fail = const.fail + 1
  end
  destroy
  let run = run + 1
end

* start-up at the weakest band from a 2 mV kick
alter vb0 dc = vddv
alter vb1 dc = vddv
alter vb2 dc = vddv
alter vb3 dc = vddv
alter vctl dc = 0.3
alter @ikick[pulse] = [ 0 20u 10p 10p 10p 100p 1 ]
tran 2p 10n 0 2p
let vd = v(tank_p) - v(tank_n)
let vfin = -1
let tup = -1
meas tran vfin max vd from=9n to=10n
if vfin > 0.05
  let thr = 0.9 * vfin
  meas tran tup when vd=$&thr rise=1
end
let const.tupns = tup * 1e9
destroy

* table
setplot const
echo "band  f(0.3)  f(0.6)  f(vdd-0.3) GHz  kvco MHz/V  step %  vce_pk V  tail_2f0 mV  iddh mA  vox V  vbc fwd V  vbc rev V"
let band = 0
let best = 0
let besterr = 1e12
let kmin = 1e12
let kmax = 0
let vcemax = 0
let tailmin = 1e3
let tailmax = 0
let imax = 0
let stepmin = 100
let stepmax = 0
let voxmax = 0
let voxband = -1
let vgbmax = 0
let fwdmax = -10
let revmax = -10
while band < nband
  let s = band * 3
  let fl = freq[s] / 1e9
  let fm = freq[s + 1] / 1e9
  let fh = freq[s + 2] / 1e9
  let kv = (freq[s + 2] - freq[s]) / (vlist[2] - vlist[0]) / 1e6
  let vk = max(max(vcepk[s], vcepk[s + 1]), vcepk[s + 2])
  let tm = tailamp[s + 1] * 1e3
  let im = iddh[s + 1] * 1e3
  let step = 0
  if band > 0
    let step = 100 * (freq[s - 2] - freq[s + 1]) / freq[s + 1]
    let stepmin = min(stepmin, step)
    let stepmax = max(stepmax, step)
  end
  let ox = max(max(voxpk[s], voxpk[s + 1]), voxpk[s + 2])
  let fwd = max(max(vbcfwd[s], vbcfwd[s + 1]), vbcfwd[s + 2])
  let rev = max(max(vbcrev[s], vbcrev[s + 1]), vbcrev[s + 2])
  echo "$&band  $&fl  $&fm  $&fh  $&kv  $&step  $&vk  $&tm  $&im  $&ox  $&fwd  $&rev"
  if ox > voxmax
    let voxmax = ox
    let voxband = band
  end
  let vgbmax = max(vgbmax, max(max(vgbpk[s], vgbpk[s + 1]), vgbpk[s + 2]))
  let fwdmax = max(fwdmax, fwd)
  let revmax = max(revmax, rev)
  let kmin = min(kmin, kv)
  let kmax = max(kmax, kv)
  let vcemax = max(vcemax, vk)
  let tailmin = min(tailmin, tm)
  let tailmax = max(tailmax, tm)
  let imax = max(imax, im)
  if abs(fm - 5) < besterr
    let besterr = abs(fm - 5)
    let best = band
  end
  let band = band + 1
end

* slope around vdd/2 against the chord from vdd/3 to 2 vdd/3, the trim's force levels
echo "band  chord MHz/V  slope at mid - 0.15 V, mid, mid + 0.15 V as % of chord"
let linerr = 0
let i = 0
while i < 4
  let b = linband[i]
  let f4 = flin[4 * i]
  let f5 = flin[4 * i + 1]
  let f7 = flin[4 * i + 2]
  let f8 = flin[4 * i + 3]
  let chord = (f8 - f4) / (linv[3] - linv[0])
  let s45 = 100 * (f5 - f4) / (linv[1] - linv[0]) / chord
  let s60 = 100 * (f7 - f5) / (linv[2] - linv[1]) / chord
  let s75 = 100 * (f8 - f7) / (linv[3] - linv[2]) / chord
  let chordm = chord / 1e6
  echo "$&b  $&chordm  $&s45  $&s60  $&s75"
  let linerr = max(linerr, max(abs(s45 - 100), max(abs(s60 - 100), abs(s75 - 100))))
  let i = i + 1
end

* figures
if fail > 0
  echo "error: $&fail runs did not oscillate, no figures"
else
  let fmin = freq[(nband - 1) * 3] / 1e9
  let fmax = freq[2] / 1e9
  let fmid = freq[best * 3 + 1] / 1e9
  echo "f_min_ghz = $&fmin"
  echo "f_max_ghz = $&fmax"
  echo "kvco_min_mhz_per_v = $&kmin"
  echo "kvco_max_mhz_per_v = $&kmax"
  echo "kvco_slope_error_pct = $&linerr"
  echo "step_min_pct = $&stepmin"
  echo "step_max_pct = $&stepmax"
  echo "vce_peak_v = $&vcemax"
  echo "tail_2f0_min_mv = $&tailmin"
  echo "tail_2f0_max_mv = $&tailmax"
  echo "iddh_max_ma = $&imax"
  echo "band_at_5ghz = $&best"
  echo "f_band_at_5ghz_ghz = $&fmid"
  echo "bank_vox_peak_v = $&voxmax"
  echo "bank_vox_band = $&voxband"
  echo "bank_vgb_peak_v = $&vgbmax"
  echo "vbc_fwd_peak_v = $&fwdmax"
  echo "vbc_rev_peak_v = $&revmax"
end
if tupns > 0
  echo "startup_ns = $&tupns"
else
  echo "error: no start-up from a 2 mV kick at band 15"
end
.endc
.end
