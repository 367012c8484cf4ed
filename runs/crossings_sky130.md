# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the block sized at commit a3b9f90, whose output capacitors are 28 um by 28 um MiM capacitors. The run was `signoff run signoff/fdota_sky130_crossings.toml --only spec -v` (signoff 1.6c) in the clone of commit a3b9f90 on which `.ci/run` had run, on the build of that CI run, with the pending list of commit 70355df. Its report names the same GDS and netlists, by their hashes, as the sign-off of that CI run. The configuration adds the ten crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ss_cold_low_rc | ss | 1.62 V | -40 C | low |
| ss_cold_high_vdd_low_rc | ss | 1.98 V | -40 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ss_hot_high_vdd_low_rc | ss | 1.98 V | 125 C | low |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ff_hot_high_rc | ff | 1.62 V | 125 C | high |
| ff_hot_high_vdd_high_rc | ff | 1.98 V | 125 C | high |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |
| ff_cold_low_vdd_high_rc | ff | 1.62 V | -40 C | high |

R and C name the library's resistor and capacitor parameters, which move the CMFB degeneration and the MiM output capacitors together. The ss devices meet the low passives and the ff devices the high passives at both temperature extremes and both supply extremes.

The run ended with SIGNOFF FAIL. Its spec check passed 14 of its 15 items, and the row cm_phase_margin is missed at ss_hot_high_vdd_low_rc, 59.84 degrees against at least 60. That miss stands on signoff/pending as ronotasizer:sizer:crossing_cm_phase_margin. Every other row was met at every crossing. The run took the spec check only, so lock, drc, lvs, pex, rebuilt and faults did not run in it. They ran in the sign-off of the same CI run, which the datasheet reports (fdota on SKY130, section Results). No crossing becomes a new corner.

| row | ss_cold | ss_cold_low_rc | ss_cold_high_vdd_low_rc | ss_hot_low_rc | ss_hot_high_vdd_low_rc | limit |
|---|---|---|---|---|---|---|
| gain (dB) | 80.73 | 80.73 | 81.71 | 80.08 | 81.76 | at least 50 |
| ugbw (MHz) | 7.877 | 9.060 | 9.375 | 6.374 | 6.561 | at least 5 |
| phase_margin (deg) | 64.84 | 61.19 | 61.53 | 64.36 | 64.54 | at least 60 |
| noise (nV/rtHz) | 78.83 | 78.83 | 78.78 | 98.04 | 97.41 | at most 100 |
| cm_error (mV) | 2.029 | 1.715 | 0.5993 | 0.6711 | 0.0006860 | at most 20 |
| supply_current (uA) | 26.20 | 26.20 | 27.23 | 27.45 | 28.12 | at most 50 |
| cm_phase_margin (deg) | 67.29 | 60.89 | 60.19 | 60.20 | 59.84, missed | at least 60 |
| startup | 1 | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 15.32 | 14.99 | 13.26 | 14.65 | 12.54 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 0.2815 | 0.2474 | 1.026 | 1.019 | 0.3574 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 80.55 | 80.55 | 81.65 | 79.50 | 81.62 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 64.86 | 61.22 | 61.54 | 64.38 | 64.54 | at least 60 |

| row | ff_hot_low | ff_hot_high_rc | ff_hot_high_vdd_high_rc | ff_cold_high_rc | ff_cold_low_vdd_high_rc | limit |
|---|---|---|---|---|---|---|
| gain (dB) | 81.10 | 81.10 | 83.00 | 82.96 | 81.88 | at least 50 |
| ugbw (MHz) | 6.479 | 5.625 | 5.784 | 8.298 | 8.034 | at least 5 |
| phase_margin (deg) | 64.88 | 68.11 | 68.26 | 65.65 | 65.36 | at least 60 |
| noise (nV/rtHz) | 97.32 | 97.32 | 96.71 | 78.22 | 78.26 | at most 100 |
| cm_error (mV) | 0.4956 | 0.5809 | 0.2454 | 0.4262 | 1.779 | at most 20 |
| supply_current (uA) | 27.62 | 27.62 | 28.29 | 27.44 | 26.42 | at most 50 |
| cm_phase_margin (deg) | 61.53 | 67.63 | 67.33 | 68.09 | 68.75 | at least 60 |
| startup | 1 | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 13.97 | 14.07 | 12.31 | 13.12 | 14.94 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 0.7474 | 0.7691 | 0.0468 | 0.7358 | 1.203 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 80.41 | 80.41 | 82.84 | 82.89 | 81.64 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 64.90 | 68.13 | 68.26 | 65.66 | 65.39 | at least 60 |

The figures of each crossing are those that signoff wrote beside its report in spec/values.csv. The report itself gives the worst figure of each row over the three corners and the ten crossings.

The least margin of the crossings is that of the common-mode loop, whose phase margin misses its limit at ss_hot_high_vdd_low_rc by 0.16 degrees and keeps 0.19 to 0.20 degrees above it at ss_cold_high_vdd_low_rc and ss_hot_low_rc. Every crossing at which it falls below 61 degrees pairs ss devices with the low resistor and capacitor corners, where the smaller degeneration raises the loop's transconductance and the smaller capacitors its unity-gain frequency. Its least figure at a locked corner is 61.60 degrees at ff_cold. The sizer holds that row at the table's corners only (Sizer, section Row models).

The differential loop's least phase margin is 61.19 degrees at ss_cold_low_rc, and 61.22 degrees there with the outputs apart, against 62.08 degrees at ff_cold, the least of the locked corners. The sizer holds both rows at its own cold crossing with the low capacitor corner, where its model gives 60.68 and 60.65 degrees for this block (runs/phase_margin_model/sky130.txt, written by runs/phase_margin_model/run.tcl at commit a3b9f90's sizing), so the model reads the layout 0.5 degrees low there, as it reads it 0.2 to 0.4 degrees low at the locked corners. The least unity-gain frequency is 5.54 MHz at ss_hot, a locked corner, and 5.63 MHz at ff_hot_high_rc, the least of the crossings. The noise at ss_hot_low_rc, 98.04 nV/rtHz, is that of ss_hot, 2.0 % below the limit, and the greatest common-mode error, 2.03 mV, is at ss_cold.

The run also ran the three locked corners and the 20 mismatch samples at tt, and every one of those figures equals that of the sign-off of the same CI run. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings. The stretch row area is missed at 3839.3 um2 against at most 3000, as in the sign-off.

The sizer holds headroom at its two crossings, slow devices at -40 C and fast devices at 125 C, both at 1.62 V, and chose vcm = 0.565 vdd, 0.915 V at 1.62 V, in the middle of the window that they leave. The headroom of each transistor at the crossings was not read from the operating points of this run. The sizer's model holds every stack to 50 mV above VDSAT at its own two crossings.
