# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on a fresh clone of commit d9f29f6, run with an environment holding only PATH, PDK_ROOT, CI and an empty HOME, and restricted to two cores with `taskset -c 0,1`, while other work ran on the machine's other six cores. tcllib was already installed, so the package stage only checked for it. That run ended with 282 passed and 0 failed, and its sign-off was SIGNOFF PASS.

| stage | command | 2 cores |
|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s |
| tables | `make -j 2 tables` (20 ngspice runs, both kits, five corners, body sweeps included) | 117 s |
| sizing | `make sizing`, one round of search, layout and signoff sim on the extracted layout | 128 s |
| build | `make all plots extracted` (schematics, netlists, layout, table plots, extraction and the datasheet plots) | 27 s |
| tests | `make test` (tcltest, 282 tests, the prediction check and the second simulations included) | 179 s |
| signoff | `signoff run signoff/fdota_sky130.toml`, with the faults halve_gm and swap_kit_tables | 96 s |
| compare | `make compare` (the predictor at three corners against the sign-off's figures) | 6 s |
| whole run | `.ci/run`, the sum of the stages | about 553 s |

The sizer took 1.3 times the sign-off of the same block in the same run, with one round of search, layout and signoff sim. A table that needs all four rounds would take about four times as long. The tables take about a fifth of the run. One SKY130 table with its body sweep took 20.5 s on one core outside CI at commit 97e84b4, of which about 9 s is ngspice loading the kit's model library, and one SG13G2 table 7.5 s.

The plan's estimate for the whole of CI with both kits, the sizer and all faults is 55 minutes on two cores. This run of one block uses about 15 % of the limit. The earlier runs at commits 97e84b4 (about 520 s without the sizer) and 39c0e65 (about 790 s, two rounds of the sizer) are replaced by this one.
