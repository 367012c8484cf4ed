v {xschem version=3.4.7 file_version=1.2 written by ronotasizer schematic from the sg13g2 sizing dictionary}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 40 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 160 0 0 {name=p4 lab=inn}
C {opin.sym} -400 200 0 0 {name=p5 lab=outp}
C {opin.sym} -400 240 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 280 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 320 0 0 {name=p8 lab=ibias}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M0 w=48u l=4u ng=24 m=1}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M1 w=144u l=1u ng=72 m=1}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=f1}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 200 0 0 {name=M2 w=144u l=1u ng=72 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l9 lab=f2}
C {lab_pin.sym} 220 200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 260 230 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 260 200 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M3A w=12u l=4u ng=6 m=1}
C {lab_pin.sym} 20 430 0 1 {name=l13 lab=f1}
C {lab_pin.sym} -20 400 0 0 {name=l14 lab=vpb}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 400 0 0 {name=M4A w=12u l=4u ng=6 m=1}
C {lab_pin.sym} 260 430 0 1 {name=l17 lab=f2}
C {lab_pin.sym} 220 400 0 0 {name=l18 lab=vpb}
C {lab_pin.sym} 260 370 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 260 400 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M3B w=16u l=4u ng=8 m=1}
C {lab_pin.sym} 20 630 0 1 {name=l21 lab=f1}
C {lab_pin.sym} -20 600 0 0 {name=l22 lab=cmc}
C {lab_pin.sym} 20 570 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 600 0 0 {name=M4B w=16u l=4u ng=8 m=1}
C {lab_pin.sym} 260 630 0 1 {name=l25 lab=f2}
C {lab_pin.sym} 220 600 0 0 {name=l26 lab=cmc}
C {lab_pin.sym} 260 570 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 260 600 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M5 w=4u l=0.5u ng=2 m=1}
C {lab_pin.sym} 20 830 0 1 {name=l29 lab=outn}
C {lab_pin.sym} -20 800 0 0 {name=l30 lab=vpc}
C {lab_pin.sym} 20 770 0 1 {name=l31 lab=f1}
C {lab_pin.sym} 20 800 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 800 0 0 {name=M6 w=4u l=0.5u ng=2 m=1}
C {lab_pin.sym} 260 830 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 220 800 0 0 {name=l34 lab=vpc}
C {lab_pin.sym} 260 770 0 1 {name=l35 lab=f2}
C {lab_pin.sym} 260 800 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=M7 w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 20 970 0 1 {name=l37 lab=outn}
C {lab_pin.sym} -20 1000 0 0 {name=l38 lab=vnc}
C {lab_pin.sym} 20 1030 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 20 1000 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1000 0 0 {name=M8 w=2u l=0.5u ng=1 m=1}
C {lab_pin.sym} 260 970 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 220 1000 0 0 {name=l42 lab=vnc}
C {lab_pin.sym} 260 1030 0 1 {name=l43 lab=s2}
C {lab_pin.sym} 260 1000 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 20 1170 0 1 {name=l45 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 20 1230 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1200 0 0 {name=M10 w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 260 1170 0 1 {name=l49 lab=s2}
C {lab_pin.sym} 220 1200 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 260 1230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 260 1200 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=M11 w=4u l=1u ng=2 m=1}
C {lab_pin.sym} 20 1370 0 1 {name=l53 lab=cmo}
C {lab_pin.sym} -20 1400 0 0 {name=l54 lab=outp}
C {lab_pin.sym} 20 1430 0 1 {name=l55 lab=ca1}
C {lab_pin.sym} 20 1400 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1400 0 0 {name=M12 w=4u l=1u ng=2 m=1}
C {lab_pin.sym} 260 1370 0 1 {name=l57 lab=cmc}
C {lab_pin.sym} 220 1400 0 0 {name=l58 lab=vcm}
C {lab_pin.sym} 260 1430 0 1 {name=l59 lab=ca2}
C {lab_pin.sym} 260 1400 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1400 0 0 {name=M13 w=4u l=1u ng=2 m=1}
C {lab_pin.sym} 500 1370 0 1 {name=l61 lab=cmo}
C {lab_pin.sym} 460 1400 0 0 {name=l62 lab=outn}
C {lab_pin.sym} 500 1430 0 1 {name=l63 lab=cb1}
C {lab_pin.sym} 500 1400 0 1 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1400 0 0 {name=M14 w=4u l=1u ng=2 m=1}
C {lab_pin.sym} 740 1370 0 1 {name=l65 lab=cmc}
C {lab_pin.sym} 700 1400 0 0 {name=l66 lab=vcm}
C {lab_pin.sym} 740 1430 0 1 {name=l67 lab=cb2}
C {lab_pin.sym} 740 1400 0 1 {name=l68 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 1600 0 0 {name=R1 w=0.5u l=30u body=vss b=0 m=1 value=96792.1}
C {lab_pin.sym} 0 1570 0 1 {name=l69 lab=ca1}
C {lab_pin.sym} 0 1630 0 1 {name=l70 lab=ca2}
C {sg13g2_pr/rhigh.sym} 240 1600 0 0 {name=R2 w=0.5u l=30u body=vss b=0 m=1 value=96792.1}
C {lab_pin.sym} 240 1570 0 1 {name=l71 lab=cb1}
C {lab_pin.sym} 240 1630 0 1 {name=l72 lab=cb2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=M15A w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 20 1770 0 1 {name=l73 lab=ca1}
C {lab_pin.sym} -20 1800 0 0 {name=l74 lab=ibias}
C {lab_pin.sym} 20 1830 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 1800 0 0 {name=M15B w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 260 1770 0 1 {name=l77 lab=ca2}
C {lab_pin.sym} 220 1800 0 0 {name=l78 lab=ibias}
C {lab_pin.sym} 260 1830 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 260 1800 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 1800 0 0 {name=M16A w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 500 1770 0 1 {name=l81 lab=cb1}
C {lab_pin.sym} 460 1800 0 0 {name=l82 lab=ibias}
C {lab_pin.sym} 500 1830 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 500 1800 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 1800 0 0 {name=M16B w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 740 1770 0 1 {name=l85 lab=cb2}
C {lab_pin.sym} 700 1800 0 0 {name=l86 lab=ibias}
C {lab_pin.sym} 740 1830 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 740 1800 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=M17 w=8u l=4u ng=4 m=1}
C {lab_pin.sym} 20 2030 0 1 {name=l89 lab=cmc}
C {lab_pin.sym} -20 2000 0 0 {name=l90 lab=cmc}
C {lab_pin.sym} 20 1970 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 2000 0 0 {name=M18 w=8u l=4u ng=4 m=1}
C {lab_pin.sym} 260 2030 0 1 {name=l93 lab=cmo}
C {lab_pin.sym} 220 2000 0 0 {name=l94 lab=cmo}
C {lab_pin.sym} 260 1970 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 260 2000 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2200 0 0 {name=MB1 w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 20 2170 0 1 {name=l97 lab=ibias}
C {lab_pin.sym} -20 2200 0 0 {name=l98 lab=ibias}
C {lab_pin.sym} 20 2230 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2200 0 0 {name=MB2 w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 260 2170 0 1 {name=l101 lab=vpb}
C {lab_pin.sym} 220 2200 0 0 {name=l102 lab=ibias}
C {lab_pin.sym} 260 2230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 260 2200 0 1 {name=l104 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 2200 0 0 {name=MB3 w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 500 2230 0 1 {name=l105 lab=vpb}
C {lab_pin.sym} 460 2200 0 0 {name=l106 lab=vpb}
C {lab_pin.sym} 500 2170 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 500 2200 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 2200 0 0 {name=MB4 w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 740 2230 0 1 {name=l109 lab=nb}
C {lab_pin.sym} 700 2200 0 0 {name=l110 lab=vpb}
C {lab_pin.sym} 740 2170 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 740 2200 0 1 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2200 0 0 {name=MB5 w=2u l=4u ng=1 m=1}
C {lab_pin.sym} 980 2170 0 1 {name=l113 lab=nb}
C {lab_pin.sym} 940 2200 0 0 {name=l114 lab=nb}
C {lab_pin.sym} 980 2230 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 980 2200 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2200 0 0 {name=MB6 w=4u l=4u ng=2 m=1}
C {lab_pin.sym} 1220 2170 0 1 {name=l117 lab=vpc}
C {lab_pin.sym} 1180 2200 0 0 {name=l118 lab=ibias}
C {lab_pin.sym} 1220 2230 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 1220 2200 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2200 0 0 {name=MB7 w=2u l=6u ng=1 m=1}
C {lab_pin.sym} 1460 2230 0 1 {name=l121 lab=py}
C {lab_pin.sym} 1420 2200 0 0 {name=l122 lab=vpc}
C {lab_pin.sym} 1460 2170 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1460 2200 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2200 0 0 {name=MB8 w=4u l=0.5u ng=2 m=1}
C {lab_pin.sym} 1700 2230 0 1 {name=l125 lab=vpc}
C {lab_pin.sym} 1660 2200 0 0 {name=l126 lab=vpc}
C {lab_pin.sym} 1700 2170 0 1 {name=l127 lab=py}
C {lab_pin.sym} 1700 2200 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 2200 0 0 {name=MB9 w=16u l=4u ng=8 m=1}
C {lab_pin.sym} 1940 2230 0 1 {name=l129 lab=vnc}
C {lab_pin.sym} 1900 2200 0 0 {name=l130 lab=vpb}
C {lab_pin.sym} 1940 2170 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1940 2200 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 2200 0 0 {name=MB10 w=2u l=6u ng=1 m=1}
C {lab_pin.sym} 2180 2170 0 1 {name=l133 lab=nx}
C {lab_pin.sym} 2140 2200 0 0 {name=l134 lab=vnc}
C {lab_pin.sym} 2180 2230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2180 2200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 2200 0 0 {name=MB11 w=8u l=0.5u ng=4 m=1}
C {lab_pin.sym} 2420 2170 0 1 {name=l137 lab=vnc}
C {lab_pin.sym} 2380 2200 0 0 {name=l138 lab=vnc}
C {lab_pin.sym} 2420 2230 0 1 {name=l139 lab=nx}
C {lab_pin.sym} 2420 2200 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MC1 w=40u l=4u ng=20 m=1}
C {lab_pin.sym} 20 2370 0 1 {name=l141 lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=l142 lab=outn}
C {lab_pin.sym} 20 2430 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 2400 0 0 {name=MC2 w=40u l=4u ng=20 m=1}
C {lab_pin.sym} 260 2370 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 220 2400 0 0 {name=l146 lab=outp}
C {lab_pin.sym} 260 2430 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 260 2400 0 1 {name=l148 lab=vss}
