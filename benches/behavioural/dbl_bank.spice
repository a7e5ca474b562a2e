* doubler band bank and varactor, bench model
.subckt dbl_bank dtank_p dtank_n vctrl d0 d1 d2 d3 vdd vss
+ params: lside=0.3n ccore=0.303p ftop=10.9g fstep=120meg kvco=400meg vmid=0.6

* band code, and the frequency in GHz that the bank tunes the tank to
bband band vss v = u(v(d0,vss) - 0.5*v(vdd,vss)) + 2*u(v(d1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(d2,vss) - 0.5*v(vdd,vss)) + 8*u(v(d3,vss) - 0.5*v(vdd,vss))
bfreq freq vss v = (ftop - fstep*v(band,vss) + kvco*(min(max(v(vctrl,vss), 0), v(vdd,vss)) - vmid))/1g

* capacitance a side that resonates lside at that frequency, less the fixed load
* (ccore: the doubler's 0.3 pF and 3 fF of top-level wiring)
bcap cap vss v = 1e12*(1/(lside*(6.283185307e9*v(freq,vss))^2) - ccore)

* Each side sees cap through a 2 pF capacitor whose far end follows the tank scaled by
* 1 - cap/2 pF. This stands in for ngspice's expression capacitor, which stalls the time step.
bfar_p far_p vss v = v(dtank_p,vss)*(1 - 0.5*v(cap,vss))
bfar_n far_n vss v = v(dtank_n,vss)*(1 - 0.5*v(cap,vss))
cp dtank_p far_p 2p
cn dtank_n far_n 2p
.ends dbl_bank
