# The locked SKY130 table with 0.5 pF on each output at every corner.
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {cload = 0.5e-12}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {cload = 0.5e-12}

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = {cload = 0.5e-12}

[[spec]]
name = "gain"
figure = "ac.gain_db"
min = 50
unit = "dB"
about = "differential DC gain, outputs loaded by cload each"

[[spec]]
name = "ugbw"
figure = "ac.ugbw_mhz"
min = 5
unit = "MHz"
about = "unity-gain frequency of the differential gain"

[[spec]]
name = "phase_margin"
figure = "ac.pm_deg"
min = 60
unit = "deg"
about = "180 degrees plus the phase of the differential gain at its unity-gain frequency"

[[spec]]
name = "noise"
figure = "noise.vn_1k_nv"
max = 100
unit = "nV/rtHz"
about = "input-referred differential noise voltage density at 1 kHz"

[[spec]]
name = "cm_error"
figure = "op.cm_error_mv"
max = 20
unit = "mV"
about = "magnitude of the output common mode minus the voltage on vcm, with the outputs fed back to the inputs at DC"

[[spec]]
name = "supply_current"
figure = "op.idd_ua"
max = 50
unit = "uA"
about = "current drawn from vdd, bias reference included"

[[spec]]
name = "area"
figure = "$top.area_um2"
max = 3000
unit = "um2"
stretch = true
about = "active area of the whole block"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_db"
min = 50
unit = "dB"
samples = 20
corners = ["tt"]
reason = "mismatch is drawn at the typical corner; the process extremes are held by the plain rows"
about = "differential DC gain over 20 fixed-seed mismatch samples"

[[spec]]
name = "cm_error_mismatch"
figure = "op.cm_error_mv"
max = 20
unit = "mV"
samples = 20
corners = ["tt"]
reason = "mismatch is drawn at the typical corner; the process extremes are held by the plain rows"
about = "output common-mode error over 20 fixed-seed mismatch samples"
