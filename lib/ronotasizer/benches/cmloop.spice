.control
ac dec 50 1 1g
let closed = ((v(outp) + v(outn))/2)/v(vcm)
let loop = closed/(1 - closed)
let loop_db = db(loop)
let loop_phase = 180/PI*cph(loop)
meas ac cm_ugbw when loop_db=0
meas ac cm_phase find loop_phase when loop_db=0
let cm_ugbw_mhz = cm_ugbw/1e6
let cm_pm_deg = 180 + cm_phase
print cm_ugbw_mhz cm_pm_deg
.endc
