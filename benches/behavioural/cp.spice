* charge pump, bench model
.subckt cp vdd vss iref up upb dn dnb t0 t1 t2 t3 frc0 frc1 vctrl

* reference input, diode-connected
vref iref irefx 0
rref irefx vss 40k

* trim code and force code
btrim trim vss v = 8 + u(v(t0,vss) - 0.5*v(vdd,vss)) + 2*u(v(t1,vss) - 0.5*v(vdd,vss))
+ + 4*u(v(t2,vss) - 0.5*v(vdd,vss)) + 8*u(v(t3,vss) - 0.5*v(vdd,vss))
bforce frc vss v = u(v(frc0,vss) - 0.5*v(vdd,vss)) + 2*u(v(frc1,vss) - 0.5*v(vdd,vss))

* pump: 18 uA unit times (8 + trim); the current fades within 0.1 V of either rail
bpump vss vctrl i = i(vref)*v(trim,vss)*(
+ 0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd,vss))/20m))*max(tanh(v(vdd,vctrl)/50m), 0)
+ - 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd,vss))/20m))*max(tanh(v(vctrl,vss)/50m), 0))

* force ladder: 1/3, 1/2 or 2/3 of vdd through 2 kohm
bladder vss vctrl i = (v(frc,vss) > 0.5) * (v(vdd,vss)*(v(frc,vss) > 2.5 ? 2/3 : (v(frc,vss) > 1.5 ? 1/2 : 1/3))
+ - v(vctrl,vss))/2k

* gate loads
cup up vss 5f
cupb upb vss 5f
cdn dn vss 5f
cdnb dnb vss 5f

* supply load
rsupply vdd vss 3k
.ends cp
