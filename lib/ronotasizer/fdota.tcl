namespace eval ::ronotasizer::fdota {
    variable ports {vdd vss inp inn outp outn vcm ibias}

    # name type group drain gate source body; a resistor has its ends in the drain and gate
    # columns and no source
    variable devices {
        M0   nmos tail    tail  ibias vss  vss
        M1   nmos in      f1    inp   tail vss
        M2   nmos in      f2    inn   tail vss
        M3A  pmos src     f1    vpb   vdd  vdd
        M4A  pmos src     f2    vpb   vdd  vdd
        M3B  pmos srcctl  f1    cmc   vdd  vdd
        M4B  pmos srcctl  f2    cmc   vdd  vdd
        M5   pmos pcas    outn  vpc   f1   vdd
        M6   pmos pcas    outp  vpc   f2   vdd
        M7   nmos ncas    outn  vnc   s1   vss
        M8   nmos ncas    outp  vnc   s2   vss
        M9   nmos sink    s1    nb    vss  vss
        M10  nmos sink    s2    nb    vss  vss
        M11  nmos cmfb    cmo   outp  ca1  vss
        M12  nmos cmfb    cmc   vcm   ca2  vss
        M13  nmos cmfb    cmo   outn  cb1  vss
        M14  nmos cmfb    cmc   vcm   cb2  vss
        R1   res  cmdeg   ca1   ca2   -    vss
        R2   res  cmdeg   cb1   cb2   -    vss
        M15A nmos cmtail  ca1   ibias vss  vss
        M15B nmos cmtail  ca2   ibias vss  vss
        M16A nmos cmtail  cb1   ibias vss  vss
        M16B nmos cmtail  cb2   ibias vss  vss
        M17  pmos cmload  cmc   cmc   vdd  vdd
        M18  pmos cmload  cmo   cmo   vdd  vdd
        MB1  nmos bias    ibias ibias vss  vss
        MB2  nmos bias    vpb   ibias vss  vss
        MB3  pmos bias    vpb   vpb   vdd  vdd
        MB4  pmos bias    nb    vpb   vdd  vdd
        MB5  nmos bias    nb    nb    vss  vss
        MB6  nmos bias    vpc   ibias vss  vss
        MB7  pmos bias    py    vpc   vdd  vdd
        MB8  pmos bias    vpc   vpc   py   vdd
        MB9  pmos bias    vnc   vpb   vdd  vdd
        MB10 nmos bias    nx    vnc   vss  vss
        MB11 nmos bias    vnc   vnc   nx   vss
        MC1  nmos comp    vss   outn  vss  vss
        MC2  nmos comp    vss   outp  vss  vss
    }

    # the devices of the f1 half of the signal path, each with its mirror image
    # in the f2 half; the CMFB pair that senses outn belongs to the f1 half
    variable mirrored {
        M1 M2  M3A M4A  M3B M4B  M5 M6  M7 M8  M9 M10  MC1 MC2
        M13 M11  M14 M12  R2 R1  M16A M15A  M16B M15B
    }
}

proc ::ronotasizer::fdota::device_names {} {
    variable devices
    set names {}
    foreach {name type group d g s b} $devices {
        lappend names $name
    }
    return $names
}

# A sizing may draw the output capacitors of group comp as the kit's MiM capacitors, which
# its entries mark with type mim. The device then keeps its gate and drain nets as the
# capacitor's top and bottom plates.
proc ::ronotasizer::fdota::device {name {sizing {}}} {
    variable devices
    foreach {n type group d g s b} $devices {
        if {$n eq $name} {
            if {[dict exists $sizing devices $name type]} {
                set type [dict get $sizing devices $name type]
            }
            return [dict create name $n type $type group $group d $d g $g s $s b $b]
        }
    }
    error "fdota has no device '$name'"
}

proc ::ronotasizer::fdota::is_transistor {name {sizing {}}} {
    return [expr {[dict get [device $name $sizing] type] in {nmos pmos}}]
}
