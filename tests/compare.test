source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory compare]
set values [file join $root tests cases values_sky130.csv]

# the test values with the first match of a pattern replaced
proc variant {name pattern replacement} {
    global values work
    if {![regsub -line $pattern [slurp $values] $replacement text]} {
        error "no line of the test values matches $pattern"
    }
    set path [file join $work $name.csv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# signoff's figures
test compare-1.1 {signoff's values are read by row and corner} -body {
    set measured [::ronotasizer::predict::measured $values]
    list [dict get $measured gain ss_hot value] [dict get $measured noise ff_cold unit] \
        [dict get $measured gain_mismatch {tt sample 1} value]
} -result {78 nV/rtHz 81.5}

test compare-1.2 {a missing file, another header, a short line and a garbled value each fail} -body {
    set missing [catch {::ronotasizer::predict::measured [file join $work absent.csv]} first]
    set header [catch {::ronotasizer::predict::measured [variant header {^row,where} {name,where}]} second]
    set short [catch {::ronotasizer::predict::measured [variant short {^gain,tt,80,dB,layout$} {gain,tt,80,dB}]} third]
    set garbled [catch {::ronotasizer::predict::measured [variant garbled {^noise,tt,68,} {noise,tt,6x8,}]} fourth]
    list $missing $first $header $second $short $third $garbled $fourth
} -match glob -result {1 {*absent.csv is missing: run signoff first} 1 {*does not begin with the columns row,where,value,unit,netlist} 1 {*line 2 has 4 fields, not 5} 1 {*line 11 has the value '6x8', which is not a number}}

# predicted against measured
set limits [::ronotasizer::limits::load [file join $root signoff fdota_sky130.limits.toml]]
set sizing [::ronotasizer::sizing::load [file join $root tests cases prediction_sky130.tcl] [dict get $limits kit]]

test compare-2.1 {each plain row has a line at each corner, the ratio is predicted over measured, and rows without a model have none} -body {
    set lines [::ronotasizer::predict::comparison $limits $sizing [::ronotasizer::predict::measured $values]]
    set gain [lsearch -inline -index 0 $lines gain]
    set cm [lsearch -inline -index 0 $lines cm_error]
    list [llength $lines] [lrange $gain 0 1] [expr {abs([lindex $gain 4] - [lindex $gain 2] / 80.0) < 1e-12}] \
        [lrange $cm 2 4] [llength [lsearch -all -index 0 $lines area]] [llength [lsearch -all -index 0 $lines gain_mismatch]]
} -result {18 {gain tt} 1 {- 2 -} 0 0}

test compare-2.2 {a row that signoff's figures lack at a corner fails} -body {
    set measured [::ronotasizer::predict::measured [variant no_corner {^ugbw,ff_cold,8,MHz,layout\n} {}]]
    ::ronotasizer::predict::comparison $limits $sizing $measured
} -returnCodes error -result {signoff's figures hold no ugbw at ff_cold}

# the extracted cell in the project's benches
test compare-3.1 {a bench without the fdota subcircuit is refused} -body {
    set deck [file join $work bench.spice]
    set channel [open $deck w]
    puts $channel "* no cell\n.control\nop\n.endc\n.end"
    close $channel
    ::ronotasizer::extracted::bench $deck ".subckt fdota a b\n.ends" {op}
} -returnCodes error -match glob -result {the bench * holds no fdota subcircuit to replace}

test compare-3.2 {an ngspice output with a short line or a garbled number is refused} -body {
    set path [file join $work output.txt]
    set channel [open $path w]
    puts $channel " 1 2 3\n 4 5"
    close $channel
    set short [catch {::ronotasizer::extracted::columns $path 3} first]
    set channel [open $path w]
    puts $channel " 1 2 3\n 4 5 nan"
    close $channel
    set garbled [catch {::ronotasizer::extracted::columns $path 3} second]
    list $short $first $garbled $second
} -match glob -result {1 {*a line of 2 fields, not 3*} 1 {*'nan', which is not a finite number}}

# limits files
test compare-4.1 {a limits file of an unknown kit, a missing file and a garbled file each fail} -body {
    set text [string map {{kit = "sky130"} {kit = "nokit"}} [slurp [file join $root signoff fdota_sky130.limits.toml]]]
    set path [file join $work nokit.limits.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    set unknown [catch {::ronotasizer::limits::load $path} first]
    set missing [catch {::ronotasizer::limits::load [file join $work absent.toml]} second]
    set channel [open $path w]
    puts $channel "kit = \[sky130"
    close $channel
    set garbled [catch {::ronotasizer::limits::load $path} third]
    list $unknown $first $missing $second $garbled $third
} -match glob -result {1 {no kit description serves the signoff kit 'nokit'*} 1 {limits file * is missing} 1 {limits file * cannot be read: *}}

test compare-4.2 {both locked limits files resolve to their kits and table corners} -body {
    set names {}
    foreach kit {sky130 sg13g2} {
        set limits [::ronotasizer::limits::load [file join $root signoff fdota_$kit.limits.toml]]
        lappend names [dict get $limits kit name] [dict get $limits corners ss_hot table] [dict get $limits corners ff_cold vdd]
    }
    set names
} -result {sky130 ss_hot 1.98 sg13g2 ss_hot 1.32}

test compare-4.3 {a corner at a temperature without tables is refused} -body {
    set text [string map {{temp = 125} {temp = 100}} [slurp [file join $root signoff fdota_sky130.limits.toml]]]
    set path [file join $work warm.limits.toml]
    set channel [open $path w]
    puts $channel $text
    close $channel
    ::ronotasizer::limits::load $path
} -returnCodes error -match glob -result {limits file * has corner ss_hot at ss, 100 C, for which no device table is built}

cleanupTests
