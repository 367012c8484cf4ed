.control
ac dec 50 1 1g
let gain = db(v(outp) - v(outn))
let phase = 180/PI*cph(v(outp) - v(outn))
meas ac gain_db find gain at=10
meas ac ugbw when gain=0
meas ac phase_ugbw find phase when gain=0
let ugbw_mhz = ugbw/1e6
let pm_deg = 180 + phase_ugbw
print gain_db ugbw_mhz pm_deg
.endc
