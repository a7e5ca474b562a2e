* drawn band bank quality factor

* trunk resistance of each tank side, written by the layout flow
.include $ROOT/build/layout/vco_bank_trunk.spice

* supplies
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* tanks driven in antiphase around vddh, 1 V differential
* The first bank sees its trunks in series at the ports, the second is reached at its pins.
vtp port_p vddh dc 0 ac 0.5
vtn port_n vddh dc 0 ac 0.5 180
* The trunk values are at 27 C and rise with aluminium's coefficient, as the coils' do.
rtp port_p tank_p {trunk_p_ohm} tc1=3e-3
rtn port_n tank_n {trunk_n_ohm} tc1=3e-3
vbp bare_p vddh dc 0 ac 0.5
vbn bare_n vddh dc 0 ac 0.5 180

* control voltage
vctl vctrl 0 dc 0.6

* band code at vdd CMOS levels through 50 ohm
vb0 b0s 0 dc 0
vb1 b1s 0 dc 0
vb2 b2s 0 dc 0
vb3 b3s 0 dc 0
rb0 b0s b0 50
rb1 b1s b1 50
rb2 b2s b2 50
rb3 b3s b3 50

* banks
xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank
xbare bare_p bare_n vctrl b0 b1 b2 b3 vdd 0 vco_bank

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
let qbmin = 1e6
let qbcode = -1
let qbvc = -1
let count = 0

echo "code  vctrl V  q with trunk  q at the pins"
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

  * sweep vctrl from 0.3 V to vdd - 0.3 V
  let k = 0
  while k < nlevel
    let vc = 0.3 + k * vstep
    alter vctl dc = vc
    ac lin 1 5g 5g

    * differential admittance, current into each port
    let y = (i(vtn) - i(vtp)) / 2
    let yb = (i(vbn) - i(vbp)) / 2
    let gv = real(y)
    let bv = imag(y)
    let gb = real(yb)
    let bb = imag(yb)
    if gv <= 0 or bv <= 0 or gb <= 0 or bb <= 0
      echo "error: admittance not capacitive and lossy at code $&band vctrl $&vc"
    else
      let q = bv / gv
      let qb = bb / gb
      let const.count = const.count + 1
      echo "$&band  $&vc  $&q  $&qb"
      if q < const.qmin
        let const.qmin = q
        let const.qcode = band
        let const.qvc = vc
      end
      if qb < const.qbmin
        let const.qbmin = qb
        let const.qbcode = band
        let const.qbvc = vc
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
  echo "q_pins_min = $&qbmin"
  echo "q_pins_min_code = $&qbcode"
  echo "q_pins_min_vctrl_v = $&qbvc"
end
.endc
.end
