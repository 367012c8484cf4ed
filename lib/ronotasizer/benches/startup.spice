.control
op
let vgs_op = v(inp) - v(x1.tail)
set vgs_op_value = $&vgs_op
tran 50n 200u
let cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let vgs = v(inp) - v(x1.tail)
meas tran settle when cm_error=0.02 fall=last
meas tran cm_error_end find cm_error at=200u
meas tran vgs_end find vgs at=200u
let settle_us = settle*1e6
let vgs_shift_mv = abs(vgs_end - $vgs_op_value)*1000
let startup_ok = (cm_error_end lt 0.02) * (vgs_shift_mv lt 10)
print settle_us vgs_shift_mv startup_ok
.endc
