* stand-in of fdota with its common-mode error and tail voltage set in time
.subckt fdota vdd vss inp inn outp outn vcm ibias
rbias ibias vss 100k

* Each node is a current source into a 1 S conductance.

* The input pair's VGS is vgs0 at the operating point, where time is 0, and moves
* by shift over the first 100 us of the transient.
btail vss tail i = v(inp) - {vgs0} - {shift}*min(time/100u, 1)
gtailload tail vss tail vss 1

* The common mode starts estart above vcm and falls to vcm at tzero. A triangle of
* height bump and half width width peaks at tbump, and a ramp from 150 us to 160 us
* ends at eend.
verror error vss pwl(0 {estart} {tzero} 0 {tbump - width} 0 {tbump} {bump} {tbump + width} 0 150u 0 160u {eend} 1 {eend})

* From tstuck on, no voltage satisfies the node stuck. Below zero it is driven up by 1 A,
* and at or above zero it is pulled down by 1 A. A tstuck past the run leaves it at 0 V.
bstuck vss stuck i = time >= {tstuck} ? (v(stuck) < 0 ? 1 : -1) : 0
gstuckload stuck vss stuck vss 1

boutp vss outp i = v(vcm) + v(error)
goutpload outp vss outp vss 1
boutn vss outn i = v(vcm) + v(error)
goutnload outn vss outn vss 1
.ends
