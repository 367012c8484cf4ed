# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on a fresh clone of commit 39c0e65, run with an environment holding only PATH and PDK_ROOT and restricted to two cores with `taskset -c 0,1`, while other work ran on the machine's other six cores. tcllib was already installed, so the package stage only checked for it. The clone had no ../shared/lock beside it, so signoff's lock check was not applicable in this run. That run ended with 261 passed and 1 failed: the test sizer-5.4 still held the first wiring estimate of the kit description, and the next commit reads it from the kit. Its sign-off was SIGNOFF PASS.

| stage | command | 2 cores |
|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s |
| tables | `make -j 2 tables` (20 ngspice runs, both kits, five corners, body sweeps included) | 112 s |
| sizing | `make sizing`, two rounds of search, layout and signoff sim on the extracted layout | 367 s |
| build | `make all plots extracted` (schematics, netlists, layout, table plots, extraction and the datasheet plots) | 29 s |
| tests | `make test` (tcltest, 262 tests, the prediction check and the second simulations included) | 163 s |
| signoff | `signoff run signoff/fdota_sky130.toml`, with the faults halve_gm and swap_kit_tables | 111 s |
| compare | `make compare` (the predictor at three corners against the sign-off's figures) | 7 s |
| whole run | `.ci/run`, the sum of the stages | about 790 s |

The sizer takes the largest stage, 3.3 times the sign-off of the same block in the same run. Each of its two rounds is a search of about two minutes on one core and about a minute of layout and signoff sim. A table that needs all four rounds would take about twice as long. The tables take about a seventh of the run. One SKY130 table with its body sweep took 20.5 s on one core outside CI at commit 97e84b4, of which about 9 s is ngspice loading the kit's model library, and one SG13G2 table 7.5 s.

The plan's estimate for the whole of CI with both kits, the sizer and all faults is 55 minutes on two cores. This run of one block uses about 22 % of the limit. The earlier run at commit 97e84b4, about 520 s without the sizer, is replaced by these.
