# SG13G2 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the SG13G2 block sized at commit eafc498, in the build that the CI run of commit 4c47c59, the merge of that sizing into main, made for its sign-off. The command was `signoff run signoff/fdota_sg13g2_crossings.toml --only spec` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met at every crossing. The spec check passed 15 of its 15 items in 54 s. The verdict was SIGNOFF PARTIAL, because `--only spec` leaves the other checks unrun. No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

The stretch row area, at most 3000 um2, is missed in this run as in the sign-off. The cell's bounding box is 4081.2 um2.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_hot_low_rc | ss | 1.08 V | 125 C | bcs |
| ff_cold_high_rc | ff | 1.32 V | -40 C | wcs |

The figures below are those of each crossing from `signoff run signoff/fdota_sg13g2_crossings.toml --only spec` on the build of commit 4c47c59, the merge of eafc498, taken from the values that signoff wrote beside its report. The report itself gives the worst figure of each row over the three corners and the four crossings.

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 68.84 | 56.86 | 61.65 | 65.67 | at least 50 |
| ugbw (MHz) | 10.52 | 6.57 | 6.53 | 11.44 | at least 5 |
| phase_margin (deg) | 65.48 | 72.28 | 70.65 | 67.11 | at least 60 |
| noise (nV/rtHz) | 59.47 | 94.10 | 97.28 | 54.57 | at most 100 |
| cm_error (mV) | 2.60 | 5.26 | 4.73 | 4.29 | at most 20 |
| supply_current (uA) | 25.81 | 29.97 | 28.06 | 29.97 | at most 50 |
| cm_phase_margin (deg) | 73.84 | 62.98 | 62.23 | 74.18 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 7.56 | 5.12 | 6.14 | 5.12 | at most 50 |
| cm_error_swing, worse of plus and minus 0.2 V (mV) | 2.41 | 6.67 | 6.10 | 4.19 | at most 20 |
| gain_swing, worse of plus and minus 0.2 V (dB) | 68.16 | 54.50 | 58.64 | 64.91 | at least 50 |
| phase_margin_swing, worse of plus and minus 0.2 V (deg) | 65.31 | 72.27 | 70.60 | 67.08 | at least 60 |

R and C name the library's resistor and capacitor sections, which move the CMFB degeneration and the output capacitors' parasitics together. The figures of the three locked corners and of the 20 mismatch samples at tt in the same run equal those of the sign-off of commit 4c47c59 digit for digit (fdota on SG13G2, section Results).

The least margin at the crossings is that of the noise at ss_hot_low_rc, 97.28 nV/rtHz against at most 100, 2.7 % below the limit and 0.03 nV/rtHz above the 97.25 nV/rtHz of ss_hot. The common-mode loop's phase margin comes next, 62.23 degrees at ss_hot_low_rc and 62.98 degrees at ff_hot_low, against 67.19 degrees at ff_cold, the least of the three corners. The gain falls to 56.86 dB at ff_hot_low and to 54.50 dB there with the outputs apart, against 61.70 and 58.64 dB at ss_hot. The differential loop's phase margin falls to 65.48 degrees at ss_cold, and to 65.31 degrees there with the outputs apart, against 67.11 and 67.08 degrees at ff_cold. The noise at ff_hot_low is 94.10 nV/rtHz. The common-mode error is largest at a corner, ss_hot, with 5.80 mV at rest and 6.671 mV with the outputs apart, where ff_hot_low, the largest of the crossings, gives 5.26 and 6.668 mV. The sizer holds only headroom at crossings (Sizer, section Row models), so no model held any of these rows there.

Against the block of commit 11021f1, whose crossings this report gave as it stood at commit c6e2264, the common-mode loop's least phase margin at a crossing rose from 60.47 to 62.23 degrees and the noise at ss_hot_low_rc fell from 99.70 to 97.28 nV/rtHz. The least gain with the outputs apart fell from 54.71 to 54.50 dB, both at ff_hot_low.

## Where vcm sits

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.08 V, with the passives of the table's slow and fast corners, and puts vcm in the middle of the window that every corner leaves. The table below gives that window from the sizer's own model of the block of eafc498 with the outputs 0.1 V either side of vcm. No margin is held above PSP's saturation voltage on this kit (Sizer, section Row models).

The table was printed by a copy of runs/headroom_sg13g2/window.tcl, run once with tclsh on one core in the clone of commit 4c47c59, which took 167 s. The copy differs from the script in two lines, and adds lines at its end that print the sizing that its search found. Its root is that clone, and its search is given the noise guard band of 10.44 nV/rtHz of the sizer's second round, where the script passes none, as the sizer's first round did. The search returned a sizing equal to the committed one device by device, with 1324 um2 of gate area. The copy is not kept in the repository. runs/headroom_sg13g2/window.txt, which the script wrote at commit 11021f1, is that of the block before, and its windows agree with those below to the millivolt. The same run printed the sizer's phase margins for the block with MiM output capacitors that fdota on SG13G2, section Design, quotes.

| corner | vdd (V) | window (V) | vcm (V) |
|---|---|---|---|
| tt | 1.20 | 0.491 to 0.781 | 0.636 |
| ss_hot | 1.08 | 0.512 to 0.582 | 0.572 |
| ff_cold | 1.32 | 0.462 to 0.955 | 0.700 |
| ss_cold | 1.08 | 0.564 to 0.711 | 0.572 |
| ff_hot | 1.08 | 0.524 to 0.588 | 0.572 |

At ss, -40 C and 1.08 V the window opens at 0.564 V, near the 0.56 V that the plan reckoned, and vcm = 0.53 vdd sits 8 mV above that edge. The window's top at that corner, 0.711 V, lies above the plan's 0.61 V. The windows of all corners taken as fractions of their supplies overlap only from 0.522 to 0.539 of vdd, bounded by ss_cold from below and ss_hot from above, so vcm keeps 8 mV to the lower edge and 10 mV to the upper one at 1.08 V. The swing bench at ss_cold and at ss_hot_low_rc met every swing row with that vcm.

The headroom of each transistor at the crossings was read neither from the simulated operating points nor from the predictor. The sizer's model holds every stack at its saturation voltage there.
