# The threshold mismatch coefficients A_VT in mV um are measured on single fingers at tt in runs/mismatch_sky130/report.txt.
dict create \
    name sg13g2 \
    signoff_kit ihp-sg13g2 \
    tables sg13g2 \
    pdk ihp-sg13g2 \
    vdd 1.2 \
    finger_width 2.0 \
    lengths {0.13 0.25 0.5 1 2 4 6 10} \
    length_max 10 \
    mismatch {nmos {avt 3.78} pmos {avt 2.15}} \
    models {
        library {$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib}
        corners {tt mos_tt ss mos_ss ff mos_ff}
        init {
            {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103.osdi}
            {osdi $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/psp103_nqs.osdi}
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
    devices {
        nmos {polarity 1 model sg13_lv_nmos}
        pmos {polarity -1 model sg13_lv_pmos}
    }
