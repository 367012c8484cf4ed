# Deliberate test bugs against the test suite

Each file under mutants/ is a deliberate test bug: a small change to lib/, to a bench, to the test runner or to a test's own procedure that the suite must catch. `run.sh` applies each one to a copy of the tree, with the built device tables linked in, runs the test files of its part there and writes the tests that failed to results.txt. The run recorded there was made at commit daaa5df with five jobs at once, and every one of the 75 bugs made at least one test fail. ota_noise-1.8 is left out of the counts, since it fails on the product as well (tests/misses).

The patches apply to the files as they stood at daaa5df. A later change to a patched file may move or remove the lines, and `run.sh` then reports the patch as not applying.

## The changes that the suite used to pass

| change | patch | tests that now fail |
|---|---|---|
| each device's white noise doubled in `noise::predict` | noise/white_doubled | ota_noise-1.5, 1.6 |
| the OTA current noise 4q instead of 2q | noise/current_4q | ota_noise-1.7 |
| the cdd and cjd columns swapped in `tables::node` | characterise/node_swap_cdd_cjd | characterise-3.*.cdd and .cjd on both kits, 12.2, tables-5.3 |
| `sizer::judge` keeping the greatest margin | sizer/judge_greatest | sizer-2.4 to 2.6 |
| the capacitance on cmc with one M3B gate | sizer/cmc_one_gate | sizer-5.7.1 |
| the rounding of a vcm window narrower than one step | sizer/leaf_window_rounding | sizer-7.10 |
| the NMOS cascode's drain at vcm + swing | sizer/nstack_drain | sizer-7.9 |
| the default capacitor steps cut from 64 to 32 fingers | sizer/capacitor_steps_32 | sizer-7.11 |
| the two ends of the output range exchanged | sizer/output_range_exchanged | sizer-5.7.2 |
| `simulated`, `better` and `pareto` as they were before this change | sizer/before_mends | sizer-1.6, 3.6 to 3.11, 7.2, 7.5, 7.6, 7.11 |

The two mutants of characterise.tcl that only the table build caught were not recorded. In their place, eleven changes to the characteriser (characterise/*) are each caught with the built tables in place, by the small SG13G2 tables that characterise.test builds under its own folder and compares with ngspice.

## Limits of this record

- A test that the issue found unable to fail is shown able to by a change that it now catches. For the relabelled tests of the suite's own procedures (benches-7.1 to 7.7, schematic-6.4 to 6.7, layout-3.10) the patch changes that procedure, not lib/.
- The refused stale netlist of benches.test was shown once on a copy with a stale build/sky130/tb_ac.spice, and is not among the patches, because build/ is not in the tree that `run.sh` copies.
- `sizer::simulate` itself is not run by any test, because it writes into build/KIT and runs xschem and Magic. Its signoff sim part, `run_benches`, is tested with a stand-in signoff on PATH.
