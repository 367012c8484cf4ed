Design review findings
======================

This table carries every finding of the design review of the plan into the project's terms. Each row gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it now. A finding whose test belongs to a part that is not built yet (the SG13G2 block) says so, and that part stays on signoff/pending.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - PMOS CMFB pairs with their gates at vcm leave no room for the NMOS input pair at ss, -40 C, 1.62 V.
     - serious
     - The CMFB pairs M11 to M14 are NMOS with PMOS diode loads M17 and M18. The vcm-side diode M17 drives the controlled sources M3B and M4B.
     - cm_error over the three locked corners in ``signoff run``. The cold crossing is run outside CI (runs/crossings_sky130.md).
   * - DR-2
     - A CMFB that drives the long noise-sized sinks puts a pole near 1.3 MHz inside a loop that crosses near 2.4 MHz.
     - serious
     - Each PMOS source is split into a long fixed part (M3A, M4A) and a short controlled part (M3B, M4B), L = 8 and 4 um on the sized block.
     - The project row cm_phase_margin (bench cmloop, at least 60 degrees) at every corner, which the sizer also holds with its model of the common-mode loop.
   * - DR-3
     - The sizer's grid of candidates passes its bound by orders of magnitude.
     - serious
     - The search runs in stages: a first stage on the currents and the input pair, branch-and-bound over the signal groups with area bounds and nominal pruning, and a completion of the bias groups from bounds computed once per option. The sized block took about 8,000 candidates a round (Sizer).
     - tests/sizer.test, sizer-6.1 and 6.2, and the sizing stage in CI, which reruns the sizer and compares its sizing with the committed one.
   * - DR-4
     - A swap_kit_tables fault whose build re-runs sizing is counted by signoff as no catch.
     - serious
     - swap_kit_tables is a [[fault]] with a patch and a command and no build: the patch swaps the kit descriptions' table folders, and the command is the sizer's first stage on the locked table, which loads every table it needs and stops at the loader's refusal.
     - tests/tables.test (a table of sg13g2 is refused for sky130), and the faults check of ``signoff run`` in CI.
   * - DR-5
     - A wildcard pending row hides a met row that regresses.
     - serious
     - signoff/pending names exact items of fdota_sky130, never a wildcard item.
     - signoff fails a pending row under which nothing fails, on every CI run.
   * - DR-6
     - The start-up bench cannot start through the 1 GH and 1 F loop.
     - serious for the project's row
     - The startup bench closes the loop through 10 MOhm resistors, ramps vdd, vcm and ibias from 0 in 10 us, and passes only when the output common mode is within 20 mV of vcm and the input pair's VGS is within 10 mV of its operating point.
     - The project rows startup and settle at every corner.
   * - DR-7
     - The locked SG13G2 table names the kit ihp-sg13g2 while the plan says sg13g2.
     - serious
     - Each kit description states the signoff kit it serves, and ``::ronotasizer::kit::by_signoff_name`` resolves a limits file's kit through it.
     - tests/sizing.test (the names sky130 and ihp-sg13g2 resolve to kits/sky130.tcl and kits/sg13g2.tcl, nokit is refused). kits/sg13g2.tcl holds only what the characteriser needs so far.
   * - DR-8
     - Models depend on finger width at equal total width, so mirrors of unlike finger width are off by 25 to 60 %.
     - serious
     - kits/sky130.tcl fixes a finger width of 4 um. Every device is a whole number of such fingers in the sizing, the schematic and the layout. A pfet_01v8 of 2 um fingers fails BSIM's parameter check (negative Vsat) at 125 C and at -40 C for L from 2 to 20 um, which also rules out that width.
     - tests/schematic.test checks that every netlisted W is nf times 4 um. The tables are swept on a row of eight fingers of the unit width (4 um on SKY130, 2 um on SG13G2), and tests/characterise.test compares ID, gm and gds of each kit and device with a device of four fingers within 2 %.
   * - DR-9
     - Two drain voltages cannot predict gds of devices held just above saturation.
     - serious
     - The tables sweep VDS from 0.05 V in 50 mV steps to the highest supply of the corners, and the lookup interpolates in VDS.
     - tests/characterise.test (gds at one point per kit and device within 2 %) and tests/tables.test (interpolation between VDS nodes, bounds just past and just inside). The sizer's use of each device's own VDS belongs to the sizer.
   * - DR-10
     - The noise budget did not close at ss_hot with the planned sizes.
     - serious
     - The first cut was sized at ss_hot with all six signal-path devices, and the sizer holds the noise row at every corner with the same devices (Sizer, section Row models).
     - The noise row at every corner in ``signoff run``, and runs/sizing_sky130/run.sh for the figures of the calculation.
   * - DR-11
     - The area stretch row is missed on both kits.
     - minor
     - None to the design, since the row gates nothing. The first cut has more gate area than the plan's budget (see the datasheet).
     - The area row is printed by ``signoff run`` as a stretch row.

Findings of the second review
-----------------------------

Both cases were read against the plan. The first was simulated on the schematic at the five table corners.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - Undegenerated CMFB pairs near weak inversion steer fully at about 130 mV, so with the outputs apart the common-mode loop gain collapses. With the outputs held 0.2 V apart the first cut's common-mode error was 10 to 37 mV, against 20 mV, although every bench at zero differential output passed.
     - serious
     - The differential output range is stated as plus and minus 0.2 V. Each CMFB pair has split tails (M15A, M15B, M16A, M16B) and a 100 kOhm high_po degeneration resistor (R1, R2) between its sources, and the controlled sources carry 4 uA so that the loop keeps its transconductance. The full-steering point is about 0.21 V per output, twice the stated range.
     - The project rows cm_error_swing and gain_swing (bench swing, vdiff at minus and plus 0.2 V) at every corner.
   * - R2-2
     - A staged search that fixes the input pair before the sources and sinks can return a block far above the least area.
     - serious for the area goal
     - The currents and the input pair are variables of the branch-and-bound. The first stage only discards choices and bounds the area of each branch, and the area bound then weighs the sources' and sinks' area against the pair's.
     - tests/sizer.test, sizer-6.3, and the sized block in the sizer's reference (Sizer, section Sized SKY130 block), where the input pair takes 768 um2 of 1974.

Findings of the review after the first block
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-12
     - The planned tables have no Cdg, so the sizer cannot see the input pair's right-half-plane zero, and BSIM4 reports the drain junction apart from Cdd.
     - serious
     - Every table row holds cdg, the magnitude of dQd/dVg with overlap, and cjd, the drain junction, per finger of a row of eight fingers (Device tables). The sizer's phase-margin model counts the zero at gm_in / Cdg, and its folding-node pole counts the junctions (Sizer).
     - tests/characterise.test compares cgg and cdg with the AC gate and drain currents of a four-finger device within 3 %, and cdd plus cjd with its drain-driven AC current within 10 %, cjd with ngspice's junction capacitance within 1 % and cdd with the rest within 8 %, for each kit and device. tests/sizer.test, sizer-5.4, checks the sizer's phase margin with the zero against a hand calculation from the table rows.
   * - DR-13
     - The budget without output capacitors cannot meet the phase margin.
     - serious
     - comp is a sized group: the sizer takes the least MC1 and MC2 that hold the phase margin rows, as the kit's MiM capacitors over the transistors where two of them fit within the gate area of the rest, and as MOS capacitors otherwise (Sizer, section Variables). The layout draws the MiM capacitors on metal 4 and metal 5 over the two halves as mirror images.
     - The phase_margin and phase_margin_swing rows at every corner in ``signoff run``. tests/sizer.test: sizer-5.8 (the MiM capacitance against ngspice), 5.9 to 5.12 (equal capacitance gives equal figures, the gate area against a hand count with MiM and with MOS capacitors, the fit against a hand-computed side just inside and 0.01 um past, the sizing written). tests/sizing.test 2.12 to 2.15 and 3.2, tests/schematic.test 2.4 and tests/layout.test 4.6 and 5.1 to 5.5.
   * - DR-14
     - The candidate bound does not fit CI, and an unmeetable table runs to it.
     - serious
     - The bound counts judged candidates, 10,000 at the measured 12 ms a candidate. Group figures are cached per corner, and a table out of reach is reported from the first stage's bounds with its binding rows and best figures. The sizing stage is timed in CI (runs/ci_budget.md).
     - tests/sizer.test: sizer-6.1 and 6.2 (a bound equal to the count finishes, one short of it stops with the bound's message), sizer-4.5 (a table that no size meets), sizer-6.3 and 1.1 to 1.4 (order of the grid and equal areas).
   * - DR-15
     - halve_gm never reaches the prediction comparison when the check sizes afresh.
     - serious
     - ``ronotasizer check-prediction`` runs the predictor on the fixed sizing tests/cases/prediction_sky130.tcl and simulates that sizing's schematic at tt. The fault halve_gm is a [[fault]] entry of signoff/fdota_sky130.toml with that check as its command.
     - tests/prediction.test (each tolerance just inside and just past in both senses, and the check on the fixed sizing), and the faults check of ``signoff run`` in CI.
   * - DR-16
     - The vcm window ignores the output range.
     - minor
     - The sizer holds every stack 50 mV above VDSAT with the outputs at both ends of the range, at every corner and at both crossings, and puts vcm in the middle of the window that leaves (0.565 vdd on the block sized at a3b9f90). The swing bench prints the phase margin at both ends.
     - The phase_margin_swing row in ``signoff run``, and the crossings run outside CI (SKY130 fdota at the corner crossings), where the block sized at a3b9f90 meets every row at its ten crossings but the common-mode loop's phase margin at ss_hot_high_vdd_low_rc, 59.84 degrees, which stands on signoff/pending.

Findings of the first cut
-------------------------

These came up while the first cut was sized and simulated on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - FC-1
     - The input pair that the noise budget asks for (about 500 um2 per device) has about 0.74 pF of drain-gate transcapacitance at ss_hot. Its feed-forward current makes a right-half-plane zero near the unity-gain frequency whenever the load is 1 pF, whatever the current. Trials of the schematic without output capacitors, whose runs are not kept, gave 2 to 14 degrees of phase margin.
     - serious
     - Two NMOS capacitors MC1 and MC2 (about 2.5 pF each) load the outputs, the tail current is raised to 16 uA so that the unity-gain frequency stays above 5 MHz at ss_hot, and the folding current is 4 uA for a faster folding node.
     - The phase_margin and ugbw rows at every corner.
   * - FC-2
     - The xhigh_po resistor model has a voltage coefficient that turns its resistance negative above about 100 V across it. With a 100 kOhm xhigh_po between the CMFB sources, one mismatch sample of 20 at ff_cold converged, after gmin stepping, to a state with 322 V on one source node, 915 mV of common-mode error and 194 uA from the supply.
     - serious
     - R1 and R2 are high_po resistors (109 um at 0.35 um, about 100 kOhm), whose model is linear.
     - cm_error_mismatch over 20 samples in ``signoff run``. The 20 samples at ff_cold, and at the crossings ss_cold and ff_cold_high_rc, were rerun on the schematic with signoff sim after the change, and every sample stayed in the intended state.
   * - FC-3
     - ngspice without the kit's ``ngbehavior=hsa`` reads W and nf of a multi-finger device differently, and the common-mode error of the same netlist changed from 615 to 118 mV.
     - serious for every run outside signoff
     - Every run folder of the project gets a .spiceinit with the kit's settings.
     - runs/sizing_sky130/run.sh writes it. signoff runs with its own settings.

Findings of the sized block
---------------------------

These came up while the sizer's blocks were checked on their schematics and extracted layouts.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SB-1
     - Three sigma of mismatch on the common-mode error leaves the mismatch row at its limit, so about one draw of 20 samples in twenty misses it. A sizing of 1812 um2 that the sizer gave with three sigma (runs/sizer_sky130/three_sigma_sizing.tcl, not committed as the design) met the row on its extracted layout, worst sample 12.4 mV, but its schematic's ninth sample gave 21.1 mV against 20. Over 300 samples of that schematic the spread was 6.45 mV against the model's 6.13 mV, and one sample missed.
     - serious
     - The sizer holds four sigma. On the model at that commit this cost 8 um2.
     - The cm_error_mismatch row in ``signoff run``, and the 300 samples of the sized block's schematic in the sizer's reference manual (section Sized SKY130 block): spread 5.17 mV against the model's 4.73 mV, worst sample 17.8 mV.
   * - SB-2
     - The sizer took the degeneration resistor at 1112 ohms per um and 590 ohms of heads at every corner, and the MiM capacitors at their typical value. In ngspice the resistor is 11 % lower at tt and 34 % lower at ff_cold, where the library's low resistor corner meets -40 C, and signoff's corners take the capacitors 11 % high at ss_hot and 11 % low at ff_cold. The CMFB devices of the 1820 um2 sizing of commit 3a94cd6 steer 78 % of their tail current at ff_cold, past the rule's 70 %, where the sizer read less.
     - serious
     - Each corner carries its passives' corner, and the kit gives the resistor by corner and temperature and the MiM capacitance by corner (Sizer, section Row models).
     - tests/sizer.test: sizer-5.8 (the MiM capacitance against ngspice at three corners), 5.8.1 (the resistor against ngspice at ss_hot's and ff_cold's passives and temperatures), 5.8.2 and 5.8.3.
   * - SB-3
     - The wiring estimate of the layout with MOS output capacitors, 150 fF on each output, reads the MiM layout's outputs too heavy: signoff's extraction gives 62 fF on outp of the 2030 um2 block below and 85 fF on that of the committed block. With the old estimate the sizer's first round read the phase margin at ff_cold 1.9 degrees high, its 1798 um2 block missed the phase margin at ff_cold on the extracted layout by 1.1 degrees, and the guard band of the second round gave 2030 um2.
     - minor
     - The kit's estimate takes the 62 fF of the 2030 um2 block on the outputs. The folding nodes keep 40 fF, below the 74 fF that the same extraction sums for f1, because with it the phase margin model of the 1820 um2 block of commit 3a94cd6 lies 0.3 to 0.7 degrees below its extracted layout.
     - designs/fdota_sky130/predicted.tsv, where the model's phase margin lies 0.2 to 0.4 degrees below the extracted layout at every corner.
   * - SB-4
     - The block of eafc498 missed phase_margin, 59.88 degrees, at ss, -40 C, 1.62 V with the low passives.
     - minor
     - Both differential phase margin rows hold at every corner and crossing with the least capacitance.
     - sizer-7.10.1, and the crossings run.

Findings of the SG13G2 block
----------------------------

These came up while the SG13G2 block was sized, drawn and signed off.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - SG-1
     - With 50 mV held above the table's saturation voltage, no bias stack leaves a vcm window at ss_hot or at the hot crossing: the best NMOS stack needs vcm above 0.61 V at ss_hot and the best PMOS stack allows at most 0.49 V. PSP's saturation voltage lies near four thermal voltages in weak inversion, where sg13_lv_nmos keeps 42 to 52 % of its gm/gds at 0.5 V, while nfet_01v8 keeps 12 to 17 % 50 mV above BSIM4's.
     - serious
     - The kit description sets the headroom above the saturation voltage, zero on SG13G2 and 50 mV on SKY130 (Sizer, section Row models).
     - runs/headroom_sg13g2 (the windows with both margins and the gm/gds of both kits), the swing rows in ``signoff run signoff/fdota_sg13g2.toml`` and at the ten crossings (SG13G2 fdota at the corner crossings).
   * - SG-2
     - SKY130's grid has lengths that SG13G2's tables do not reach (8 to 20 um) and one finger a unit in the sources and sinks, whose current density leaves no headroom at 1.08 V. A grid with four fingers a unit in every mirror and stacks of up to 6 units passed the bound of 10,000 candidates without an end.
     - serious
     - The kit description replaces the grid of its groups under its key choices: lengths within its tables, up to two fingers a unit and stacks of up to 4 units. The sizer then judged 952 candidates on the SG13G2 table.
     - The sizing stage of CI, which sizes both blocks, and tests/sizer.test 6.1 and 6.2 for the bound.
   * - SG-3
     - Magic writes rhigh into the GDS without its EXTBlock and nSD layers, so signoff's LVS found no resistor in the layout.
     - serious
     - The layout adds both layers to the resistor cells after Magic writes the GDS.
     - The lvs check of ``signoff run signoff/fdota_sg13g2.toml``, and tests/layout.test, which reads the two layers in the GDS.
   * - SG-4
     - No single cap_cmim holds the common-mode loop's margin of the sized block. At the generator's largest side, 30 um, 1.22 pF at cap_bcs, the sizer's model gives 58.75 degrees at ff_cold against 60, where the block's MOS capacitors of 14 fingers give 60.85 (runs/headroom_sg13g2/window.txt). The sizer therefore took MOS capacitors, 224 um2 of the block's gate area.
     - minor
     - None yet. Arrays of MiM capacitors over the transistors would remove that area.
     - The sized block in the SG13G2 datasheet, and the cm_phase_margin row of ``signoff run signoff/fdota_sg13g2.toml``.
   * - SG-5
     - The sizer's supply current model reads 28 uA where signoff sim on the extracted layout gives 30.0 to 32.1 uA, and its gain reads 1.8 to 5.0 dB high.
     - minor
     - None yet. Neither row binds: the supply limit is 50 uA and the gain's 50 dB.
     - designs/fdota_sg13g2/predicted.tsv.


Findings of the third review
----------------------------

These come from the third review of the plan, on the sizer at commit a81c565, and from its tables of the form that the grid search could not size. R3-1, R3-3 and R3-5 belong to the smallest-layout, comparison and cost-of-a-table work and are not fixed yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-2
     - The grid allowed 3 fingers a unit at 6 units, an input pair of 18 fingers, and the layout's plan stopped with "not a multiple of 4" outside the search.
     - serious
     - Every current is a whole number of units of ibias and every finger count whole. The input pair's finger count is a multiple of 4 and at least 4, and the first stage and the leaf ask the layout's own rule for the pair, a candidate it refuses being the named rejection layout_pair_fingers (Sizer, section Ranges from the table).
     - tests/sizer.test, sizer-8.10 and 8.11 (18 fingers refused by name in the first stage and in the leaf).
   * - R3-4
     - A fine pass that needed more candidates than the bound left ended the sizer with an error, throwing away the coarse pass's block.
     - serious
     - The coarse pass has 8,000 of the bound of 10,000 and the fine pass 2,000. A fine pass that reaches its share returns the coarse block with a note naming the bound (Sizer, section Search and bound).
     - tests/sizer.test, sizer-6.1, 6.2, 6.4 and 6.5 (each pass's share just enough and one short), and the tables with cload 0.5 pF and 0 in Sizer, section Tables of the form, whose fine passes reached their share and returned the coarse blocks of 2252 and 2380 um2.
   * - R3-6
     - Tables of the locked form with ugbw at least 8 or 10 MHz, or cload 0.5 pF or 0, passed the bound or ended with no row named, and tables with gain at least 94 dB, gain at least 94 dB with ugbw at least 30 MHz, or gain at most 50 dB were refused on the wrong row or not at all.
     - serious
     - The search's ranges come from the table (Sizer, section Ranges from the table), and the first stage bounds the gain and the supply as well as the unity-gain frequency, the noise and the phase margin, each with the best figure at each choice's own worst corner (Sizer, section Refusals).
     - The runs of Sizer, section Tables of the form, at commit a3b9f90, where the four tables size (2124, 2218, 2252 and 2380 um2) and the three are refused on gain, and tests/sizer.test, sizer-8.1 to 8.9 and 8.12 to 8.17. The tables are kept in tests/cases/tables/.
   * - R3-7
     - A row with neither min nor max crashed after the whole search, two corners of one name merged silently, a limit written as a string and a table of one corner were sized although signoff refuses them, an ugbw of at least 5 and at most 2 MHz ran to the bound, garbled TOML lost the parser's line and column, and an -out that is a file was found after the search.
     - minor
     - The size command passes the limits file and any configuration through ``signoff validate`` before the search and ends with signoff's message, and the limits reader refuses each of these cases by name (README, section Setting up and running).
     - tests/inputs.test, inputs-1.1 to 1.7, 2.1 to 2.3 and 3.1 to 3.3, each refused in a few seconds, and tests/limits.test, limits-2.10, 4.1 to 4.12 and 5.1 to 5.5.
   * - R3-8
     - On a fresh clone with an empty HOME the README's ``make`` built only the SKY130 block, and ``make test`` failed on ota_noise-1.4, which read build/sg13g2/.
     - minor
     - ``make`` builds both blocks, and the tests that netlist a block write their own netlists under their temporary folder.
     - ``make`` and ``make test`` on a fresh clone of commit 935638b with an environment of PATH, PDK_ROOT and an empty HOME: both exited 0, the tests with 456 passed and 0 failed.
