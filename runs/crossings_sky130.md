# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the sized block of commit 3a94cd6, whose output capacitors are MiM capacitors, with `signoff run signoff/fdota_sky130_crossings.toml --only spec` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met. No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 80.1 | 80.73 | 79.82 | 82.11 | at least 50 |
| ugbw (MHz) | 7.854 | 6.475 | 6.368 | 8.283 | at least 5 |
| phase_margin (deg) | 64.48 | 64.76 | 64.22 | 65.33 | at least 60 |
| noise (nV/rtHz) | 78.2 | 96.5 | 97.2 | 77.61 | at most 100 |
| cm_error (mV) | 2.049 | 0.9246 | 1.022 | 0.3807 | at most 20 |
| supply_current (uA) | 26.2 | 27.62 | 27.45 | 27.45 | at most 50 |
| cm_phase_margin (deg) | 69.03 | 64.43 | 63.45 | 69.43 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 15.32 | 13.94 | 14.6 | 12.71 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 0.9853 | 1.453 | 1.638 | 0.0788 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 79.92 | 79.98 | 79.18 | 82.03 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 64.5 | 64.78 | 64.24 | 65.33 | at least 60 |

The MiM capacitors' corners do not move with R and C here: the library's MOS corners include the nominal capacitor parameters, and the crossings change the MOS corner and the resistor's.

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.62 V, and chose vcm = 0.57 vdd, 0.92 V at 1.62 V, in the middle of the window that they leave. The least margins at the crossings are the common-mode loop's phase margin at ss_hot_low_rc, 63.5 degrees, lower than at any locked corner, and the noise at ss_hot_low_rc, 97.2 nV/rtHz, the same as at ss_hot. The headroom of each transistor at the cold crossing was not read from the schematic for this block; the sizer's model holds every stack to 50 mV above VDSAT there.
