.control
op
let vgs_op = v(inp) - v(x1.tail)
set vgs_op_value = $&vgs_op
tran 50n 200u
let cm_error = abs((v(outp) + v(outn))/2 - v(vcm))
let vgs = v(inp) - v(x1.tail)
meas tran cm_error_end find cm_error at=200u
meas tran vgs_end find vgs at=200u
let vgs_shift_mv = abs(vgs_end - $vgs_op_value)*1000
let startup_ok = (cm_error_end lt 0.02) * (vgs_shift_mv lt 10)
print vgs_shift_mv startup_ok

* settle_us is printed only when the run ends inside the band, so that an output that
* leaves the band for good gives no figure and fails the row
if cm_error_end lt 0.02
  if vecmax(cm_error) lt 0.02
    let settle_us = 0
  else
    meas tran settle when cm_error=0.02 fall=last
    let settle_us = settle*1e6
  end
  print settle_us
end
.endc
