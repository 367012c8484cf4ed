# ronotasizer

ronotasizer is a Tcl tool that takes the specification table of a fully differential OTA with common-mode feedback and returns its schematic, testbenches and layout. The block, `fdota`, is a folded cascode with an NMOS input pair and a differential-difference CMFB. It is drawn for SKY130 (nfet_01v8, pfet_01v8 at 1.8 V) and SG13G2 (sg13_lv_nmos, sg13_lv_pmos at 1.2 V). The tool writes the xschem schematic and testbenches from a sizing dictionary, has xschem netlist them in batch mode, and draws the layout with the kit's Magic device generators.

`ronotasizer characterise` builds the gm/ID tables of both kits from ngspice sweeps (doc/tables.rst), and `ronotasizer noise` splits the input-referred current noise of a transimpedance stage around fdota as section 5.4.1 of *Electrochemical noise limits of femtoampere-sensing, CMOS-integrated transimpedance amplifiers* does, with the OTA's noise predicted from those tables (doc/noise_model.rst). `ronotasizer size` reads a limits table and returns the sizes of fdota with the least total gate area that meets every row of it at every corner (doc/sizer.rst). Both committed blocks come from it, and their datasheets are doc/fdota_sky130.rst and doc/fdota_sg13g2.rst.

## Setting up and running

On a machine with the tools below and the kits under `PDK_ROOT`, these two commands build both blocks from their committed sizings and run the tests:

    make
    make test

`make` writes the schematics and netlists of the SKY130 block into build/sky130/ and its layout into build/sky130/fdota.gds, and those of the SG13G2 block into build/sg13g2/. `make KIT=sky130` or `make KIT=sg13g2` builds one block alone. The other make targets below work on the SKY130 block, and on the SG13G2 block when given `KIT=sg13g2`. The tests write their own netlists and layouts under build/tests/. `make test` builds the device tables where they are missing or older than the characteriser, runs the tcltest suites and ends with a line `N passed, N failed`. A test named in tests/misses fails on the product as it stands; it is printed with its reason and counted in neither total, and a full run fails when such a test passes or when any test is skipped. Run it with `-j` to build the tables in parallel. `.ci/run` builds the tables, sizes and builds both blocks with their plots, runs the tests, both sign-offs and the comparisons of predicted and signed-off figures, and prints the pending list. It fails when either sign-off fails.

| command | what it does |
|---|---|
| `bin/ronotasizer characterise KIT ?DEVICE CORNER?` | writes the device tables of a kit, or one of them, into build/tables/KIT/ |
| `make -j tables` | builds the tables of both kits, one ngspice run each |
| `make plots` | rewrites the committed table plots in doc/tables/ |
| `bin/ronotasizer noise sky130 -rf 72.4e9 -cf 453e-15 -cin 1e-11` | prints the noise split of a transimpedance stage around the committed block and writes its spectrum into build/noise/sky130/ |
| `make sizing` | sizes fdota from the locked table with `bin/ronotasizer size signoff/fdota_sky130.limits.toml -config signoff/fdota_sky130.toml`, checking each round on the extracted layout, and writes build/sky130/sizer/ |
| `bin/ronotasizer size LIMITS -stages 1` | reads a limits table and the device tables and runs only the search's first stage, which reports a table out of reach |
| `bin/ronotasizer size LIMITS ?-config CONFIG? ?-out FOLDER?` | sizes fdota for any limits table of the locked form. Before the search it passes the table, and the configuration where one is given, through `signoff validate` and stops with signoff's message when signoff refuses either. It also stops before the search on two corners or rows of one name, a row without a bound, a limit written as a string, a configuration that does not include the table, and an output folder that is a file or cannot be written |
| `bin/ronotasizer check-prediction sky130 tests/cases/prediction_sky130.tcl` | compares the predictor's figures of a sizing with ngspice on its schematic at tt (doc/sizer.rst) |
| `make extracted` | extracts the layout with `signoff extract` and writes the Bode and noise plots of the datasheet into doc/fdota_sky130/ |
| `make compare` | sets the predictor's figures of the committed sizing beside those of the last sign-off |
| `bin/ronotasizer schematic sky130 ?-out FOLDER? ?-sizing SIZING?` | writes the schematics of a sizing, the committed one unless `-sizing` names another, into designs/fdota_sky130/ or FOLDER, and netlists them into build/sky130/ |
| `bin/ronotasizer layout sky130` | runs the Magic generators and writes build/sky130/fdota.gds |
| `bin/ronotasizer layout sky130 -out FOLDER -sizing FILE` | draws the layout of another sizing into FOLDER/fdota.gds |
| `bin/ronotasizer layout sg13g2 -out build/sg13g2/case -sizing tests/cases/layout_sg13g2.tcl` | draws the SG13G2 layout case of the layout tests, a sizing taken from the SKY130 block with MiM capacitors |
| `bin/ronotasizer area sky130` | prints the total gate area of the sizing dictionary |
| `make designs` | copies the sizer's last sizing and predicted figures into designs/fdota_sky130/ and rewrites the committed schematics |
| `make signoff` | builds and runs `signoff run signoff/fdota_sky130.toml` |
| `make sizing KIT=sg13g2` and `make signoff KIT=sg13g2` | size and sign off the SG13G2 block from signoff/fdota_sg13g2.limits.toml and signoff/fdota_sg13g2.toml |

## Sign-off

The project needs the installed command `signoff`, which judges the built block against the locked specification: DRC, LVS and extraction of the layout, and every row of the table at each corner and over mismatch on the extracted netlist. Its last line decides. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is listed in signoff/pending with its reason, and nothing listed there is signed off.

The limits files in signoff/ are copies of the locked specification and are never edited here. They are refreshed from it with

    rsync -rl --exclude pending ../shared/lock/ .

and `signoff lock` compares them.

## Requirements

Tcl 8.6 with tcllib, ngspice, xschem, Magic, Netgen, KLayout, Python 3 and `signoff`, with sky130A and ihp-sg13g2 under `PDK_ROOT`. `.ci/run` installs tcllib with apt-get where it is missing and stops when any of the others is missing.
