source [file join [file dirname [file normalize [info script]]] common.tcl]

set kit [::ronotasizer::kit::load sky130]
set sizing [::ronotasizer::sizing::load [::ronotasizer::sizing::default_path sky130] $kit]
set work [makeDirectory schematic]
set schdir [file join $work sch]
set builddir [file join $work build]

# Schematics and netlists of the committed sizing, written once for the file so that
# every test can run alone.
file delete -force $schdir $builddir
set written [::ronotasizer::schematic::write sky130 $schdir]
set netlisted [::ronotasizer::schematic::netlist sky130 $schdir $builddir]

# transistors of the fdota subcircuit by name
proc fdota_devices {text} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set devices {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+fdota\s} $line]} {
            set inside 1
            continue
        }
        if {!$inside} {
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} {
            break
        }
        if {[regexp {^X(\S+)\s+(.*?)\s+(sky130_fd_pr__\S+)\s*(.*)$} $line -> name nets model rest]} {
            set properties {}
            foreach {match key value} [regexp -all -inline {(\w+)=(\S+)} $rest] {
                dict set properties $key $value
            }
            dict set devices $name [dict create nets $nets model $model properties $properties]
        }
    }
    return $devices
}

# departures of a netlist from the topology and the sizing
proc netlist_differences {text sizing kit} {
    set found [fdota_devices $text]
    set differences {}
    foreach name [::ronotasizer::fdota::device_names] {
        set topology [::ronotasizer::fdota::device $name $sizing]
        dict with topology {}
        if {![dict exists $found $name]} {
            lappend differences "$name is missing"
            continue
        }
        set device [dict get $found $name]
        if {$type eq "mim"} {
            set expected [list W [dict get $sizing devices $name w] L [dict get $sizing devices $name l]]
            set nets [list $g $d]
            set actual_nets [dict get $device nets]
        } elseif {$type eq "res"} {
            set expected [list L [dict get $sizing devices $name l]]
            set nets [list {*}[lsort [list $d $g]] $b]
            set actual_nets [dict get $device nets]
            set actual_nets [list {*}[lsort [lrange $actual_nets 0 1]] [lindex $actual_nets 2]]
        } else {
            set nf [dict get $sizing devices $name nf]
            set expected [list L [dict get $sizing devices $name l] W [expr {$nf * [dict get $kit finger_width]}] nf $nf]
            set nets [list $d $g $s $b]
            set actual_nets [dict get $device nets]
        }
        foreach {key value} $expected {
            if {![dict exists $device properties $key]} {
                lappend differences "$name has no $key"
                continue
            }
            set actual [dict get $device properties $key]
            if {![string is double -strict $actual] || abs($actual - $value) > 1e-9 * max(1.0, abs($value))} {
                lappend differences "$name has $key=$actual, the sizing gives $value"
            }
        }
        if {$actual_nets ne $nets} {
            lappend differences "$name is on [dict get $device nets], the topology gives $nets"
        }
        if {[dict get $device model] ne [dict get $kit devices $type model]} {
            lappend differences "$name is a [dict get $device model], the topology gives a $type"
        }
    }
    foreach name [dict keys $found] {
        if {$name ni [::ronotasizer::fdota::device_names]} {
            lappend differences "$name is not in the topology"
        }
    }
    return $differences
}

# sum of W*L over the transistor lines of the fdota subcircuit
proc netlist_gate_area {text} {
    regsub -all {\n\+} $text { } text
    set inside 0
    set area 0.0
    set count 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+fdota\s} $line]} {
            set inside 1
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set inside 0
        }
        if {!$inside || ![regexp {^X\S+ .*fet} $line]} {
            continue
        }
        if {![regexp {\mW=([0-9.eE+-]+)} $line -> w] || ![regexp {\mL=([0-9.eE+-]+)} $line -> l]} {
            error "transistor line without W or L: $line"
        }
        set area [expr {$area + $w * $l}]
        incr count
    }
    if {$count == 0} {
        error "no transistor lines in the fdota subcircuit"
    }
    return $area
}

# one property of one transistor line changed
proc doctor {text device key value} {
    regsub -line "^(X$device .*\\m$key=)\\S+" $text "\\1$value" text
    return $text
}

proc write_sizing {path sizing} {
    set channel [open $path w]
    puts $channel "dict create $sizing"
    close $channel
}

test schematic-1.1 {the writer and xschem give every schematic and netlist} -body {
    list [lmap path $written {file tail $path}] [lmap path $netlisted {file tail $path}]
} -result {{fdota.sch fdota.sym tb_op.sch tb_ac.sch tb_noise.sch tb_cmloop.sch tb_startup.sch tb_swing.sch} {fdota.spice tb_op.spice tb_ac.spice tb_noise.spice tb_cmloop.spice tb_startup.spice tb_swing.spice}}

test schematic-1.2 {every written file says on its first line that ronotasizer wrote it} -body {
    set unmarked {}
    foreach path [lsort [glob -directory $schdir *]] {
        set first [lindex [split [slurp $path] \n] 0]
        if {![string match "v \{xschem version=*written by ronotasizer*" $first]} {
            lappend unmarked [file tail $path]
        }
    }
    set unmarked
} -result {}

test schematic-2.1 {the LVS netlist holds the sizes, finger counts and nets of the sizing} -body {
    netlist_differences [slurp [file join $builddir fdota.spice]] $sizing $kit
} -result {}

test schematic-2.2 {every bench deck holds the same cell} -body {
    set differences {}
    foreach bench $::ronotasizer::schematic::benches {
        foreach line [netlist_differences [slurp [file join $builddir tb_$bench.spice]] $sizing $kit] {
            lappend differences "tb_$bench: $line"
        }
    }
    set differences
} -result {}

test schematic-2.4 {the output capacitors of a sizing with MOS capacitors and of one with MiM capacitors netlist as sized} -body {
    set differences {}
    foreach case {layout_sized layout_mim} {
        set path [file join $::root tests cases $case.tcl]
        set casedir [file join $work $case]
        file delete -force $casedir
        ::ronotasizer::schematic::write sky130 [file join $casedir sch] $path
        ::ronotasizer::schematic::netlist sky130 [file join $casedir sch] [file join $casedir build]
        set text [slurp [file join $casedir build fdota.spice]]
        lappend differences {*}[netlist_differences $text [::ronotasizer::sizing::load $path $kit] $kit]
        lappend differences [regexp -all -line {^XMC[12] .*cap_mim_m3_2} $text]
    }
    set differences
} -result {0 2}

test schematic-2.3 {the LVS netlist is a subcircuit with the ports in topology order} -body {
    regexp -line -inline {^\.subckt fdota .*$} [slurp [file join $builddir fdota.spice]]
} -result [list ".subckt fdota $::ronotasizer::fdota::ports"]

test schematic-3.1 {gate area of the sizing equals the one counted in the netlist} -body {
    set counted [netlist_gate_area [slurp [file join $builddir fdota.spice]]]
    set sized [::ronotasizer::sizing::gate_area $sizing $kit]
    expr {abs($counted - $sized) <= 1e-6 * $sized ? "equal" : "sizing $sized um2, netlist $counted um2"}
} -result equal

test schematic-4.1 {each locked figure is printed by its bench deck} -body {
    set text [slurp [file join $::root signoff fdota_sky130.limits.toml]]
    set figures {}
    foreach line [regexp -all -inline -line {^\s*figure\s*=.*$} $text] {
        if {![regexp {^\s*figure\s*=\s*"([^"]+)"\s*$} $line -> figure]} {
            error "unparsed figure line: $line"
        }
        if {$figure eq {$top.area_um2}} {
            continue
        }
        if {![regexp {^(\w+)\.(\w+)$} $figure]} {
            error "figure '$figure' is not BENCH.NAME"
        }
        if {$figure ni $figures} {
            lappend figures $figure
        }
    }
    if {[llength $figures] == 0} {
        error "no figures in the limits file"
    }
    set unprinted {}
    foreach figure $figures {
        lassign [split $figure .] bench name
        set deck [file join $builddir tb_$bench.spice]
        if {![file exists $deck]} {
            lappend unprinted "$figure has no deck"
            continue
        }
        set control ""
        regexp {\n\.control\n(.*?)\n\.endc} [slurp $deck] -> control
        if {![regexp -line "^\\s*(print\\s.*\\m|meas\\s+\\w+\\s+)$name\\M" $control]} {
            lappend unprinted $figure
        }
    }
    set unprinted
} -result {}

test schematic-4.2 {every deck feeds x1 and holds its control text verbatim} -body {
    set faults {}
    foreach bench $::ronotasizer::schematic::benches {
        set text [slurp [file join $builddir tb_$bench.spice]]
        if {![regexp -line {^x1 vdd 0 inp inn outp outn vcm ibias fdota$} $text]} {
            lappend faults "tb_$bench has no x1"
        }
        foreach pattern {{^vsup vdd 0 } {^vcm vcm 0 } {^ib vdd ibias } {^clp outp 0 \{cload\}} {^cln outn 0 \{cload\}} {^ \.lib \S+ tt$}} {
            if {![regexp -line $pattern $text]} {
                lappend faults "tb_$bench has no line like $pattern"
            }
        }
        set control [string trimright [slurp [file join $::root lib ronotasizer benches $bench.spice]] \n]
        if {[string first $control $text] < 0} {
            lappend faults "tb_$bench lacks its control text"
        }
    }
    set faults
} -result {}

test schematic-5.1 {the writer gives the same bytes twice} -body {
    set again [file join $work again]
    file delete -force $again
    ::ronotasizer::schematic::write sky130 $again
    set changed {}
    foreach path [lsort [glob -directory $schdir *]] {
        set other [file join $again [file tail $path]]
        if {![file exists $other] || [slurp $path] ne [slurp $other]} {
            lappend changed [file tail $path]
        }
    }
    list [llength [glob -directory $again *]] $changed
} -result {8 {}}

test schematic-6.1 {a sizing dictionary without a device is refused} -body {
    set path [file join $work missing_device.tcl]
    set doctored $sizing
    dict unset doctored devices M5
    write_sizing $path $doctored
    ::ronotasizer::schematic::write sky130 [file join $work refused] $path
} -returnCodes error -match glob -result {*has no entry for device M5}

test schematic-6.2 {a garbled finger count is refused} -body {
    set path [file join $work garbled.tcl]
    set doctored $sizing
    dict set doctored devices M1 nf sixteen
    write_sizing $path $doctored
    ::ronotasizer::schematic::write sky130 [file join $work refused] $path
} -returnCodes error -match glob -result {*device M1 has nf = 'sixteen'*}

test schematic-6.3 {a kit without a description is refused} -body {
    ::ronotasizer::schematic::write nokit [file join $work refused]
} -returnCodes error -match glob -result {unknown kit 'nokit'*}

suite_test schematic-6.4 {the comparison catches a missing device} -body {
    set text [slurp [file join $builddir fdota.spice]]
    regsub -line {^XM5 .*\n} $text {} doctored
    netlist_differences $doctored $sizing $kit
} -result {{M5 is missing}}

suite_test schematic-6.5 {the comparison catches a changed length, width and finger count} -body {
    set text [slurp [file join $builddir fdota.spice]]
    set length [expr {[dict get $sizing devices M1 l] + 1}]
    set width [expr {[::ronotasizer::sizing::width $sizing $kit M9] + 4}]
    set fingers [expr {[dict get $sizing devices MB9 nf] + 1}]
    set doctored [doctor [doctor [doctor $text M1 L $length] M9 W $width] MB9 nf $fingers]
    lsort [netlist_differences $doctored $sizing $kit]
} -match glob -result {{M1 has L=*, the sizing gives *} {M9 has W=*, the sizing gives *} {MB9 has nf=*, the sizing gives *}}

suite_test schematic-6.6 {the comparison catches a garbled size and a moved terminal} -body {
    set text [slurp [file join $builddir fdota.spice]]
    regsub -line {^XM0 tail ibias} [doctor $text M2 W 6x4] {XM0 tail vcm} doctored
    lsort [netlist_differences $doctored $sizing $kit]
} -match glob -result {{M0 is on tail vcm vss vss, the topology gives tail ibias vss vss} {M2 has W=6x4, the sizing gives *}}

suite_test schematic-6.7 {the gate area count refuses a netlist without transistors} -body {
    netlist_gate_area ".subckt fdota vdd vss\n.ends\n"
} -returnCodes error -result {no transistor lines in the fdota subcircuit}

test schematic-7.1 {netlisting fails on a schematic with a missing symbol} -body {
    set broken [file join $work broken]
    file delete -force $broken
    file copy $schdir $broken
    set channel [open [file join $broken tb_op.sch] a]
    puts $channel {C {nosuch.sym} 0 800 0 0 {name=x9}}
    close $channel
    ::ronotasizer::schematic::netlist sky130 $broken [file join $work broken_build]
} -returnCodes error -match glob -result {xschem netlisted *tb_op.sch without the symbol of x9}

test schematic-7.2 {netlisting fails when a schematic is missing} -body {
    set partial [file join $work partial]
    file delete -force $partial
    file copy $schdir $partial
    file delete [file join $partial tb_swing.sch]
    ::ronotasizer::schematic::netlist sky130 $partial [file join $work partial_build]
} -returnCodes error -match glob -result {schematic *tb_swing.sch is missing}

test schematic-7.3 {netlisting fails when xschem is not on PATH} -setup {
    set path $::env(PATH)
    set ::env(PATH) [makeDirectory empty_path]
    unset -nocomplain ::auto_execs(xschem)
} -body {
    ::ronotasizer::schematic::netlist sky130 $schdir [file join $work no_xschem]
} -cleanup {
    set ::env(PATH) $path
    unset -nocomplain ::auto_execs(xschem)
} -returnCodes error -match glob -result {xschem is not on PATH*}

# SG13G2
set sg13g2 [::ronotasizer::kit::load sg13g2]
set sg13g2_sizing_path [::ronotasizer::sizing::default_path sg13g2]
set sg13g2_sizing [::ronotasizer::sizing::load $sg13g2_sizing_path $sg13g2]

test schematic-8.1 {an SG13G2 kit description without a key that the schematic needs is refused with the key's name} -body {
    set bare $sg13g2
    dict unset bare devices nmos symbol
    set symbol [catch {::ronotasizer::schematic::cell_schematic $bare $sg13g2_sizing} first]
    set bare $sg13g2
    dict unset bare xschem library
    set library [catch {::ronotasizer::schematic::cell_schematic $bare $sg13g2_sizing} second]
    list $symbol $first $library $second
} -result {1 {kit description sg13g2 has no 'devices nmos symbol', which the schematic needs} 1 {kit description sg13g2 has no 'xschem library', which the schematic needs}}

test schematic-8.2 {every netlisted W of the SG13G2 block is a whole number of unit fingers, as many as its ng} -body {
    set casedir [file join $work sg13g2]
    file delete -force $casedir
    ::ronotasizer::schematic::write sg13g2 [file join $casedir sch] $sg13g2_sizing_path
    ::ronotasizer::schematic::netlist sg13g2 [file join $casedir sch] [file join $casedir build]
    set text [slurp [file join $casedir build fdota.spice]]
    set faults {}
    set count 0
    foreach line [regexp -all -inline -line {^\S+ .* sg13_lv_[np]mos .*$} $text] {
        if {![regexp {\mw=([0-9.]+)u\M} $line -> w] || ![regexp {\mng=([0-9]+)\M} $line -> ng]} {
            lappend faults "unparsed: $line"
            continue
        }
        set fingers [expr {$w / [dict get $sg13g2 finger_width]}]
        if {abs($fingers - round($fingers)) > 1e-9 || round($fingers) != $ng} {
            lappend faults "[lindex $line 0] has w=${w}u and ng=$ng"
        }
        incr count
    }
    list [expr {$count == [llength [lmap name [::ronotasizer::fdota::device_names] {
        expr {[::ronotasizer::fdota::is_transistor $name $sg13g2_sizing] ? $name : [continue]}
    }]]}] $faults
} -result {1 {}}

cleanupTests
