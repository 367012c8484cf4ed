fdota on SG13G2
===============

fdota is a fully differential folded-cascode OTA with an NMOS input pair and common-mode feedback, drawn with sg13_lv_nmos and sg13_lv_pmos at 1.2 V. It is the input stage of a differential transimpedance front end. This datasheet describes the block that ``ronotasizer size`` chose from the locked SG13G2 table (Sizer), and gives the figures that signoff measured on its extracted layout.

Design
------

The circuit and its device names are those of the SKY130 block (fdota on SKY130, section Design). The input pair M1 and M2, biased by the tail M0, folds its drain currents at f1 and f2 into the PMOS cascodes M5 and M6, which feed the outputs. The NMOS cascodes M7 and M8 and the sinks M9 and M10 carry the folded current down to vss. Each PMOS source at a folding node is split into a long fixed part (M3A, M4A) and a short controlled part (M3B, M4B) that the common-mode feedback drives.

The CMFB compares outp and outn with vcm in two NMOS pairs, M11 with M12 and M13 with M14. Each transistor has its own tail (M15A, M15B, M16A, M16B), and a resistor (R1, R2) joins the two sources of each pair. The vcm-side drains meet in the PMOS diode M17, whose gate drives M3B and M4B, and the output-side drains meet in the diode M18. All bias currents come from the reference current sunk at ibias by the diode MB1. MB2 with MB3 sets vpb, MB4 with MB5 sets nb, and the stacks MB6 to MB8 and MB9 to MB11 set the cascode gate voltages vpc and vnc.

R1 and R2 are each 30 um of rhigh, 0.5 um wide. By ``::ronotasizer::sizing::resistance`` with the resistor model of the SG13G2 kit description, a fit to ngspice runs of the library's res_typ, res_wcs and res_bcs sections that the test sizer-5.8.4 checks, each is 97.5 kOhm at the typical section and 27 C, 96.8 kOhm at ss_hot, where res_wcs meets 125 C, and 85.1 kOhm at ff_cold, where res_bcs meets -40 C. At 125 C the resistor's negative temperature coefficient takes back what the high section adds, so the degeneration is at its least at ff_cold and near its typical value at the other two corners.

The output capacitors MC1 and MC2 are NMOS capacitors of 14 fingers at L = 4 um, each with its gate at its output and its source, drain and body at vss. By the SG13G2 device tables at the gate voltage vcm, as the predictor takes them, each is 1.31 pF at tt, 1.21 pF at ss_hot and 1.41 pF at ff_cold. The sizer took MOS capacitors because no MiM capacitor served (Sizer, section Variables). A cap_cmim of the generator's largest side, 30 um, is 1.35 pF at the typical corner but 1.22 pF at bcs, too little for the common-mode loop's phase margin at ff_cold in the sizer's model. Two MiM capacitors would also fit over the transistors by the sizer's rule only up to 20 um a side, 0.60 pF each at the typical corner, against the 1238 um2 of gate area of the other transistors.

The sizing dictionary designs/fdota_sg13g2/sizing.tcl holds the length and finger count of every device. Every finger is 2 um wide, the unit finger width of the SG13G2 kit description. The table gives each group's current twice, as the sizing sets it in whole units of ibias and as the predictor's operating point at tt gives it, the point from which ``bin/ronotasizer compare sg13g2`` takes its figures.

.. list-table:: Device groups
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
     - 2
     - 36 each
     - 6 each
     - 6.39 each
     - 288
   * - tail
     - M0
     - 4
     - 24
     - 12
     - 12.78
     - 192
   * - src
     - M3A, M4A
     - 6
     - 8 each
     - 4 each
     - 4.61 each
     - 192
   * - srcctl
     - M3B, M4B
     - 4
     - 8 each
     - 4 each
     - 4.07 each
     - 128
   * - pcas
     - M5, M6
     - 0.5
     - 4 each
     - 2 each
     - 2.28 each
     - 8
   * - ncas
     - M7, M8
     - 0.5
     - 2 each
     - 2 each
     - 2.28 each
     - 4
   * - sink
     - M9, M10
     - 6
     - 2 each
     - 2 each
     - 2.28 each
     - 48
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
     - 1 to 4.74
     - 234
   * - comp
     - MC1, MC2
     - 4
     - 14 each
     - none
     - none
     - 224

The total gate area is 1462 um2, as ``bin/ronotasizer area sg13g2`` prints, of which the output capacitors take 224 um2. The vpc stack carries 1 uA (MB6, MB7, MB8) and the vnc stack 4 uA (MB9, MB10, MB11) by the sizing, and 1.14 and 4.74 uA by the predictor.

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

The figures below were measured by ``signoff run signoff/fdota_sg13g2.toml`` (signoff 1.6c), run by ``make signoff KIT=sg13g2``, on the extracted layout built at commit aefe477. That commit holds the sizing, schematics, kit description and layout procedures of commit 11021f1, and the verdict of the run was SIGNOFF PASS. Extraction is capacitive only, signoff's default for a cell. The limits of the locked rows are in signoff/fdota_sg13g2.limits.toml, and those of the project's rows in signoff/fdota_sg13g2.toml.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - unit
   * - gain
     - 64.49
     - 60.62
     - 64.96
     - dB
   * - ugbw
     - 10.08
     - 7.59
     - 12.94
     - MHz
   * - phase_margin
     - 75.91
     - 76.60
     - 75.34
     - deg
   * - noise
     - 74.76
     - 99.69
     - 58.06
     - nV/rtHz
   * - cm_error
     - 2.20
     - 3.46
     - 5.26
     - mV
   * - supply_current
     - 30.68
     - 29.95
     - 32.12
     - uA

Over the 20 mismatch samples at tt the gain lies between 64.02 and 64.92 dB and the common-mode error between 0.27 and 9.79 mV. The area row, a stretch row, is missed. The cell's bounding box is 97.66 um by 39.66 um, 3873.2 um2 against 3000 um2, which is 873.2 um2 or 29 % above the row.

.. list-table:: Rows of the project
   :header-rows: 1

   * - row
     - bench
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - cm_phase_margin (deg)
     - cmloop
     - 65.61
     - 65.24
     - 64.43
     - at least 60
   * - startup
     - startup
     - 1
     - 1
     - 1
     - at least 1
   * - settle (us)
     - startup
     - 5.70
     - 6.35
     - 5.20
     - at most 50
   * - cm_error_swing (mV)
     - swing
     - 2.01
     - 4.16
     - 5.52
     - at most 20
   * - gain_swing (dB)
     - swing
     - 63.82
     - 57.69
     - 64.26
     - at least 50
   * - phase_margin_swing (deg)
     - swing
     - 75.86
     - 76.59
     - 75.31
     - at least 60

The swing rows give the worse of the two ends of the range, from the same run. The two ends agree within 0.01 mV, 0.01 dB and 0.01 degrees at every corner. At the ends of the range the phase margin lies within 0.05 degrees of that of the phase_margin row, and the gain is 0.67 dB lower at tt, 2.94 dB lower at ss_hot and 0.70 dB lower at ff_cold. The project's rows and their limits are those of the SKY130 block, for the reasons given in fdota on SKY130, section Results.

Every row also ran at the four corner crossings on the extracted layout of commit 11021f1 and was met (SG13G2 fdota at the corner crossings). Most rows come closer to their limits at a crossing than at any corner. The closest is the common-mode loop's phase margin, 60.47 degrees at ss_hot_low_rc against 64.43 degrees at ff_cold. The gain falls to 57.16 dB at ff_hot_low, and to 54.71 dB there with the outputs apart, and the common-mode error rises to 7.08 mV at ff_cold_high_rc. The noise at ss_hot_low_rc, 99.70 nV/rtHz, is that of ss_hot.

Response of the extracted layout
--------------------------------

``make extracted KIT=sg13g2`` has ``signoff extract`` extract the layout, with capacitance only as in the sign-off, and runs the project's ac and noise benches on that netlist at tt with sweeps of their own, 1 Hz to 1 GHz and 1 Hz to 10 MHz (``bin/ronotasizer extracted sg13g2``). The plots below are its output at commit aefe477, byte for byte those committed with the block at commit 11021f1, and CI builds them again for the sign-off's rebuilt check. The tables behind them are written to build/compare/sg13g2/.

.. image:: fdota_sg13g2/bode_gain.svg
.. image:: fdota_sg13g2/bode_phase.svg
.. image:: fdota_sg13g2/noise.svg

The gain at 10 Hz is 64.49 dB, as in the sign-off's table. The input-referred noise is 74.8 nV/rtHz at 1 kHz, 28.6 nV/rtHz at 10 kHz, 18.5 nV/rtHz at 100 kHz and 17.3 nV/rtHz at 10 MHz. Flicker noise dominates below about 17 kHz, where the density is the square root of two times its value at 10 MHz.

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

The sizes come from ``make sizing KIT=sg13g2``, which runs ``bin/ronotasizer size signoff/fdota_sg13g2.limits.toml -config signoff/fdota_sg13g2.toml`` (Sizer). At commit 7e189a5 its first round met every row in its own model and on the extracted layout, so it raised no guard band and needed no second round (Sizer, section Sized SG13G2 block). Commit 11021f1 holds its result. designs/fdota_sg13g2/predicted.tsv holds the model's figure, the guard band and the figure of signoff sim on the extracted layout for every row and corner, and CI writes it again. The kit description gives the sizer its own choices of lengths, densities and stack currents for SG13G2 (Sizer, section Variables).

The model takes each corner's passives, the degeneration resistor at the corner's resistor section and temperature. The rows closest to their limits are the noise at ss_hot, 99.69 nV/rtHz on the layout against 100 where the model read 96.81, and the phase margin of the common-mode loop. The model held that margin at 60.27 to 61.77 degrees, and the output capacitors' 14 fingers are the least that hold it at every corner. The layout gives 64.43 to 65.61 degrees. The differential loop's phase margin, at least 72.2 degrees by the model, binds nothing.

Layout
------

``bin/ronotasizer layout sg13g2`` draws the cell with the kit's Magic device generators into build/sg13g2/fdota.gds and prints its size from the same placement model. Run by ``make signoff KIT=sg13g2`` at commit aefe477, it printed a width of 97.660 um, a height of 39.660 um and an area of 3873.20 um2, which equals the area that signoff's LVS reported for the cell in that sign-off. The layout procedures are those of the SKY130 block (fdota on SKY130, section Layout), with the SG13G2 kit description's layers and rules.

The cell has five NMOS rows, the two rows of the input pair and four PMOS rows. The NMOS rows and the pair each have a p-tap ring to vss, and the PMOS rows share one n-well with an n-tap ring to vdd. Outside the input pair the two halves of the signal path are mirror images about the cell's vertical centre line, the f1 half holding M3A, M3B, M5, M7, M9 and MC1 with the CMFB side that senses outn, and the f2 half their mirror images. A device that serves both halves puts half of its fingers into each half, and an odd finger sits on the centre line.

The input pair is a two-row common-centroid array, ABBA over BAAB in units of nine fingers, with a one-finger dummy at each end of each row and its own p-tap guard ring. Its wiring has the same symmetry as on SKY130. In the capacitive extraction of ``make extracted KIT=sg13g2`` at commit aefe477, f1 carries 91.30 fF and f2 91.82 fF, 0.6 % apart, and outp and outn 67.45 and 67.10 fF, 0.5 % apart, each net summed as in SKY130 fdota with wire resistance, section Wiring of the signal nets.

The output capacitors are drawn as transistors in two NMOS rows, six fingers of MC1 in one and eight in the next, with MC2 as their mirror image. R1 and R2 each lie in one NMOS row as a single straight segment of 30 um, mirrored about the centre line. SG13G2's contacts go straight to Metal1, where SKY130's pass through its local interconnect, so the taps and the device generators' contacts end on Metal1. Magic writes rhigh without its EXTBlock and nSD layers, and the layout adds them to the GDS. Wires run on Metal1 and Metal2 within rows and on vertical Metal3 spines between rows, and nothing is drawn above Metal3. Every port is labelled on metal in the top cell, as are the inner nets tail, f1, f2, s1, s2, cmc and cmo. signoff 1.6c passed its drc, lvs and pex checks on this layout in the sign-off run, and its LVS matched 38 devices and 8 ports. Its drc check ran no density and no antenna rules, as the run's notes say.

The drawn area is above the stretch row of 3000 um2 although the gate area, 1462 um2, is below it, because the rows leave about three fifths of the cell to taps, rings, spacing and routing.

Weaknesses
----------

- The noise at ss_hot is 99.69 nV/rtHz, 0.3 % below its limit, and 99.70 nV/rtHz at the crossing ss_hot_low_rc. The model read it 3 % low and, having met the row, raised no guard band.
- The sizer's supply current model reads 28 uA at every corner, each branch at its nominal current in units of ibias, where the layout draws 30.68, 29.95 and 32.12 uA. The mirrors carry more than their nominal share, the tail 12.78 uA for 12 and each fixed source 4.61 uA for 4 by the predictor at tt. The predictor reads the supply within 0.5 % of the layout (runs/compare_sg13g2/compare.tsv).
- The model reads the gain 2.13, 1.79 and 4.95 dB above the layout at tt, ss_hot and ff_cold, and the gain with the outputs apart 3.14 dB above it at ss_hot. It reads the common-mode error 3.02 and 3.39 mV where the layout gives 3.46 and 5.26 mV at ss_hot and ff_cold. Neither binds. The gain keeps at least 4.7 dB to its limit at every corner and crossing, and the common-mode error at least 10.2 mV over the mismatch samples.
- The common-mode loop's phase margin is 60.47 degrees at the crossing ss_hot_low_rc, which CI does not run.
- vcm keeps 8 mV to the lower edge of its window at the sizer's cold crossing (ss, -40 C, 1.08 V) by the sizer's model, which holds every stack at PSP's saturation voltage with no margin. By the predictor at tt, M3A sits 13 mV above its saturation voltage.
- The MOS output capacitors take 224 um2 of the 1462 um2 of gate area. MiM capacitors would take none, but cap_cmim of the generator's largest side is too small at bcs for the common-mode loop in the sizer's model.
- The drawn area, 3873.2 um2, is 873.2 um2 above the stretch row of 3000 um2.
- The mirrored sources and sinks, M3A and M4A, M3B and M4B, and M9 and M10, lie in opposite halves, so a process gradient across the cell adds to their mismatch, which only the input pair's array cancels.
- CI extracts capacitance only, and no run with wire resistance has been made on this block.
