Sizer
=====

``ronotasizer size LIMITS`` returns the sizes of fdota with the least total gate area that meets every row of a limits table at every corner of it. It reads the rows, limits, corners and cload of the table that it is given, so a table of the same form with other numbers gives another block. With ``-config CONFIG``, a signoff configuration that includes that table, it also holds the project's own rows of the configuration that it has a model for, and checks each result on the extracted layout with the project's benches. It writes sizing.tcl and predicted.tsv into its output folder, build/KIT/sizer/ unless ``-out`` names another. ``make sizing`` runs it on the locked SKY130 table with signoff/fdota_sky130.toml, and ``make designs`` copies the result into designs/fdota_sky130/.

Variables
---------

Every bias current is a whole number of units of ibias (1 uA). A group's density is its fingers per unit of current, and a mirror shares it with its reference, so that the ratio of finger counts is the ratio of currents at equal gate voltage. The cascode replicas MB8 and MB11 carry the cascodes' density, so the cascodes' sources sit where the middle of their bias stacks does, and the stacks' triode devices MB7 and MB10 set the drain voltages of the sources and sinks. The choices are those of ``::ronotasizer::sizer::choices``, and a kit description may replace the choices of any group with its own under its key choices. The table below gives SKY130's.

.. list-table::
   :header-rows: 1

   * - variable
     - devices
     - choices
   * - input, folding and controlled currents
     - M0 carries twice the input current; M9 and M10 the folding current; M3B and M4B the controlled current
     - 4, 6, 8; 2, 4, 6; 2, 4 units
   * - in: L, density
     - M1, M2
     - 1, 2, 4 um; 2, 3, 4, 6 fingers a unit
   * - tail: L, density
     - M0, M15A to M16B, MB1, MB2, MB6
     - 2, 4, 8 um; 1, 2
   * - src: L
     - M3A, M4A, MB3, MB4, MB9
     - 8, 12, 16, 20 um, 1 finger a unit
   * - srcctl: L, density
     - M3B, M4B, M17, M18
     - 1, 2, 4 um; 1, 2
   * - pcas and ncas: L, density
     - M5, M6, MB8; M7, M8, MB11
     - 0.5, 1 um; 1, 2
   * - sink: L
     - M9, M10, MB5
     - 8, 12, 16, 20 um, 1 finger a unit
   * - pstack and nstack: L, current
     - MB7 fed by MB6; MB10 fed by MB9
     - 4 to 20 um, one finger; 1, 2, 3 units
   * - cmfb: L, fingers; cmdeg: L
     - M11 to M14; R1, R2
     - 0.5, 1 um; 1, 2, 4; 55, 109, 218 um of high_po
   * - comp: MiM side, or MOS fingers
     - MC1, MC2
     - the least square MiM capacitor, 2 to 30 um a side in 1 um steps, that holds the phase margin rows and fits over the transistors; otherwise the least MOS capacitor of 1 to 64 fingers at L = 4 um
   * - vcm
     - the benches' vcm fraction
     - the middle of the window that headroom leaves at every corner

SG13G2's tables reach 10 um, so its description takes lengths of 4, 6 and 10 um for the sources, sinks and stacks and 2, 4 and 6 um for the tail, and 15, 30 and 60 um of rhigh for the degeneration. Its sources, sinks and cascodes may also run at two fingers a unit, and its stacks at up to 4 units, because the 1.08 V corners leave the cascode bias little room. A grid with four fingers a unit in every mirror and stacks of up to 6 units passed the bound of 10,000 candidates without an end.

Where the kit describes a MiM capacitor, the output capacitors are MiM capacitors drawn over the transistors (sky130_fd_pr__cap_mim_m3_2 on SKY130, between metal4 and metal5, above the routing). They add no gate area. Two of them fit when their sides, each with the 2 um that the plate around it and the space to the next take, cover no more than the gate area of the other transistors, which the drawn outline always exceeds. A candidate whose capacitors would not fit takes MOS capacitors at L = 4 um instead. The MiM capacitance is the PDK's capacitance per um2 over each side plus a width of its own, 2 fF/um2 and 0.15 um at the typical corner, 2.23 fF/um2 and 0.245 um at the high one and 1.78 fF/um2 and 0.055 um at the low one. sizer-5.8 compares it with ngspice runs of the kit's model at the three corners.

Row models
----------

The sizer evaluates a candidate at every corner of the table, and holds headroom also at the two crossings, slow devices at the coldest and fast devices at the hottest temperature of the table, both at its lowest supply. Each device is looked up at its current per finger and the drain voltage that its stack gives it, with the body effect on VGS where its source is above its body.

.. list-table::
   :header-rows: 1

   * - row
     - model
   * - gain, gain_mismatch
     - gm of M1 times the parallel output resistance of the cascoded branches, M5 over M1, M3A and M3B and M7 over M9
   * - gain_swing
     - the same with one output at vcm + 0.1 V and the other at vcm - 0.1 V, the mean of the two sides' resistances
   * - ugbw
     - gm of M1 over 2 pi times the output load: cload, the capacitor, the cascodes' drains with their junctions, the CMFB gate and the kit's wiring estimate
   * - phase_margin, phase_margin_swing
     - 90 degrees less the phases of the folding-node pole, gm of M5 over the drains and junctions of M1, M3A and M3B with M5's gate and source junction and the kit's wiring estimate, and of the right-half-plane zero at gm_in / Cdg of M1
   * - noise
     - the noise model at 1 kHz: M1, M3A, M3B and M9 on both sides, referred by (gm / gm_in)^2
   * - cm_error, cm_error_swing
     - the current that the folding node lacks, from each mirror device's VGS at its own drain voltage against its reference's, over the loop's transconductance 2 (gm_M3B / gm_M17) / (R + 2 / gm_M11)
   * - cm_error_mismatch
     - the cm_error model plus four sigma of the random part: the CMFB pairs' offsets, their tails through the degeneration, and each mirror device's threshold spread times its sensitivity, over the loop's transconductance
   * - supply_current
     - the reference, MB2 and MB4, both stacks, both folding nodes and the four CMFB tails
   * - cm_phase_margin
     - 90 degrees less the phases of the pole at cmc, gm of M17 over its node, and of the folding-node pole, at the loop's unity-gain frequency 2 (gm_M3B / gm_M17) / (R + 2 / gm_M11) / (2 pi C_out)
   * - headroom
     - every device that must stay saturated keeps VDS - VDSAT of at least 50 mV with the outputs at both ends of the range, the PMOS cascode with its output at vcm + 0.1 V, the NMOS cascode and the CMFB tails at vcm - 0.1 V; the CMFB inputs M11 and M13 are held at rest
   * - swing
     - the current through each degeneration resistor with the outputs 0.2 V apart leaves each CMFB device 30 % of its tail current

Each corner of the table names its passives' corner by its res and cap keys, typical where it names none, and the sizer's own crossings take those of the table's corner of the same process. The degeneration resistor R takes that corner and the corner's temperature, and the MiM capacitors that corner. On SKY130, R of the sized block's 109 um is 110 kOhm at tt, 132 kOhm at ss_hot and 91 kOhm at ff_cold; sizer-5.8.1 compares the resistor with ngspice at ss_hot's and ff_cold's passives and temperatures.

Headroom is held above the table's saturation voltage by 50 mV, or by the kit description's own headroom. SG13G2's is zero. PSP's saturation voltage lies near four thermal voltages in weak inversion. At ss_hot and about 0.25 uA per um, sg13_lv_nmos of L = 0.5 and 4 um keeps 52 and 42 % of its gm/gds at 0.5 V there, while nfet_01v8 keeps 17 and 12 % even 50 mV above BSIM4's saturation voltage. With 50 mV on SG13G2 no bias stack leaves a vcm window at ss_hot or at the hot crossing: with the signal path at its lowest current densities, the best NMOS stack needs vcm above 0.61 V at ss_hot and the best PMOS stack allows at most 0.49 V. With no margin the window there is 0.48 to 0.58 V (runs/headroom_sg13g2/run.tcl, whose report is beside it).

A figure that a row has no model for ends the sizer with an error naming the row, before anything is written. The rows startup and settle of the configuration are judged by the benches alone.

Search and bound
----------------

The first stage takes every choice of the three currents and the input pair and discards those whose input pair alone misses the supply current, the unity-gain frequency with no capacitor, the noise or the phase margin that the zero leaves at the least unity-gain frequency, at any corner. It fixes nothing. When no choice survives, the sizer ends with the rows that removed choices, how many each removed and the best figure that any choice reached, and writes nothing.

The branch-and-bound then takes the signal groups src, srcctl, sink, pcas and ncas in turn, least area first. A branch is cut when its area bound, the area chosen so far and the least option of every group still open, passes the best area found, or when its nominal noise, phase margin or gain, from rows at fixed fractions of the supply, misses a row. At the end of a branch the bias groups (pstack, nstack, cmfb with cmdeg, and tail) are completed: each option's bounds on vcm are computed once and kept, options that break a stack's headroom on their own are dropped, and every combination whose vcm window is at least a hundredth of the supply wide and whose random common-mode error fits the mismatch row is judged, least area first, at most ten of them. Judging a candidate finds vcm from its headroom at two vcm fractions, the least capacitor that holds the phase margin rows, and every row at every corner. Before the branch-and-bound, a dive into the ten branches with the most current finds a first candidate, so that the area bound prunes from the start.

The count of judged candidates is bounded at 10,000, about two minutes on one core at the 12 to 13 ms a candidate measured on the SKY130 table (Sizer run on the locked SKY130 table), and the sizer stops with an error naming the bound when it would pass it. Equal areas, within a thousandth of a square micrometre, go to the larger worst margin over every row and corner, and then to the candidate that sorts first, so the order of the grid does not decide.

Guard bands
-----------

With a configuration, each round sizes, writes the sizing, draws the schematic, the netlists and the layout into build/KIT/, and runs ``signoff sim`` on the extracted layout for every bench that a sized row reads, at every corner, with 20 mismatch samples where a mismatch row reads the bench. A row that misses at any corner raises its guard band by what the model overstated there plus 5 % of its limit, and the next round sizes against the limit less the guard band. After four rounds with a row still missing, the sizer ends with an error and writes nothing. predicted.tsv holds, for every row and corner, the model's figure, the guard band and the figure of the last round's simulation.

Sized SKY130 block
------------------

``make sizing`` at commit f92760e gave 1974 um2 of gate area, against 4912 um2 for the hand-sized first cut, in one round: its block met every row on the extracted layout, so no guard band was raised. The output capacitors are 28 um by 28 um MiM capacitors over the transistors. The search took 62.6 s and 4,777 candidates on one core, about 13 ms a candidate, with the test suite running on the same cores. The table gives, for every row and corner, the sizer's model, the guard band, ``signoff sim --schematic`` on the sized schematic, and signoff sim on the extracted layout in the sizer's round, which the sign-off of commit f92760e gave again. The schematic's mismatch figures are the worst of its first 20 samples, from the 20-sample ac run and the first 20 of a 300-sample op run, whose seeds are those of a 20-sample run.

.. list-table:: Sized block, every row at every corner
   :header-rows: 1

   * - row
     - corner
     - model
     - guard band
     - schematic
     - extracted
     - limit
   * - gain
     - tt
     - 78.55
     - 0
     - 79.57
     - 79.57
     - at least 50
   * - gain
     - ss_hot
     - 77.15
     - 0
     - 77.85
     - 77.77
     - at least 50
   * - gain
     - ff_cold
     - 78.25
     - 0
     - 79.92
     - 80.03
     - at least 50
   * - ugbw
     - tt
     - 7.666
     - 0
     - 7.761
     - 7.365
     - at least 5
   * - ugbw
     - ss_hot
     - 5.623
     - 0
     - 5.781
     - 5.478
     - at least 5
   * - ugbw
     - ff_cold
     - 9.858
     - 0
     - 9.822
     - 9.387
     - at least 5
   * - phase_margin
     - tt
     - 63.57
     - 0
     - 69.99
     - 64.34
     - at least 60
   * - phase_margin
     - ss_hot
     - 67.03
     - 0
     - 72.99
     - 67.45
     - at least 60
   * - phase_margin
     - ff_cold
     - 60.4
     - 0
     - 66.81
     - 61.48
     - at least 60
   * - noise
     - tt
     - 84.86
     - 0
     - 84.59
     - 84.59
     - at most 100
   * - noise
     - ss_hot
     - 98.18
     - 0
     - 97.19
     - 97.31
     - at most 100
   * - noise
     - ff_cold
     - 77.22
     - 0
     - 77.85
     - 77.73
     - at most 100
   * - cm_error
     - tt
     - 0.4743
     - 0
     - 0.6137
     - 0.6287
     - at most 20
   * - cm_error
     - ss_hot
     - 0.8104
     - 0
     - 4.029
     - 1.217
     - at most 20
   * - cm_error
     - ff_cold
     - 0.5787
     - 0
     - 3.611
     - 0.4293
     - at most 20
   * - supply_current
     - tt
     - 28
     - 0
     - 27.39
     - 27.39
     - at most 50
   * - supply_current
     - ss_hot
     - 28
     - 0
     - 27.64
     - 27.51
     - at most 50
   * - supply_current
     - ff_cold
     - 28
     - 0
     - 27.25
     - 27.46
     - at most 50
   * - gain_mismatch
     - tt
     - 78.55
     - 0
     - 78.72
     - 79.09
     - at least 50
   * - cm_error_mismatch
     - tt
     - 19.38
     - 0
     - 17.81
     - 8.942
     - at most 20
   * - cm_phase_margin
     - tt
     - 71.48
     - 0
     - 73.75
     - 70.2
     - at least 60
   * - cm_phase_margin
     - ss_hot
     - 74.12
     - 0
     - 75.9
     - 72.19
     - at least 60
   * - cm_phase_margin
     - ff_cold
     - 69
     - 0
     - 71.8
     - 68.54
     - at least 60
   * - cm_error_swing
     - tt
     - 0.4743
     - 0
     - 0.994
     - 0.9999
     - at most 20
   * - cm_error_swing
     - ss_hot
     - 0.8104
     - 0
     - 4.564
     - 1.555
     - at most 20
   * - cm_error_swing
     - ff_cold
     - 0.5787
     - 0
     - 3.745
     - 0.1409
     - at most 20
   * - gain_swing
     - tt
     - 78.45
     - 0
     - 79.45
     - 79.44
     - at least 50
   * - gain_swing
     - ss_hot
     - 76.82
     - 0
     - 77.44
     - 77.35
     - at least 50
   * - gain_swing
     - ff_cold
     - 78.2
     - 0
     - 79.85
     - 79.96
     - at least 50
   * - phase_margin_swing
     - tt
     - 63.55
     - 0
     - 70
     - 64.35
     - at least 60
   * - phase_margin_swing
     - ss_hot
     - 66.99
     - 0
     - 73
     - 67.46
     - at least 60
   * - phase_margin_swing
     - ff_cold
     - 60.38
     - 0
     - 66.81
     - 61.49
     - at least 60

The model reads the phase margin 0.4 to 1.1 degrees below the extracted layout and the noise within 1 %. It reads the unity-gain frequency 2.6 to 5 % high, the common-mode loop's margin up to 1.9 degrees high and the gain 0.6 to 1.8 dB low. The common-mode error is the least certain figure: the systematic part is a difference of mirror errors of a few tenths of a percent, and the schematic, whose drain areas come from the schematic writer's estimate rather than the layout, gives 4.0 and 3.6 mV at ss_hot and ff_cold where the layout gives 1.2 and 0.4 mV. With the random part, four times a sigma of 4.73 mV, the model gives 19.4 mV. Over 300 samples of the schematic the spread is 5.17 mV, 9 % above the model, and the worst sample is 17.8 mV. The worst of the layout's 20 samples is 8.9 mV.

The binding rows are the noise at ss_hot, 97.3 nV/rtHz on the layout against 100, the phase margin at ff_cold, 61.5 degrees against 60, and the common-mode error over mismatch, which holds four sigma within 20 mV. The CMFB pairs' steering with the outputs 0.2 V apart at ff_cold, where the degeneration is at its least, sets their size and the degeneration's length. The drawn area is 4315.2 um2, above the stretch row of 3000 um2: the sizer's area is the gate area, and the rows leave about half the cell to taps, rings, spacing and routing.

A sizing of commit 3a94cd6 gave 1820 um2 with the resistor and the MiM capacitors at their typical values at every corner. Its degeneration was then taken 11 % too high at tt and 34 % too high at ff_cold, where the library's low resistor corner and -40 C meet, so the steering rule held there only in the model: with the resistor at its corner the CMFB devices of that sizing steer 78 % of their tail current at ff_cold, past the rule's 70 %. Its extracted layout met every row, the swing rows included.

Sized SG13G2 block
------------------

``make sizing KIT=sg13g2`` at commit 7e189a5 gave 1462 um2 of gate area in one round, 28 uA by the model, with MOS output capacitors of 14 fingers at L = 4 um, since no single MiM capacitor of the kit holds the common-mode loop's margin at ff_cold (Design review findings, SG-4). It judged 952 candidates and took 98 s on six cores, the layout and signoff sim included. designs/fdota_sg13g2/predicted.tsv holds the model's figure and signoff sim's on the extracted layout for every row and corner. The model reads the phase margin 1.7 to 2.9 degrees below the layout and the noise within 3 %, the common-mode loop's margin 3.6 to 5.0 degrees below it, the unity-gain frequency 2.6 to 10.6 % high, the gain 1.8 to 5.0 dB high and the supply current 6.5 to 12.8 % low. The rows closest to their limits on the layout are the noise at ss_hot, 99.69 nV/rtHz against 100, and the common-mode loop's phase margin, 64.4 to 65.6 degrees against 60, which the model held at 60.3 to 61.8 degrees. The SG13G2 datasheet gives the block's figures.

Predictor
---------

``::ronotasizer::predict::figures KIT SIZING CORNER VDD CLOAD`` takes a sizing dictionary, the length and finger count of every device with ibias and the vcm fraction, and returns the input pair's gm, the differential gain, the unity-gain frequency and the input-referred noise at 1 kHz, with the operating point it found. It uses only the tables of the corner (doc/tables.rst).

The operating point comes from the tables alone. The diode MB1 at ibias sets the gate voltage of the NMOS mirrors. vpb, nb, vpc and vnc follow from their branches, each settled by fixed-point passes. The stacks of the cascode bias, a triode device under a diode, are solved by bisection on the lower device's VDS. The signal path is then settled in one loop over the tail node, the folding node and the sink drains, with the inputs and outputs at vcm. The common-mode loop is taken to set the controlled sources M3B and M4B to the current that the folding node needs, which is the tail's half plus the sink's current less the fixed source's. A loop that has not settled within 60 passes, or a fixed source that carries more than the folding node takes, is an error.

Devices whose source sits above their body (the input pair, both cascodes, the CMFB pairs and the diodes of the cascode bias stacks) take the rise in VGS that the body tables give at their current and source-body voltage. Their other figures are those without body bias at the same current.

.. list-table::
   :header-rows: 1

   * - figure
     - model
   * - gm_in
     - gm of M1 at its current and VDS
   * - gain_db
     - gm_in times the parallel output resistance of the PMOS cascode M5 over M1, M3A and M3B, and of the NMOS cascode M7 over M9
   * - pm_deg
     - 90 degrees less the phase of the folding-node pole, gm of M5 over the capacitance at f1, and of the input pair's right-half-plane zero at gm_in / Cdg
   * - idd_ua
     - the sum of every branch from vdd, the reference included
   * - margins
     - VDS less VDSAT of every device that must stay saturated, with the PMOS cascode's output at vcm plus, and the NMOS cascode's output and the CMFB gate at vcm less, a given swing
   * - ugbw_mhz
     - gm_in over 2 pi times the output load: cload, the gate capacitance of MC1 at vcm, the drain capacitances of M5 and M7 with their junctions, and the gate capacitance of the CMFB input M11
   * - vn_1k_nv
     - the noise model of doc/noise_model.rst at the predicted operating points

runs/headroom_sky130/report.txt sets the predicted margins of the first cut beside those that runs/sizing_sky130/margins.tcl simulates on the op bench, at tt and at the cold crossing (ss, -40 C, 1.62 V). They agree within 8 mV, the CMFB tail M15A at the cold crossing being the farthest. Without the body tables the tail node came out 64 mV high and vpc 42 mV high. With them, the run that still left vpc 30 mV high showed that the loader weighed a whole-number length between two whole-number table lengths as the lower one (MB7's 14 um between 12 and 16 um), which is mended and tested.

Prediction check
----------------

``ronotasizer check-prediction KIT SIZING`` runs the predictor at tt on a sizing, writes and netlists that sizing's schematic and benches under build/prediction/KIT/, runs the op, ac and noise benches with ngspice, and compares.

.. list-table::
   :header-rows: 1

   * - figure
     - tolerance
   * - gm of the input pair
     - 10 %
   * - gain
     - 3 dB
   * - unity-gain frequency
     - 20 %
   * - noise at 1 kHz
     - 20 %

Each figure outside its tolerance prints a line that names it, and the command exits 1. The check is run on tests/cases/prediction_sky130.tcl, a copy of the first cut kept apart from designs/, so it never reads the committed design and sizes nothing. On that sizing it gives the figures below, as ``bin/ronotasizer check-prediction sky130 tests/cases/prediction_sky130.tcl`` printed them on this commit.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
   * - gm_in
     - 169.9 uS
     - 173.5 uS
   * - gain_db
     - 79.74 dB
     - 81.41 dB
   * - ugbw_mhz
     - 7.346 MHz
     - 7.512 MHz
   * - vn_1k_nv
     - 68.62 nV/rtHz
     - 68.14 nV/rtHz

The gain is the least certain figure. M3A and M9 sit 60 to 100 mV above their saturation voltage, where gm/gds changes by a factor of two or three over 25 mV of VDS, so a small error in a node voltage moves the predicted gain by decibels.

The fault halve_gm, a patch under tests/faults/ that makes the table lookup return half the gm, is a [[fault]] entry of signoff/fdota_sky130.toml whose command is this check on that sizing. With the patch the check reports gm 51.0 % off, the gain 13.5 dB off and the unity-gain frequency 51.1 % off, in a copy of this commit run outside signoff.

Beyond the prediction check the predictor also gives the phase margin, the supply current and the headroom margins. The common-mode error, the common-mode loop and the swing rows have no model yet.

Comparison with the sign-off
----------------------------

``ronotasizer compare KIT`` runs the predictor on the committed sizing at every corner of the kit's limits file and sets its figures beside those of the last ``signoff run`` (build/signoff/fdota_KIT/spec/values.csv), with their ratio. CI runs it after the sign-off. The table below is runs/compare_sky130/compare.tsv, which ``make compare`` wrote at commit 4a198d8 from the figures of ``make signoff`` at commit 6452d09, whose verdict was SIGNOFF PASS, on the same block. The measured figures are those of the extracted layout.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
   * - gain (dB)
     - 78.36 / 79.57
     - 76.92 / 77.77
     - 78.25 / 80.03
   * - ugbw (MHz)
     - 7.69 / 7.37
     - 5.65 / 5.48
     - 9.92 / 9.39
   * - phase_margin (deg)
     - 65.91 / 64.34
     - 69.31 / 67.45
     - 62.77 / 61.48
   * - noise (nV/rtHz)
     - 85.09 / 84.59
     - 98.44 / 97.31
     - 77.45 / 77.73
   * - supply_current (uA)
     - 27.56 / 27.39
     - 27.57 / 27.51
     - 27.67 / 27.46

Each cell is predicted / measured. The predictor takes the MiM capacitors at each corner's capacitor corner, as the sizer's row models do, but leaves out the layout's wiring. It reads the unity-gain frequency 3.1 to 5.6 % high and the phase margin 1.3 to 1.9 degrees high. On the sized schematic, which has no wiring, ``signoff sim --schematic`` gave 69.99 degrees at tt (section Sized SKY130 block), above the prediction. The gain is 0.9 to 1.8 dB low, the noise agrees within 1.2 % and the supply current within 0.8 %. The common-mode error is printed without a prediction.

Search
------

The input pair's finger count and length, the tail current and the folding current are variables of the branch-and-bound search, like the sizes of every other group. A first stage that fixes the input pair and the currents from the unity-gain frequency and the noise alone can return a block far above the least area, because it chooses before the area cost of the sources' and sinks' noise is known. The first stage only discards choices that cannot meet the unity-gain frequency or the noise row at the worst corner, and gives lower bounds on the area of each branch.

Rows beyond the specification
-----------------------------

The CMFB pairs stay unsteered over the differential output range of plus and minus 0.2 V at every corner. The sizer holds the common-mode error and the gain at both ends of that range to the specification's cm_error and gain limits, as the project rows cm_error_swing and gain_swing do on the built block.

The ratio of the input pair's drain-gate transcapacitance to the total output capacitance bounds the phase margin whatever the current, so the phase-margin model counts the right-half-plane zero at gm_in / Cdg beside the folding-node pole, and the output capacitors MC1 and MC2 are a sized group.
