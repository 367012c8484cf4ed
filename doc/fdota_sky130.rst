fdota on SKY130
===============

fdota is a fully differential folded-cascode OTA with an NMOS input pair and common-mode feedback, drawn with nfet_01v8 and pfet_01v8 at 1.8 V. It is the input stage of a differential transimpedance front end. This datasheet describes the first cut, whose sizes come from the hand calculation in section Sizing, and gives the figures that signoff measured on its extracted layout.

Design
------

The input pair M1 and M2 is biased by the tail M0. Its drain currents fold at the nodes f1 and f2 into the PMOS cascodes M5 and M6, which feed the outputs. The NMOS cascodes M7 and M8 and the sinks M9 and M10 carry the folded current down to vss. Each PMOS source at a folding node is split into a long fixed part (M3A, M4A) for low flicker noise and a short controlled part (M3B, M4B) that the common-mode feedback drives.

The CMFB has two NMOS pairs. M11 and M12 compare outp with vcm, and M13 and M14 compare outn with vcm. Each transistor of a pair has its own tail (M15A, M15B, M16A, M16B), and a 100 kOhm high_po resistor (R1, R2) joins the two sources of a pair, so that each pair stays linear while the outputs are apart. The vcm-side drains meet in the PMOS diode M17, whose gate drives M3B and M4B. The output-side drains meet in the diode M18, which keeps both sides of the pairs alike. When the output common mode rises, less current flows on the vcm side, M3B and M4B carry less, and the outputs fall.

The NMOS capacitors MC1 and MC2 load the outputs with about 2.5 pF each. They are needed because the input pair, sized for flicker noise, has about 0.74 pF of drain-gate transcapacitance, whose feed-forward current puts a right-half-plane zero near the unity-gain frequency when the load is only 1 pF.

All bias currents come from the reference current sunk at ibias by the diode MB1. MB2 and the diode MB3 set vpb for the fixed sources. MB4 and the diode MB5 set nb for the sinks. The cascode gate voltages come from two stacks whose lower device runs in triode: MB7 and the diode MB8 set vpc, fed by MB6, and MB10 and the diode MB11 set vnc, fed by MB9.

The sizing dictionary designs/fdota_sky130/sizing.tcl holds the length and finger count of every device. Every finger is 4 um wide, the unit finger width of the SKY130 kit description.

.. list-table:: Device groups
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
     - 32 each
     - 8 each
     - 1024
   * - tail
     - M0
     - 8
     - 16
     - 16
     - 512
   * - src
     - M3A, M4A
     - 16
     - 8 each
     - 8 each
     - 1024
   * - srcctl
     - M3B, M4B
     - 4
     - 4 each
     - 4 each
     - 128
   * - pcas
     - M5, M6
     - 0.5
     - 4 each
     - 4 each
     - 16
   * - ncas
     - M7, M8
     - 1
     - 2 each
     - 4 each
     - 16
   * - sink
     - M9, M10
     - 20
     - 4 each
     - 4 each
     - 640
   * - cmfb, cmtail, cmload
     - M11 to M18
     - 1, 8, 4
     - 2, 1, 2 each
     - 1, 1, 2 each
     - 224
   * - bias
     - MB1 to MB11
     - 1 to 20
     - 1 to 3
     - 1 to 3
     - 624
   * - comp
     - MC1, MC2
     - 4
     - 22 each
     - none
     - 704

The total gate area is 4912 um2, as ``bin/ronotasizer area sky130`` prints. R1 and R2 are 109 um long and 0.35 um wide.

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

The benches set vcm to half of vdd and supply 1 uA into ibias from vdd. The differential output range is plus and minus 0.2 V, that is, each output within 0.1 V of vcm. Over that range the CMFB pairs stay unsteered and the project rows cm_error_swing, gain_swing and phase_margin_swing hold. Beyond it the degenerated pairs reach full steering near 0.2 V per output, and the cascodes leave saturation first at ss_hot.

Results
-------

The figures below were measured by ``signoff run signoff/fdota_sky130.toml`` (signoff 1.6c) on the extracted layout of commit 692308e, whose verdict was SIGNOFF PASS. Extraction is capacitive only, signoff's default for a cell. The limits of the locked rows are in signoff/fdota_sky130.limits.toml, and those of the project's rows in signoff/fdota_sky130.toml.

.. list-table:: Rows of the specification
   :header-rows: 1

   * - row
     - tt
     - ss_hot
     - ff_cold
     - unit
   * - gain
     - 81.41
     - 78.84
     - 82.14
     - dB
   * - ugbw
     - 7.31
     - 5.94
     - 8.53
     - MHz
   * - phase_margin
     - 67.14
     - 68.30
     - 66.03
     - deg
   * - noise
     - 68.14
     - 78.47
     - 62.53
     - nV/rtHz
   * - cm_error
     - 1.96
     - 2.28
     - 2.54
     - mV
   * - supply_current
     - 35.09
     - 35.09
     - 35.04
     - uA

Over the 20 mismatch samples at tt the gain lies between 81.09 and 81.71 dB and the common-mode error between 0.17 and 9.58 mV. The area row, a stretch row, is missed: the cell's bounding box is 153.54 um by 52.21 um, 8016.3 um2, against 3000 um2.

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
     - 77.54
     - 77.35
     - 77.72
     - at least 60
   * - startup
     - startup
     - 1
     - 1
     - 1
     - at least 1
   * - settle (us)
     - startup
     - 18.64
     - 21.23
     - 17.01
     - at most 50
   * - cm_error_swing (mV)
     - swing
     - 1.69
     - 1.49
     - 2.51
     - at most 20
   * - gain_swing (dB)
     - swing
     - 81.28
     - 78.13
     - 82.07
     - at least 50
   * - phase_margin_swing (deg)
     - swing
     - 66.07
     - 67.19
     - 65.13
     - at least 60

The swing rows give the worse of the two ends of the range. The row phase_margin_swing was added after the run of commit ea8204c. Its figures come from ``signoff run signoff/fdota_sky130.toml`` (signoff 1.6c) on the extracted layout at the commit that added the row, whose verdict was SIGNOFF PASS. The cell was the same as at commit ea8204c, and that run gave every other figure of both tables again. At each corner the margin at the ends of the range lies at most 0.11 degrees below that of the phase_margin row.

The limits of the project's rows are chosen as follows. The common-mode loop needs the same 60 degrees as the differential loop, because a common-mode step at the inputs of the front end excites it as directly. startup is a pass flag. settle allows 50 us, five times the supply ramp of 10 us, which is short against the millisecond time scale of a femtoampere measurement and long enough to catch a loop that rings or creeps. cm_error_swing and gain_swing carry the specification's own cm_error and gain limits to the ends of the differential output range, as the second review asked, and phase_margin_swing carries its phase_margin limit there in the same way.

The rows other than phase_margin_swing also ran at the four corner crossings on the layout of commit ea8204c, before the halves were mirrored, and met every row (runs/crossings_sky130.md). They have not been run on the mirrored layout.

Response of the extracted layout
--------------------------------

``make extracted`` has ``signoff extract`` extract the layout, with capacitance only as in the sign-off, and runs the project's ac and noise benches on that netlist at tt with sweeps of their own, 1 Hz to 1 GHz and 1 Hz to 10 MHz (``bin/ronotasizer extracted sky130``). The plots below are its output at this commit, and CI builds them again for the sign-off's rebuilt check. The tables behind them are written to build/compare/sky130/.

.. image:: fdota_sky130/bode_gain.svg
.. image:: fdota_sky130/bode_phase.svg
.. image:: fdota_sky130/noise.svg

The gain at 10 Hz is 81.41 dB, as in the sign-off's table. The input-referred noise is flicker noise up to about 100 kHz, with 68.1 nV/rtHz at 1 kHz and 32.5 nV/rtHz at 10 kHz, and levels at 21.1 nV/rtHz at 10 MHz.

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

cmloop does not break the loop, because the loop runs inside the cell and no bench can cut it without an ideal element in the cell. It takes the closed-loop response H from vcm to the output common mode, which is T/(1+T) for the loop gain T since vcm enters the CMFB pairs exactly as the output common mode does, and computes T = H/(1-H). A second simulation checks the method: runs/cmloop_sky130/run.tcl breaks the loop at the gates of M3B and M4B in a copy of the netlisted bench and measures it with Middlebrook's voltage and current injection. At tt on the schematic of commit ea8204c the two give 0.680 and 0.729 MHz of crossover and 78.5 and 78.8 degrees of margin (runs/cmloop_sky130/report.txt). The closed-loop figure is 7 % lower in frequency because the vcm path through the gates of M12 and M14 is not quite the sensing path.

The swing bench puts a DC source of vdiff/2 in series with each feedback inductor, one with each sign, so that the outputs sit at vcm plus and minus vdiff/2 while the input common mode stays at the output common mode.

Sizing
------

The first cut is sized at ss_hot, where flicker noise is highest, and checked for headroom at the cold crossing (ss, -40 C, 1.62 V). The device figures below come from runs/sizing_sky130/run.sh, one ngspice run of one transistor per group at its current, biased as a diode through 1 GH, with its .noise referred to the gate at 1 kHz. They are in runs/sizing_sky130/report.txt.

Currents
~~~~~~~~

The input pair carries 8 uA per side. At ss_hot a device of 32 fingers of 4 um by 4 um gives gm = 136 uS. The output load is 1 pF plus 2.50 pF of MC1 or MC2 at 0.81 V and about 0.2 pF of wiring and drains, about 3.7 pF, so the unity-gain frequency is 136 uS / (2 pi x 3.7 pF) = 5.85 MHz. signoff measured 5.94 MHz. The folding current is 4 uA per side, enough for the PMOS cascode to reach gm = 54 uS. Each source then carries 12 uA, 8 uA in the fixed part and 4 uA in the controlled part.

Noise
~~~~~

Each source, controlled source and sink adds its gate-referred noise weighted by (gm_x / gm_in)^2, and the cascodes are neglected. The differential input-referred noise is the root of twice the sum over one side.

.. list-table:: Noise at 1 kHz at ss_hot
   :header-rows: 1

   * - group
     - gm (uS)
     - gate noise (nV/rtHz)
     - referred to the input (nV/rtHz)
   * - in, 512 um2
     - 136
     - 49.71
     - 49.71
   * - src, 512 um2
     - 38.29
     - 36.00
     - 10.13
   * - srcctl, 64 um2
     - 34.87
     - 72.46
     - 18.58
   * - sink, 320 um2
     - 31.25
     - 72.11
     - 16.57

The sum is the root of 2 x (49.71^2 + 10.13^2 + 18.58^2 + 16.57^2), 79.9 nV/rtHz, against 78.47 nV/rtHz from signoff at ss_hot. The input pair takes 77 % of the noise power. A smaller pair would save area and capacitance but the plan's own budget note, a 300 um2 NMOS at 64 to 68 nV/rtHz at ss_hot, leaves too little for the rest.

Phase margin
~~~~~~~~~~~~

The input pair's drain-gate transcapacitance is 0.74 pF at ss_hot. Its feed-forward current gives a right-half-plane zero at gm / (2 pi x 0.74 pF) = 29 MHz, whatever the current, so the ratio of unity-gain frequency to zero is the ratio of that capacitance to the output load. With 1 pF alone the zero lies near the unity-gain frequency, and an earlier trial of the schematic without MC1 and MC2, whose runs are not kept, gave 2 to 14 degrees of margin. With 3.7 pF the zero costs about atan(5.94 / 29) = 12 degrees at ss_hot. The folding node holds about 0.27 pF of device and wiring capacitance (the extraction of commit 692308e gives 111 fF of wiring on f1, of which 36 fF lies to inp and 1.3 fF to f2), which puts its pole near 54 uS / (2 pi x 0.27 pF) = 32 MHz and costs another 11 degrees. 90 less these two gives 67 degrees, against 68.3 degrees from signoff at ss_hot.

Headroom
~~~~~~~~

vcm is half of vdd, 0.81 V at 1.62 V. At the cold crossing the input pair needs 0.617 V of VGS and the tail 0.098 V of VDSAT, 0.715 V in all, and a CMFB pair at 1 uA needs 0.621 V plus its tail's 0.098 V. runs/sizing_sky130/margins.tcl lists VDS less VDSAT for every transistor. At ss_hot every device in the signal path keeps at least 65 mV. At the cold crossing the least margins are 15 mV for MB6, whose current only biases the vpc stack, and 51 mV for the CMFB tails M15A and M16A.

Common-mode feedback
~~~~~~~~~~~~~~~~~~~~

A common-mode shift dV moves the vcm-side current of each pair by dV / (R + 2/gm_cm), where gm_cm = 17.8 uS is that of one CMFB transistor at 1 uA and R is about 100 kOhm. M3B and M4B mirror M17 with a ratio of 2, so each output receives G = 2 x 2 / (100 kOhm + 112 kOhm) = 18.9 uS of common-mode transconductance. A current error of 0.38 uA at a folding node, 3 % of the source current, therefore moves the common mode by 20 mV. The pairs steer fully when the resistor carries the whole 1 uA of one tail, at 1 uA x 212 kOhm = 0.21 V per output, twice the stated range. The loop crosses near G / (2 pi x 3.7 pF) = 0.81 MHz by this estimate and at 0.56 MHz in the cmloop bench at ss_hot. The estimate leaves out the rise of R at 125 C and in the high resistor corner.

Supply current
~~~~~~~~~~~~~~

The sources carry 2 x 12 uA, the CMFB diodes 2 x 2 uA, the bias branches 1 uA each through MB3 and MB4, about 1.7 uA through the vpc stack (MB6 is 4 um long against MB1's 8 um, so its current is set only roughly) and 3 uA through the vnc stack, and the reference 1 uA, about 35.7 uA in all. signoff measured 35.09 uA at tt.

Layout
------

``bin/ronotasizer layout sky130`` draws the cell with the kit's Magic device generators into build/sky130/fdota.gds and prints its size from the same placement model. With ``-out FOLDER -sizing FILE`` it draws another sizing into FOLDER. All PMOS devices share one n-well with n-tap rings to vdd.

Outside the input pair, the two halves of the signal path are mirror images about the cell's vertical centre line, so that f1 and f2, outn and outp, and s1 and s2 see the same wiring. The f1 half holds M3A, M3B, M5, M7, M9 and MC1, and of the CMFB the side that senses outn: M13, M14, R2, M16A and M16B. The f2 half holds their mirror images. Each unit of a device in one half has a unit of its mirror image at the mirror position in the same row, with source and drain strips and resistor ends mirrored. The two nets of each mirrored pair run on metal 3 spines at mirror positions and share a metal 2 track height in each row where their tracks do not overlap. A device that serves both halves, such as M0, M17, M18 and the bias devices, puts half of its fingers into each half, and an odd finger sits on the centre line. Within a half, a device is interdigitated finger by finger with the other devices of its type, gate net and length, and a device that is alone there is drawn as one unit of all its fingers.

The input pair is a two-row common-centroid array, ABBA over BAAB in units of eight fingers, with a one-finger dummy at each end of each row and its own p-tap guard ring. The array sits on the centre line, and the mirror image of each row is the other row with M1 and M2 exchanged. The wiring has the same symmetry. The spines of f1 and f2 lie at mirror positions, and each net of the upper row runs on the metal 2 track height of its image net in the lower row, so that the drain tracks of M1 in one row are the mirror image of those of M2 in the other. In the extraction of commit 9b5c2ad, f1 carries 110.9 fF of wiring and f2 111.1 fF, 0.2 % apart (SKY130 fdota with wire resistance, section Wiring of the signal nets). The resistors are folded into five series segments within one row. Wires run on metal 1 and metal 2 within rows and on vertical metal 3 spines between rows, and every port is labelled on metal in the top cell, as are the inner nets tail, f1, f2, s1, s2, cmc and cmo.

The printed area, 8016.32 um2, equals the area that signoff's LVS reports for the cell. The drawn area is far above the stretch row, because the gate area is 4912 um2 against the plan's 2700 um2: the output capacitors take 704 um2 and the tail, at L = 8 um for an accurate mirror, 512 um2.

Weaknesses
----------

- The phase margin is 6 degrees above its limit at ff_cold and the unity-gain frequency 19 % above its limit at ss_hot. Both depend on the folding-node wiring, where f1 has 37 fF to inp in the extraction.
- The mirrored sources and sinks, M3A and M4A, M3B and M4B, and M9 and M10, lie in opposite halves. A process gradient across the cell therefore adds to their mismatch, which only the input pair's array cancels.
- CI extracts capacitance only. One run with wire resistance outside CI, on the layout of commit eac8329, met every row, with the worst gain, unity-gain frequency, phase margin, noise and supply current within 0.1 % of those with capacitance only (runs/rc_extraction_sky130.md), but it takes 34 times as long, so CI does not repeat it.
- MB6 keeps only 15 mV above VDSAT at the cold crossing.
