# CI budget

CI must end within 60 minutes on a machine with two cores. The times below are those that `.ci/run` wrote to build/ci/stage_times.txt on fresh clones of commit eac8329, once on all eight cores of this machine and once restricted to two with `taskset -c 0,1 .ci/run`. tcllib was already installed, so the package stage only checked for it. The clones had no ../shared/lock beside them, so signoff's lock check was not applicable in these runs.

| stage | command | 8 cores | 2 cores |
|---|---|---|---|
| packages | apt-get for tcllib where it is missing | 0 s | 0 s |
| tools | tools on PATH and kits under PDK_ROOT | 0 s | 0 s |
| build | `make all` (schematics, netlists, layout) | 5 s | 6 s |
| tests | `make test` (tcltest, 54 tests) | 10 s | 12 s |
| signoff | `signoff run signoff/fdota_sky130.toml` | 29 s | 67 s |
| whole run | `.ci/run`, wall clock | 44 s | 85 s |

Within the sign-off run on two cores, DRC took 18 s, LVS 6 s, extraction 6 s and the spec runs (6 benches at 3 corners, the swing bench at 2 output levels, and 20 mismatch samples of op and ac) 66 s.

The plan's estimate for the whole of CI with both kits, the tables, the sizer and the faults is 55 minutes on two cores. This first block uses under 2 % of the limit.
