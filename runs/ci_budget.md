# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on a fresh clone of commit a3b9f90, run with an environment holding only PATH, PDK_ROOT, PDK, CI and a HOME that does not exist (`.ci/run` makes its own empty one), and restricted to two cores with `taskset -c 0,1`, while other work ran on the machine's other six cores. tcllib was already installed, so the package stage only checked for it. That run ended with 480 passed and 0 failed (477 tests, the comparison and both sign-offs, with the two listed misses of tests/misses counted in neither), and both sign-offs were SIGNOFF PASS.

| stage | command | 2 cores |
|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s |
| tables | `make -j 2 tables` (20 ngspice runs, both kits, five corners, body sweeps included) | 172 s |
| sizing | `make sizing` for SKY130 and then for SG13G2, one round of search, layout and signoff sim on the extracted layout for SKY130 and two for SG13G2 | 443 s |
| build | `make all plots extracted` for SKY130 and `make all extracted` for SG13G2 (schematics, netlists, layouts, table plots, extractions and the datasheet plots) | 37 s |
| tests | `make test` (tcltest, 479 tests, the prediction check, the second simulations, the tests' own small tables and netlists, and the sizer's input checks through `signoff validate` included) | 223 s |
| signoff | `signoff run` of signoff/fdota_sky130.toml and of signoff/fdota_sg13g2.toml, each with the faults halve_gm and swap_kit_tables | 177 s |
| compare | `make compare` for both kits (the predictor at three corners against each sign-off's figures) | 10 s |
| whole run | `.ci/run`, the sum of the stages | 1062 s |

The run at 44ac60a took about 1369 s in the same way, with 556 s of sizing and 305 s of tests, while another `.ci/run` shared the machine. The run at 11021f1, the first that built and signed off both blocks, took about 1057 s.

One SKY130 table with its body sweep took 20.5 s on one core outside CI at commit 97e84b4, of which about 9 s is ngspice loading the kit's model library, and one SG13G2 table 7.5 s. A table that needs all four guard-band rounds on both kits would add about three more rounds of sizing, layout and signoff sim to each, some 10 to 15 minutes on two cores.

The plan's estimate for the whole of CI with both kits, the sizer and all faults is 55 minutes on two cores. The run at a3b9f90 uses about 30 % of the 60-minute limit.
