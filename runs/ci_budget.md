# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on a fresh clone of commit daaa5df, run with an environment holding only PATH, PDK_ROOT, PDK, CI and a HOME that does not exist (`.ci/run` makes its own empty one), and restricted to two cores with `taskset -c 0,1`, while other work ran on the machine's other six cores. tcllib was already installed, so the package stage only checked for it. That run ended with 417 passed and 0 failed (414 tests, the comparison and both sign-offs, with one listed miss of tests/misses counted in neither), and both sign-offs were SIGNOFF PASS.

| stage | command | 2 cores |
|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s |
| tables | `make -j 2 tables` (20 ngspice runs, both kits, five corners, body sweeps included) | 154 s |
| sizing | `make sizing` for SKY130 and then for SG13G2, each one round of search, layout and signoff sim on the extracted layout | 331 s |
| build | `make all plots extracted` for SKY130 and `make all extracted` for SG13G2 (schematics, netlists, layouts, table plots, extractions and the datasheet plots) | 43 s |
| tests | `make test` (tcltest, 415 tests, the prediction check, the second simulations and the tests' own small tables and netlists included) | 227 s |
| signoff | `signoff run` of signoff/fdota_sky130.toml and of signoff/fdota_sg13g2.toml, each with the faults halve_gm and swap_kit_tables | 205 s |
| compare | `make compare` for both kits (the predictor at three corners against each sign-off's figures) | 10 s |
| whole run | `.ci/run`, the sum of the stages | about 970 s |

The run at commit 11021f1, the first that built and signed off both blocks, took about 1057 s in the same way, with 261 s of tests for 288 of them and 254 s of sign-off. The test stage is shorter now with 127 more tests because characterise.test loads each built table once. The sign-off's time varies with the load on the other cores more than with the design.

The run at commit d9f29f6, with the SKY130 block alone, took about 553 s, with 128 s of sizing and 96 s of sign-off. Against those, the SG13G2 block adds about 200 s of sizing and 160 s of sign-off, so its sizer takes about 1.3 times its sign-off, as SKY130's does. A table that needs all four guard-band rounds would take about four times as long in the sizing stage. One SKY130 table with its body sweep took 20.5 s on one core outside CI at commit 97e84b4, of which about 9 s is ngspice loading the kit's model library, and one SG13G2 table 7.5 s.

The plan's estimate for the whole of CI with both kits, the sizer and all faults is 55 minutes on two cores. The run at daaa5df uses about 27 % of the 60-minute limit.
