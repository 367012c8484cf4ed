# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on fresh clones of commit 1441c84, run with an environment holding only PATH and PDK_ROOT, once on all eight cores of this machine and once restricted to two with `taskset -c 0,1`. tcllib was already installed, so the package stage only checked for it. The clones had no ../shared/lock beside them, so signoff's lock check was not applicable in these runs.

| stage | command | 8 cores | 2 cores |
|---|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s | 0 s |
| build | `make all` (schematics, netlists, layout) | 4 s | 5 s |
| tests | `make test` (tcltest, 80 tests) | 12 s | 14 s |
| signoff | `signoff run signoff/fdota_sky130.toml` | 23 s | 66 s |
| whole run | `.ci/run`, wall clock | 39 s | about 85 s |

Within the sign-off run on two cores, DRC took 13 s, LVS 6 s, extraction 6 s and the spec runs (6 benches at 3 corners, the swing bench at 2 output levels, and 20 mismatch samples of op and ac) 65 s. The two-core wall clock is the sum of the stages, since that run was not timed as a whole.

The plan's estimate for the whole of CI with both kits, the tables, the sizer and the faults is 55 minutes on two cores. This first block uses under 3 % of the limit. A sign-off with wire resistance took 945 s for the spec runs alone on eight cores (runs/rc_extraction_sky130.md), which is why CI extracts capacitance only.
