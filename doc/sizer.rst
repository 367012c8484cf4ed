Sizer
=====

The sizer's search is not built yet. The SKY130 sizes are a first cut from the hand calculation in the SKY130 datasheet, and signoff/pending carries the sizer's rows. The predictor, which gives the figures of a sizing from the device tables without simulation, is built and checked, and the search will call it. This page describes the predictor and holds the rules that the search must keep, beyond the plan's section Sizing.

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

``ronotasizer compare KIT`` runs the predictor on the committed sizing at every corner of the kit's limits file and sets its figures beside those of the last ``signoff run`` (build/signoff/fdota_KIT/spec/values.csv), with their ratio. CI runs it after the sign-off. The table below is runs/compare_sky130/compare.tsv, from ``signoff run signoff/fdota_sky130.toml`` and ``make compare`` on this commit. The measured figures are those of the extracted layout.

.. list-table::
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
   * - gain (dB)
     - 79.74 / 81.41
     - 77.84 / 78.84
     - 79.88 / 82.14
   * - ugbw (MHz)
     - 7.35 / 7.31
     - 5.93 / 5.94
     - 8.64 / 8.53
   * - phase_margin (deg)
     - 68.82 / 67.14
     - 70.21 / 68.30
     - 67.10 / 66.03
   * - noise (nV/rtHz)
     - 68.62 / 68.14
     - 79.42 / 78.47
     - 62.46 / 62.53
   * - supply_current (uA)
     - 35.17 / 35.09
     - 35.12 / 35.09
     - 35.16 / 35.04

Each cell is predicted / measured. The predictor leaves out the layout's wiring, so it reads the phase margin 1 to 2 degrees high. The unity-gain frequency agrees within 1.3 %. The schematic's phase margin at tt is 70.8 degrees, above the prediction. The gain is 1 to 2.3 dB low. The common-mode error is printed without a prediction.

Search
------

The input pair's finger count and length, the tail current and the folding current are variables of the branch-and-bound search, like the sizes of every other group. A first stage that fixes the input pair and the currents from the unity-gain frequency and the noise alone can return a block far above the least area, because it chooses before the area cost of the sources' and sinks' noise is known. The first stage only discards choices that cannot meet the unity-gain frequency or the noise row at the worst corner, and gives lower bounds on the area of each branch.

Rows beyond the specification
-----------------------------

The CMFB pairs stay unsteered over the differential output range of plus and minus 0.2 V at every corner. The sizer holds the common-mode error and the gain at both ends of that range to the specification's cm_error and gain limits, as the project rows cm_error_swing and gain_swing do on the built block.

The ratio of the input pair's drain-gate transcapacitance to the total output capacitance bounds the phase margin whatever the current, so the phase-margin model counts the right-half-plane zero at gm_in / Cdg beside the folding-node pole, and the output capacitors MC1 and MC2 are a sized group.
