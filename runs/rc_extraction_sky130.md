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
