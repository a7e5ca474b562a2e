* band bank differential tank capacitance

* supplies
vvddh vddh 0 {vddh}
vvdd vdd 0 {vdd}

* tanks driven in antiphase around vddh, 1 V differential
vtp tank_p vddh dc 0 ac 0.5
vtn tank_n vddh dc 0 ac 0.5 180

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

xbank tank_p tank_n vctrl b0 b1 b2 b3 vdd 0 vco_bank

.control
set num_threads=1

* settings
let vddv = @vvdd[dc]
let nband = 16
let freq = 5e9

* results
setplot const
let count = 0
let clow = 0
let cmid = 0
let chigh = 0
let clow0 = 0
let chigh0 = 0
let clow15 = 0
let chigh15 = 0

echo "code  C at 0.3 V  C at vdd/2  C at vdd - 0.3 V  (fF, differential, 5 GHz)"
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

  * three control voltages
  let k = 0
  while k < 3
    let vc = 0.3 + k * (vddv - 0.6) / 2
    alter vctl dc = vc
    ac lin 1 5g 5g
    let y = (i(vtn) - i(vtp)) / 2
    let c = imag(y) / (2 * pi * const.freq) * 1e15
    if k = 0
      let const.clow = c
    end
    if k = 1
      let const.cmid = c
    end
    if k = 2
      let const.chigh = c
    end
    let const.count = const.count + 1
    destroy
    let k = k + 1
  end
  echo "$&band  $&clow  $&cmid  $&chigh"
  if band = 0
    let clow0 = clow
    let chigh0 = chigh
  end
  if band = 15
    let clow15 = clow
    let chigh15 = chigh
  end
  let band = band + 1
end

* figures
if count < nband * 3
  echo "error: only $&count of 48 points measured, no figures"
else
  echo "c_band0_low_ff = $&clow0"
  echo "c_band0_high_ff = $&chigh0"
  echo "c_band15_low_ff = $&clow15"
  echo "c_band15_high_ff = $&chigh15"
end
.endc
.end
