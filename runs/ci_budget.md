# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on a fresh clone of commit 97e84b4, run with an environment holding only PATH and PDK_ROOT and restricted to two cores with `taskset -c 0,1`, while other work ran on the machine's other six cores. tcllib was already installed, so the package stage only checked for it. The clone had no ../shared/lock beside it, so signoff's lock check was not applicable in this run.

| stage | command | 2 cores |
|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s |
| tables | `make -j 2 tables` (20 ngspice runs, both kits, five corners, body sweeps included) | 171 s |
| build | `make all plots extracted` (schematics, netlists, layout, table plots, extraction and the datasheet plots) | 35 s |
| tests | `make test` (tcltest, 222 tests, the prediction check and the second simulations included) | 157 s |
| signoff | `signoff run signoff/fdota_sky130.toml`, with the fault halve_gm | 141 s |
| compare | `make compare` (the predictor at three corners against the sign-off's figures) | 16 s |
| whole run | `.ci/run`, the sum of the stages | about 520 s |

The tables take about a third of the run. One SKY130 table with its body sweep took 20.5 s on one core outside CI, of which about 9 s is ngspice loading the kit's model library, and one SG13G2 table 7.5 s. With `make -j 6 tables` on six cores the twenty tables took 48 s in a run outside CI on the same commit.

The plan's estimate for the whole of CI with both kits, the sizer and all faults is 55 minutes on two cores. This run uses about 15 % of the limit. Earlier figures of the first block alone, 85 s on two cores at commit 1441c84, are replaced by these.
