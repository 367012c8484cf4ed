Device tables
=============

The sizer evaluates every transistor of fdota from tables of one finger of the kit's unit finger width, swept with ngspice on the kit's own models. ``ronotasizer characterise KIT`` writes one table for each device and corner, and ``::ronotasizer::tables::load`` and ``::ronotasizer::tables::lookup`` read them. The tables are build outputs under build/tables/ and are rebuilt on every CI run.

Sweep
-----

The swept device is a row of eight fingers of the unit finger width, written as the schematic writes a fingered device, with its gate and drain on ideal sources and its source and body at ground. Every extensive figure in the table is the row's figure divided by eight. A row of fingers rather than one finger is swept because drains are shared between neighbouring fingers and SG13G2 divides its fringe capacitance by the finger count, so a lone finger would overstate the drain and gate capacitances of the devices that the block uses.

.. list-table:: Devices and grid
   :header-rows: 1

   * - kit
     - devices
     - unit finger width
     - lengths (um)
     - VGS and VDS up to
   * - sky130
     - sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8
     - 4 um
     - 0.5, 1, 2, 4, 8, 12, 16, 20
     - 1.98 V
   * - sg13g2
     - sg13_lv_nmos, sg13_lv_pmos
     - 2 um
     - 0.13, 0.25, 0.5, 1, 2, 4, 6, 10
     - 1.32 V

VGS runs from 0 in steps of 10 mV and VDS from 0.05 V in steps of 50 mV, both up to the highest supply of the specification's corners, so that a device at ff_cold can be looked up at its full drain voltage. PMOS devices are swept with negative gate and drain voltages, and their tables hold magnitudes. The kit description gives the lengths, the unit finger width, the sweep's upper end and the form of the instance line.

Each table comes from one ngspice run, which holds one row of fingers for every length in parallel. A nested DC sweep gives the operating point and the capacitances at every grid point. A noise analysis at 1 kHz then runs on a coarser grid, every 50 mV of VGS and at VDS of 0.05 to 0.2 V in 50 mV steps, every 0.2 V above, and the highest VDS. The noise columns of the other rows are interpolated linearly in VGS and VDS from that grid. Each run has its own folder under build/tables/KIT/run/ with the kit's ngspice settings in a .spiceinit and one thread, and ``make -j tables`` runs the twenty of both kits in parallel.

.. list-table:: Corners
   :header-rows: 1

   * - corner
     - process
     - temperature
   * - tt
     - tt
     - 27 C
   * - ss_hot
     - ss
     - 125 C
   * - ff_cold
     - ff
     - -40 C
   * - ss_cold
     - ss
     - -40 C
   * - ff_hot
     - ff
     - 125 C

The first three are the specification's corners. ss_cold and ff_hot are the crossings that the specification's ranges allow, at which the sizer holds headroom and the differential loop's phase margin. Supply voltage does not enter a table, since every terminal voltage is a grid coordinate.

Columns
-------

.. list-table::
   :header-rows: 1

   * - column
     - unit
     - meaning
   * - l
     - um
     - drawn channel length
   * - vgs, vds
     - V
     - gate-source and drain-source voltage, magnitudes
   * - id
     - A
     - drain current per finger, magnitude
   * - gm_id
     - 1/V
     - transconductance over drain current
   * - gm_gds
     -
     - intrinsic gain, transconductance over output conductance
   * - ft
     - Hz
     - transit frequency, gm / (2 pi cgg)
   * - cgg
     - F
     - gate capacitance per finger with drain, source and body held, overlap and fringe included
   * - cdd
     - F
     - drain capacitance per finger with the other terminals held, overlap included, junction excluded
   * - cdg
     - F
     - drain-gate transcapacitance per finger, the magnitude of dQd/dVg with overlap included
   * - cjd
     - F
     - drain junction capacitance per finger
   * - ig
     - A
     - gate current per finger, magnitude, for the shot noise at the OTA's input
   * - vdsat
     - V
     - saturation voltage as the model reports it, magnitude
   * - flicker_wl
     - V^2 um^2/Hz
     - input-referred flicker noise density at 1 kHz times W L of the swept row
   * - gamma
     -
     - thermal noise factor, the drain current's thermal noise density over 4kT gm

cdg is not Cgd. It is the drain's charge response to the gate, which carries the input pair's feed-forward current and sets its right-half-plane zero at gm / cdg. cjd is kept apart from cdd because BSIM4 and PSP report the junction apart from the intrinsic charges. The drain's self-capacitance at a node is cdd plus cjd. The models name these quantities differently and with different signs, so the kit description holds the expressions that form each column from the model's operating-point values.

The flicker density is referred to the gate by the row's own gm, so dividing flicker_wl by W L of a device gives that device's input-referred flicker density at 1 kHz. gamma counts all thermal noise of the channel that reaches the drain with the gate held. On SG13G2 that is PSP's channel noise and the drain part of its induced gate noise.

Body tables
-----------

Every table row has the source at the body. The same ngspice run also sweeps a second set of rows with the body moved away from the source by 0 to 0.6 V in 0.1 V steps, the drain at the grid's VDS nearest half the nominal supply and VGS on the table's grid. build/tables/KIT/DEVICE_CORNER_body.tsv holds the drain current per finger of those rows, with the columns l, vsb, vgs and id. ``::ronotasizer::tables::body_shift BODY L ID VSB`` gives the rise in VGS that a source-body voltage asks at a current, interpolated linearly in L and VSB and by the logarithm of the current between rows. It refuses a query outside the table, like the lookup.

Files
-----

A table is build/tables/KIT/DEVICE_CORNER.tsv, for example build/tables/sky130/nmos_ss_hot.tsv. Its first line names the generator and, as key=value words, the kit, device, model, corner, process, temperature, unit finger width and the finger count of the swept row. The second line names the columns, tab separated, in the order above. Rows follow by length, then VDS, then VGS, all ascending, on a full grid. Numbers have six significant digits.

A SKY130 table has 62,088 rows and about 8 MB, its body table about 0.3 MB. The tables are not committed. tests/cases/table_sky130_nmos.tsv and tests/cases/table_sky130_nmos_body.tsv are small tables written from formulas for the loader's tests, and their first lines say so.

Lookup
------

``::ronotasizer::tables::load PATH KIT DEVICE`` reads a table and refuses a table whose header names another kit or device than the one asked for, naming both. It also refuses a missing file, a missing, extra or misplaced column, a field that is not a finite number, a row of the wrong length and a grid that is not full or not in order, each with the file and line. ``::ronotasizer::tables::kit_table KIT DEVICE CORNER`` loads the built table of a kit description and also refuses one whose header names another corner or another unit finger width than the description's.

``::ronotasizer::tables::lookup TABLE L GM_ID VDS`` returns every column and the derived gm and gds per finger, interpolated linearly in gm/ID, L and VDS. At each grid node around the query it finds the VGS at which gm/ID equals the query on the branch from the maximum of gm/ID to the highest VGS, and interpolates the node's columns there. The nodes are then combined bilinearly in L and VDS. A query outside the grid in L or VDS, or outside the branch's range of gm/ID at any of the nodes, is an error naming the quantity and the range, and so is a crossing whose gm/gds is not positive. The lookup never extrapolates.

Below the maximum of gm/ID, leakage dominates and gm falls towards zero, and near VGS = 0 it can turn negative. The lookup never uses those rows. Where the noise grid meets a point without positive gm, the noise columns take the values of the next noise point above it in VGS, so the table holds no meaningless division there.

Plots
-----

``make plots`` writes the figures below from the tables at tt, for the shortest, a middle and the longest length. The gm/ID plot is taken at half the nominal supply and shows the branch that the lookup uses. The gm/gds plot is taken at gm/ID = 15 1/V. CI builds them again into build/doc/tables/, and the sign-off's rebuilt check compares them with the committed ones.

.. image:: tables/sky130_gm_id.svg
.. image:: tables/sky130_gm_gds.svg
.. image:: tables/sg13g2_gm_id.svg
.. image:: tables/sg13g2_gm_gds.svg

At gm/ID = 15 1/V, VDS = 0.6 V and tt, sg13_lv_nmos has 20 nV/rtHz of flicker noise at 1 kHz for 512 um2 of gate against 40 nV/rtHz for nfet_01v8, and sg13_lv_pmos 34 nV/rtHz, 1.7 times its NMOS. On SKY130 pfet_01v8 is the quieter device, at 18 nV/rtHz. These figures are lookups in the tables of this commit.

Checks
------

tests/tables.test holds the loader's tests on the small tables: each bound just past and just inside, the refused tables, and interpolation at and between grid points. tests/characterise.test compares the built tables at tt with separate ngspice runs on the kit models, for each kit and device, at one bias point each.

.. list-table::
   :header-rows: 1

   * - figure
     - second simulation
     - tolerance
   * - id, gm, gds
     - operating point of a device of four unit fingers, written as its schematic would write it
     - 2 %
   * - cgg, cdg
     - imaginary part of the gate and drain currents at 1 MHz with the gate driven
     - 3 %
   * - cdd + cjd
     - imaginary part of the drain current at 1 MHz with the drain driven
     - 10 %
   * - cjd
     - the junction capacitance that ngspice reports for the four-finger device in the operating point run
     - 1 %
   * - cdd
     - the drain-driven capacitance above less that junction capacitance
     - 8 %
   * - flicker_wl and gamma at 1 kHz
     - gate-referred noise of the same device with its drain fed through an inductor into a noiseless resistor
     - 10 %
   * - gamma
     - the same noise run at 100 MHz
     - 10 %
   * - ig
     - DC current of the gate source in the operating point run
     - 2 % on SG13G2, both below 1 fA on SKY130
   * - vdsat
     - the saturation voltage of the four-finger device in the operating point run
     - 2 %
   * - body table id at VSB = 0.3 V
     - drain current of a four-finger device with its body 0.3 V past its source
     - 2 %
   * - ft
     - gm / (2 pi cgg) of the same row
     - 0.01 %

The test also builds small SG13G2 tables of its own at ss_hot under its temporary folder, one length with VGS in steps of 0.2 V and VDS in steps of 0.15 V, with the characteriser's own procedures, and compares every column at nine points with a second ngspice run of the same eight fingers, within 0.1 % for id, gm/ID, gm/gds and vdsat and 1 % for the rest, and the body table at 0.3 and 0.6 V against ngspice. It does so because the suite must catch a change to the characteriser even where the built tables are not rebuilt. SKY130 has no such small table, since loading its model library takes about 7 s a run.

The four-finger device differs from the swept row of eight, so the SG13G2 fringe capacitance, which the kit divides by the finger count, leaves 4.1 % in the drain capacitance of sg13_lv_nmos and 2.4 % in its cdg. Every other figure agrees within 1.7 %, and id, gm, gds, vdsat, ig and the body table's current agree within 0.3 %. runs/tables_check/report.txt lists each figure against its second simulation, written by runs/tables_check/run.tcl from the benches of the test file.

Limits of the tables
--------------------

Every row of the main tables has its source at the body. The body tables give only the rise in VGS at a source-body voltage, at one drain voltage, so the predictor takes gm, the capacitances and the noise of a device above its body from the rows without body bias at the same current.

The SKY130 models leave gate leakage out, so ig is zero in every SKY130 table. The SG13G2 models give about 2 pA per finger for sg13_lv_nmos at L = 0.5 um, VGS = 0.5 V and tt.

The SKY130 thermal noise model gives nfet_01v8 a gamma of about 2 in moderate inversion at lengths from 1 to 4 um, three times the long-channel value of 2/3, and pfet_01v8 about 0.8. The tables keep the model's figures.

pfet_01v8 shows a shoulder in gm/ID at about 17 1/V between 1 nA and 30 nA per finger, visible in the SKY130 plot. It comes from the model. At tt and at both cold corners gm/ID even rises again across the shoulder, by at most 0.06 1/V, on 253 to 312 of the 312 nodes of each table, and sg13_lv_pmos does the same on 9 nodes at ss_cold. A query inside such a rise has more than one solution, and the lookup takes the one at the lowest VGS. At L = 8 um, VDS = 0.9 V and tt, gm/ID stays within 17.10 to 17.16 1/V while VGS goes from 0.91 to 0.99 V and the current per finger from 7 nA to 29 nA, so gm/ID does not fix the bias of a pfet_01v8 there.

The noise columns are interpolated between points 50 mV apart in VGS, which is coarse where flicker noise changes fastest, in strong inversion. The checks above sit on noise grid points.
