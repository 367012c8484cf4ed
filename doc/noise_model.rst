Noise model
===========

fdota is the input stage of a transimpedance front end, so its noise is judged as the input-referred current noise of the stage around it. lib/ronotasizer/noise.tcl splits that noise into the four terms of section 5.4.1 of *Electrochemical noise limits of femtoampere-sensing, CMOS-integrated transimpedance amplifiers*, and predicts the OTA's own voltage and current noise from the device tables (doc/tables.rst). The sizer will call the same procedures.

Model
-----

The stage is an OTA whose inverting input sees an input impedance Z_in to ground and a feedback element Z_F to the output. Both are given as a resistance in parallel with a capacitance. A resistance left out is open, and the feedback element must have one, since the stage needs DC feedback. The input-referred current noise density is

    S_n(f) = S_i(f) + S_v(f) |1/Z_in(f) + 1/Z_F(f)|^2 + 4kT Re{1/Z_in(f)} + 4kT Re{1/Z_F(f)}

and each term is reported apart.

.. list-table::
   :header-rows: 1

   * - term
     - name in the output
     - source
   * - S_i
     - current
     - current noise of the OTA's input
   * - S_v |1/Z_in + 1/Z_F|^2
     - voltage
     - the OTA's input voltage noise, driven into both elements by the output
   * - 4kT Re{1/Z_in}
     - input
     - thermal noise of the input impedance
   * - 4kT Re{1/Z_F}
     - feedback
     - thermal noise of the feedback element, 4kT/R_F for R_F in parallel with C_F
   * - S_n
     - total
     - sum of the four

The thesis writes the voltage term as S_v / |Z_in|^2 (equation 5.10). With an OTA of high gain, the output drives the OTA's voltage noise across the feedback element as well as across the input impedance, so the weight here is |1/Z_in + 1/Z_F|^2. The two agree where |Z_F| is far above |Z_in|. With a 72.4 GOhm and 453 fF feedback element and 10 pF of input capacitance they differ by 9 % at 1 kHz, and the ngspice check below follows the form used here.

The temperature is an input, so that the thesis's figure at 298.15 K can be reproduced. ``ronotasizer noise`` takes it in degrees Celsius, 27 C unless given.

OTA noise of fdota
------------------

S_v is the differential input-referred voltage noise of fdota, the figure that the noise bench prints as vn_1k_nv. Each half of the signal path adds the noise of its input device (M1 or M2), its two PMOS sources (M3A and M3B or M4A and M4B) and its sink (M9 or M10). Each device's gate-referred density is

    S_g(f) = flicker_wl / (W L) x (1 kHz / f) + 4kT gamma / gm

and it is referred to the input by (gm / gm_in)^2, where gm_in is the transconductance of the input device of the same half. The two halves add. The cascodes, the tail, the CMFB and the bias branches are left out. The tail and the bias gates move both halves alike and cancel in the differential output to first order, and a cascode's noise current is divided down by the source impedance below it.

flicker_wl and gamma come from the tables at tt, looked up at each device's length, gm/ID and VDS. The operating points come from an ngspice operating point of the netlisted op bench (build/KIT/tb_op.spice for the command, the tests' own netlist for the tests) at tt, whose control block is replaced by one that prints gm, the drain current and VDS of the eight devices. The tables are swept with the source at the body, while the input pair and the cascodes sit above theirs. Taking gm/ID from the simulated operating point keeps the body effect out of the lookup, but the flicker density at a given gm/ID is still that of a device without body bias. Flicker noise is taken as 1/f from its value at 1 kHz. The tables do not record the models' own flicker exponents, so away from 1 kHz the prediction departs from the models by as much as those exponents differ from 1.

S_i is the shot noise 2q I_g of the input device's gate current from the tables, the mean of the two inputs. The SKY130 models have no gate leakage, so S_i is zero on SKY130. The tables' gate current is swept with the source at the body, while the SG13G2 input pair's sources sit above their body in the schematic. On the SG13G2 block sized at commit a3b9f90 the predicted S_i is 1.344e-30 A^2/Hz against 2.847e-31 A^2/Hz from 2q times ngspice's gate current of M1, 4.7 times high, and on the block committed at 11021f1, with M1's source 0.39 V above its body, it was 3.2 times low (ota_noise-1.8, a listed miss in tests/misses). With the pair's bodies tied to their sources the prediction and ngspice agree within 5 % (ota_noise-1.7). On the same SG13G2 block the sinks M9 and M10, one finger at L = 4 um, read 35 % low in both their flicker and white parts against ngspice's noise of each device, although their referral factors agree with ngspice's gm within 1 % (ota_noise-1.6 and 1.2). The cause of that shortfall is not found, and the predicted total still lies within the 20 % of ota_noise-1.4.

Command
-------

::

    ronotasizer noise KIT -rf OHMS ?-cf FARADS? ?-rin OHMS? ?-cin FARADS? ?-f HERTZ? ?-temp CELSIUS? ?-out FOLDER?

.. list-table::
   :header-rows: 1

   * - option
     - meaning
     - default
   * - -rf, -cf
     - feedback resistance and capacitance
     - resistance required, capacitance 0
   * - -rin, -cin
     - input resistance and capacitance
     - open, 0
   * - -f
     - frequencies at which the split is printed, a list
     - 1 10 100 1000
   * - -temp
     - temperature of the thermal terms
     - 27
   * - -out
     - folder of the spectrum table and plot
     - build/noise/KIT

The command builds nothing. It needs the committed sizing dictionary designs/fdota_KIT/sizing.tcl, the netlisted op bench and the tables at tt. It checks the stage's inputs first and refuses a resistance that is not positive, a negative capacitance, a number it cannot read, an empty or non-positive frequency list and a kit without an fdota design, before any simulation. It prints the OTA's predicted densities and the split, and writes noise_KIT.tsv, the five terms from 10 mHz to 100 kHz at ten points a decade, and noise_KIT.svg, their plot. A term that is zero at every frequency is named in the printout and left out of the plot, whose axes are logarithmic.

Results
-------

runs/noise_sky130/report.txt holds the figures below, written by runs/noise_sky130/run.tcl from the committed SKY130 sizing.

.. list-table:: Predicted and simulated voltage noise of the SKY130 first cut at tt, 1 kHz
   :header-rows: 1

   * - figure
     - value
   * - predicted from the tables
     - 68.98 nV/rtHz
   * - ngspice .noise on the noise bench
     - 68.14 nV/rtHz
   * - error
     - +1.2 %

The input pair gives 1.83e-15 V^2/Hz of flicker noise at 1 kHz per half against 0.32e-15 V^2/Hz from its sources and sink. M3B, the short controlled part of the source, gives six times the flicker noise of the long fixed part M3A at half its current.

With the thesis's feedback element (72.4 GOhm and 453 fF) and 10 pF of input capacitance at 298.15 K, the feedback resistor's 2.27e-31 A^2/Hz sets the floor at 1 Hz, where the total is 2.47e-31 A^2/Hz. The OTA's voltage noise through the capacitances passes the floor near 10 Hz and reaches 2.05e-29 A^2/Hz at 1 kHz.

Checks
------

.. list-table::
   :header-rows: 1

   * - test
     - what it compares
     - tolerance
   * - tests/noise.test
     - 4kT/R_F for 72.4 GOhm at 298.15 K against the thesis's 2.27e-31 A^2/Hz (equation 5.11); twice the value and R_F in kOhm fall outside
     - 0.5 %
   * - tests/noise.test
     - the split against ngspice .noise of a transimpedance stage with ideal elements at 1 Hz and 1 kHz
     - 2 %
   * - tests/ota_noise.test
     - the predicted S_v of the SKY130 and SG13G2 schematics against ngspice .noise on the noise bench at tt and 1 kHz
     - 20 %
   * - tests/ota_noise.test
     - the predicted flicker and white parts of S_v at 1 kHz apart, against the sums of ngspice's per-device parts referred to the input, and device by device
     - 10 %, 25 % a device
   * - tests/ota_noise.test
     - each device's referral factor against (gm/gm_in)^2 from ngspice's operating point, on both kits
     - 1 %
   * - tests/ota_noise.test
     - the SG13G2 S_i against 2q times ngspice's gate current of M1, with the pair's bodies on their sources and in the schematic
     - 5 %, 25 %
   * - tests/noise.test
     - with C_in = 10 pF at 1 Hz and only the voltage term noisy, ngspice against the form used here and against the thesis's form, which is 22.6 % lower
     - 2 %
   * - tests/noise.test, tests/ota_noise.test
     - bad inputs, a missing design and an unknown kit each fail with their message
     -

The transimpedance bench of tests/noise.test is an ideal OTA of gain 1e8 with a noisy 10 MOhm resistor in series with its non-inverting input for S_v, a 33 GOhm resistor whose noise current a current-controlled current source copies into the inverting node for S_i, R_F = 72.4 GOhm with C_F = 453 fF, and R_in = 30.2 GOhm with C_in = 300 pF, the Randles values of the thesis's Table 5.3, at 25 C. At 1 Hz the current, voltage, input and feedback terms are 27, 32, 29 and 12 % of the total, and ngspice and the model agree to within 4e-7 of the total there and at 1 kHz, which is about the difference between the two programs' Boltzmann constants. At 1 kHz the voltage term is more than 99.99 % of the total, so that frequency checks only its weighting. The feedback term alone gives 2.2743e-31 A^2/Hz at 298.15 K, 0.2 % above the thesis's rounded 2.27e-31.
