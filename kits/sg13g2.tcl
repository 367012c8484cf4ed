# The threshold mismatch coefficients A_VT in mV um are measured on single fingers at tt in runs/mismatch_sky130/report.txt.
# The resistor's ohms per um and its two heads' ohms at 30 C, and the factor of temperature on both, are fits to
# ngspice runs of 5 um and 45 um of rhigh, 0.5 um wide, in the library's res_typ, res_bcs and res_wcs sections at -40,
# 30 and 125 C, within 0.01 %. The MiM capacitor's capacitance per um2 is cap_carea of cap_typ, cap_bcs and cap_wcs,
# and the width added to each side stands for the sidewall's 40 aF/um; at 28 um by 12 um it agrees with ngspice
# within 0.2 %. The choices narrow each group's lengths to those of the tables that lie in the ranges of SKY130's
# choices, with lower current densities and more current in the cascode bias stacks, which the 1.08 V corners need.
# PSP's saturation voltage lies near four thermal voltages in weak inversion, where a device keeps 42 to 52 % of its
# gm/gds at 0.5 V; SKY130's devices keep 12 to 17 % even 50 mV above BSIM4's (runs/headroom_sg13g2). The sizer therefore
# holds every stack at the table's saturation voltage on this kit, with no margin above it.
# The layout's rules are the Magic tech's DRC values and the generators' geometry, under SKY130's names: m5_width and
# m5_space are TopMetal1's, the reach over a top plate; m4_wide_space keeps the Metal5 island off the bottom plate;
# mim_via_space is MIM.i, Via4 to the MiM; mim_metal_space keeps the island's TopVia1 1.117 um from the MiM contact.
# The generators go without vias over their contacts, where the tracks run, and the resistor without contact bars,
# whose Metal1 enclosure (CntB.h1) they miss. The MiM contact fills the capacitor, because Magic's MIM.e takes any
# TopMetal1 across the rim for unrelated metal; the kit's KLayout deck passes it. Magic writes rhigh without its
# EXTBlock and nSD, which the layout adds to the GDS, grown like pSD. A MiM capacitor takes its side plus about 4 um.
dict create \
    name sg13g2 \
    signoff_kit ihp-sg13g2 \
    tables sg13g2 \
    pdk ihp-sg13g2 \
    vdd 1.2 \
    grid 0.005 \
    finger_width 2.0 \
    lengths {0.13 0.25 0.5 1 2 4 6 10} \
    length_max 10 \
    mismatch {nmos {avt 3.78} pmos {avt 2.15}} \
    models {
        library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
        corners {tt mos_tt ss mos_ss ff mos_ff}
        passives {
            {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ}
            {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ}
        }
        init {
            {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
            {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
            {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/r3_cmc.osdi}
        }
    } \
    characterisation {
        supply_max 1.32
        instance {X@name @drain @gate 0 @body @model w=@widthu l=@lu ng=@count}
        vector {@n.x@name.n@model[@quantity]}
        quantities {id ide gm gm gds gds cgg cgg cgsol cgsol cgdol cgdol cdd cdd cdg cdg cjd cjd ig ige vdsat vdss}
        columns {
            cgg {$cgg + $cgsol + $cgdol}
            cdd {$cdd + $cgdol}
            cdg {$cdg + $cgdol}
            cjd {$cjd}
            ig {abs($ig)}
            vdsat {abs($vdsat)}
        }
        noise_vector {onoise_n.x@name.n@model@source}
        noise {flicker _flicker thermal {_idid _igig}}
    } \
    wiring {output 62e-15 fold 40e-15} \
    headroom 0.0 \
    choices {
        in {lengths {1 2 4}}
        tail {lengths {2 4 6} densities {1 2}}
        src {lengths {4 6 10} densities {1 2}}
        srcctl {lengths {1 2 4} densities {1 2}}
        sink {lengths {4 6 10} densities {1 2}}
        pstack {lengths {4 6 10} fingers {1} currents {1 2 3 4}}
        nstack {lengths {4 6 10} fingers {1} currents {1 2 3 4}}
        pcas {lengths {0.5 1}}
        ncas {lengths {0.5 1}}
        cmfb {lengths {0.5 1}}
        cmdeg {lengths {15 30 60}}
    } \
    devices {
        nmos {
            polarity 1
            model sg13_lv_nmos symbol sg13g2_pr/sg13_lv_nmos.sym generator sg13g2::sg13_lv_nmos
            terminals {d D g G s S b B} properties {w @wu l @lu ng @nf m 1}
        }
        pmos {
            polarity -1
            model sg13_lv_pmos symbol sg13g2_pr/sg13_lv_pmos.sym generator sg13g2::sg13_lv_pmos
            terminals {d D g G s S b B} properties {w @wu l @lu ng @nf m 1}
        }
        res {
            model rhigh symbol sg13g2_pr/rhigh.sym generator sg13g2::rhigh
            terminals {d P g M} properties {w 0.5u l @lu body vss b 0 m 1 value @ohms} width 0.5
            ohms_per_um {typical 3215.81 bcs 2411.86 wcs 4019.77} contact_ohms {typical 317.8 bcs 317.8 wcs 317.8}
            temperature {nominal 30 linear -2.3032e-3 quadratic 2.1146e-6}
        }
        mim {
            model cap_cmim symbol sg13g2_pr/cap_cmim.sym generator sg13g2::cap_cmim
            terminals {g c0 d c1} properties {w @wu l @lu m 1}
            area_capacitance {typical 1.5e-15 bcs 1.35e-15 wcs 1.65e-15} width_offset {typical 0.053 bcs 0.059 wcs 0.049}
            side_min 2 side_max 30 pitch_extra 4.0
        }
    } \
    xschem {
        rc {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc}
        library {$PDK_ROOT/ihp-sg13g2/libs.tech/xschem}
    } \
    magic {
        rc {$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc}
        tech ihp-sg13g2
        parameters {
            nmos {guard 0 topc 0 botc 1 m 1 viasrc 0 viadrn 0 viagate 0}
            pmos {guard 0 topc 0 botc 1 m 1 viasrc 0 viadrn 0 viagate 0}
            res {guard 0 m 1 vias 0 bar 0}
            mim {nx 1 ny 1 upcontact 1 cap_surround 0}
        }
        marks {res {{111 0} {7 0}}}
    } \
    layers {
        m1 metal1 via1 via1 m2 metal2 via2 via2 m3 metal3
        nwell nwell ptap psubdiff ntap nsubdiff ptapcont psubdiffcont ntapcont nsubdiffcont
        tap_stack {m1}
        poly poly channel {nmos nmos pmos pmos} diffusion {nmos ndiff pmos pdiff}
        resistor xpolyres resistor_contact polycont
        via3 via3 m4 metal4 via4 via4 m5 metal5 via5 via5 m6 metal6 mimcap mimcapcontact mim_contact mimcapcontact
        mim_top {m6 via5 m5 via4 m4 via3} mim_bottom {via3 m4 via4}
    } \
    rules {
        track_pitch 0.44
        track_width 0.2
        track_extension 0.36
        track_gap 0.25
        stub_width 0.16
        strip_width 0.26
        via1_size 0.2
        via1_surround 0.005
        via2_size 0.2
        via_extension 0.05
        m1_space 0.18
        spine_pitch 0.68
        spine_width 0.38
        gate_to_contact 0.19
        diffusion_end 0.34
        gate_contact {nmos 0.22 pmos 0.22}
        gate_contact_extent 0.15
        gate_extension 0.18
        resistor_contact 0.36
        resistor_trim 0
        resistor_mark 0.18
        resistor_pitch 0.9
        resistor_clearance 0.7
        resistor_segment 2.0
        resistor_margin 0.6
        resistor_lane 0.2
        unit_space 0.28
        row_space 0.25
        tap_width 0.3
        tap_contact 0.16
        tap_metal 0.26
        ring_clearance 0.4
        ring_space 0.3
        well_enclosure 0.31
        tap_implant 0.03
        well_space 0.31
        tap_distance 18
        m3_space 0.21
        m3_area 0.144
        m4_wide_space 0.24
        m5_width 1.64
        m5_space 1.64
        via3_size 0.2
        via4_size 0.2
        via5_size 0.62
        via4_extension 0
        mim_surround 0.6
        mim_end 0.6
        mim_contact 3.28
        mim_contact_via 1.96
        mim_top_inset 0
        mim_via_space 0.81
        mim_metal_space 1.12
    }
