.control
op
let cm_error_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1000
let idd_ua = -i(vsup)*1e6
print cm_error_mv idd_ua
.endc
