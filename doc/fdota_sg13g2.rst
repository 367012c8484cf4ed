fdota on SG13G2
===============

fdota is a fully differential folded-cascode OTA with an NMOS input pair and common-mode feedback, drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is the input stage of a differential transimpedance front end. This datasheet describes the block that ``ronotasizer size`` chose from the locked SG13G2 table at commit eafc498 (Sizer), and gives the figures that signoff measured on its extracted layout. The block that it replaces, sized at commit 7e189a5 and committed at 11021f1, is described by this datasheet as it stood at commit 0426011, and its figures are kept there for comparison.

Design
------

The circuit and its device names are those of the SKY130 block (fdota on SKY130, section Design). The input pair M1 and M2, biased by the tail M0, folds its drain currents at f1 and f2 into the PMOS cascodes M5 and M6, which feed the outputs. The NMOS cascodes M7 and M8 and the sinks M9 and M10 carry the folded current down to vss. Each PMOS source at a folding node is split into a long fixed part (M3A, M4A) and a short controlled part (M3B, M4B) that the common-mode feedback drives.

The CMFB compares outp and outn with vcm in two NMOS pairs, M11 with M12 and M13 with M14. Each transistor has its own tail (M15A, M15B, M16A, M16B), and a resistor (R1, R2) joins the two sources of each pair. The vcm-side drains meet in the PMOS diode M17, whose gate drives M3B and M4B, and the output-side drains meet in the diode M18. All bias currents come from the reference current sunk at ibias by the diode MB1. MB2 with MB3 sets vpb, MB4 with MB5 sets nb, and the stacks MB6 to MB8 and MB9 to MB11 set the cascode gate voltages vpc and vnc.

R1 and R2 are each 30 um of rhigh, 0.5 um wide, as in the block before. By ``::ronotasizer::sizing::resistance`` with the resistor model of the SG13G2 kit description, a fit to ngspice runs of the library's res_typ, res_wcs and res_bcs sections that the test sizer-5.8.4 checks, each is 97.5 kOhm at the typical section and 27 C, 96.8 kOhm at ss_hot, where res_wcs meets 125 C, and 85.1 kOhm at ff_cold, where res_bcs meets -40 C. At 125 C the resistor's negative temperature coefficient takes back what the high section adds, so the degeneration is at its least at ff_cold and near its typical value at the other two corners.

The output capacitors MC1 and MC2 are NMOS capacitors of 17 fingers at L = 4 um, each with its gate at its output and its source, drain and body at vss. By the SG13G2 device tables at the gate voltage vcm, as the predictor takes them, each is 1.59 pF at tt, 1.47 pF at ss_hot and 1.72 pF at ff_cold. The sizer took MOS capacitors because no MiM capacitor served (Sizer, section Variables). A cap_cmim of the generator's largest side, 30 um, is 1.35 pF at the typical corner but 1.22 pF at bcs. In the sizer's model with it in place of the MOS capacitors, this block has a phase margin of 59.22 degrees at tt and 55.75 degrees at ff_cold, and its common-mode loop 56.75 degrees at ff_cold, each below the limit of 60 degrees. SG13G2 fdota at the corner crossings, section Where vcm sits, names the run that gave these figures. Two MiM capacitors would also fit over the transistors by the sizer's rule only up to 18 um a side, 0.49 pF each at the typical corner, against the 1052 um2 of gate area of the other transistors.

The sizing dictionary designs/fdota_sg13g2/sizing.tcl holds the length and finger count of every device. Every finger is 2 um wide, the unit finger width of the SG13G2 kit description. The table gives each group's current twice, as the sizing sets it in whole units of ibias and as the predictor's operating point at tt gives it, the point from which ``bin/ronotasizer compare sg13g2`` takes its figures.

.. list-table:: Device groups of the sizing of commit eafc498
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
     - 17 each
     - none
     - none
     - 272

The currents are whole units of the 1 uA reference. The input current is 6 units, the folding current through the cascodes and sinks 1 unit and the controlled current of M3B and M4B 4 units, so each fixed source carries the other 3 of the 7 units that its folding node needs. The vpc stack carries 1 uA (MB6, MB7, MB8) and the vnc stack 4 uA (MB9, MB10, MB11) by the sizing, and 1.14 and 4.81 uA by the predictor. The total gate area is 1324 um2, the sum of the groups above and the area that the sizing dictionary records, of which the output capacitors take 272 um2. The block of commit 11021f1 had 1462 um2.

Against the block of 11021f1, the input pair has twice the fingers at half the length, 72 fingers at 1 um, and the same gate area. The folding current is 1 unit instead of 2 and each fixed source carries 3 units instead of 4, while the controlled sources keep 4, so each folding node takes 7 units instead of 8. The cascodes and the sinks have half their former fingers at half their former current. The fixed sources, the sinks, MB3, MB4, MB5 and MB9 are 4 um long instead of 6 um, and the output capacitors have 17 fingers instead of 14. The tail, the controlled sources, the CMFB, the resistors and MB1, MB2, MB6, MB7, MB8, MB10 and MB11 are as before.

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

The benches set vcm to 0.53 of vdd, the sizer's choice in the middle of the window that headroom leaves at every corner and at its two crossings, and supply 1 uA into ibias from vdd. The sizer holds no margin above PSP's saturation voltage on this kit (Sizer, section Row models), and the windows of all corners, taken as fractions of their supplies, overlap only from 0.522 to 0.539 of vdd (SG13G2 fdota at the corner crossings, section Where vcm sits). The differential output range is plus and minus 0.2 V, that is, each output within 0.1 V of vcm. Over that range the CMFB pairs stay unsteered and the project rows cm_error_swing, gain_swing and phase_margin_swing hold. At its ends the current through each degeneration resistor leaves each CMFB device at least 30 % of its tail current by the sizer's model.

Results
-------

The figures below were measured by ``signoff run signoff/fdota_sg13g2.toml`` (signoff 1.6c), which the CI script ``.ci/run`` ran on the extracted layout of commit 4c47c59, the merge of the sizing of commit eafc498 into main. Extraction is capacitive only, signoff's default for a cell. The verdict of that run was SIGNOFF FAIL, from its rebuilt check alone. That check found the three datasheet plots then committed, which were those of the block before, to differ from the plots that the run drew. Those plots have since been replaced by the run's own, which are the plots of this datasheet. The lock, drc, lvs, pex, spec and faults checks passed, the spec check with 15 of its 15 items, and the lef and goals checks did not apply. The run's report gives the worst figure of each row, and the figures of each corner and sample come from the values that signoff wrote beside it in the same run. The limits of the locked rows are in signoff/fdota_sg13g2.limits.toml, and those of the project's rows in signoff/fdota_sg13g2.toml.

.. list-table:: Rows of the specification, ``signoff run signoff/fdota_sg13g2.toml`` on commit 4c47c59, the merge of eafc498
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - unit
   * - gain
     - 65.80
     - 61.70
     - 65.71
     - dB
   * - ugbw
     - 8.82
     - 6.53
     - 11.44
     - MHz
   * - phase_margin
     - 68.41
     - 70.64
     - 67.11
     - deg
   * - noise
     - 71.13
     - 97.25
     - 54.57
     - nV/rtHz
   * - cm_error
     - 0.12
     - 5.80
     - 3.18
     - mV
   * - supply_current
     - 28.68
     - 28.06
     - 29.96
     - uA

One row is met by a thin margin. The noise at ss_hot is 97.25 nV/rtHz against at most 100, 2.8 % below the limit, where the block of 11021f1 had 99.69 nV/rtHz. Every other row but the startup flag keeps at least 11 % of its limit at every corner, the least being the phase margin with the outputs apart at ff_cold, 67.08 degrees. The supply current is 2.00 uA lower at tt than that block's 30.68 uA, and the gain 1.31 dB higher.

Over the 20 mismatch samples at tt, from the same run, the gain lies between 65.50 and 66.05 dB and the common-mode error between 0.25 and 4.77 mV, against at least 50 dB and at most 20 mV. The block of 11021f1 reached 9.79 mV in its worst sample.

The stretch row area, at most 3000 um2, is unmet. The cell's bounding box is 108.34 um by 37.67 um, 4081.2 um2, which is 1081.2 um2 or 36 % above the row, and up from 3873.2 um2 for the block of 11021f1.

.. list-table:: Rows of the project, ``signoff run signoff/fdota_sg13g2.toml`` on commit 4c47c59, the merge of eafc498
   :header-rows: 1

   * - row
     - bench
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - cm_phase_margin (deg)
     - cmloop
     - 68.05
     - 67.22
     - 67.19
     - at least 60
   * - startup
     - startup
     - 1
     - 1
     - 1
     - at least 1
   * - settle (us)
     - startup
     - 5.60
     - 6.23
     - 5.02
     - at most 50
   * - cm_error_swing (mV)
     - swing
     - 0.51
     - 6.67
     - 3.16
     - at most 20
   * - gain_swing (dB)
     - swing
     - 65.06
     - 58.64
     - 64.94
     - at least 50
   * - phase_margin_swing (deg)
     - swing
     - 68.35
     - 70.59
     - 67.08
     - at least 60

The swing rows give the worse of the two ends of the range, from the same run. The two ends agree within 0.01 mV, 0.01 dB and 0.01 degrees at every corner. At the ends of the range the phase margin lies within 0.07 degrees of that of the phase_margin row, and the gain is 0.74 dB lower at tt, 3.05 dB lower at ss_hot and 0.77 dB lower at ff_cold. The common-mode loop's phase margin is 67.19 to 68.05 degrees, where the block of 11021f1 had 64.43 to 65.61 degrees. The project's rows and their limits are those of the SKY130 block, for the reasons given in fdota on SKY130, section Results.

Every row also ran at the four corner crossings, with ``signoff run signoff/fdota_sg13g2_crossings.toml --only spec`` (signoff 1.6c) on the same build of commit 4c47c59, and was met (SG13G2 fdota at the corner crossings). Most rows come closer to their limits at a crossing than at any corner. The closest is the noise at ss_hot_low_rc, 97.28 nV/rtHz, 0.03 nV/rtHz above that of ss_hot. The common-mode loop's phase margin falls to 62.23 degrees at ss_hot_low_rc and 62.98 degrees at ff_hot_low, against 67.19 degrees at ff_cold. The gain falls to 56.86 dB at ff_hot_low, and to 54.50 dB there with the outputs apart, and the differential loop's phase margin to 65.48 degrees at ss_cold. The sizer holds only headroom at crossings (Sizer, section Row models), so no model held these rows there.

Response of the extracted layout
--------------------------------

``make extracted KIT=sg13g2`` has ``signoff extract`` extract the layout, with capacitance only as in the sign-off, and runs the project's ac and noise benches on that netlist at tt with sweeps of their own, 1 Hz to 1 GHz and 1 Hz to 10 MHz (``bin/ronotasizer extracted sg13g2``). The plots below are its output in the CI run of commit 4c47c59, whose extracted netlist of the cell is the one that the sign-off simulated, and CI builds them again for the sign-off's rebuilt check. The tables behind them are written to build/compare/sg13g2/.

.. image:: fdota_sg13g2/bode_gain.svg
.. image:: fdota_sg13g2/bode_phase.svg
.. image:: fdota_sg13g2/noise.svg

The gain at 10 Hz is 65.80 dB, as in the sign-off's table. The input-referred noise is 71.1 nV/rtHz at 1 kHz, 26.5 nV/rtHz at 10 kHz, 16.3 nV/rtHz at 100 kHz and 15.2 nV/rtHz at 10 MHz. Flicker noise dominates below about 20 kHz, where the density is the square root of two times its value at 10 MHz.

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

The sizes come from ``make sizing KIT=sg13g2``, which runs ``bin/ronotasizer size signoff/fdota_sg13g2.limits.toml -config signoff/fdota_sg13g2.toml`` (Sizer). At commit 52c72e8, whose result commit eafc498 holds, it took two rounds (Sizer, section Sized SG13G2 block). The first round's block of 1076 um2 met every row in the sizer's model, but on the extracted layout its noise at ss_hot was 104.4 nV/rtHz against the model's 98.98. The second round therefore sized against a guard band of 10.44 nV/rtHz on the noise row, and its block met every row on the extracted layout. The CI run of commit 4c47c59 sized the block again and wrote the same sizing dictionary and predicted.tsv, as the sign-off's rebuilt check found. designs/fdota_sg13g2/predicted.tsv holds the model's figure, the guard band and the figure of signoff sim on the extracted layout in the last round for every row and corner, and CI writes it again. Its simulated figures agree with those of the sign-off above to the four digits that it keeps. The kit description gives the sizer its own choices of lengths, densities and stack currents for SG13G2 (Sizer, section Variables).

The model takes each corner's passives, the degeneration resistor at the corner's resistor section and temperature. The row closest to its limit is the noise at ss_hot, 97.25 nV/rtHz on the layout against 100, where the model read 89.14 nV/rtHz against the 89.56 that the guard band left. The model held the three phase margin rows, phase_margin, phase_margin_swing and cm_phase_margin, at 60.57 to 62.54 degrees, the least being the phase margin with the outputs apart at ss_hot, and the output capacitors' 17 fingers are the least that hold all three at every corner. The layout gives the same rows 67.08 to 70.64 degrees.

The model reads the phase margin 6.2 to 9.6 degrees below the layout, the common-mode loop's margin 5.2 to 6.6 degrees below it, and the noise 1.6 to 8.3 % low. It reads the unity-gain frequency 15 to 31 % high, the gain 3.5 to 7.5 dB high and the supply current 7.3 to 13.2 % low. The sizer's reference gives the same spread (Sizer, section Sized SG13G2 block).

The block of 11021f1, the result of the grid search of fixed currents at commit 7e189a5, met every row in its first round and signed off with the verdict SIGNOFF PASS at commit aefe477. Its figures at every corner and crossing are kept in this datasheet as it stood at commit 0426011 and in SG13G2 fdota at the corner crossings as it stood at commit c6e2264. Its comparison of predicted and signed-off figures is runs/compare_sg13g2/compare.tsv, which has not been written again for this block. The comparison of the CI run of commit 4c47c59, which the Weaknesses below quote, was written to build/compare/sg13g2/ in that run and is not committed.

Layout
------

``bin/ronotasizer layout sg13g2`` draws the cell with the kit's Magic device generators into build/sg13g2/fdota.gds and prints its size from the same placement model. Run by ``make all KIT=sg13g2`` in the CI run of commit 4c47c59, it printed a width of 108.340 um, a height of 37.670 um and an area of 4081.17 um2, which equals the area that signoff's LVS reported for the cell in that sign-off. The layout procedures are those of the SKY130 block (fdota on SKY130, section Layout), with the SG13G2 kit description's layers and rules.

The cell has five NMOS rows, the two rows of the input pair and three PMOS rows. The NMOS rows and the pair each have a p-tap ring to vss, and the PMOS rows share one n-well with an n-tap ring to vdd. Outside the input pair the two halves of the signal path are mirror images about the cell's vertical centre line, the f1 half holding M3A, M3B, M5, M7, M9 and MC1 with the CMFB side that senses outn, and the f2 half their mirror images. A device that serves both halves puts half of its fingers into each half, and an odd finger sits on the centre line.

The input pair is a two-row common-centroid array, ABBA over BAAB in units of 18 fingers, with a one-finger dummy at each end of each row and its own p-tap guard ring. Its wiring has the same symmetry as on SKY130. In the capacitive extraction of the CI run of commit 4c47c59, which the sign-off simulated, f1 carries 106.76 fF and f2 105.44 fF, 1.2 % apart, and outp and outn 66.50 and 66.38 fF, 0.2 % apart, each net summed as in SKY130 fdota with wire resistance, section Wiring of the signal nets. The block of 11021f1 had f1 and f2 0.6 % apart.

The output capacitors are drawn as transistors in three NMOS rows, one finger of MC1 in the row of the sinks, twelve in the next and four in the one above it, with MC2 as their mirror image. R1 and R2 each lie in one NMOS row as a single straight segment of 30 um, mirrored about the centre line. SG13G2's contacts go straight to Metal1, where SKY130's pass through its local interconnect, so the taps and the device generators' contacts end on Metal1. Magic writes rhigh without its EXTBlock and nSD layers, and the layout adds them to the GDS. Wires run on Metal1 and Metal2 within rows and on vertical Metal3 spines between rows, and nothing is drawn above Metal3. Every port is labelled on metal in the top cell, as are the inner nets tail, f1, f2, s1, s2, cmc and cmo. signoff 1.6c passed its drc, lvs and pex checks on this layout in the sign-off of commit 4c47c59, and its LVS matched 38 devices and 8 ports. Its drc check ran no density and no antenna rules, as the run's notes say.

The drawn area is above the stretch row of 3000 um2 although the gate area, 1324 um2, is below it, because the rows leave about two thirds of the cell to taps, rings, spacing and routing. The cell is 10.68 um wider and 1.99 um lower than the block of 11021f1, and its drawn area is 208.0 um2 larger although its gate area is 138 um2 smaller. The input pair's rows set the least row length that the placement model allows, 105.32 um, and the pair's 72 fingers at 1 um take more row than the 36 fingers at 2 um of the block before, since every finger brings its own contacts and spacing. The sizer minimises gate area and asks the placement model only whether the pair can be drawn (Sizer, section Ranges from the table), so it did not see the wider cell.

Weaknesses
----------

- The noise at ss_hot is 97.25 nV/rtHz, 2.8 % below its limit, and 97.28 nV/rtHz at the crossing ss_hot_low_rc. The model reads it 8.3 % low there. The row is met because the sizer's second round sized against a guard band of 10.44 nV/rtHz, after the first round's block, sized without one, read 104.4 nV/rtHz on the layout.
- The sizer's supply current model reads 26 uA at every corner, each branch at its nominal current in units of ibias, where the layout draws 28.68, 28.06 and 29.96 uA. The mirrors carry more than their nominal share, the tail 12.92 uA for 12, each fixed source 3.51 uA for 3 and each sink 1.16 uA for 1 by the predictor at tt. The predictor reads the supply 0.4 to 0.6 % above the layout in the comparison of the CI run of commit 4c47c59.
- The model reads the gain 4.15, 3.50 and 7.50 dB above the layout at tt, ss_hot and ff_cold, and the gain with the outputs apart 5.14 dB above it at ss_hot. It reads the common-mode error 5.36 and 1.80 mV where the layout gives 5.80 and 3.18 mV at ss_hot and ff_cold. Neither binds. The gain keeps at least 4.5 dB to its limit at every corner and crossing, and the common-mode error at least 13.3 mV at every corner and crossing and 15.2 mV over the mismatch samples.
- The model reads both loops' phase margins 5.2 to 9.6 degrees below the layout, and the output capacitors, 272 um2 of the 1324 um2 of gate area, are sized to the model's margins. How few fingers would hold the rows on the layout was not run.
- The common-mode loop's phase margin is 62.23 degrees at the crossing ss_hot_low_rc and 62.98 degrees at ff_hot_low, which CI does not run, against 67.19 degrees at the least of the table's corners. The gain with the outputs apart is 54.50 dB at ff_hot_low.
- vcm keeps 8 mV to the lower edge of its window at the sizer's cold crossing (ss, -40 C, 1.08 V) by the sizer's model, which holds every stack at PSP's saturation voltage with no margin. By the predictor at tt, M3A sits 35 mV and M3B 42 mV above their saturation voltages.
- MiM capacitors would take no gate area, but cap_cmim of the generator's largest side is too small at bcs for either loop, and at the typical corner for the differential loop, in the sizer's model, and two of them fit over the transistors only up to 18 um a side.
- The drawn area, 4081.2 um2, is 1081.2 um2 above the stretch row of 3000 um2, and 208.0 um2 above that of the block before, because the sizer does not weigh the drawn area.
- The mirrored sources and sinks, M3A and M4A, M3B and M4B, and M9 and M10, lie in opposite halves, so a process gradient across the cell adds to their mismatch, which only the input pair's array cancels.
- CI extracts capacitance only, and no run with wire resistance has been made on this block.
