dict create \
    name sky130 \
    signoff_kit sky130 \
    pdk sky130A \
    vdd 1.8 \
    grid 0.005 \
    finger_width 4.0 \
    lengths {0.5 1 2 4 8 12 16 20} \
    length_max 20 \
    models {
        library {$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice}
        corners {tt tt ss ss ff ff}
    } \
    devices {
        nmos {model sky130_fd_pr__nfet_01v8 symbol sky130_fd_pr/nfet_01v8.sym generator sky130::sky130_fd_pr__nfet_01v8 body vss}
        pmos {model sky130_fd_pr__pfet_01v8 symbol sky130_fd_pr/pfet_01v8.sym generator sky130::sky130_fd_pr__pfet_01v8 body vdd}
    } \
    xschem {
        rc {$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc}
    } \
    magic {
        rc {$PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc}
        tech sky130A
    } \
    layers {
        metal1 metal1 metal2 metal2 metal3 metal3
        via1 via1 via2 via2 contact locali licon viali
        poly poly ndiff ndiff pdiff pdiff
        nwell nwell ptap psubdiff ntap nsubdiff
        psubcont psubdiffcont nsubcont nsubdiffcont
    }
