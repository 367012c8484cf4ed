# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the sized block of commit f92760e, whose output capacitors are MiM capacitors, with `signoff run signoff/fdota_sky130_crossings.toml --only spec` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met. No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 77.74 | 79.01 | 77.77 | 80.03 | at least 50 |
| ugbw (MHz) | 7.66 | 6.431 | 6.303 | 8.157 | at least 5 |
| phase_margin (deg) | 64.17 | 64.73 | 64.16 | 65.1 | at least 60 |
| noise (nV/rtHz) | 78.39 | 96.57 | 97.31 | 77.73 | at most 100 |
| cm_error (mV) | 3.495 | 0.7283 | 1.045 | 0.5113 | at most 20 |
| supply_current (uA) | 26.02 | 27.7 | 27.51 | 27.46 | at most 50 |
| cm_phase_margin (deg) | 72.99 | 68.45 | 67.35 | 73.61 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 15.59 | 13.91 | 14.49 | 13.75 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 2.701 | 1.041 | 1.463 | 0.2418 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 77.58 | 78.53 | 77.35 | 79.96 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 64.19 | 64.74 | 64.17 | 65.1 | at least 60 |

R and C name the library's resistor and capacitor parameters, which move the CMFB degeneration and the MiM output capacitors together.

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.62 V, with the passives of the table's slow and fast corners, and chose vcm = 0.56 vdd, 0.91 V at 1.62 V, in the middle of the window that they leave. The least margins at the crossings are the phase margin at ss_hot_low_rc, 64.2 degrees, above the 61.5 degrees of ff_cold, and the noise at ss_hot_low_rc, 97.3 nV/rtHz, the same as at ss_hot. The headroom of each transistor at the cold crossing was not read from the schematic for this block; the sizer's model holds every stack to 50 mV above VDSAT there.
