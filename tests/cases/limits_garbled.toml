# Fully differential OTA with common-mode feedback on SKY130 1.8 V devices
# (nfet_01v8, pfet_01v8), 1 pF on each output.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = 1e-12}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cload = 1e-12}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {cload = 1e-12}

[[spec]]
name = "gain"
figure = "ac.gain_db
min = 50
