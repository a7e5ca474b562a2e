* band bank quality factor

* supplies
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* tanks driven in antiphase around vddh, 1 V differential
vtp tank_p vddh dc 0 ac 0.5
vtn tank_n vddh dc 0 ac 0.5 180
vdp dtank_p vddh dc 0 ac 0.5
vdn dtank_n vddh dc 0 ac 0.5 180

* control voltage
vctl vctrl 0 dc 0.6

* band code at vdd CMOS levels through 50 ohm, the same code on both banks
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

* banks
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank
xdbank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd 0 dbl_bank

.control
set num_threads=1

* settings
let vddv = @vvdd[dc]
let nband = 16
let nlevel = 13
let vstep = (vddv - 0.6) / (nlevel - 1)

* results
setplot const
let qmin = 1e6
let qcode = -1
let qvc = -1
let qdmin = 1e6
let qdcode = -1
let qdvc = -1
let count = 0

echo "code  vctrl V  q at 5 GHz  doubler q at 10 GHz"
let band = 0
while band < nband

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

  * sweep vctrl from 0.3 V to vdd - 0.3 V through vdd/2, AC at 5 and 10 GHz, the first and last points
  let k = 0
  while k < nlevel
    let vc = 0.3 + k * vstep
    alter vctl dc = vc
    ac lin 3 5g 10g

    * differential admittance, current into each tank pin
    let y = (i(vtn) - i(vtp)) / 2
    let yd = (i(vdn) - i(vdp)) / 2
    let gv = real(y[0])
    let bv = imag(y[0])
    let gd = real(yd[2])
    let bd = imag(yd[2])
    if gv <= 0 or bv <= 0 or gd <= 0 or bd <= 0
      echo "error: admittance not capacitive and lossy at code $&band vctrl $&vc"
    else
      let q = bv / gv
      let qd = bd / gd
      let const.count = const.count + 1
      echo "$&band  $&vc  $&q  $&qd"
      if q < const.qmin
        let const.qmin = q
        let const.qcode = band
        let const.qvc = vc
      end
      if qd < const.qdmin
        let const.qdmin = qd
        let const.qdcode = band
        let const.qdvc = vc
      end
    end
    destroy
    let k = k + 1
  end
  let band = band + 1
end

* figures
setplot const
if count < nband * nlevel
  echo "error: only $&count of 16 codes x $&nlevel levels measured, no figures"
else
  echo "q_min = $&qmin"
  echo "q_min_code = $&qcode"
  echo "q_min_vctrl_v = $&qvc"
  echo "dbl_q_min = $&qdmin"
  echo "dbl_q_min_code = $&qdcode"
  echo "dbl_q_min_vctrl_v = $&qdvc"
end
.endc
.end
