source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases]
set locked [file join $root signoff fdota_sky130.limits.toml]

proc case {name} {
    file join $::cases $name.toml
}

# the locked table
test limits-1.1 {the locked SKY130 table loads with its three corners, their table corners and passives} -body {
    set limits [::ronotasizer::limits::load $locked]
    set corners [dict get $limits corners]
    list [dict get $limits kit name] [dict keys $corners] \
        [dict get $corners ss_hot table] [dict get $corners ss_hot vdd] [dict get $corners ss_hot res] \
        [dict get $corners tt cap] [dict get $corners ff_cold cload]
} -result {sky130 {tt ss_hot ff_cold} ss_hot 1.62 high typical 1e-12}

test limits-1.2 {a row keeps its figure and its bound, and a row with only a maximum has no minimum} -body {
    set rows [dict get [::ronotasizer::limits::load $locked] rows]
    list [dict get $rows gain] [dict exists $rows noise min] [dict exists $rows noise max]
} -result {{figure ac.gain_db min 50} 0 1}

# inputs that fail
foreach {number name expected} {
    2.1 limits_bound_text {*has min of gain = 'fifty', which is not a number}
    2.2 limits_corner_no_vdd {*has a corner without 'vdd'}
    2.3 limits_row_no_figure {*has a spec row without 'figure'}
    2.4 limits_corner_no_cload {*gives corner ss_hot no cload}
    2.5 limits_corner_no_table {*has corner ss_hot at ss, 85 C, for which no device table is built}
    2.6 limits_no_corner {*has no 'corner'}
    2.7 limits_garbled {*cannot be read: *}
    2.8 limits_nokit {*no kit description serves the signoff kit 'nokit'*}
    2.9 limits_missing {*limits_missing.toml is missing}
} {
    test limits-$number "[string map {_ { }} $name] fails with its reason" -body {
        ::ronotasizer::limits::load [case $name]
    } -returnCodes error -match glob -result $expected
}

test limits-2.10 {the parser's line and column of a garbled file are kept} -body {
    catch {::ronotasizer::limits::load [case limits_garbled]} message
    regexp {line \d+, column \d+} $message
} -result 1

# project rows
test limits-3.1 {the SKY130 configuration adds its project rows and names its benches} -body {
    set project [::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] $locked]
    list [expr {[dict size [dict get $project rows]] > 0}] [expr {"op" in [dict get $project benches]}]
} -result {1 1}

test limits-3.2 {a configuration that is missing fails} -body {
    ::ronotasizer::limits::project [file join $cases absent.toml] $locked
} -returnCodes error -match glob -result {*absent.toml is missing}

cleanupTests
