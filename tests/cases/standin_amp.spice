* two-pole stand-in of fdota with noise resistors at inp and at the second pole
.subckt fdota vdd vss inp inn outp outn vcm ibias
isup vdd vss {idd}
rbias ibias vss 100k

* noise at one input
rnoise inp sense {rnoise}

* Each node is a current source into a 1 S conductance. Voltage-source outputs driving
* the benches' 1 GH inductors gave ngspice garbled AC results above about 10 kHz.
* The conductances are G sources controlled by their own node so that they are noiseless.

* limiting stage, small-signal gain a0*(1 - (v(first)/vsat)^2) at DC
bfirst vss first i = {vsat}*tanh({a0}*(v(sense) - v(inn))/{vsat})
gfirstload first vss first vss 1
cfirst first vss {1/(2*3.141592653589793*f1)}
gsecond vss second first vss 1
gsecondload second vss second vss 1
csecond second vss {1/(2*3.141592653589793*f2)}

* noise at the second pole, which the first pole's gain divides less at 1 kHz than at 1 Hz
rpole pole vss {rpole}
gpole vss second pole vss {gpole}

* About 130 uV/rtHz of common-mode noise on both outputs, which v(outp,outn) rejects.
rcommon common vss 1meg

* The common mode sits at vcm plus cm0 + cm1*(outp - outn).
boutp vss outp i = v(vcm) + {cm0} + {cm1}*v(second) + 1000*v(common) + v(second)/2
goutpload outp vss outp vss 1
boutn vss outn i = v(vcm) + {cm0} + {cm1}*v(second) + 1000*v(common) - v(second)/2
goutnload outn vss outn vss 1
.ends
