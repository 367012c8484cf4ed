.control
noise v(outp,outn) vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = inoise_spectrum*1e9
print vn_1k_nv
.endc
