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
    2.1 limits_bound_text {*has min of gain = "fifty", which is a string and not a number}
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

# changed copies of the locked table
set work [makeDirectory limits]

proc changed {name args} {
    set text [slurp $::locked]
    foreach {from to} $args {
        if {[string first $from $text] < 0} {
            error "the locked table has no '$from'"
        }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::work $name.toml]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set ugbw "name = \"ugbw\"\nfigure = \"ac.ugbw_mhz\"\nmin = 5\n"
set gain "name = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 50\n"
set noise "max = 100\n"

# corners and rows of one name
test limits-4.1 {two corners of one name are refused by that name} -body {
    ::ronotasizer::limits::load [file join $cases tables sky130_corner_twice.toml]
} -returnCodes error -match glob -result {*has two corners named tt}

test limits-4.2 {two rows of one name are refused by that name} -body {
    ::ronotasizer::limits::load [changed two_rows {name = "ugbw"} {name = "gain"}]
} -returnCodes error -match glob -result {*has two rows named gain}

# bounds of a row
test limits-4.3 {a row with neither min nor max is refused by name} -body {
    ::ronotasizer::limits::load [file join $cases tables sky130_row_without_bound.toml]
} -returnCodes error -match glob -result {*gives the row phase_margin neither min nor max}

test limits-4.4 {a stretch row without a bound loads} -body {
    set rows [dict get [::ronotasizer::limits::load [changed stretch_unbounded "max = 3000\n" ""]] rows]
    dict get $rows area
} -result {figure {$top.area_um2} stretch true}

test limits-4.5 {a min just above the max of its row is refused, and a min equal to or just below it loads} -body {
    set refused [catch {::ronotasizer::limits::load [changed above $ugbw "${ugbw}max = 4.999\n"]} message]
    set equal [dict get [::ronotasizer::limits::load [changed equal $ugbw "${ugbw}max = 5\n"]] rows ugbw]
    set below [dict get [::ronotasizer::limits::load [changed below $ugbw "${ugbw}max = 5.001\n"]] rows ugbw]
    list $refused [string match {*gives the row ugbw a min of 5 above its max of 4.999} $message] $equal $below
} -result {1 1 {figure ac.ugbw_mhz min 5 max 5} {figure ac.ugbw_mhz min 5 max 5.001}}

# numbers written as strings
foreach {number name from to expected} {
    4.6 max_string "max = 100\n" "max = \"100\"\n" {*has max of noise = "100", which is a string and not a number}
    4.7 min_string "min = 50\n" "min = \"50\"\n" {*has min of gain = "50", which is a string and not a number}
    4.8 vdd_string "vdd = 1.62" "vdd = \"1.62\"" {*has vdd of ss_hot = "1.62", which is a string and not a number}
    4.9 temp_string "temp = 125" "temp = \"125\"" {*has temp of ss_hot = "125", which is a string and not a number}
    4.10 max_infinite "max = 100\n" "max = inf\n" {*has max of noise = 'inf', which is not a number}
    4.11 max_true "max = 100\n" "max = true\n" {*has max of noise = 'true', which is not a number}
} {
    test limits-$number "[string map {_ { }} $name] is refused by the row or corner it is in" -body {
        ::ronotasizer::limits::load [changed $name [subst $from] [subst $to]]
    } -returnCodes error -match glob -result $expected
}

test limits-4.12 {the locked table's limit given as the string "100" is refused} -body {
    ::ronotasizer::limits::load [file join $cases tables sky130_limit_string.toml]
} -returnCodes error -match glob -result {*has max of noise = "100", which is a string and not a number}

# supply and load of a corner
test limits-5.1 {a vdd of zero is refused and one just above it loads} -body {
    set refused [catch {::ronotasizer::limits::load [changed vdd_zero "vdd = 1.62" "vdd = 0"]} message]
    set low [dict get [::ronotasizer::limits::load [changed vdd_low "vdd = 1.62" "vdd = 0.001"]] corners ss_hot vdd]
    list $refused [string match {*gives corner ss_hot a vdd of 0 V, which is not above zero} $message] $low
} -result {1 1 0.001}

test limits-5.2 {a cload just below zero is refused and a cload of zero loads} -body {
    set refused [catch {::ronotasizer::limits::load [changed cload_negative "cload = 1e-12" "cload = -1e-18"]} message]
    set zero [dict get [::ronotasizer::limits::load [file join $cases tables sky130_cload_0.toml]] corners ff_cold cload]
    list $refused [string match {*gives corner tt a negative cload of -1e-18 F} $message] $zero
} -result {1 1 0}

test limits-5.3 {a cload written as SPICE writes it is read with its scale, and a trailing F is femto} -body {
    lmap text {1p 500fF 1F 0.5P 2e-1p 1e-12 1.5 3meg 2mil} {::ronotasizer::predict::spice_number $text}
} -result {1e-12 5e-13 1e-15 5e-13 2e-13 1e-12 1.5 3000000.0 5.08e-5}

test limits-5.4 {a cload that is no SPICE number is refused by its corner} -body {
    set messages {}
    foreach text {p1 {} 1..2p {1 p}} {
        catch {::ronotasizer::limits::load [changed cload_text "cload = 1e-12" "cload = \"$text\""]} message
        lappend messages [string match "*has cload of tt = '$text', which is not a number" $message]
    }
    set messages
} -result {1 1 1 1}

test limits-5.5 {a table with its loads as SPICE strings loads them as farads} -body {
    set limits [::ronotasizer::limits::load [changed cload_spice "cload = 1e-12" "cload = \"1p\""]]
    lmap corner {tt ss_hot ff_cold} {dict get $limits corners $corner cload}
} -result {1e-12 1e-12 1e-12}

# project rows
test limits-3.1 {the SKY130 configuration adds its project rows and names its benches} -body {
    set project [::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] $locked]
    list [expr {[dict size [dict get $project rows]] > 0}] [expr {"op" in [dict get $project benches]}]
} -result {1 1}

test limits-3.2 {a configuration that is missing fails} -body {
    ::ronotasizer::limits::project [file join $cases absent.toml] $locked
} -returnCodes error -match glob -result {*absent.toml is missing}

# The include is written from the project's root, so it is read from there wherever the tool runs.
test limits-3.3 {a configuration is matched with its limits file from another working folder} -body {
    set here [pwd]
    cd $work
    try {
        set project [::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] $locked]
    } finally {
        cd $here
    }
    expr {"op" in [dict get $project benches]}
} -result 1

test limits-3.4 {an include that lists the limits file among others is accepted, and one that lists only others is refused} -body {
    set config [file join $work listed.toml]
    set channel [open $config w]
    puts $channel {include = ["signoff/fdota_sg13g2.limits.toml", "signoff/fdota_sky130.limits.toml"]}
    close $channel
    set accepted [dict get [::ronotasizer::limits::project $config $locked] benches]
    set channel [open $config w]
    puts $channel {include = ["signoff/fdota_sg13g2.limits.toml"]}
    close $channel
    set refused [catch {::ronotasizer::limits::project $config $locked} message]
    list $accepted $refused [string match {*does not include the limits file*} $message]
} -result {{} 1 1}

cleanupTests
