# SG13G2 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the SG13G2 block of commit a3b9f90, in the build that the CI run of that commit made for its sign-off. The command was `signoff run signoff/fdota_sg13g2_crossings.toml --only spec -v` (signoff 1.6c), in the clone that the CI run used, with the configuration of commit 222265a in place of the older one. Its report names the same GDS, schematic netlist and bench netlists, by their hashes, as the sign-off of that CI run. That configuration adds the ten crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met at every crossing. The spec check passed 15 of its 15 items in 211 s. The verdict was SIGNOFF PARTIAL, because `--only spec` leaves lock, drc, lvs, pex, lef, rebuilt, goals and faults unrun. They ran in the sign-off of the CI run, which the datasheet reports (fdota on SG13G2, section Results). No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

The stretch row area, at most 3000 um2, is missed in this run as in the sign-off. The cell's bounding box is 4036.0 um2.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ss_hot_low_rc | ss | 1.08 V | 125 C | bcs |
| ss_cold_low_rc | ss | 1.08 V | -40 C | bcs |
| ss_cold_high_vdd_low_rc | ss | 1.32 V | -40 C | bcs |
| ss_hot_high_vdd_low_rc | ss | 1.32 V | 125 C | bcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ff_cold_high_rc | ff | 1.32 V | -40 C | wcs |
| ff_cold_low_vdd_high_rc | ff | 1.08 V | -40 C | wcs |
| ff_hot_high_rc | ff | 1.08 V | 125 C | wcs |
| ff_hot_high_vdd_high_rc | ff | 1.32 V | 125 C | wcs |

R and C name the library's resistor and capacitor sections. The figures below are those of each crossing from this run, taken from the values that signoff wrote beside its report. The report itself gives the worst figure of each row over the three corners and the ten crossings. The swing rows give the worse of the two ends, plus and minus 0.2 V. The first table holds the crossings with ss devices, the second those with ff devices.

| row | ss_cold | ss_hot_low_rc | ss_cold_low_rc | ss_cold_high_vdd_low_rc | ss_hot_high_vdd_low_rc | limit |
|---|---|---|---|---|---|---|
| gain (dB) | 68.81 | 61.58 | 68.82 | 70.91 | 63.96 | at least 50 |
| ugbw (MHz) | 9.63 | 5.96 | 9.63 | 10.29 | 6.32 | at least 5 |
| phase_margin (deg) | 67.23 | 72.13 | 67.23 | 67.34 | 71.85 | at least 60 |
| noise (nV/rtHz) | 59.47 | 97.28 | 59.47 | 56.97 | 92.38 | at most 100 |
| cm_error (mV) | 2.60 | 4.74 | 1.97 | 4.95 | 1.82 | at most 20 |
| supply_current (uA) | 25.81 | 28.07 | 25.80 | 27.79 | 29.54 | at most 50 |
| cm_phase_margin (deg) | 74.75 | 63.73 | 68.05 | 67.89 | 63.52 | at least 60 |
| startup | 1 | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 7.64 | 6.16 | 7.54 | 6.58 | 4.27 | at most 50 |
| cm_error_swing (mV) | 2.40 | 6.11 | 1.69 | 5.22 | 2.55 | at most 20 |
| gain_swing (dB) | 68.13 | 58.58 | 68.15 | 70.45 | 63.17 | at least 50 |
| phase_margin_swing (deg) | 67.06 | 72.08 | 67.05 | 67.28 | 71.81 | at least 60 |

| row | ff_hot_low | ff_cold_high_rc | ff_cold_low_vdd_high_rc | ff_hot_high_rc | ff_hot_high_vdd_high_rc | limit |
|---|---|---|---|---|---|---|
| gain (dB) | 56.22 | 64.99 | 65.85 | 56.28 | 53.67 | at least 50 |
| ugbw (MHz) | 5.97 | 10.42 | 9.77 | 5.97 | 6.33 | at least 5 |
| phase_margin (deg) | 73.73 | 68.88 | 68.89 | 73.72 | 73.48 | at least 60 |
| noise (nV/rtHz) | 94.10 | 54.58 | 57.00 | 94.06 | 89.35 | at most 100 |
| cm_error (mV) | 5.33 | 4.22 | 0.85 | 6.59 | 4.39 | at most 20 |
| supply_current (uA) | 29.98 | 29.97 | 28.06 | 29.97 | 31.38 | at most 50 |
| cm_phase_margin (deg) | 64.56 | 75.14 | 75.26 | 69.33 | 69.55 | at least 60 |
| startup | 1 | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 5.23 | 5.17 | 6.07 | 5.44 | 5.31 | at most 50 |
| cm_error_swing (mV) | 6.77 | 4.09 | 0.57 | 7.56 | 5.23 | at most 20 |
| gain_swing (dB) | 53.95 | 64.19 | 64.97 | 53.94 | 52.68 | at least 50 |
| phase_margin_swing (deg) | 73.72 | 68.85 | 68.80 | 73.71 | 73.47 | at least 60 |

The figures of the three locked corners and of the 20 mismatch samples at tt in the same run equal those of the sign-off of the CI run of commit a3b9f90 digit for digit (fdota on SG13G2, section Results).

The output capacitors are MOS capacitors, which neither passive section moves. Where two of the runs differ only in R and C, the differential loop's phase margin agrees within 0.02 degrees, as ss_cold against ss_cold_low_rc, ss_hot against ss_hot_low_rc, ff_cold against ff_cold_high_rc and ff_hot_low against ff_hot_high_rc show. The common-mode loop's phase margin is 4.7 to 6.7 degrees lower with the bcs resistor than with the wcs resistor in each of these pairs, since the lower degeneration raises the loop's transconductance.

The least margin at the crossings is that of the noise at ss_hot_low_rc, 97.28 nV/rtHz against at most 100, 2.7 % below the limit and 0.03 nV/rtHz above the 97.25 nV/rtHz of ss_hot. The gain with the outputs apart comes next, 52.68 dB at ff_hot_high_vdd_high_rc, where the gain at rest is 53.67 dB, the least of the crossings, against 58.58 and 61.62 dB at ss_hot. The common-mode loop's phase margin falls to 63.52 degrees at ss_hot_high_vdd_low_rc and 63.73 degrees at ss_hot_low_rc, against 68.42 degrees at ss_hot, the least of the three corners. The differential loop's phase margin is least at ss_cold, 67.23 degrees, and with the outputs apart at ss_cold_low_rc, 67.05 degrees, against 68.89 and 68.85 degrees at ff_cold. The unity-gain frequency is least at ss_hot_low_rc, 5.963 MHz, against 5.966 MHz at ss_hot. The common-mode error is largest at ff_hot_high_rc, 6.59 mV at rest and 7.56 mV with the outputs apart, against 5.80 and 6.68 mV at ss_hot. The supply current is largest at ff_hot_high_vdd_high_rc, 31.38 uA, and the settling time longest at ss_cold, 7.64 us.

The sizer holds headroom and the rows phase_margin and phase_margin_swing at two crossings of its own, ss_cold and ff_hot, which have the devices, supply, temperature and passives of ss_cold and ff_hot_low here (Sizer, section Row models). Its model reads phase_margin 60.86 degrees and phase_margin_swing 60.51 degrees at ss_cold, where the layout gave 67.23 and 67.06 degrees, and 64.72 and 64.37 degrees at ff_hot, where the layout gave 73.73 and 73.72 degrees (section The sizer's phase margins). The passive sections move neither of those two rows in the model, so the same figures hold them at ss_cold_low_rc and ff_hot_high_rc. No model held any other row at a crossing, nor any row at the other six.

Against the block of commit eafc498, whose four crossings this report gave as it stood at commit 8fb0760, the differential loop's phase margin at ss_cold rose from 65.48 to 67.23 degrees and the common-mode loop's at ss_hot_low_rc from 62.23 to 63.73 degrees, while the noise at ss_hot_low_rc stayed at 97.28 nV/rtHz.

## Where vcm sits

The sizer holds headroom at every corner and at its two crossings, slow devices at -40 C and fast devices at 125 C, both at 1.08 V, with the passives of the table's slow and fast corners, and puts vcm in the middle of the window that they leave. The table below gives that window from the sizer's own model of the block of a3b9f90 with the outputs 0.1 V either side of vcm. No margin is held above PSP's saturation voltage on this kit (Sizer, section Row models).

The table was printed by a copy of runs/headroom_sg13g2/window.tcl, run once with tclsh, bound to one core, in the clone of commit a3b9f90 that the CI run used. It took 201 s. The copy is not kept in the repository. Its root is that clone, and its search is given the noise guard band of 10.44 nV/rtHz of the sizer's second round, where the script passes none, as the sizer's first round did. Its table of phase margins also takes the sizer's two crossings, gives phase_margin_swing with the outputs 0.1 V either side of vcm, and takes MOS capacitors of 17, 19 and 20 fingers and the MiM capacitor both at each corner's own capacitor section and at the least of the three sections. The script takes the three corners, phase_margin and cm_phase_margin, the sized MOS capacitors and the corner's own section only. Lines at the copy's end print the sizing that its search found against designs/fdota_sg13g2/sizing.tcl. The search returned a sizing equal to the committed one device by device, with 1372 um2 of gate area and a vcm fraction of 0.53. runs/headroom_sg13g2/window.txt, which the script wrote at commit 11021f1 for an earlier block, gives the same windows to the millivolt.

| corner | vdd (V) | window (V) | vcm (V) |
|---|---|---|---|
| tt | 1.20 | 0.491 to 0.781 | 0.636 |
| ss_hot | 1.08 | 0.512 to 0.582 | 0.572 |
| ff_cold | 1.32 | 0.462 to 0.955 | 0.700 |
| ss_cold | 1.08 | 0.564 to 0.711 | 0.572 |
| ff_hot | 1.08 | 0.524 to 0.588 | 0.572 |

At ss, -40 C and 1.08 V the window opens at 0.564 V, near the 0.56 V that the plan reckoned, and vcm = 0.53 vdd sits 8 mV above that edge. The window's top at that corner, 0.711 V, lies above the plan's 0.61 V. The windows of all corners taken as fractions of their supplies overlap only from 0.522 to 0.539 of vdd, bounded by ss_cold from below and ss_hot from above, so vcm keeps 8 mV to the lower edge and 10 mV to the upper one at 1.08 V. The swing bench met every swing row with that vcm at all ten crossings, six of them at 1.08 V.

The headroom of each transistor at the crossings was read neither from the simulated operating points nor from the predictor. The sizer's model holds every stack at its saturation voltage at its own two crossings.

## The sizer's phase margins

The same run printed the phase margins that the sizer's model gives the block of a3b9f90 at each corner and crossing of the sizer. phase_margin and cm_phase_margin are taken with the outputs at vcm, phase_margin_swing with the outputs 0.1 V either side of it. The MiM capacitor is cap_cmim of the generator's largest side, 30 um, in place of each MOS capacitor, at 1.355 pF with the typical section, 1.490 pF with wcs and 1.220 pF with bcs, the least of the three.

| corner | phase_margin, 20 fingers | phase_margin_swing, 20 fingers | cm_phase_margin, 20 fingers | phase_margin_swing, 19 fingers |
|---|---|---|---|---|
| tt | 63.97 | 63.75 | 64.93 | 62.99 |
| ss_hot | 63.36 | 62.95 | 63.10 | 62.20 |
| ff_cold | 63.43 | 63.21 | 64.48 | 62.42 |
| ss_cold | 60.86 | 60.51 | 70.30 | 59.70 |
| ff_hot | 64.72 | 64.37 | 58.55 | 63.63 |

| corner | own section | phase_margin, MiM at its own section | cm_phase_margin, MiM at its own section | phase_margin_swing, MiM at the least section |
|---|---|---|---|---|
| tt | typical | 59.22 | 60.15 | 57.45 |
| ss_hot | wcs | 61.24 | 60.90 | 57.93 |
| ff_cold | bcs | 55.75 | 56.75 | 55.50 |
| ss_cold | wcs | 58.19 | 68.27 | 54.76 |
| ff_hot | bcs | 58.42 | 50.91 | 58.01 |

The figures at tt, ss_hot and ff_cold with 20 fingers equal those of designs/fdota_sg13g2/predicted.tsv. The sizer holds cm_phase_margin at the three corners only, so it accepted the 58.55 degrees that its model gives at ff_hot, where ff_hot_low gave 64.56 degrees on the layout. phase_margin_swing at ss_cold sets the 20 fingers, since 19 fingers leave it at 59.70 degrees and hold every other phase margin that the sizer checks.
