# Sizer run on the locked SKY130 table

`make sizing`, which runs `bin/ronotasizer size signoff/fdota_sky130.limits.toml -config signoff/fdota_sky130.toml -out build/sky130/sizer`, was run once outside CI on the code of commit f92760e, restricted to six cores with `taskset -c 2-7`. Its search runs on one core, and signoff sim uses more. It printed the lines below and took 109 s from start to end, of which the search took about a minute and the layout and signoff sim on the extracted layout the rest.

```
round 1: guard bands none
stage 1: 216 choices of currents and input pair, 72 kept
dive: 1728 candidates evaluated, first incumbent 4906.0 um2
branch-and-bound: 2000 candidates evaluated, incumbent 2698.0 um2
branch-and-bound: 2800 candidates evaluated, incumbent 2424.0 um2
branch-and-bound: 3923 candidates evaluated, incumbent 1974.0 um2
branch-and-bound: 4777 candidates evaluated, rejected by cm_error_mismatch 3576, noise 963, ugbw 356
round 1: gate area 1974.0 um2, worst margin 0.006
```

The first round's block met every row on the extracted layout, so no guard band was raised and one round was enough. The counts of rejections are of rows at corners, so one candidate can count more than once. The common-mode error over mismatch rejects most candidates that reach the end of a branch. The bias completion already holds its random part, so most of these miss by their systematic part added to four sigma of the random part.

The search alone, timed with Tcl's clock on the same code and table with the test suite running on the same cores, took 62.6 s for 4,777 candidates after 13.6 s of loading ten tables and ten body tables: 13 ms a candidate with the first stage included. An earlier timing, before the interpolated rows were cached to the millivolt, gave 12 ms a candidate over 7,826 candidates on an idle core. The bound of 10,000 candidates is set from these figures. The CI stage that runs the whole sizer took 128 s on two cores at commit d9f29f6, 1.3 times the 96 s of the sign-off of the same block in the same run (CI budget, the run of that commit, which the run of both blocks at 11021f1 has replaced).

Two sizings came before this one on the same day. At commit 3a94cd6 the sizer took the degeneration resistor at a fixed 1112 ohms per um with 590 ohms of heads at every corner and the MiM capacitors at their typical value, and gave 1820 um2 in one round. At commit 30da86e, with three sigma on the mismatch row and the wiring estimate of the MOS-capacitor layout, it gave 1798 um2 in the first round, which missed the phase margin at ff_cold on the extracted layout by 1.1 degrees, and 2030 um2 in the second. The design review gives the reasons for each change (Design review, findings DR-17 and DR-18).
