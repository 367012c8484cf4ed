v {xschem version=3.4.7 file_version=1.2 written by ronotasizer schematic from the sky130 sizing dictionary}
G {}
K {}
V {}
S {}
E {}
C {fdota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -140 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l2 lab=0}
C {lab_pin.sym} -100 -60 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -100 -20 0 0 {name=l4 lab=inn}
C {lab_pin.sym} 100 -20 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 100 20 0 1 {name=l6 lab=outn}
C {lab_pin.sym} -100 20 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} -100 60 0 0 {name=l8 lab=ibias}
C {vsource.sym} -600 -500 0 0 {name=vsup value="dc \{vdd\} pwl(0 0 10u \{vdd\})"}
C {lab_pin.sym} -600 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -600 -470 0 1 {name=l10 lab=0}
C {vsource.sym} -440 -500 0 0 {name=vcm value="dc \{vdd*0.565\} pwl(0 0 10u \{vdd*0.565\})"}
C {lab_pin.sym} -440 -530 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} -440 -470 0 1 {name=l12 lab=0}
C {isource.sym} -280 -500 0 0 {name=ib value="dc 1e-06 pwl(0 0 10u 1e-06)"}
C {lab_pin.sym} -280 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -280 -470 0 1 {name=l14 lab=ibias}
C {capa.sym} -120 -500 0 0 {name=clp value=\{cload\}}
C {lab_pin.sym} -120 -530 0 1 {name=l15 lab=outp}
C {lab_pin.sym} -120 -470 0 1 {name=l16 lab=0}
C {capa.sym} 40 -500 0 0 {name=cln value=\{cload\}}
C {lab_pin.sym} 40 -530 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 40 -470 0 1 {name=l18 lab=0}
C {res.sym} 200 -500 0 0 {name=rfp value=10meg}
C {lab_pin.sym} 200 -530 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 200 -470 0 1 {name=l20 lab=inn}
C {res.sym} 360 -500 0 0 {name=rfn value=10meg}
C {lab_pin.sym} 360 -530 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 360 -470 0 1 {name=l22 lab=inp}
C {code_shown.sym} -600 300 0 0 {name=models only_toplevel=true format="tcleval( @value )" value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 cload=1p"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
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
.endc"}
