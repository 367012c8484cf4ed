Sizer
=====

``ronotasizer size LIMITS`` returns the sizes of fdota with the least total gate area that meets every row of a limits table at every corner of it. It reads the rows, limits, corners and cload of the table that it is given, so a table of the same form with other numbers gives another block. With ``-config CONFIG``, a signoff configuration that includes that table, it also holds the project's own rows of the configuration that it has a model for, and checks each result on the extracted layout with the project's benches. It writes sizing.tcl and predicted.tsv into its output folder, build/KIT/sizer/ unless ``-out`` names another. ``make sizing`` runs it on the locked SKY130 table with signoff/fdota_sky130.toml, and ``make designs`` copies the result into designs/fdota_sky130/.

Variables
---------

Every bias current is a whole number of units of ibias (1 uA). A group's density is its fingers per unit of current, and a mirror shares it with its reference, so that the ratio of finger counts is the ratio of currents at equal gate voltage. The cascode replicas MB8 and MB11 carry the cascodes' density, so the cascodes' sources sit where the middle of their bias stacks does, and the stacks' triode devices MB7 and MB10 set the drain voltages of the sources and sinks. The input current, the folding and controlled currents and the input pair's finger count come from the table (section Ranges from the table). A group without lengths of its own takes every length of the kit's tables, and a kit description narrows the lengths of any group under its key choices, as it may narrow the input currents (input_current) and the pair's finger counts (in fingers). The table below gives the ranges on the locked SKY130 table.

.. list-table::
   :header-rows: 1

   * - variable
     - devices
     - choices
   * - input, folding and controlled currents
     - M0 carries twice the input current; M9 and M10 the folding current; M3B and M4B the controlled current
     - 2, 3, 4, 6, 8 and 11 units on the coarse grid, every whole unit from 2 to 15 on the fine one; a third, two thirds and the whole of the input current, in whole units
   * - in: L, fingers
     - M1, M2
     - 1, 2, 4 um; multiples of 4 from the noise row's least area up to four times it, 60 to 212 fingers at 1 um, 32 to 108 at 2 um and 16 to 56 at 4 um on the coarse grid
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

The sizer evaluates a candidate at every corner of the table, and holds headroom and the differential loop's phase margin rows also at the two crossings, slow devices at the coldest and fast devices at the hottest temperature of the table, both at its lowest supply. Each device is looked up at its current per finger and the drain voltage that its stack gives it, with the body effect on VGS where its source is above its body.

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

The specification's ranges also pair the transistors of one corner with the passives of another. Less output capacitance raises the differential loop's unity-gain frequency and leaves its folding-node pole where it is, so the least capacitance of the table's passives gives the least phase margin. The output capacitor is therefore chosen so that phase_margin and phase_margin_swing hold at every corner and crossing with the MiM capacitance of the table's capacitor corner that gives the least, the low corner on SKY130, and cm_phase_margin at each corner of the table with its own passives. Both loops' margins rise with the capacitance, so the differential rows then hold with each corner's own passives as well. A MOS capacitor does not move with the capacitor corner. The common-mode loop's row is held at the table's corners only, so a crossing of slow devices with the low resistor and capacitor corners, whose lower R raises the loop's transconductance, is not held for it.

Headroom is held above the table's saturation voltage by 50 mV, or by the kit description's own headroom. SG13G2's is zero. PSP's saturation voltage lies near four thermal voltages in weak inversion. At ss_hot and about 0.25 uA per um, sg13_lv_nmos of L = 0.5 and 4 um keeps 52 and 42 % of its gm/gds at 0.5 V there, while nfet_01v8 keeps 17 and 12 % even 50 mV above BSIM4's saturation voltage. With 50 mV on SG13G2 no bias stack leaves a vcm window at ss_hot or at the hot crossing: with the signal path at its lowest current densities, the best NMOS stack needs vcm above 0.61 V at ss_hot and the best PMOS stack allows at most 0.49 V. With no margin the window there is 0.48 to 0.58 V (runs/headroom_sg13g2/run.tcl, whose report is beside it).

A figure that a row has no model for ends the sizer with an error naming the row, before anything is written. The rows startup and settle of the configuration are judged by the benches alone.

Ranges from the table
---------------------

The search's currents and input pair come from the table before the search starts, so that a table of the same form with other numbers gets ranges of its own. The kit description only narrows them.

.. list-table::
   :header-rows: 1

   * - variable
     - range
   * - ibias
     - 1 uA, the unit of every current
   * - input current
     - whole units, from the gm that the unity-gain frequency row needs into cload, the output wiring and the least output capacitor at the table's highest gm/ID of the input pair's lengths, at the corner that needs most, and at least 2 units, up to what the supply row leaves after the reference, the two mirror branches, the least stacks and the four CMFB tails (9 units) with the least folding current; without a supply row up to eight times the least. The coarse grid grows by a factor of about 1.41 a step, the fine grid by one unit.
   * - folding and controlled currents
     - a third, two thirds and the whole of the input current, in whole units and at least one
   * - input pair
     - at each of its lengths, finger counts in multiples of 4 from the area below which the pair's own flicker noise misses the noise row at the worst corner up to four times that area, in steps of about 1.5 on the coarse grid and of 4 fingers on the fine grid; without a noise row from 4 fingers up to 16
   * - signal group lengths
     - the kit's table lengths, or the kit description's narrower choice, less those with which no kept choice reaches the gain row at its own worst corner with every other group at its best
   * - comp
     - as before, the least MiM or MOS capacitor that holds the phase margin rows

The unit stays at 1 uA, where the plan takes a whole fraction of the least input current so that the least input current is at least two units. On the locked SKY130 table the unity-gain frequency needs 1.7 uA at ss_hot, which would give a unit below 1 uA and move both blocks off the grid they were sized on, and each halving of the unit doubles the count of input currents. The sizer instead starts the input current at 2 units of 1 uA where the table needs less.

Every finger count is whole. The input pair's is a multiple of 4 and at least 4, because the ABBA over BAAB array needs it. The leaf asks the layout's own rule (``::ronotasizer::layout::pair_rows``) whether the pair can be drawn and counts a candidate that it refuses as the rejection layout_pair_fingers, and the first stage does the same for each choice. The whole placement model, ``::ronotasizer::layout::plan``, takes 0.47 s on the SKY130 block, about 80 times a leaf, so the leaf asks only the pair's rule, the one that the grid of fixed currents broke (Design review of the plan, R3-2). The plan's other rules are not checked for each candidate.

Search and bound
----------------

The first stage takes every choice of the three currents and the input pair and bounds, at every corner of the table, each row that it models: the unity-gain frequency with no capacitor and with the greatest, the pair's own noise, the phase margin that the zero and the highest folding-node pole leave at the least unity-gain frequency, the gain with every other signal group at its best and at its worst option, and the supply current of the currents with the least stacks. A choice is discarded when it misses a row at its own worst corner. The gain keeps 3 dB of slack for the nominal drain voltages, as the branch-and-bound's pruning does. The first stage fixes nothing.

The branch-and-bound then takes the signal groups src, srcctl, sink, pcas and ncas in turn, least area first. A branch is cut when its area bound, the area chosen so far and the least option of every group still open, passes the best area found, or when its nominal noise, phase margin or gain, from rows at fixed fractions of the supply, misses a row. At the end of a branch the bias groups (pstack, nstack, cmfb with cmdeg, and tail) are completed: each option's bounds on vcm are computed once and kept, options that break a stack's headroom on their own are dropped, and the combinations whose vcm window is at least a hundredth of the supply wide and whose random common-mode error fits the mismatch row are judged, least area first, at most four of them. A miss of the unity-gain frequency, the noise or the phase margin ends the signal path's tries, since the bias groups barely move those rows, and the mirrors, CMFB and tail of a candidate that misses the mismatch row are not tried again in the pass with other stacks or cascodes. Judging a candidate finds vcm from its headroom at two vcm fractions, the least capacitor that holds the phase margin rows, and every row at every corner. Before the branch-and-bound, a dive into the ten branches with the most room on the first stage's rows finds a first candidate, so that the area bound prunes from the start.

The search runs twice. The coarse pass takes the coarse grid of the ranges. The fine pass takes the coarse block's own choice and each of its input current, folding current, controlled current and pair's finger count one step of the fine grid either way, the others held, and starts from the coarse block as its incumbent. The pair's lengths are all on the coarse grid already.

The count of judged candidates is bounded at 10,000. The coarse pass has 8,000 of them and the fine pass 2,000. A coarse pass that reaches its share ends the sizer with an error naming the bound. A fine pass that reaches its share returns the coarse block, which is the least on the coarse grid, and the sizer prints a note naming the bound. Equal areas, within a thousandth of a square micrometre, go to the larger worst margin over every row and corner, and then to the candidate that sorts first, so the order of the grid does not decide.

The leaf keeps, for the candidate in hand and each corner, the figures of its groups that do not move with vcm: the bias nodes, the sources, the sinks and the controlled sources' diode, the mirrors' references, and their parts of the noise, the loads, the common-mode loop and the mismatch. Only the input pair, the tails, the CMFB pairs and the cascodes are looked up again at each vcm, and the headroom window asks for the headroom alone.

Refusals
--------

A table that the first stage finds out of reach ends the sizer before the branch-and-bound, and nothing is written. The message names the rows that no choice meets, each with the count of choices it removed and the best figure that any choice reached at its own worst corner, that is the worst corner of each choice and then the best of those. The rows that removed only some choices follow. A row whose minimum lies above its maximum, and a supply row below what the reference, the mirror branches, the stacks and the CMFB tails draw alone, are refused by name before any choice is bounded. When the coarse branch-and-bound ends without a candidate, the message names every rule that rejected candidates with its count (each row, headroom of each device, the vcm window, steering, the layout's finger rule) and every cut of branches (the nominal noise, phase margin and gain, signal paths whose bias combinations leave no vcm window or miss the mismatch row, the count of bias combinations, and paths that a device cannot carry within the tables).

Cost of the search
------------------

The search alone, with the tables loaded and without a configuration, so without a guard-band round, was timed on the locked tables in one run each on one core, the old search of the grid of fixed currents at commit bfa1f9d and the new one at commit 52c72e8, one after the other while the machine ran other work. The leaf was timed on the block of 1974 um2 with its rows cached, 50 times in a row, in the same way. Each search run was ``tclsh runs/sizer_cost/cost.tcl ROOT KIT`` with ROOT a checkout of the commit, which loads the limits and the corners and times ``::ronotasizer::sizer::search`` alone. The leaf's time and the time of the first round below were taken by short scripts of the same kind that are not kept, so those two figures cannot be run again as they stand.

.. list-table::
   :header-rows: 1

   * - table
     - search
     - area
     - candidates
     - time
     - per candidate
   * - SKY130, no configuration
     - old
     - 1974 um2
     - 4,777
     - 92.5 s
     - 19.4 ms
   * - SKY130, no configuration
     - new
     - 1742 um2
     - 894
     - 26.8 s
     - 30.0 ms
   * - SG13G2, no configuration
     - old
     - 1238 um2
     - 697
     - 69.4 s
     - 99.5 ms
   * - SG13G2, no configuration
     - new
     - 1058 um2
     - 1,720
     - 154.4 s
     - 89.8 ms

An earlier run of the old search on the SKY130 table took 68.6 s, so the machine's other work moves these times by up to a third.

A leaf of the SKY130 block costs 6.0 ms in the new search against 6.8 ms in the old one, 11 % less. The new search judges fewer candidates on SKY130, because a signal path that misses the unity-gain frequency, the noise or the phase margin, or mirrors that miss the mismatch row, are not tried again, so the time that the bias stage spends on every signal path, which judges none, is a larger share of each candidate. On SG13G2 most of the time goes to signal paths whose stacks leave no vcm window, about 31,000 of them, which judges no candidate either.

The search of ``make sizing``'s first round, with the project's rows of signoff/fdota_sky130.toml, judged 2,830 candidates in 56.9 s on the same machine, about 0.6 of the 96 s that a SKY130 sign-off takes (Design review of the plan, R3-4). SG13G2's first round judged 1,493 candidates in 128.0 s.

Tables of the form
------------------

The failing tables of issue 15 are the locked SKY130 table with one change each, run with ``bin/ronotasizer size TABLE -out FOLDER`` at commit a3b9f90, without a configuration. The nine runs went at once on six cores, so their times are longer than one at a time would give. The time is that of the whole command, the table loading included.

.. list-table::
   :header-rows: 1

   * - change
     - result
     - candidates, coarse and fine
     - time
   * - ugbw at least 8 MHz
     - 2124 um2
     - 1,247 and 795
     - 69 s
   * - ugbw at least 10 MHz
     - 2218 um2
     - 529 and 262
     - 39 s
   * - cload 0.5 pF at every corner
     - 2252 um2, the coarse block, with the note that the fine pass reached its share of 2,000
     - 4,930 and 2,000
     - 189 s
   * - cload 0 at every corner
     - 2380 um2, the coarse block, with the same note
     - 7,332 and 2,000
     - 246 s
   * - gain at least 94 dB
     - refused: the first stage's bounds bind on gain, 588 of 588 choices miss it, best 86.35 dB against at least 94 dB and the slack of 3 dB
     - none
     - 23 s
   * - gain at least 94 dB, ugbw at least 30 MHz
     - refused on gain, 216 of 216 choices, best 85.7 dB; ugbw removed 108 of them, best 39.92 MHz at each choice's worst corner
     - none
     - 23 s
   * - gain at most 50 dB
     - refused on gain, 588 of 588 choices, best 78.26 dB against at most 50 dB
     - none
     - 22 s
   * - ugbw at least 5 MHz and at most 2 MHz
     - refused before the search: signoff validate finds the row's min above its max
     - none
     - 3 s

The same tables sized smaller at commit 52c72e8, 1962, 2002, 1922 and 2334 um2, before the phase margin rows were held at the crossings with the least capacitance. The two tables with a lighter load run longest and reach the fine pass's share. The input pair's flicker area and the unity-gain frequency leave them the same ranges as the locked table, and most of their coarse candidates miss the mismatch row. The coarse pass of the table with cload 0 judged 7,332 of its 8,000.

SG13G2's table with ugbw at least 8 MHz, tests/cases/tables/sg13g2_ugbw_8.toml, sized in the same batch to 1058 um2, with 1,027 and 630 candidates in 132 s.

Guard bands
-----------

With a configuration, each round sizes, writes the sizing, draws the schematic, the netlists and the layout into build/KIT/, and runs ``signoff sim`` on the extracted layout for every bench that a sized row reads, at every corner, with 20 mismatch samples where a mismatch row reads the bench. A row that misses at any corner raises its guard band by what the model overstated there plus 5 % of its limit, and the next round sizes against the limit less the guard band. After four rounds with a row still missing, the sizer ends with an error and writes nothing. predicted.tsv holds, for every row and corner, the model's figure, the guard band and the figure of the last round's simulation.

Sized SKY130 block
------------------

``make sizing`` at commit a3b9f90 gave 1812 um2 of gate area, against 1804 um2 for the block of commit eafc498 and 4912 um2 for the hand-sized first cut, in one round: its block met every row on the extracted layout, so no guard band was raised. The input current is 6 units, the folding current 2 and the controlled current 5, and the input pair is 24 fingers at L = 4 um. The output capacitors are 28 um by 28 um MiM capacitors over the transistors, which fit over 1800 um2 of gate. The coarse pass judged 2,212 candidates and gave 1974 um2, and the fine pass judged 501 and gave this block, in the sizing stage of the CI run of that commit. The whole of ``make sizing`` took 104 s, the table loading, the layout and signoff sim included, in one run on the tree of that commit on a machine that ran other simulations beside it. The table gives, for every row and corner, the sizer's model, the guard band and signoff sim on the extracted layout in the sizer's round, from designs/fdota_sky130/predicted.tsv, which the CI run wrote again. The schematic was not simulated on its own for this block.

.. list-table:: Sized block, every row at every corner
   :header-rows: 1

   * - row
     - corner
     - model
     - guard band
     - extracted
     - limit
   * - gain
     - tt
     - 80.8
     - 0
     - 82.23
     - at least 50
   * - gain
     - ss_hot
     - 79.06
     - 0
     - 80.08
     - at least 50
   * - gain
     - ff_cold
     - 81.18
     - 0
     - 82.96
     - at least 50
   * - ugbw
     - tt
     - 7.662
     - 0
     - 7.475
     - at least 5
   * - ugbw
     - ss_hot
     - 5.619
     - 0
     - 5.537
     - at least 5
   * - ugbw
     - ff_cold
     - 9.852
     - 0
     - 9.559
     - at least 5
   * - phase_margin
     - tt
     - 64.37
     - 0
     - 64.62
     - at least 60
   * - phase_margin
     - ss_hot
     - 67.47
     - 0
     - 67.64
     - at least 60
   * - phase_margin
     - ff_cold
     - 61.66
     - 0
     - 62.08
     - at least 60
   * - noise
     - tt
     - 85.7
     - 0
     - 85.16
     - at most 100
   * - noise
     - ss_hot
     - 99.25
     - 0
     - 98.05
     - at most 100
   * - noise
     - ff_cold
     - 77.95
     - 0
     - 78.22
     - at most 100
   * - cm_error
     - tt
     - 0.5255
     - 0
     - 0.6573
     - at most 20
   * - cm_error
     - ss_hot
     - 0.5293
     - 0
     - 0.7823
     - at most 20
   * - cm_error
     - ff_cold
     - 0.2758
     - 0
     - 0.3569
     - at most 20
   * - supply_current
     - tt
     - 28
     - 0
     - 27.38
     - at most 50
   * - supply_current
     - ss_hot
     - 28
     - 0
     - 27.45
     - at most 50
   * - supply_current
     - ff_cold
     - 28
     - 0
     - 27.44
     - at most 50
   * - gain_mismatch
     - tt
     - 80.8
     - 0
     - 81.62
     - at least 50
   * - cm_error_mismatch
     - tt
     - 18.82
     - 0
     - 11.71
     - at most 20
   * - cm_phase_margin
     - tt
     - 63.81
     - 0
     - 63.73
     - at least 60
   * - cm_phase_margin
     - ss_hot
     - 67.33
     - 0
     - 66.37
     - at least 60
   * - cm_phase_margin
     - ff_cold
     - 60.6
     - 0
     - 61.6
     - at least 60
   * - cm_error_swing
     - tt
     - 0.5255
     - 0
     - 1.003
     - at most 20
   * - cm_error_swing
     - ss_hot
     - 0.5293
     - 0
     - 1.062
     - at most 20
   * - cm_error_swing
     - ff_cold
     - 0.2758
     - 0
     - 0.7135
     - at most 20
   * - gain_swing
     - tt
     - 80.7
     - 0
     - 82.1
     - at least 50
   * - gain_swing
     - ss_hot
     - 78.57
     - 0
     - 79.5
     - at least 50
   * - gain_swing
     - ff_cold
     - 81.14
     - 0
     - 82.89
     - at least 50
   * - phase_margin_swing
     - tt
     - 64.35
     - 0
     - 64.63
     - at least 60
   * - phase_margin_swing
     - ss_hot
     - 67.42
     - 0
     - 67.65
     - at least 60
   * - phase_margin_swing
     - ff_cold
     - 61.65
     - 0
     - 62.08
     - at least 60

The model reads the phase margin 0.2 to 0.4 degrees below the extracted layout and the noise within 1.2 %. It reads the unity-gain frequency 1.5 to 3.1 % high, the common-mode loop's margin from 1.0 degree low to 1.0 degree high and the gain 1.0 to 1.8 dB low. With the random part, four times its sigma, the model gives 18.8 mV on the common-mode error over mismatch, where the worst of the layout's 20 samples is 11.7 mV.

The binding rows in the model are the phase margin at the sizer's cold crossing with the low capacitor corner, 60.68 degrees, and the common-mode loop's margin at ff_cold, 60.60 degrees, which together set the MiM capacitors' side (runs/phase_margin_model/sky130.txt), the noise at ss_hot, 99.25 nV/rtHz against 100, and the common-mode error over mismatch, which holds four sigma within 20 mV. On the layout the phase margin at that crossing is 61.19 degrees (SKY130 fdota at the corner crossings).

A sizing of commit 3a94cd6 gave 1820 um2 with the resistor and the MiM capacitors at their typical values at every corner. Its degeneration was then taken 11 % too high at tt and 34 % too high at ff_cold, where the library's low resistor corner and -40 C meet, so the steering rule held there only in the model: with the resistor at its corner the CMFB devices of that sizing steer 78 % of their tail current at ff_cold, past the rule's 70 %.

Sized SG13G2 block
------------------

``make sizing KIT=sg13g2`` at commit a3b9f90 gave 1372 um2 of gate area in two rounds, against 1324 um2 for the block of commit eafc498, 26 uA by the model, with MOS output capacitors of 20 fingers at L = 4 um, since no single MiM capacitor of the kit holds the common-mode loop's margin at ff_cold (Design review findings, SG-4). The output capacitors are the least that hold phase_margin_swing at the sizer's cold crossing, 60.51 degrees by the model with 20 fingers and 59.70 with 19 (runs/phase_margin_model/sg13g2.txt), where the layout of the block of eafc498, with 17 fingers, gave 65.31 degrees (SG13G2 fdota at the corner crossings as it stood at commit 8fb0760). The first round's block of 1092 um2 read the noise at ss_hot 104.4 nV/rtHz on the extracted layout against the model's 98.98, so the second round sized against a guard band of 10.4 nV/rtHz. The block has an input current of 6 units, a folding current of 1 and a controlled current of 4, and an input pair of 72 fingers at L = 1 um. In the sizing stage of the CI run of that commit, the second round's search judged 1,914 candidates in the coarse pass and 316 in the fine one. The whole of ``make sizing KIT=sg13g2`` took 359 s, both rounds' layouts and signoff sim included, in one run on the tree of that commit on a machine that ran other simulations beside it. designs/fdota_sg13g2/predicted.tsv holds the model's figure and signoff sim's on the extracted layout for every row and corner. The model reads the phase margin 5.5 to 9.1 degrees below the layout and the noise 1.6 to 8.3 % low, the common-mode loop's margin 4.0 to 5.3 degrees below it, the unity-gain frequency 14 to 30 % high, the gain 3.6 to 8.2 dB high and the supply current 7.3 to 13.2 % low. The row closest to its limit on the layout is the noise at ss_hot, 97.25 nV/rtHz against 100. The SG13G2 datasheet gives the figures of this block.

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

The input pair's finger count and length, the tail current and the folding current are variables of the branch-and-bound search, like the sizes of every other group. A first stage that fixes the input pair and the currents from the unity-gain frequency and the noise alone can return a block far above the least area, because it chooses before the area cost of the sources' and sinks' noise is known. The first stage only discards choices that cannot meet a row that it bounds at their own worst corner, and gives lower bounds on the area of each branch.

Rows beyond the specification
-----------------------------

The CMFB pairs stay unsteered over the differential output range of plus and minus 0.2 V at every corner. The sizer holds the common-mode error and the gain at both ends of that range to the specification's cm_error and gain limits, as the project rows cm_error_swing and gain_swing do on the built block.

The ratio of the input pair's drain-gate transcapacitance to the total output capacitance bounds the phase margin whatever the current, so the phase-margin model counts the right-half-plane zero at gm_in / Cdg beside the folding-node pole, and the output capacitors MC1 and MC2 are a sized group.
