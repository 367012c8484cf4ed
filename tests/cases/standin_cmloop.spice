* stand-in of fdota whose common-mode loop gain is t0/((1 + s/w1)(1 + s/w2))
.subckt fdota vdd vss inp inn outp outn vcm ibias
rbias ibias vss 100k

* Each node is a current source into a 1 S conductance. Voltage-source outputs driving
* the benches' 1 GH inductors gave ngspice garbled AC results above about 10 kHz.

* common-mode error and its two poles
bfirst vss first i = {t0}*(v(vcm) - (v(outp) + v(outn))/2)
gfirstload first vss first vss 1
cfirst first vss {1/(2*3.141592653589793*f1)}
gsecond vss second first vss 1
gsecondload second vss second vss 1
csecond second vss {1/(2*3.141592653589793*f2)}

* outputs
goutp vss outp second vss 1
goutpload outp vss outp vss 1
goutn vss outn second vss 1
goutnload outn vss outn vss 1
.ends
