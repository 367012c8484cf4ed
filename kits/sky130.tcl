# The threshold mismatch coefficients A_VT in mV um are measured on single fingers at tt in runs/mismatch_sky130/report.txt.
# The resistor's ohms per um and its two heads' ohms at 30 C, and the factor of temperature on both, are fits to
# ngspice runs of 10 um and 110 um in the library's tt, hh and ll sections at -40, 30 and 125 C, within 0.4 %.
# The MiM capacitor's capacitance per um2 and the width added to each side are sw_cap_mim_ca and sw_cap_mim_dw of the
# PDK's nominal, high and low capacitor parameters. Each corner names its passives' corner by its res and cap, or
# takes the typical ones. A MiM capacitor takes its side plus 2 um of the layout, for the met4 plate around it and
# the space to the next one.
# The wiring capacitance on each output and folding node is the sizer's estimate of the extracted layout's. On the
# outputs it is the 62 fF that signoff's extraction gave outp of a 2030 um2 block with MiM output capacitors, the
# layout that the sizer chooses where they fit; the committed block, wider by 15 um, has 85 fF. On the folding nodes
# it is 40 fF, below the 74 fF that the same extraction sums for f1, because with it the sizer's phase margin of the
# 1820 um2 block of commit 3a94cd6 lies 0.3 to 0.7 degrees below signoff sim at every corner.
# The choices narrow each group's lengths, which the sizer otherwise takes from every length of the tables, to the
# grid on which the first blocks were sized; a wider grid passes the count bound on the locked table.
dict create \
    name sky130 \
    signoff_kit sky130 \
    tables sky130 \
    pdk sky130A \
    vdd 1.8 \
    grid 0.005 \
    finger_width 4.0 \
    lengths {0.5 1 2 4 8 12 16 20} \
    length_max 20 \
    mismatch {nmos {avt 3.68} pmos {avt 5.76}} \
    wiring {output 62e-15 fold 40e-15} \
    choices {
        in {lengths {1 2 4}}
        tail {lengths {2 4 8}}
        src {lengths {8 12 16 20}}
        srcctl {lengths {1 2 4}}
        pcas {lengths {0.5 1}}
        ncas {lengths {0.5 1}}
        sink {lengths {8 12 16 20}}
        pstack {lengths {4 8 12 16 20}}
        nstack {lengths {4 8 12 16 20}}
        cmfb {lengths {0.5 1}}
    } \
    models {
        library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
        corners {tt tt ss ss ff ff}
        init {{set ngbehavior=hsa} {set ng_nomodcheck}}
    } \
    characterisation {
        supply_max 1.98
        instance {X@name @drain @gate 0 @body @model l=@l w=@width nf=@count ad={int((@count+1)/2)*@finger*0.29} as={int((@count+2)/2)*@finger*0.29} pd={2*int((@count+1)/2)*(@finger+0.29)} ps={2*int((@count+2)/2)*(@finger+0.29)} nrd={0.29/@width} nrs={0.29/@width}}
        vector {@m.x@name.m@model[@quantity]}
        quantities {
            id id gm gm gds gds cgg cgg cgso cgso cgdo cgdo cgbo cgbo cdd cdd cdg cdg capbd capbd
            igs igs igd igd igb igb igcs igcs igcd igcd vdsat vdsat
        }
        columns {
            cgg {$cgg + $cgso + $cgdo + $cgbo}
            cdd {$cdd + $cgdo}
            cdg {$cgdo - $cdg}
            cjd {$capbd}
            ig {abs($igs + $igd + $igb + $igcs + $igcd)}
            vdsat {abs($vdsat)}
        }
        noise_vector {onoise.m.x@name.m@model.@source}
        noise {flicker 1overf thermal id}
    } \
    devices {
        nmos {
            polarity 1
            model sky130_fd_pr__nfet_01v8 symbol sky130_fd_pr/nfet_01v8.sym generator sky130::sky130_fd_pr__nfet_01v8
            terminals {d D g G s S b B} properties {L @l W @w nf @nf mult 1}
        }
        pmos {
            polarity -1
            model sky130_fd_pr__pfet_01v8 symbol sky130_fd_pr/pfet_01v8.sym generator sky130::sky130_fd_pr__pfet_01v8
            terminals {d D g G s S b B} properties {L @l W @w nf @nf mult 1}
        }
        res {
            model sky130_fd_pr__res_high_po_0p35 symbol sky130_fd_pr/res_high_po_0p35.sym generator sky130::sky130_fd_pr__res_high_po_0p35
            terminals {d P g M b B} properties {L @l mult 1} width 0.35
            ohms_per_um {typical 996.47 high 1134.44 low 849.30} contact_ohms {typical 963.7 high 1087.5 low 837.6}
            temperature {nominal 30 linear 5.107e-4 quadratic 1.212e-6}
        }
        mim {
            model sky130_fd_pr__cap_mim_m3_2 symbol sky130_fd_pr/cap_mim_m3_2.sym generator sky130::sky130_fd_pr__cap_mim_m3_2
            terminals {g c0 d c1} properties {W @w L @l MF 1}
            area_capacitance {typical 2e-15 high 2.23e-15 low 1.78e-15} width_offset {typical 0.15 high 0.245 low 0.055}
            side_min 2 side_max 30 pitch_extra 2.0
        }
    } \
    xschem {
        rc {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
        library {$PDK_ROOT/sky130A/libs.tech/xschem}
    } \
    magic {
        rc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
        tech sky130A
        parameters {
            nmos {guard 0 topc 0 botc 1 m 1}
            pmos {guard 0 topc 0 botc 1 m 1}
            res {guard 0 m 1}
            mim {nx 1 ny 1}
        }
    } \
    layers {
        li locali mcon viali m1 metal1 via1 via1 m2 metal2 via2 via2 m3 metal3
        nwell nwell ptap psubdiff ntap nsubdiff ptapcont psubdiffcont ntapcont nsubdiffcont
        tap_stack {li mcon m1}
        poly poly channel {nmos nmos pmos pmos} diffusion {nmos ndiff pmos pdiff}
        resistor ppolyres resistor_contact xpolycontact
        via3 via3 m4 metal4 via4 via4 m5 metal5 mimcap mimcap2 mim_contact mim2cc
        mim_top {m5 via4 m4 via3} mim_bottom {via3}
    } \
    rules {
        track_pitch 0.42
        track_width 0.26
        track_extension 0.2
        track_gap 0.2
        stub_width 0.17
        strip_width 0.23
        via1_size 0.26
        via1_surround 0
        via2_size 0.28
        via_extension 0.05
        m1_space 0.14
        spine_pitch 0.68
        spine_width 0.38
        gate_to_contact 0.145
        diffusion_end 0.29
        gate_contact {nmos 0.275 pmos 0.32}
        gate_contact_extent 0.165
        gate_extension 0.13
        resistor_contact 2.16
        resistor_trim 0.08
        resistor_pitch 0.83
        resistor_clearance 0.7
        resistor_segment 2.0
        resistor_margin 0.5
        resistor_lane 0.2
        unit_space 0.28
        row_space 0.25
        tap_width 0.29
        tap_contact 0.17
        tap_metal 0.23
        ring_clearance 0.3
        ring_space 0.3
        well_enclosure 0.18
        tap_implant 0.125
        well_space 0.3
        tap_distance 15
        m3_space 0.3
        m3_area 0.24
        m4_wide_space 0.4
        m5_width 1.6
        m5_space 1.6
        via3_size 0.32
        via4_size 1.18
        via4_extension 0.12
        mim_surround 0.4
        mim_end 0.405
        mim_contact 3.2
        mim_contact_via 1.81
        mim_top_inset 0.08
        mim_via_space 0.08
        mim_metal_space 1.34
    }
