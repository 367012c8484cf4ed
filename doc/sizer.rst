Sizer
=====

The sizer is not built yet. The SKY130 sizes are a first cut from the hand calculation in the SKY130 datasheet, and signoff/pending carries the sizer's rows. This page holds the rules that its design must keep, beyond the plan's section Sizing.

Search
------

The input pair's finger count and length, the tail current and the folding current are variables of the branch-and-bound search, like the sizes of every other group. A first stage that fixes the input pair and the currents from the unity-gain frequency and the noise alone can return a block far above the least area, because it chooses before the area cost of the sources' and sinks' noise is known. The first stage only discards choices that cannot meet the unity-gain frequency or the noise row at the worst corner, and gives lower bounds on the area of each branch.

Rows beyond the specification
-----------------------------

The CMFB pairs stay unsteered over the differential output range of plus and minus 0.2 V at every corner. The sizer holds the common-mode error and the gain at both ends of that range to the specification's cm_error and gain limits, as the project rows cm_error_swing and gain_swing do on the built block.

The ratio of the input pair's drain-gate transcapacitance to the total output capacitance bounds the phase margin whatever the current, so the phase-margin model counts the right-half-plane zero at gm_in / Cdg beside the folding-node pole, and the output capacitors MC1 and MC2 are a sized group.
