# SG13G2 fdota at the corner crossings

The crossings that the specification's ranges allow were run once outside CI on the extracted layout of the sized SG13G2 block of commit 11021f1, with `signoff run signoff/fdota_sg13g2_crossings.toml --only spec` (signoff 1.6c). That configuration adds the four crossings below to the three locked corners. Every bench ran at each crossing, the swing bench at both ends of the output range, and every row of the table and of the project was met. No crossing becomes a new corner. The mismatch rows are drawn at tt only, as the specification says, so they did not run at the crossings.

| crossing | process | vdd | temperature | R and C |
|---|---|---|---|---|
| ss_cold | ss | 1.08 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| ss_hot_low_rc | ss | 1.08 V | 125 C | bcs |
| ff_cold_high_rc | ff | 1.32 V | -40 C | wcs |

| row | ss_cold | ff_hot_low | ss_hot_low_rc | ff_cold_high_rc | limit |
|---|---|---|---|---|---|
| gain (dB) | 66.25 | 57.16 | 60.6 | 64.92 | at least 50 |
| ugbw (MHz) | 11.98 | 7.722 | 7.59 | 12.95 | at least 5 |
| phase_margin (deg) | 74.47 | 77.24 | 76.61 | 75.33 | at least 60 |
| noise (nV/rtHz) | 63.11 | 94.89 | 99.7 | 58.07 | at most 100 |
| cm_error (mV) | 5.744 | 3.701 | 2.825 | 7.083 | at most 20 |
| supply_current (uA) | 27.62 | 32.01 | 29.96 | 32.13 | at most 50 |
| cm_phase_margin (deg) | 71.03 | 60.99 | 60.47 | 71.15 | at least 60 |
| startup | 1 | 1 | 1 | 1 | at least 1 |
| settle (us) | 10.59 | 3.991 | 6.264 | 11 | at most 50 |
| cm_error_swing, worst of plus and minus 0.2 V (mV) | 5.725 | 4.858 | 3.886 | 7.108 | at most 20 |
| gain_swing, worst of plus and minus 0.2 V (dB) | 65.6 | 54.71 | 57.7 | 64.24 | at least 50 |
| phase_margin_swing, worst of plus and minus 0.2 V (deg) | 74.35 | 77.25 | 76.59 | 75.3 | at least 60 |

R and C name the library's resistor and capacitor sections, which move the CMFB degeneration and the output capacitors' parasitics together. The least margins at the crossings are the noise at ss_hot_low_rc, 99.70 nV/rtHz against 100, the same as at ss_hot, and the common-mode loop's phase margin at ss_hot_low_rc, 60.47 degrees, below the 64.4 degrees of ff_cold.

## Where vcm sits

The sizer holds headroom at the two crossings of its own, slow devices at -40 C and fast devices at 125 C, both at 1.08 V, with the passives of the table's slow and fast corners, and puts vcm in the middle of the window that every corner leaves. The table below is runs/headroom_sg13g2/window.txt, which runs/headroom_sg13g2/window.tcl wrote at commit 11021f1 from the sizer's own model of the sized block with the outputs 0.1 V either side of vcm. No margin is held above PSP's saturation voltage on this kit (Sizer, section Row models).

| corner | vdd (V) | window (V) | vcm (V) |
|---|---|---|---|
| tt | 1.20 | 0.491 to 0.781 | 0.636 |
| ss_hot | 1.08 | 0.512 to 0.582 | 0.572 |
| ff_cold | 1.32 | 0.462 to 0.955 | 0.700 |
| ss_cold | 1.08 | 0.564 to 0.711 | 0.572 |
| ff_hot | 1.08 | 0.524 to 0.588 | 0.572 |

At ss, -40 C and 1.08 V the window opens at 0.564 V, near the 0.56 V that the plan reckoned, and vcm = 0.53 vdd sits 8 mV above that edge. The window's top at that corner, 0.711 V, lies above the plan's 0.61 V. The windows of all corners taken as fractions of their supplies overlap only from 0.522 to 0.539 of vdd, bounded by ss_cold from below and ss_hot from above, so vcm keeps 8 mV to the lower edge and 10 mV to the upper one at 1.08 V. The swing bench at ss_cold and at ss_hot_low_rc met every swing row with that vcm. The headroom of each transistor at the crossings was not read from the schematic; the sizer's model holds every stack at its saturation voltage there.
