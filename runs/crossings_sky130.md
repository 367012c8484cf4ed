# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the block sized at commit eafc498, whose output capacitors are 28 um by 28 um MiM capacitors. The run was `signoff run signoff/fdota_sky130_crossings.toml --only spec` (signoff 1.6c) in a clone of main at commit 4c47c59, the merge of eafc498, on the build that the CI run of that commit made. Its report names the same GDS and netlists, by their hashes, as the sign-off of that CI run. That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range.

The run ended with SIGNOFF FAIL. Its spec check passed 14 of its 15 items, and the row cm_phase_margin is missed at ss_hot_low_rc, 59.61 degrees against at least 60. Every other row was met at every crossing. The run took the spec check only, so lock, drc, lvs, pex, rebuilt and faults did not run in it. They ran in the sign-off of commit 4c47c59, which the datasheet reports (fdota on SKY130, section Results). No crossing becomes a new corner.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |

R and C name the library's resistor and capacitor parameters, which move the CMFB degeneration and the MiM output capacitors together.

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 86.48 | 83.54 | 83.92 | 87.41 | at least 50 |
| ugbw (MHz) | 7.894 | 6.456 | 6.358 | 8.307 | at least 5 |
| phase_margin (deg) | 63.67 | 63.45 | 62.91 | 64.49 | at least 60 |
| noise (nV/rtHz) | 78.84 | 97.48 | 98.19 | 78.27 | at most 100 |
| cm_error (mV) | 1.19 | 0.5691 | 0.5696 | 0.2608 | at most 20 |
| supply_current (uA) | 26.09 | 27.57 | 27.39 | 27.39 | at most 50 |
| cm_phase_margin (deg) | 66.82 | 60.97 | 59.61, missed | 67.66 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 15.47 | 14.11 | 14.82 | 13.29 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 0.7413 | 0.8289 | 0.9074 | 0.001447 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 86.07 | 81.53 | 81.8 | 87.29 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 63.69 | 63.48 | 62.94 | 64.49 | at least 60 |

The least margin of the crossings is at ss_hot_low_rc, where the common-mode loop's phase margin of 59.61 degrees misses its limit by 0.39 degrees. The same row is 60.97 degrees at ff_hot_low, the other crossing at 125 C with the low R and C, and 61.10 degrees at ff_cold, the least of the three locked corners. The sizer models that row at the table's corners only and holds nothing but headroom at its crossings (Sizer, section Row models), so no model held it at ss_hot_low_rc. The block sized at commit f92760e had 67.35 degrees there, in the run that this report gave as it stood at commit d24ac97, where the figures of that block are kept for comparison.

The other rows keep their margins at the crossings. The differential loop's least phase margin there is 62.91 degrees at ss_hot_low_rc, above the 60.77 degrees of ff_cold. The noise at ss_hot_low_rc, 98.19 nV/rtHz, is that of ss_hot, 1.8 % below the limit, and 97.48 nV/rtHz at ff_hot_low. The least gain of the seven, 83.54 dB, and the greatest supply current, 27.57 uA, are at ff_hot_low. The greatest common-mode error is 1.19 mV at ss_cold.

The run also ran the three locked corners and the 20 mismatch samples at tt, and every one of those figures equals that of the sign-off of commit 4c47c59. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings. The stretch row area is missed at 3887.7 um2 against at most 3000, as in the sign-off.

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.62 V, with the passives of the table's slow and fast corners, and chose vcm = 0.565 vdd, 0.915 V at 1.62 V, in the middle of the window that they leave. The headroom of each transistor at the crossings was not read from the operating points of this run, and the cause of the missed phase margin at ss_hot_low_rc was not simulated further. The sizer's model holds every stack to 50 mV above VDSAT at its own two crossings.
