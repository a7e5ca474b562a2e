* spiral inductor pi model
* coil a b vss params: l (H), f (Hz, where q holds at 27 C), q, cox (F per end), rsub (ohm)
.subckt coil a b vss l=1n f=5g q=10 cox={15f*l/1n} rsub=300

* series branch
* The series resistance carries the aluminium top-metal tc1, so Q is 7.6 at 125 C and 12.5 at -40 C.
lser a mid {l}
rser mid b {6.2832*f*l/q} tc1=3e-3

* oxide and substrate, each end
coxa a suba {cox}
rsuba suba vss {rsub}
coxb b subb {cox}
rsubb subb vss {rsub}
.ends coil
