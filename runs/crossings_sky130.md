# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of commit ea8204c, with `signoff sim signoff/fdota_sky130_crossings.toml BENCH --corner CORNER` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, each with its 20 mismatch samples where signoff draws them, and every row of the table and of the project was met. No crossing becomes a new corner.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 79.18 | 79.94 | 78.84 | 82.14 | at least 50 |
| ugbw (MHz) | 8.15 | 5.78 | 5.74 | 8.26 | at least 5 |
| phase_margin (deg) | 63.24 | 67.93 | 67.30 | 65.16 | at least 60 |
| noise (nV/rtHz) | 63.09 | 77.89 | 78.47 | 62.53 | at most 100 |
| cm_error (mV) | 0.41 | 1.91 | 1.98 | 3.04 | at most 20 |
| supply_current (uA) | 34.07 | 35.23 | 35.09 | 35.04 | at most 50 |
| cm_error over 20 samples, worst (mV) | 8.43 | 9.21 | 8.89 | 12.33 | at most 20 |
| gain over 20 samples, worst (dB) | 78.79 | 79.63 | 78.55 | 81.71 | at least 50 |
| cm_phase_margin (deg) | 76.98 | 77.86 | 77.33 | 80.11 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 21.07 | 19.55 | 21.17 | 17.25 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 1.99 | 1.46 | 1.23 | 2.91 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 79.08 | 79.08 | 78.13 | 82.07 | at least 50 |

The mismatch samples at a crossing are not rows of the specification, which draws them at tt only. They are listed because signoff sim draws them at every corner it is asked for.

The headroom of each transistor at the cold crossing was read from `runs/sizing_sky130/margins.tcl ss -40 1.62` on the schematic. The smallest margins there are those of the bias devices MB6 (15 mV) and the CMFB tails M15A and M16A (about 50 mV), against the plan's 50 mV. MB6 only sets the current of the cascode bias branch, which needs no accuracy. MB7 and MB10 run in triode by design.
