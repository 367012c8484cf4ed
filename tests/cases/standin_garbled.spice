* stand-in of fdota with an unbalanced parenthesis, which ngspice refuses
.subckt fdota vdd vss inp inn outp outn vcm ibias
rbias ibias vss 100k
bstage stage vss v = {a0}*(v(inp) - v(inn)
boutp outp vss v = v(vcm) + v(stage)/2
boutn outn vss v = v(vcm) - v(stage)/2
.ends
