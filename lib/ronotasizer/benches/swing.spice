.control
op
let cm_error_swing_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1000
let swing_v = v(outp) - v(outn)
print cm_error_swing_mv swing_v
ac dec 50 1 1g
let gain = db(v(outp) - v(outn))
let phase = 180/PI*cph(v(outp) - v(outn))
meas ac gain_swing_db find gain at=10
print gain_swing_db
meas ac ugbw_swing when gain=0
meas ac phase_swing find phase when gain=0
let pm_swing_deg = 180 + phase_swing
print pm_swing_deg
.endc
