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
C {vsource.sym} -600 -500 0 0 {name=vsup value=\{vdd\}}
C {lab_pin.sym} -600 -530 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -600 -470 0 1 {name=l10 lab=0}
C {vsource.sym} -440 -500 0 0 {name=vcm value=\{vdd*0.565\}}
C {lab_pin.sym} -440 -530 0 1 {name=l11 lab=vcm}
C {lab_pin.sym} -440 -470 0 1 {name=l12 lab=0}
C {isource.sym} -280 -500 0 0 {name=ib value=1e-06}
C {lab_pin.sym} -280 -530 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -280 -470 0 1 {name=l14 lab=ibias}
C {capa.sym} -120 -500 0 0 {name=clp value=\{cload\}}
C {lab_pin.sym} -120 -530 0 1 {name=l15 lab=outp}
C {lab_pin.sym} -120 -470 0 1 {name=l16 lab=0}
C {capa.sym} 40 -500 0 0 {name=cln value=\{cload\}}
C {lab_pin.sym} 40 -530 0 1 {name=l17 lab=outn}
C {lab_pin.sym} 40 -470 0 1 {name=l18 lab=0}
C {ind.sym} 200 -500 0 0 {name=lfp value=1G}
C {lab_pin.sym} 200 -530 0 1 {name=l19 lab=outp}
C {lab_pin.sym} 200 -470 0 1 {name=l20 lab=inn}
C {ind.sym} 360 -500 0 0 {name=lfn value=1G}
C {lab_pin.sym} 360 -530 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 360 -470 0 1 {name=l22 lab=inp}
C {vsource.sym} 520 -500 0 0 {name=vin value="dc 0"}
C {lab_pin.sym} 520 -530 0 1 {name=l23 lab=in}
C {lab_pin.sym} 520 -470 0 1 {name=l24 lab=0}
C {vcvs.sym} 680 -500 0 0 {name=ecp value=0.5}
C {lab_pin.sym} 680 -530 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 680 -470 0 1 {name=l26 lab=vcm}
C {lab_pin.sym} 640 -520 0 0 {name=l27 lab=in}
C {lab_pin.sym} 640 -480 0 0 {name=l28 lab=0}
C {vcvs.sym} 840 -500 0 0 {name=ecn value=-0.5}
C {lab_pin.sym} 840 -530 0 1 {name=l29 lab=dn}
C {lab_pin.sym} 840 -470 0 1 {name=l30 lab=vcm}
C {lab_pin.sym} 800 -520 0 0 {name=l31 lab=in}
C {lab_pin.sym} 800 -480 0 0 {name=l32 lab=0}
C {capa.sym} 1000 -500 0 0 {name=cip value=1}
C {lab_pin.sym} 1000 -530 0 1 {name=l33 lab=dp}
C {lab_pin.sym} 1000 -470 0 1 {name=l34 lab=inp}
C {capa.sym} 1160 -500 0 0 {name=cin value=1}
C {lab_pin.sym} 1160 -530 0 1 {name=l35 lab=dn}
C {lab_pin.sym} 1160 -470 0 1 {name=l36 lab=inn}
C {code_shown.sym} -600 300 0 0 {name=models only_toplevel=true format="tcleval( @value )" value=".lib $::env(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8 cload=1p"}
C {code_shown.sym} 0 300 0 0 {name=control only_toplevel=false value=".control
op
let cm_error_mv = abs((v(outp) + v(outn))/2 - v(vcm))*1000
let idd_ua = -i(vsup)*1e6
print cm_error_mv idd_ua
.endc"}
