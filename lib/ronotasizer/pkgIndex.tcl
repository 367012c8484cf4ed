package ifneeded ronotasizer 0.1 [list apply {{dir} {
    foreach part {kit fdota sizing tables characterise plot noise predict limits sizer extracted schematic layout} {
        source [file join $dir $part.tcl]
    }
    package provide ronotasizer 0.1
}} $dir]
