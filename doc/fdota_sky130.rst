fdota on SKY130
===============

fdota is a fully differential folded-cascode OTA with an NMOS input pair and common-mode feedback, drawn with nfet_01v8 and pfet_01v8 at 1.8 V. It is the input stage of a differential transimpedance front end. This datasheet describes the block that ``ronotasizer size`` chose from the locked table at commit a3b9f90 (Sizer), and gives the figures that signoff measured on its extracted layout. The block that it replaces, sized at commit eafc498, is described by this file as it stood at commit 8fb0760, and its figures are kept there for comparison.

Design
------

The input pair M1 and M2 is biased by the tail M0. Its drain currents fold at the nodes f1 and f2 into the PMOS cascodes M5 and M6, which feed the outputs. The NMOS cascodes M7 and M8 and the sinks M9 and M10 carry the folded current down to vss. Each PMOS source at a folding node is split into a long fixed part (M3A, M4A) for low flicker noise and a short controlled part (M3B, M4B) that the common-mode feedback drives.

The CMFB has two NMOS pairs. M11 and M12 compare outp with vcm, and M13 and M14 compare outn with vcm. Each transistor of a pair has its own tail (M15A, M15B, M16A, M16B), and a high_po resistor (R1, R2) joins the two sources of a pair, so that each pair stays linear while the outputs are apart. The vcm-side drains meet in the PMOS diode M17, whose gate drives M3B and M4B. The output-side drains meet in the diode M18, which keeps both sides of the pairs alike. When the output common mode rises, less current flows on the vcm side, M3B and M4B carry less, and the outputs fall.

R1 and R2 are each 109 um of sky130_fd_pr__res_high_po_0p35, 0.35 um wide. By the resistor model of the SKY130 kit description, a fit to ngspice runs of the PDK's model, each is 109.4 kOhm at tt and 27 C, 132.2 kOhm at ss_hot, where the library's high resistor corner meets 125 C, and 90.6 kOhm at ff_cold, where its low resistor corner meets -40 C. The test sizer-5.8.1 compares the model with ngspice at the passives and temperatures of ss_hot and ff_cold.

The output capacitors MC1 and MC2 are MiM capacitors of the kit, sky130_fd_pr__cap_mim_m3_2 between metal 4 and metal 5, each 28 um by 28 um and drawn over the transistors. Each has its top plate at its output and its bottom plate at vss. By ``::ronotasizer::sizing::mim_capacitance`` each is 1.58 pF at the typical capacitor corner of tt, 1.78 pF at the high corner of ss_hot and 1.40 pF at the low corner of ff_cold, and the test sizer-5.8 compares that capacitance with ngspice at all three. The capacitors are needed because the input pair, sized for flicker noise, has about 0.6 pF of drain-gate capacitance at tt by the device tables, whose feed-forward current puts a right-half-plane zero near the unity-gain frequency when the load is only 1 pF.

All bias currents come from the reference current sunk at ibias by the diode MB1. MB2 and the diode MB3 set vpb for the fixed sources. MB4 and the diode MB5 set nb for the sinks. The cascode gate voltages come from two stacks whose lower device runs in triode: MB7 and the diode MB8 set vpc, fed by MB6, and MB10 and the diode MB11 set vnc, fed by MB9.

The sizing dictionary designs/fdota_sky130/sizing.tcl holds the length and finger count of every device. Every finger is 4 um wide, the unit finger width of the SKY130 kit description.

.. list-table:: Device groups of the sizing of commit a3b9f90
   :header-rows: 1

   * - group
     - devices
     - L (um)
     - fingers
     - current (uA)
     - gate area (um2)
   * - in
     - M1, M2
     - 4
     - 24 each
     - 6 each
     - 768
   * - tail
     - M0
     - 2
     - 12
     - 12
     - 96
   * - src
     - M3A, M4A
     - 8
     - 3 each
     - 3 each
     - 192
   * - srcctl
     - M3B, M4B
     - 4
     - 5 each
     - 5 each
     - 160
   * - pcas
     - M5, M6
     - 0.5
     - 4 each
     - 2 each
     - 16
   * - ncas
     - M7, M8
     - 1
     - 4 each
     - 2 each
     - 32
   * - sink
     - M9, M10
     - 8
     - 2 each
     - 2 each
     - 128
   * - cmfb, cmtail, cmload
     - M11 to M18
     - 0.5, 2, 4
     - 2, 1, 2 each
     - 1, 1, 2 each
     - 112
   * - bias
     - MB1 to MB11
     - 0.5 to 16
     - 1 to 6
     - 1 to 3
     - 308
   * - comp
     - MC1, MC2
     - MiM, 28 by 28
     - none
     - none
     - none

The currents are whole units of the 1 uA reference. The input current is 6 units, the folding current through the cascodes and sinks 2 units and the controlled current of M3B and M4B 5 units, so each fixed source carries the other 3 of the 8 units that its folding node needs. The vpc stack carries 3 uA (MB6, MB7, MB8) and the vnc stack 2 uA (MB9, MB10, MB11). The total gate area is 1812 um2, the sum of the groups above and the area that the sizing dictionary records, against 1804 um2 for the block of commit eafc498 and 4912 um2 for the hand-sized first cut. The MiM capacitors add none.

Against the block of eafc498, the PMOS cascodes M5 and M6 and their replica MB8 are 0.5 um long instead of 1 um, with twice the fingers at the same currents, the NMOS cascodes M7 and M8 and their replica MB11 are 1 um long instead of 0.5 um, and MB7 is 4 um long instead of 8 um. Every other device is as before. The shorter PMOS cascodes have more transconductance at the same current, which raises the folding-node pole, so that the phase margin holds with slow devices at -40 C and the low capacitor corner (section Results) without larger output capacitors. Two MiM capacitors of 29 um a side would not fit over the transistors by the sizer's rule (Sizer, section Variables).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.8 V nominal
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

The benches set vcm to 0.565 of vdd, 1.017 V at 1.8 V, the sizer's choice in the middle of the window that headroom leaves at every corner and at its two crossings, and supply 1 uA into ibias from vdd. The differential output range is plus and minus 0.2 V, that is, each output within 0.1 V of vcm. Over that range the CMFB pairs stay unsteered and the project rows cm_error_swing, gain_swing and phase_margin_swing hold. At its ends the current through each degeneration resistor leaves each CMFB device at least 30 % of its tail current by the sizer's model.

Results
-------

The figures below were measured by ``signoff run signoff/fdota_sky130.toml`` (signoff 1.6c), which the CI script ``.ci/run`` ran on the extracted layout of commit a3b9f90, in a fresh clone on two cores with an empty HOME. Extraction is capacitive only, signoff's default for a cell. The verdict of that run was SIGNOFF PASS. The lock, drc, lvs, pex, rebuilt, spec and faults checks passed, the spec check with 15 of its 15 items, and the lef and goals checks did not apply. The limits of the locked rows are in signoff/fdota_sky130.limits.toml, and those of the project's rows in signoff/fdota_sky130.toml.

.. list-table:: Rows of the specification, sign-off of commit a3b9f90
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - unit
   * - gain
     - 82.23
     - 80.08
     - 82.96
     - dB
   * - ugbw
     - 7.47
     - 5.54
     - 9.56
     - MHz
   * - phase_margin
     - 64.63
     - 67.64
     - 62.08
     - deg
   * - noise
     - 85.16
     - 98.05
     - 78.22
     - nV/rtHz
   * - cm_error
     - 0.66
     - 0.78
     - 0.36
     - mV
   * - supply_current
     - 27.37
     - 27.45
     - 27.44
     - uA

The row closest to its limit is the noise at ss_hot, 98.05 nV/rtHz against at most 100, 2.0 % below the limit. The phase margin is least at ff_cold, 62.08 degrees, where the block of eafc498 had 60.77 degrees. The gain is 3.8 to 4.9 dB lower than that block's at the three corners and keeps at least 30 dB to its limit.

Over the 20 mismatch samples at tt, from the same run, the gain lies between 81.62 and 82.82 dB and the common-mode error between 0.04 and 11.71 mV, against at least 50 dB and at most 20 mV. The block of eafc498 reached 13.41 mV in its worst sample.

The stretch row area, at most 3000 um2, is unmet. The cell's bounding box is 116.22 um by 33.035 um, 3839.3 um2, down from 3887.7 um2 for the block of eafc498 and 8016.3 um2 for the first cut.

.. list-table:: Rows of the project, sign-off of commit a3b9f90
   :header-rows: 1

   * - row
     - bench
     - tt
     - ss_hot
     - ff_cold
     - limit
   * - cm_phase_margin (deg)
     - cmloop
     - 63.73
     - 66.37
     - 61.60
     - at least 60
   * - startup
     - startup
     - 1
     - 1
     - 1
     - at least 1
   * - settle (us)
     - startup
     - 13.81
     - 14.72
     - 12.89
     - at most 50
   * - cm_error_swing (mV)
     - swing
     - 1.00
     - 1.06
     - 0.71
     - at most 20
   * - gain_swing (dB)
     - swing
     - 82.10
     - 79.50
     - 82.89
     - at least 50
   * - phase_margin_swing (deg)
     - swing
     - 64.63
     - 67.65
     - 62.08
     - at least 60

The swing rows give the worse of the two ends of the range, from the same run. At each corner the phase margin at the ends of the range lies within 0.02 degrees of that of the phase_margin row. The common-mode loop's phase margin is least at ff_cold, 61.60 degrees, where the block of eafc498 had 61.10 degrees.

The limits of the project's rows are chosen as follows. The common-mode loop needs the same 60 degrees as the differential loop, because a common-mode step at the inputs of the front end excites it as directly. startup is a pass flag. settle allows 50 us, five times the supply ramp of 10 us, which is short against the millisecond time scale of a femtoampere measurement and long enough to catch a loop that rings or creeps. cm_error_swing and gain_swing carry the specification's own cm_error and gain limits to the ends of the differential output range, as the second review asked (Design review findings, section Findings of the second review), and phase_margin_swing carries its phase_margin limit there in the same way.

Every row also ran at ten corner crossings, with ``signoff run signoff/fdota_sky130_crossings.toml --only spec`` (signoff 1.6c) on the same build (SKY130 fdota at the corner crossings, which gives the figures of each crossing). They pair ss devices with the low resistor and capacitor corners and ff devices with the high ones at both temperature extremes and both supply extremes, besides ss devices cold with the high passives and ff devices hot with the low ones. One row is missed there. The common-mode loop's phase margin is 59.84 degrees against at least 60 at ss devices, 125 C and 1.98 V with the low passives (ss_hot_high_vdd_low_rc), and the verdict of that run was SIGNOFF FAIL on that row, which stands on signoff/pending. The sizer holds that row at the table's corners only (Sizer, section Row models). Every other row was met at every crossing. The differential loop's least phase margin at the crossings is 61.19 degrees at ss devices, -40 C and 1.62 V with the low passives (ss_cold_low_rc), where the sizer holds it, and the noise at ss_hot_low_rc, 98.04 nV/rtHz, is that of ss_hot.

Response of the extracted layout
--------------------------------

``make extracted`` has ``signoff extract`` extract the layout, with capacitance only as in the sign-off, and runs the project's ac and noise benches on that netlist at tt with sweeps of their own, 1 Hz to 1 GHz and 1 Hz to 10 MHz (``bin/ronotasizer extracted sky130``). The plots below are its output in the CI run of commit a3b9f90, whose extracted netlist of the cell is the one that the sign-off simulated, and CI builds them again for the sign-off's rebuilt check. The tables behind them are written to build/compare/sky130/.

.. image:: fdota_sky130/bode_gain.svg
.. image:: fdota_sky130/bode_phase.svg
.. image:: fdota_sky130/noise.svg

The gain at 10 Hz is 82.23 dB, as in the sign-off's table. The input-referred noise is 85.2 nV/rtHz at 1 kHz, 39.6 nV/rtHz at 10 kHz, 27.9 nV/rtHz at 100 kHz and 24.7 nV/rtHz at 10 MHz. Flicker noise dominates below about 17 kHz, where the density is the square root of two times its value at 10 MHz.

Benches
-------

Each bench is an xschem testbench written by ``bin/ronotasizer schematic sky130`` and netlisted into build/sky130/. Every bench feeds the cell from {vdd} and loads each output with {cload}.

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

cmloop does not break the loop, because the loop runs inside the cell and no bench can cut it without an ideal element in the cell. It takes the closed-loop response H from vcm to the output common mode, which is T/(1+T) for the loop gain T since vcm enters the CMFB pairs exactly as the output common mode does, and computes T = H/(1-H). A second simulation checks the method: runs/cmloop_sky130/run.tcl breaks the loop at the gates of M3B and M4B in a copy of the netlisted bench and measures it with Middlebrook's voltage and current injection. At tt on the schematic of commit ea8204c the two give 0.680 and 0.729 MHz of crossover and 78.5 and 78.8 degrees of margin, as the report of that script gives them. The closed-loop figure is 7 % lower in frequency because the vcm path through the gates of M12 and M14 is not quite the sensing path. The check was not repeated on the block of a3b9f90.

The swing bench puts a DC source of vdiff/2 in series with each feedback inductor, one with each sign, so that the outputs sit at vcm plus and minus vdiff/2 while the input common mode stays at the output common mode.

Sizing
------

The sizes come from ``make sizing``, which runs ``bin/ronotasizer size signoff/fdota_sky130.limits.toml -config signoff/fdota_sky130.toml`` (Sizer). At commit a3b9f90 its first round met every row in its own model and on the extracted layout, so it raised no guard band and needed no second round. The CI run of that commit sized the block again and wrote the same sizing dictionary and predicted.tsv, as the sign-off's rebuilt check found. designs/fdota_sky130/predicted.tsv holds the model's figure, the guard band and the figure of signoff sim on the extracted layout for every row and corner, and CI writes it again. The sizer's table of figures per row is in Sizer, section Sized SKY130 block.

The model takes each corner's passives, the degeneration resistor at the corner's resistor corner and temperature and the MiM capacitors at its capacitor corner, and holds phase_margin and phase_margin_swing also at its two crossings with the low capacitor corner (Sizer, section Row models). The capacitors' side of 28 um is the least that holds the phase margin rows. With 27 um the model gives 59.54 degrees for phase_margin at ss devices, -40 C and 1.62 V with the low capacitor corner and 59.56 degrees for cm_phase_margin at ff_cold, and with 28 um 60.68 and 60.60 degrees (runs/phase_margin_model/sky130.txt, which runs/phase_margin_model/run.tcl writes from the committed sizing). The rows closest to their limits on the layout are the noise at ss_hot, 98.05 nV/rtHz against 100, the common-mode loop's phase margin at ff_cold, 61.60 degrees, and the phase margin there, 62.08 degrees. The common-mode error over mismatch is 18.82 mV by the model against 20, its cm_error of 0.53 mV at tt plus four times a sigma of 4.57 mV, and 11.71 mV in the worst of the layout's 20 samples. The hand calculation of the first cut is in the history of this file.

Layout
------

``bin/ronotasizer layout sky130`` draws the cell with the kit's Magic device generators into build/sky130/fdota.gds and prints its size from the same placement model. With ``-out FOLDER -sizing FILE`` it draws another sizing into FOLDER. All PMOS devices share one n-well with n-tap rings to vdd.

Outside the input pair, the two halves of the signal path are mirror images about the cell's vertical centre line, so that f1 and f2, outn and outp, and s1 and s2 see the same wiring. The f1 half holds M3A, M3B, M5, M7 and M9, and of the CMFB the side that senses outn, which is M13, M14, R2, M16A and M16B. The f2 half holds their mirror images. Each unit of a device in one half has a unit of its mirror image at the mirror position in the same row, with source and drain strips and resistor ends mirrored. The two nets of each mirrored pair run on metal 3 spines at mirror positions and share a metal 2 track height in each row where their tracks do not overlap. A device that serves both halves, such as M0, M17, M18 and the bias devices, puts half of its fingers into each half, and an odd finger sits on the centre line. Within a half, a device is interdigitated finger by finger with the other devices of its type, gate net and length, and a device that is alone there is drawn as one unit of all its fingers.

The input pair is a two-row common-centroid array, ABBA over BAAB in units of six fingers, with a one-finger dummy at each end of each row and its own p-tap guard ring. The array sits on the centre line, and the mirror image of each row is the other row with M1 and M2 exchanged. The wiring has the same symmetry. The spines of f1 and f2 lie at mirror positions, and each net of the upper row runs on the metal 2 track height of its image net in the lower row, so that the drain tracks of M1 in one row are the mirror image of those of M2 in the other. In the capacitive extraction of the sign-off of the CI run of commit a3b9f90, f1 carries 77.77 fF of wiring and f2 77.84 fF, less than 0.1 % apart, and outp and outn 87.01 fF each, each net summed as in SKY130 fdota with wire resistance, section Wiring of the signal nets. The resistors are folded into five series segments within one row. Wires run on metal 1 and metal 2 within rows and on vertical metal 3 spines between rows, and every port is labelled on metal in the top cell, as are the inner nets tail, f1, f2, s1, s2, cmc and cmo.

The output capacitors take no place in the rows. The generator's cap_mim_m3_2 cells lie over the devices on metal 4 and metal 5, which the routing leaves free, MC1 over the f1 half and MC2 as its mirror image. Each lies beside the spine of its output, and its top plate reaches over that spine on metal 5 and drops to it through via 4, a metal 4 island clear of both bottom plates, and via 3. The bottom plate takes stacks of via 3 and via 2 down to the vss tracks of the rows under its contact edge. Both capacitors with their contacts lie within the transistors' outline, so the outline does not grow for them. A capacitor that stuck out would widen the outline on both sides alike. signoff 1.6c passed its drc, lvs and pex checks on this layout in the sign-off of the CI run of commit a3b9f90.

The printed area, 3839.3 um2 for a cell 116.22 um wide and 33.035 um high, equals the area that signoff's LVS reports for the cell. The drawn area misses the stretch row of 3000 um2 although the gate area, 1812 um2, is below it, because the rows of the placement leave about half the cell to taps, rings, spacing and routing. A sizing whose output capacitors are MOS capacitors, as the sizer chooses where two MiM capacitors would not fit, has them drawn as transistors in the rows.

Weaknesses
----------

- The sizer sizes to the edge of the table. On the layout the noise at ss_hot is 98.05 nV/rtHz, 2.0 % below its limit with no guard band, the common-mode loop's phase margin at ff_cold 61.60 degrees and the phase margin there 62.08 degrees. The common-mode error over mismatch is 18.82 mV by the model against 20, though the worst of the layout's 20 samples is 11.71 mV. The unity-gain frequency at ss_hot is 10.7 % above its limit.
- The common-mode loop's phase margin misses its limit at the crossing ss_hot_high_vdd_low_rc, 59.84 degrees against 60, and keeps only 0.2 degrees above it at ss_cold_high_vdd_low_rc and ss_hot_low_rc (SKY130 fdota at the corner crossings). The sizer models that row at the table's three corners only.
- The differential loop's phase margin is least at the crossing ss_cold_low_rc, 61.19 degrees, which CI does not run.
- The mirrored sources and sinks, M3A and M4A, M3B and M4B, and M9 and M10, lie in opposite halves. A process gradient across the cell therefore adds to their mismatch, which only the input pair's array cancels.
- CI extracts capacitance only. One run with wire resistance outside CI, on the layout of commit eac8329, which still had MOS output capacitors, met every row, with the worst gain, unity-gain frequency, phase margin, noise and supply current within 0.1 % of those with capacitance only (SKY130 fdota with wire resistance), but it takes 34 times as long, so CI does not repeat it. It was not run on the block of a3b9f90.
