* oscillator band bank and varactor, bench model
.subckt vco_bank tank_p tank_n vctrl b0 b1 b2 b3 vdd vss
+ params: lside=0.6n ccore=0.503p ftop=5.45g fstep=60meg kvco=200meg vmid=0.6

* band code, and the frequency in GHz that the bank tunes the core to
bband band vss v = u(v(b0,vss) - 0.5*v(vdd,vss)) + 2*u(v(b1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(b2,vss) - 0.5*v(vdd,vss)) + 8*u(v(b3,vss) - 0.5*v(vdd,vss))
bfreq freq vss v = (ftop - fstep*v(band,vss) + kvco*(min(max(v(vctrl,vss), 0), v(vdd,vss)) - vmid))/1g

* capacitance a side that resonates lside at that frequency, less the fixed load
* (ccore: the core's 0.5 pF and 3 fF of top-level wiring)
bcap cap vss v = 1e12*(1/(lside*(6.283185307e9*v(freq,vss))^2) - ccore)

* Each side sees cap through a 2 pF capacitor whose far end follows the tank scaled by
* 1 - cap/2 pF. This stands in for ngspice's expression capacitor, which stalls the time step.
bfar_p far_p vss v = v(tank_p,vss)*(1 - 0.5*v(cap,vss))
bfar_n far_n vss v = v(tank_n,vss)*(1 - 0.5*v(cap,vss))
cp tank_p far_p 2p
cn tank_n far_n 2p
.ends vco_bank
