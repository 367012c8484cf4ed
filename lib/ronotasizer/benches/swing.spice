.control
op
let cm_error_swing_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1000
let swing_v = v(outp) - v(outn)
print cm_error_swing_mv swing_v
ac dec 10 1 100
let gain = db(v(outp) - v(outn))
meas ac gain_swing_db find gain at=10
print gain_swing_db
.endc
