fdota on SG13G2
===============

fdota is a fully differential folded-cascode OTA with an NMOS input pair and common-mode feedback, drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is the input stage of a differential transimpedance front end. This datasheet describes the block that ``ronotasizer size`` chose from the locked SG13G2 table at commit a3b9f90 (Sizer), and gives the figures that signoff measured on its extracted layout in the CI run of that commit. The block that it replaces, sized at commit 52c72e8 and committed at eafc498, is described by this datasheet as it stood at commit 8fb0760, and its figures are kept there for comparison.

Design
------

The circuit and its device names are those of the SKY130 block (fdota on SKY130, section Design). The input pair M1 and M2, biased by the tail M0, folds its drain currents at f1 and f2 into the PMOS cascodes M5 and M6, which feed the outputs. The NMOS cascodes M7 and M8 and the sinks M9 and M10 carry the folded current down to vss. Each PMOS source at a folding node is split into a long fixed part (M3A, M4A) and a short controlled part (M3B, M4B) that the common-mode feedback drives.

The CMFB compares outp and outn with vcm in two NMOS pairs, M11 with M12 and M13 with M14. Each transistor has its own tail (M15A, M15B, M16A, M16B), and a resistor (R1, R2) joins the two sources of each pair. The vcm-side drains meet in the PMOS diode M17, whose gate drives M3B and M4B, and the output-side drains meet in the diode M18. All bias currents come from the reference current sunk at ibias by the diode MB1. MB2 with MB3 sets vpb, MB4 with MB5 sets nb, and the stacks MB6 to MB8 and MB9 to MB11 set the cascode gate voltages vpc and vnc.

R1 and R2 are each 30 um of rhigh, 0.5 um wide, as in the block before. By ``::ronotasizer::sizing::resistance`` with the resistor model of the SG13G2 kit description, a fit to ngspice runs of the library's res_typ, res_wcs and res_bcs sections that the test sizer-5.8.4 checks, each is 97.5 kOhm at the typical section and 27 C, 96.8 kOhm at ss_hot, where res_wcs meets 125 C, and 85.1 kOhm at ff_cold, where res_bcs meets -40 C. At 125 C the resistor's negative temperature coefficient takes back what the high section adds, so the degeneration is at its least at ff_cold and near its typical value at the other two corners.

The output capacitors MC1 and MC2 are NMOS capacitors of 20 fingers at L = 4 um, each with its gate at its output and its source, drain and body at vss. By the SG13G2 device tables at the gate voltage vcm, as the predictor takes them, each is 1.87 pF at tt, 1.72 pF at ss_hot and 2.02 pF at ff_cold, and 1.77 pF and 1.89 pF at the sizer's two crossings, ss_cold (ss devices, -40 C, 1.08 V) and ff_hot (ff devices, 125 C, 1.08 V). A MOS capacitor does not move with the capacitor section, so at those crossings the sizer holds the differential loop's phase margin rows with the transistors' own capacitance (Sizer, section Row models). The sizer took MOS capacitors because no MiM capacitor served (Sizer, section Variables). A cap_cmim of the generator's largest side, 30 um, is 1.35 pF at the typical corner but 1.22 pF at bcs, the least of the three sections. In the sizer's model with it in place of the MOS capacitors, this block has a phase margin of 59.22 degrees at tt and 55.75 degrees at ff_cold with each corner's own section, and its common-mode loop 56.75 degrees at ff_cold. With 1.22 pF, the least capacitance of the three sections and the one at which the sizer holds the differential rows of a MiM capacitor, the phase margin with the outputs apart is 54.76 degrees at ss_cold. Each of these is below the limit of 60 degrees. SG13G2 fdota at the corner crossings, section The sizer's phase margins, gives these figures at every corner and crossing of the sizer, and its section Where vcm sits names the run that gave them. Two MiM capacitors would also fit over the transistors by the sizer's rule only up to 18 um a side, 0.49 pF each at the typical corner, against the 1052 um2 of gate area of the other transistors.

The sizing dictionary designs/fdota_sg13g2/sizing.tcl holds the length and finger count of every device. Every finger is 2 um wide, the unit finger width of the SG13G2 kit description. The table gives each group's current twice, as the sizing sets it in whole units of ibias and as the predictor's operating point at tt gives it, the point from which ``bin/ronotasizer compare sg13g2`` takes its figures.

.. list-table:: Device groups of the sizing of commit a3b9f90
   :header-rows: 1

   * - group
     - devices
     - L (um)
     - fingers
     - current by the sizing (uA)
     - current at tt by the predictor (uA)
     - gate area (um2)
   * - in
     - M1, M2
     - 1
     - 72 each
     - 6 each
     - 6.46 each
     - 288
   * - tail
     - M0
     - 4
     - 24
     - 12
     - 12.92
     - 192
   * - src
     - M3A, M4A
     - 4
     - 6 each
     - 3 each
     - 3.51 each
     - 96
   * - srcctl
     - M3B, M4B
     - 4
     - 8 each
     - 4 each
     - 4.11 each
     - 128
   * - pcas
     - M5, M6
     - 0.5
     - 2 each
     - 1 each
     - 1.16 each
     - 4
   * - ncas
     - M7, M8
     - 0.5
     - 1 each
     - 1 each
     - 1.16 each
     - 2
   * - sink
     - M9, M10
     - 4
     - 1 each
     - 1 each
     - 1.16 each
     - 16
   * - cmfb, cmtail, cmload
     - M11 to M18
     - 1, 4, 4
     - 2, 2, 4 each
     - 1, 1, 2 each
     - 1.05, 1.05, 2.10 each
     - 144
   * - bias
     - MB1 to MB11
     - 0.5 to 6
     - 1 to 8
     - 1 to 4
     - 1 to 4.81
     - 182
   * - comp
     - MC1, MC2
     - 4
     - 20 each
     - none
     - none
     - 320

The currents are whole units of the 1 uA reference. The input current is 6 units, the folding current through the cascodes and sinks 1 unit and the controlled current of M3B and M4B 4 units, so each fixed source carries the other 3 of the 7 units that its folding node needs. The vpc stack carries 1 uA (MB6, MB7, MB8) and the vnc stack 4 uA (MB9, MB10, MB11) by the sizing, and 1.14 and 4.81 uA by the predictor. The total gate area is 1372 um2, the sum of the groups above and the area that the sizing dictionary records, of which the output capacitors take 320 um2.

Against the block of eafc498, only the output capacitors differ, with 20 fingers each instead of 17, which adds 48 um2 to that block's 1324 um2 of gate area.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.2 V nominal
   * - vss
     - supply
     - ground and substrate
   * - inp, inn
     - input
     - differential input, common mode at vcm
   * - outp, outn
     - output
     - differential output, 1 pF load each in the specification
   * - vcm
     - input
     - output common-mode reference, gate input only
   * - ibias
     - input
     - reference current of 1 uA, sunk by the block

Operating conditions
--------------------

The block is specified at the three corners of signoff/fdota_sg13g2.limits.toml, each with 1 pF on each output.

.. list-table::
   :header-rows: 1

   * - corner
     - devices
     - vdd (V)
     - temperature (C)
     - resistor and capacitor sections
     - vcm (V)
   * - tt
     - mos_tt
     - 1.2
     - 27
     - typical
     - 0.636
   * - ss_hot
     - mos_ss
     - 1.08
     - 125
     - wcs
     - 0.572
   * - ff_cold
     - mos_ff
     - 1.32
     - -40
     - bcs
     - 0.700

The benches set vcm to 0.53 of vdd, the sizer's choice in the middle of the window that headroom leaves at every corner and at its two crossings, and supply 1 uA into ibias from vdd. The sizer holds no margin above PSP's saturation voltage on this kit (Sizer, section Row models), and the windows of all corners, taken as fractions of their supplies, overlap only from 0.522 to 0.539 of vdd by the sizer's model of this block (SG13G2 fdota at the corner crossings, section Where vcm sits). The differential output range is plus and minus 0.2 V, that is, each output within 0.1 V of vcm. Over that range the CMFB pairs stay unsteered and the project rows cm_error_swing, gain_swing and phase_margin_swing hold. At its ends the current through each degeneration resistor leaves each CMFB device at least 30 % of its tail current by the sizer's model.

Results
-------

The figures below were measured by ``signoff run signoff/fdota_sg13g2.toml`` (signoff 1.6c), which the CI script ``.ci/run`` ran on the extracted layout of commit a3b9f90. Extraction is capacitive only, signoff's default for a cell. The verdict of that run was SIGNOFF PASS. The lock, rebuilt, pex, lvs, drc, spec and faults checks passed, the spec check with 15 of its 15 items and the rebuilt check with 13 of 13, and the lef and goals checks did not apply. The rebuilt check found the committed schematics, sizing dictionary, predicted.tsv and datasheet plots equal to those that the run built. The run's report gives the worst figure of each row, and the figures of each corner and sample come from the values that signoff wrote beside it in the same run. The limits of the locked rows are in signoff/fdota_sg13g2.limits.toml, and those of the project's rows in signoff/fdota_sg13g2.toml.

.. list-table:: Rows of the specification, ``signoff run signoff/fdota_sg13g2.toml`` in the CI run of commit a3b9f90
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - unit
   * - gain
     - 65.52
     - 61.62
     - 65.02
     - dB
   * - ugbw
     - 8.04
     - 5.97
     - 10.42
     - MHz
   * - phase_margin
     - 70.07
     - 72.12
     - 68.89
     - deg
   * - noise
     - 71.13
     - 97.25
     - 54.57
     - nV/rtHz
   * - cm_error
     - 0.13
     - 5.80
     - 3.13
     - mV
   * - supply_current
     - 28.68
     - 28.06
     - 29.96
     - uA

One row is met by a thin margin. The noise at ss_hot is 97.25 nV/rtHz against at most 100, 2.8 % below the limit. Every other row but the startup flag and the stretch row keeps at least 14 % of its limit at every corner. The least are the phase margins, 68.42 degrees for the common-mode loop at ss_hot and 68.85 degrees for the differential loop with the outputs apart at ff_cold. The unity-gain frequency keeps 19 %, with 5.97 MHz at ss_hot. Against the block of eafc498, the least differential phase margin of the three corners rose from 67.11 to 68.89 degrees and the least unity-gain frequency fell from 6.53 to 5.97 MHz, at the same noise and supply current.

Over the 20 mismatch samples at tt, from the same run, the gain lies between 65.27 and 65.85 dB and the common-mode error between 0.14 and 8.38 mV, against at least 50 dB and at most 20 mV. Each sample runs the PDK's mismatch sections with ngspice's seed set to the sample's number, over the extracted netlist, which has one instance for each finger. The block of eafc498 reached 4.77 mV in its worst sample, and why the worst sample moved, with only the output capacitors resized, was not looked into.

The stretch row area, at most 3000 um2, is unmet. The cell's bounding box is 107.34 um by 37.60 um, 4036.0 um2, which is 1036.0 um2 or 35 % above the row.

.. list-table:: Rows of the project, ``signoff run signoff/fdota_sg13g2.toml`` in the CI run of commit a3b9f90
   :header-rows: 1

   * - row
     - bench
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - cm_phase_margin (deg)
     - cmloop
     - 69.26
     - 68.42
     - 68.53
     - at least 60
   * - startup
     - startup
     - 1
     - 1
     - 1
     - at least 1
   * - settle (us)
     - startup
     - 5.65
     - 6.26
     - 5.06
     - at most 50
   * - cm_error_swing (mV)
     - swing
     - 0.54
     - 6.68
     - 3.09
     - at most 20
   * - gain_swing (dB)
     - swing
     - 64.76
     - 58.58
     - 64.22
     - at least 50
   * - phase_margin_swing (deg)
     - swing
     - 70.00
     - 72.07
     - 68.85
     - at least 60

The swing rows give the worse of the two ends of the range, from the same run. The two ends agree within 0.01 mV, 0.01 dB and 0.01 degrees at every corner. At the ends of the range the phase margin lies within 0.07 degrees of that of the phase_margin row, and the gain is 0.76 dB lower at tt, 3.04 dB lower at ss_hot and 0.80 dB lower at ff_cold. The common-mode loop's phase margin is 68.42 to 69.26 degrees. The project's rows and their limits are those of the SKY130 block, for the reasons given in fdota on SKY130, section Results.

Every row also ran at the ten corner crossings of signoff/fdota_sg13g2_crossings.toml, with ``signoff run signoff/fdota_sg13g2_crossings.toml --only spec -v`` (signoff 1.6c) on the build of the CI run of commit a3b9f90, and was met (SG13G2 fdota at the corner crossings). Every row but the startup flag comes closer to its limit at some crossing than at any corner. The closest is the noise at ss_hot_low_rc, 97.28 nV/rtHz, 0.03 nV/rtHz above that of ss_hot. The gain falls to 53.67 dB at ff_hot_high_vdd_high_rc, and to 52.68 dB there with the outputs apart. The common-mode loop's phase margin falls to 63.52 degrees at ss_hot_high_vdd_low_rc, against 68.42 degrees at ss_hot. The differential loop's phase margin is least at ss_cold, 67.23 degrees, and 67.05 degrees with the outputs apart at ss_cold_low_rc. The sizer holds headroom, phase_margin and phase_margin_swing at its own two crossings, which are ss_cold and ff_hot_low of that configuration, and no other row there (Sizer, section Row models). The passive sections move neither of those two rows in the model, so the same figures hold them at ss_cold_low_rc and ff_hot_high_rc. No model held the other rows at any crossing, nor any row at the other six.

Response of the extracted layout
--------------------------------

``make extracted KIT=sg13g2`` has ``signoff extract`` extract the layout, with capacitance only as in the sign-off, and runs the project's ac and noise benches on that netlist at tt with sweeps of their own, 1 Hz to 1 GHz and 1 Hz to 10 MHz (``bin/ronotasizer extracted sg13g2``). The plots below are its output in the CI run of commit a3b9f90, whose extracted netlist of the cell is the one that the sign-off simulated. CI builds them again for the sign-off's rebuilt check, which found the committed plots equal to them. The tables behind them are written to build/compare/sg13g2/.

.. image:: fdota_sg13g2/bode_gain.svg
.. image:: fdota_sg13g2/bode_phase.svg
.. image:: fdota_sg13g2/noise.svg

The gain at 10 Hz is 65.52 dB, as in the sign-off's table. The input-referred noise is 71.1 nV/rtHz at 1 kHz, 26.5 nV/rtHz at 10 kHz, 16.3 nV/rtHz at 100 kHz and 15.2 nV/rtHz at 10 MHz. Flicker noise dominates below about 20 kHz, where the density is the square root of two times its value at 10 MHz.

Benches
-------

Each bench is an xschem testbench written by ``bin/ronotasizer schematic sg13g2`` and netlisted into build/sg13g2/. The benches are those of the SKY130 block with the SG13G2 models. Every bench feeds the cell from {vdd} and loads each output with {cload}.

.. list-table::
   :header-rows: 1

   * - bench
     - analysis
     - prints
   * - op
     - operating point with the 1 GH and 1 F DC loop
     - cm_error_mv, idd_ua
   * - ac
     - AC from 1 Hz to 1 GHz, differential drive
     - gain_db at 10 Hz, ugbw_mhz, pm_deg
   * - noise
     - .noise from the differential input to v(outp,outn) at 1 kHz
     - vn_1k_nv
   * - cmloop
     - AC from vcm to the output common mode
     - cm_ugbw_mhz, cm_pm_deg
   * - startup
     - transient, vdd, vcm and ibias ramped from 0 in 10 us, loop through 10 MOhm
     - startup_ok, settle_us
   * - swing
     - operating point, and AC from 1 Hz to 1 GHz, with the outputs held apart by {vdiff}
     - cm_error_swing_mv, gain_swing_db at 10 Hz, pm_swing_deg

cmloop computes the loop gain of the common-mode loop from its closed-loop response, and the swing bench holds the outputs apart with a DC source in series with each feedback inductor, both as described in fdota on SKY130, section Benches. The check of cmloop's method against a loop broken with Middlebrook's injection was run on the SKY130 block only.

Sizing
------

The sizes come from ``make sizing KIT=sg13g2``, which runs ``bin/ronotasizer size signoff/fdota_sg13g2.limits.toml -config signoff/fdota_sg13g2.toml`` (Sizer). In the CI run of commit a3b9f90 the sizer took two rounds (Sizer, section Sized SG13G2 block). The first round's block of 1092 um2 met every row in the sizer's model, but on the extracted layout its noise at ss_hot was 104.4 nV/rtHz against the model's 98.98. The second round therefore sized against a guard band of 10.44 nV/rtHz on the noise row, and its block of 1372 um2 met every row on the extracted layout. The run wrote the sizing dictionary and predicted.tsv that commit a3b9f90 holds, as the sign-off's rebuilt check found. designs/fdota_sg13g2/predicted.tsv holds the model's figure, the guard band and the figure of signoff sim on the extracted layout in the last round for every row and corner, and CI writes it again. Its simulated figures agree with those of the sign-off above to the four digits that it keeps. The kit description gives the sizer its own choices of lengths, densities and stack currents for SG13G2 (Sizer, section Variables).

The model takes each corner's passives, the degeneration resistor at the corner's resistor section and temperature. The row closest to its limit is the noise at ss_hot, 97.25 nV/rtHz on the layout against 100, where the model read 89.14 nV/rtHz against the 89.56 that the guard band left. The output capacitors are the least that hold phase_margin and phase_margin_swing at the three corners and at the sizer's crossings ss_cold and ff_hot, and cm_phase_margin at the three corners (Sizer, section Row models). At the corners the model gives the three rows 62.95 to 64.93 degrees. The least of the rows that the sizer holds is phase_margin_swing at its crossing ss_cold, 60.51 degrees, which sets the 20 fingers, since 19 fingers would leave it at 59.70 degrees and hold every other phase margin row (SG13G2 fdota at the corner crossings, section The sizer's phase margins). The layout gives the three rows 68.42 to 72.12 degrees at the corners, and phase_margin_swing 67.06 degrees at ss_cold in the crossings run.

At the three corners the model reads the differential loop's phase margins 5.5 to 9.1 degrees below the layout, the common-mode loop's margin 4.0 to 5.3 degrees below it, and the noise 1.6 to 8.3 % low. It reads the unity-gain frequency 14 to 30 % high, the gain 3.6 to 8.2 dB high and the supply current 7.3 to 13.2 % low. At ss_cold it reads the differential margins 6.4 and 6.5 degrees below the layout, at rest and with the outputs apart.

runs/compare_sg13g2/compare.tsv, the committed comparison of the predictor's and the signed-off figures, is that of the block of commit 11021f1 and has not been written again since. The comparison of the CI run of commit a3b9f90, which the Weaknesses below quote, was written to build/compare/sg13g2/ in that run and is not committed.

Layout
------

``bin/ronotasizer layout sg13g2`` draws the cell with the kit's Magic device generators into build/sg13g2/fdota.gds and prints its size from the same placement model. Run by ``make all KIT=sg13g2`` in the CI run of commit a3b9f90, it printed a width of 107.340 um, a height of 37.600 um and an area of 4035.98 um2, which equals the area that signoff's LVS reported for the cell in that sign-off. The layout procedures are those of the SKY130 block (fdota on SKY130, section Layout), with the SG13G2 kit description's layers and rules.

The cell has five NMOS rows, the two rows of the input pair and three PMOS rows. The NMOS rows and the pair each have a p-tap ring to vss, and the PMOS rows share one n-well with an n-tap ring to vdd. Outside the input pair the two halves of the signal path are mirror images about the cell's vertical centre line, the f1 half holding M3A, M3B, M5, M7, M9 and MC1 with the CMFB side that senses outn, and the f2 half their mirror images. A device that serves both halves puts half of its fingers into each half, and an odd finger sits on the centre line.

The input pair is a two-row common-centroid array, ABBA over BAAB in units of 18 fingers, with a one-finger dummy at each end of each row and its own p-tap guard ring. Its wiring has the same symmetry as on SKY130. In the capacitive extraction of the CI run of commit a3b9f90, which the sign-off simulated, f1 carries 107.90 fF and f2 108.46 fF, 0.5 % apart, and outp and outn 67.98 and 67.90 fF, 0.1 % apart, each net summed as in SKY130 fdota with wire resistance, section Wiring of the signal nets. The block of eafc498 had f1 and f2 1.2 % apart.

The output capacitors are drawn as transistors in three NMOS rows, one finger of MC1 in the row of the sinks, eleven in the next and eight in the one above it, with MC2 as their mirror image. R1 and R2 each lie in one NMOS row as a single straight segment of 30 um, mirrored about the centre line. SG13G2's contacts go straight to Metal1, where SKY130's pass through its local interconnect, so the taps and the device generators' contacts end on Metal1. Magic writes rhigh without its EXTBlock and nSD layers, and the layout adds them to the GDS. Wires run on Metal1 and Metal2 within rows and on vertical Metal3 spines between rows, and nothing is drawn above Metal3. Every port is labelled on metal in the top cell, as are the inner nets tail, f1, f2, s1, s2, cmc and cmo. signoff 1.6c passed its drc, lvs and pex checks on this layout in the sign-off of the CI run of commit a3b9f90, and its LVS matched 38 devices and 8 ports. Its drc check ran no density and no antenna rules, as the run's notes say.

The drawn area is above the stretch row of 3000 um2 although the gate area, 1372 um2, is below it, because the rows leave about two thirds of the cell to taps, rings, spacing and routing. The placement model takes the row length of least area among those that it tries, and for this sizing that is the least that it allows, 105.32 um, which the input pair's rows set. The 72 fingers of each input device at 1 um take that much row because every finger brings its own contacts and spacing. The cell is 1.00 um narrower and 0.07 um lower than the block of eafc498, whose plan took rows of 106.32 um, so its drawn area is 45.2 um2 smaller although its gate area is 48 um2 larger. The sizer minimises gate area and asks the placement model only whether the pair can be drawn (Sizer, section Ranges from the table), so it does not weigh the drawn area.

Weaknesses
----------

- The noise at ss_hot is 97.25 nV/rtHz, 2.8 % below its limit, and 97.28 nV/rtHz at the crossing ss_hot_low_rc. The model reads it 8.3 % low there. The row is met because the sizer's second round sized against a guard band of 10.44 nV/rtHz, after the first round's block, sized without one, read 104.4 nV/rtHz on the layout.
- The output capacitors, 320 um2 of the 1372 um2 of gate area, are sized to the model's phase margin with the outputs apart at ss_cold, which the model reads 6.5 degrees below the layout there. The model reads both loops' phase margins 4.0 to 9.1 degrees below the layout at the three corners. How few fingers would hold the rows on the layout was not run.
- The unity-gain frequency at ss_hot is 5.97 MHz against at least 5, and 5.96 MHz at ss_hot_low_rc. The model reads it 30 % high at ss_hot, and a larger output capacitor would lower it further.
- The common-mode loop's phase margin is 63.52 degrees at the crossing ss_hot_high_vdd_low_rc and 63.73 degrees at ss_hot_low_rc, which CI does not run, against 68.42 degrees at the least of the table's corners. The sizer holds that row at the table's corners only, and its model reads 58.55 degrees at its crossing ff_hot, below the limit, where the layout gives 64.56 degrees at ff_hot_low.
- The gain with the outputs apart is 52.68 dB at the crossing ff_hot_high_vdd_high_rc, 2.7 dB above its limit, and the gain at rest there 53.67 dB. No model holds either row at a crossing.
- The sizer's supply current model reads 26 uA at every corner, each branch at its nominal current in units of ibias, where the layout draws 28.68, 28.06 and 29.96 uA, and 31.38 uA at ff_hot_high_vdd_high_rc. The mirrors carry more than their nominal share, the tail 12.92 uA for 12, each fixed source 3.51 uA for 3 and each sink 1.16 uA for 1 by the predictor at tt. The predictor reads the supply 0.4 to 0.6 % above the layout in the comparison of the CI run of commit a3b9f90.
- The model reads the gain 4.43, 3.58 and 8.19 dB above the layout at tt, ss_hot and ff_cold, and the gain with the outputs apart 5.20 dB above it at ss_hot. It reads the common-mode error 5.36 and 1.80 mV where the layout gives 5.80 and 3.13 mV at ss_hot and ff_cold. The common-mode error keeps at least 12.4 mV to its limit at every corner and crossing and 11.6 mV over the mismatch samples.
- vcm keeps 8 mV to the lower edge of its window at the sizer's cold crossing (ss, -40 C, 1.08 V) by the sizer's model, which holds every stack at PSP's saturation voltage with no margin. By the predictor at tt, M3A sits 35 mV and M3B 42 mV above their saturation voltages.
- MiM capacitors would take no gate area, but in the sizer's model cap_cmim of the generator's largest side holds the differential loop at no corner or crossing of the sizer with the least capacitance of the three sections, nor the common-mode loop at ff_cold, and two of them fit over the transistors only up to 18 um a side.
- The drawn area, 4036.0 um2, is 1036.0 um2 above the stretch row of 3000 um2, because the sizer does not weigh the drawn area.
- The mirrored sources and sinks, M3A and M4A, M3B and M4B, and M9 and M10, lie in opposite halves, so a process gradient across the cell adds to their mismatch, which only the input pair's array cancels.
- CI extracts capacitance only, and no run with wire resistance has been made on this block.
