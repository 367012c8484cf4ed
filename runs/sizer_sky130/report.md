# Sizer run on the locked SKY130 table

`bin/ronotasizer size signoff/fdota_sky130.limits.toml -config signoff/fdota_sky130.toml -out build/sky130/sizer` was run once outside CI on the code of commit 39c0e65, on four cores with `taskset -c 2-5`, while other work ran on the machine. Its search runs on one core, and signoff sim uses more. It printed the lines below.

```
round 1: guard bands none
stage 1: 216 choices of currents and input pair, 72 kept
dive: 1499 candidates evaluated, first incumbent 3870.0 um2
branch-and-bound: 1747 candidates evaluated, incumbent 2818.0 um2
branch-and-bound: 2458 candidates evaluated, incumbent 2622.0 um2
branch-and-bound: 2986 candidates evaluated, incumbent 2380.0 um2
branch-and-bound: 3568 candidates evaluated, incumbent 2132.0 um2
branch-and-bound: 7882 candidates evaluated, rejected by cm_error_mismatch 5052, noise 1589, ugbw 256
round 1: gate area 2132.0 um2, worst margin 0.002
round 1: phase_margin at ff_cold is 59.69 simulated against 60.17 predicted
round 1: phase_margin_swing at ff_cold is 59.68 simulated against 60.15 predicted
round 2: guard bands phase_margin 3.478121622868116 phase_margin_swing 3.4728396407940707
stage 1: 216 choices of currents and input pair, 72 kept
dive: 1635 candidates evaluated, first incumbent 3998.0 um2
branch-and-bound: 2506 candidates evaluated, incumbent 2626.0 um2
branch-and-bound: 3524 candidates evaluated, incumbent 2228.0 um2
branch-and-bound: 8753 candidates evaluated, rejected by cm_error_mismatch 5575, noise 1449, ugbw 1857
round 2: gate area 2228.0 um2, worst margin 0.009
```

The counts of rejections are of rows at corners, so one candidate can count more than once. The common-mode error over mismatch rejects most candidates that reach the end of a branch, the random part of which the bias completion already holds, so most of these miss by their systematic part.

A search of the same table and rows, timed with Tcl's time command before the interpolated rows were cached to the millivolt, took 107.6 s for 7,826 candidates, of which about 15 s were the first stage and the loading of ten tables and ten body tables: about 12 ms a candidate. The bound of 10,000 candidates is set from that figure. The caching made a candidate cheaper since, and no timing of it alone was kept. The CI stage that runs the whole sizer is timed in the CI budget.
