# SKY130 fdota with wire resistance

CI signs fdota off on a capacitive extraction, signoff's default for a cell. To see what the wire resistance changes, the spec rows were run once outside CI on commit eac8329 with a copy of signoff/fdota_sky130.toml that adds `parasitics = "rc"` to the cell, with `signoff run COPY --only spec,pex` (signoff 1.6c). The copy was removed afterwards. The extracted netlist then holds about 12,000 resistors, and the spec runs took 945 s on eight cores against 28 s with capacitance only, which is why CI keeps the default.

Every row was met. The worst value of each row moved by less than 0.1 % in gain, unity-gain frequency, phase margin, noise and supply current.

| row | worst with capacitance only | worst with wire resistance | where |
|---|---|---|---|
| gain (dB) | 78.84 | 78.82 | ss_hot |
| ugbw (MHz) | 5.745 | 5.742 | ss_hot |
| phase_margin (deg) | 65.17 | 65.17 | ff_cold |
| noise (nV/rtHz) | 78.47 | 78.48 | ss_hot |
| cm_error (mV) | 2.54 | 2.41 | ff_cold |
| supply_current (uA) | 35.09 | 35.10 | ss_hot |
| gain over 20 samples (dB) | 81.06 | 81.05 | tt |
| cm_error over 20 samples (mV) | 9.90 | 9.78 | tt |
| cm_phase_margin (deg) | 78.16 | 78.18 | ss_hot |
| settle (us) | 21.21 | 21.21 | ss_hot |
| cm_error_swing (mV) | 2.51 | 2.37 | ff_cold |
| gain_swing (dB) | 78.13 | 78.11 | ss_hot |

## Wiring of the signal nets

The wiring capacitance of the signal nets was compared on three commits. On commit 51bb5ff the two halves of the signal path were not yet mirror images. Commit 692308e drew them as mirror images about the centre line and made the input pair ABAB over BABA, so that each of its rows was its own mirror image. Commit 9b5c2ad restored the pair to ABBA over BAAB, whose mirror image is the array with its rows exchanged, and gave each net of the pair's upper row the track of its image net in the lower row. Each commit was built with `make all plots extracted PLOTS=build/doc/tables DATASHEET=build/doc/fdota_sky130`, whose `signoff extract signoff/fdota_sky130.toml` (signoff 1.6c) writes the capacitive extraction build/extracted/fdota.spice. The figure of a net is the sum of the capacitors in that netlist that touch the net or a piece of it named NET__*, from `awk -v net=NET '$1 ~ /^C/ && ($2 == net || $3 == net || index($2, net "__") == 1 || index($3, net "__") == 1) {sum += $4} END {print sum}' build/extracted/fdota.spice`. A capacitive extraction has no such pieces. The phase margins come from `signoff run signoff/fdota_sky130.toml` on the same builds, whose verdict was SIGNOFF PASS on all three commits.

| figure | 51bb5ff | 692308e | 9b5c2ad |
|---|---|---|---|
| f1 (fF) | 136.81 | 110.64 | 110.92 |
| f2 (fF) | 137.68 | 110.92 | 111.13 |
| outp (fF) | 120.94 | 72.32 | 72.31 |
| outn (fF) | 143.61 | 72.21 | 72.21 |
| s1 (fF) | 28.84 | 21.37 | 21.37 |
| s2 (fF) | 29.67 | 21.49 | 21.49 |
| f1 to f2 (fF) | 28.31 | 1.33 | 1.25 |
| phase_margin at tt (deg) | 66.15 | 67.14 | 67.13 |
| phase_margin at ss_hot (deg) | 67.30 | 68.30 | 68.29 |
| phase_margin at ff_cold (deg) | 65.17 | 66.03 | 66.02 |
| drawn area (um2) | 7911.90 | 8016.32 | 8016.32 |

Relative to their mean, f1 and f2 differ by 0.2 % on commit 9b5c2ad, outn and outp by 0.1 % and s1 and s2 by 0.6 %. On commit 692308e they differed by 0.3 %, 0.2 % and 0.6 %, and on commit 51bb5ff by 0.6 %, 17 % and 2.8 %. The f1 to f2 figure is the one capacitor between the two nets, which the f1 and f2 figures each include. The drawn area is the size that `bin/ronotasizer layout sky130` prints.
