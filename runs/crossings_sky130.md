# SKY130 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the sized block of commit 39c0e65, with `signoff run signoff/fdota_sky130_crossings.toml --only spec` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met. No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.62 V | -40 C | high |
| ff_hot_low | ff | 1.62 V | 125 C | low |
| ss_hot_low_rc | ss | 1.62 V | 125 C | low |
| ff_cold_high_rc | ff | 1.98 V | -40 C | high |

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 80.02 | 80.50 | 79.61 | 82.04 | at least 50 |
| ugbw (MHz) | 8.56 | 6.19 | 6.11 | 8.90 | at least 5 |
| phase_margin (deg) | 62.53 | 66.11 | 65.49 | 63.79 | at least 60 |
| noise (nV/rtHz) | 78.16 | 96.41 | 97.10 | 77.57 | at most 100 |
| cm_error (mV) | 3.28 | 1.09 | 1.26 | 0.21 | at most 20 |
| supply_current (uA) | 26.24 | 27.65 | 27.48 | 27.48 | at most 50 |
| cm_phase_margin (deg) | 73.88 | 71.18 | 70.02 | 74.69 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 15.46 | 13.90 | 14.50 | 13.37 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 1.43 | 1.38 | 1.64 | 0.03 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 79.81 | 79.51 | 78.79 | 81.97 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 62.47 | 66.09 | 65.46 | 63.78 | at least 60 |

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.62 V, and chose vcm = 0.58 vdd, 0.94 V at 1.62 V, in the middle of the window that they leave. The least margins are the phase margin at ss_cold, 62.5 degrees, lower than at any locked corner, and the noise at ss_hot_low_rc, 97.1 nV/rtHz, the same as at ss_hot. The headroom of each transistor at the cold crossing was not read from the schematic for this block; the sizer's model holds every stack to 50 mV above VDSAT there.
