source [file join [file dirname [file normalize [info script]]] common.tcl]

set committed [file join $root tests cases table_sky130_nmos.tsv]
set work [makeDirectory tables]
set columns {l vgs vds id gm_id gm_gds ft cgg cdd cdg cjd ig vdsat flicker_wl gamma}
set table [::ronotasizer::tables::load $committed sky130 nmos]

# the test table with the first match of a pattern replaced
proc variant {name pattern replacement} {
    global committed work
    if {![regsub -line $pattern [slurp $committed] $replacement text]} {
        error "no line of the test table matches $pattern"
    }
    set path [file join $work $name.tsv]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# fields of one row of the test table
proc row {l vgs vds} {
    global committed
    if {![regexp -line "^$l\t$vgs\t$vds\t.*$" [slurp $committed] line]} {
        error "the test table has no row at l = $l, vgs = $vgs, vds = $vds"
    }
    return [split $line \t]
}

# weighted sum of rows
proc blend {args} {
    global columns
    set sums [lrepeat [llength $columns] 0.0]
    foreach {weight row} $args {
        set sums [lmap sum $sums value $row {expr {$sum + $weight * $value}}]
    }
    return $sums
}

# columns of a lookup off the expected values
proc differing {result expected tolerance} {
    global columns
    set names {}
    foreach name $columns value $expected {
        if {abs([dict get $result $name] - $value) > $tolerance * abs($value)} {
            lappend names $name
        }
    }
    return $names
}

proc lookup {l gm_id vds} {
    global table
    return [::ronotasizer::tables::lookup $table $l $gm_id $vds]
}

# paths
test tables-1.1 {a table lies under build/tables by kit, device and corner} -body {
    ::ronotasizer::tables::path sky130 nmos ss_hot
} -result [file join $root build tables sky130 nmos_ss_hot.tsv]

test tables-1.2 {an unknown corner is refused} -body {
    ::ronotasizer::tables::path sky130 nmos typical
} -returnCodes error -result {unknown corner 'typical': the corners are tt, ss_hot, ff_cold, ss_cold, ff_hot}

test tables-1.3 {a folder given as an absolute path is used as it stands} -body {
    ::ronotasizer::tables::path [file join $work own] pmos ff_cold
} -result [file join $work own pmos_ff_cold.tsv]

# loading
test tables-2.1 {the test table loads with its grid and header} -body {
    set grid [::ronotasizer::tables::grid $table]
    set vgs [dict get $grid vgs]
    list [dict get $grid lengths] [dict get $grid vds] [llength $vgs] [lindex $vgs 0] [lindex $vgs end] \
        [dict get $grid header corner] [dict get $grid header finger_width]
} -result {{0.5 1 2} {0.05 0.1 0.15} 51 0 0.5 tt 4}

test tables-2.2 {a missing table fails} -body {
    ::ronotasizer::tables::load [file join $work absent.tsv] sky130 nmos
} -returnCodes error -match glob -result {table */absent.tsv is missing}

test tables-2.3 {a table without the column cdg fails} -body {
    ::ronotasizer::tables::load [variant no_cdg {\tcdg\t} \t] sky130 nmos
} -returnCodes error -match glob -result {table */no_cdg.tsv has no column 'cdg'}

test tables-2.4 {nan, inf and a garbled number each fail with their line} -body {
    lmap value {nan inf 2.5e-7x} {
        set path [variant garbled {^(1\t0\.2\t0\.1\t)[^\t]+} \\1$value]
        catch {::ronotasizer::tables::load $path sky130 nmos} message
        set message
    }
} -match glob -result {{*line 227 has id = 'nan', which is not a finite number}\
    {*line 227 has id = 'inf', which is not a finite number}\
    {*line 227 has id = '2.5e-7x', which is not a finite number}}

test tables-2.5 {a row with a field too many fails} -body {
    ::ronotasizer::tables::load [variant long_row {^(1\t0\.2\t0\.1\t.*)$} "\\1\t0.7"] sky130 nmos
} -returnCodes error -match glob -result {*line 227 has 16 fields, not 15}

test tables-2.6 {a table of sg13g2 is refused for sky130} -body {
    ::ronotasizer::tables::load [variant sg13g2 {kit=sky130} kit=sg13g2] sky130 nmos
} -returnCodes error -match glob -result {table */sg13g2.tsv is for kit 'sg13g2' device 'nmos', not kit 'sky130' device 'nmos'}

test tables-2.7 {a pmos table is refused for nmos} -body {
    ::ronotasizer::tables::load [variant pmos {device=nmos} device=pmos] sky130 nmos
} -returnCodes error -match glob -result {table */pmos.tsv is for kit 'sky130' device 'pmos', not kit 'sky130' device 'nmos'}

test tables-2.8 {a first line that is not a written-by header fails} -body {
    ::ronotasizer::tables::load [variant no_header {^# written by [^:]*: } {# }] sky130 nmos
} -returnCodes error -match glob -result {table */no_header.tsv does not begin with a header*}

test tables-2.9 {a row left out of the grid fails where it is missing} -body {
    ::ronotasizer::tables::load [variant gap {^1\t0\.2\t0\.1\t.*\n} {}] sky130 nmos
} -returnCodes error -match glob -result {*line 227 has l = 1, vgs = 0.21, vds = 0.1 where the full grid in order has l = 1, vgs = 0.2, vds = 0.1}

test tables-2.10 {two rows swapped in the first node or in a later one fail} -body {
    set first [variant swap_first {^(0\.5\t0\.01\t0\.05\t.*)\n(0\.5\t0\.02\t0\.05\t.*)$} "\\2\n\\1"]
    set later [variant swap_later {^(1\t0\.2\t0\.1\t.*)\n(1\t0\.21\t0\.1\t.*)$} "\\2\n\\1"]
    catch {::ronotasizer::tables::load $first sky130 nmos} first_message
    catch {::ronotasizer::tables::load $later sky130 nmos} later_message
    list $first_message $later_message
} -match glob -result {{*line 5 has VGS 0.01 after 0.02, so the grid is not in order}\
    {*line 227 has l = 1, vgs = 0.21, vds = 0.1 where the full grid in order has l = 1, vgs = 0.2, vds = 0.1}}

# bounds
test tables-3.1 {L just under the shortest fails and the shortest passes} -body {
    list [catch {lookup 0.499 16.6667 0.1} message] $message [catch {lookup 0.5 16.6667 0.1}]
} -match glob -result {1 {L 0.499 um is outside 0.5 to 2 um of table *table_sky130_nmos.tsv} 0}

test tables-3.2 {L just over the longest fails and the longest passes} -body {
    list [catch {lookup 2.001 16.6667 0.1} message] $message [catch {lookup 2 16.6667 0.1}]
} -match glob -result {1 {L 2.001 um is outside 0.5 to 2 um of table *} 0}

test tables-3.3 {VDS just under the lowest fails and the lowest passes} -body {
    list [catch {lookup 1 16.6667 0.049} message] $message [catch {lookup 1 16.6667 0.05}]
} -match glob -result {1 {VDS 0.049 V is outside 0.05 to 0.15 V of table *} 0}

test tables-3.4 {VDS just over the highest fails and the highest passes} -body {
    list [catch {lookup 1 16.6667 0.151} message] $message [catch {lookup 1 16.6667 0.15}]
} -match glob -result {1 {VDS 0.151 V is outside 0.05 to 0.15 V of table *} 0}

test tables-3.5 {gm/ID just over the lower peak fails and at it passes, with that peak above or below in L} -body {
    list [catch {lookup 0.75 22.501 0.1} above] $above [catch {lookup 0.75 22.5 0.1}] \
        [catch {lookup 1.5 22.501 0.1} below] $below [catch {lookup 1.5 22.5 0.1}]
} -match glob -result {1 {gm/ID 22.501 is outside 10 to 22.5 1/V at L = 1 um, VDS = 0.1 V of table *} 0\
    1 {gm/ID 22.501 is outside 10 to 22.5 1/V at L = 1 um, VDS = 0.1 V of table *} 0}

test tables-3.6 {gm/ID just under the higher branch minimum fails and at it passes, with that node above or below in L} -body {
    list [catch {lookup 0.75 9.999 0.1} above] $above [catch {lookup 0.75 10 0.1}] \
        [catch {lookup 1.5 9.999 0.1} below] $below [catch {lookup 1.5 10 0.1}]
} -match glob -result {1 {gm/ID 9.999 is outside 10 to 22.5 1/V at L = 1 um, VDS = 0.1 V of table *} 0\
    1 {gm/ID 9.999 is outside 10 to 22.5 1/V at L = 1 um, VDS = 0.1 V of table *} 0}

test tables-3.7 {a query that is not a finite number fails} -body {
    list [catch {lookup 1 nan 0.1} first] $first [catch {lookup one 16.6667 0.1} second] $second
} -match glob -result {1 {gm/ID 'nan' is not a finite number (table *)} 1 {L 'one' is not a finite number (table *)}}

# interpolation
test tables-4.1 {at a grid point the lookup returns the row, with gm and gds from it} -body {
    set result [lookup 1 13.6364 0.1]
    set row [row 1 0.3 0.1]
    set gm [expr {13.6364 * [lindex $row 3]}]
    list [differing $result $row 0] [expr {[dict get $result gm] == $gm}] \
        [expr {[dict get $result gds] == $gm / [lindex $row 5]}]
} -result {{} 1 1}

test tables-4.2 {halfway between two VDS nodes the lookup returns the mean of their rows} -body {
    differing [lookup 1 13.6364 0.075] [blend 0.5 [row 1 0.3 0.05] 0.5 [row 1 0.3 0.1]] 1e-12
} -result {}

test tables-4.3 {halfway between two L nodes the lookup returns the mean of their rows} -body {
    differing [lookup 0.75 13.6364 0.1] [blend 0.5 [row 0.5 0.3 0.1] 0.5 [row 1 0.3 0.1]] 1e-12
} -result {}

test tables-4.4 {a quarter of the way in L and three quarters in VDS weigh the nearer nodes more} -body {
    differing [lookup 0.625 13.6364 0.1375] [blend \
        0.1875 [row 0.5 0.3 0.1] 0.5625 [row 0.5 0.3 0.15] \
        0.0625 [row 1 0.3 0.1] 0.1875 [row 1 0.3 0.15]] 1e-12
} -result {}

test tables-4.5 {between two VGS rows the lookup is linear in gm/ID} -body {
    set fraction [expr {(20.2703 - 20) / (20.2703 - 19.7368)}]
    differing [lookup 0.5 20 0.05] [blend [expr {1 - $fraction}] [row 0.5 0.12 0.05] $fraction [row 0.5 0.13 0.05]] 1e-12
} -result {}

test tables-4.6 {the lookup takes the crossing above the gm/ID peak, wherever the peak lies} -body {
    lmap l {0.5 0.75 1 1.5 2} {
        format %.6g [dict get [lookup $l 16.6667 0.05] vgs]
    }
} -result {0.2 0.2 0.2 0.2 0.2}

# grid nodes
test tables-5.1 {a node gives each column over the VGS values} -body {
    set node [::ronotasizer::tables::node $table 2 0.15]
    list [dict keys $node] [llength [dict get $node vgs]] [lindex [dict get $node vgs] 4] [lindex [dict get $node gm_id] 4]
} -result [list $columns 51 0.04 25.8621]

test tables-5.2 {an L off the grid is refused by node} -body {
    ::ronotasizer::tables::node $table 1.5 0.1
} -returnCodes error -match glob -result {L 1.5 um is not a length of table *, whose lengths are 0.5, 1, 2 um}

test tables-5.3 {a node gives each column from its own field, cdd and cjd of a row apart} -body {
    set node [::ronotasizer::tables::node $table 1 0.1]
    set index [lsearch -exact -real [dict get $node vgs] 0.3]
    set row [row 1 0.3 0.1]
    lmap name {cgg cdd cdg cjd ig} {
        expr {[lindex [dict get $node $name] $index] == [lindex $row [lsearch -exact $columns $name]]}
    }
} -result {1 1 1 1 1}

test tables-4.7 {a whole-number length between two whole-number nodes is weighed as a fraction} -body {
    list [::ronotasizer::tables::bracket {8 12 16 20} 14] [::ronotasizer::tables::bracket {8 12 16 20} 13.0]
} -result {{1 0.5 2 0.5} {1 0.75 2 0.25}}

# lookups at a gate voltage and at a current
test tables-7.1 {at a grid VGS the gate lookup returns the row, and halfway it returns the mean} -body {
    set exact [::ronotasizer::tables::at_vgs $table 1 0.3 0.1]
    set between [::ronotasizer::tables::at_vgs $table 1 0.305 0.1]
    list [differing $exact [row 1 0.3 0.1] 1e-12] \
        [differing $between [blend 0.5 [row 1 0.3 0.1] 0.5 [row 1 0.31 0.1]] 1e-9]
} -result {{} {}}

test tables-7.2 {VGS just past the table's top or below zero fails and the top passes} -body {
    set past [catch {::ronotasizer::tables::at_vgs $table 1 0.501 0.1} message]
    set below [catch {::ronotasizer::tables::at_vgs $table 1 -0.001 0.1}]
    set top [catch {::ronotasizer::tables::at_vgs $table 1 0.5 0.1}]
    list $past $message $below $top
} -match glob -result {1 {VGS 0.501 V is outside 0 to 0.5 V of table *} 1 0}

test tables-7.3 {at a row's current the current lookup returns that row's VGS} -body {
    set id [lindex [row 2 0.25 0.15] 3]
    format %.6f [dict get [::ronotasizer::tables::at_current $table 2 $id 0.15] vgs]
} -result 0.250000

test tables-7.4 {between two rows the current lookup is linear in the logarithm of the current} -body {
    set low [lindex [row 0.5 0.2 0.05] 3]
    set high [lindex [row 0.5 0.21 0.05] 3]
    set middle [expr {sqrt($low * $high)}]
    format %.6f [dict get [::ronotasizer::tables::at_current $table 0.5 $middle 0.05] vgs]
} -result 0.205000

test tables-7.5 {a current just past the table's range either way fails, and zero fails} -body {
    set lowest [lindex [row 1 0 0.1] 3]
    set highest [lindex [row 1 0.5 0.1] 3]
    list [catch {::ronotasizer::tables::at_current $table 1 [expr {$lowest * 0.999}] 0.1}] \
        [catch {::ronotasizer::tables::at_current $table 1 [expr {$highest * 1.001}] 0.1}] \
        [catch {::ronotasizer::tables::at_current $table 1 $highest 0.1}] \
        [catch {::ronotasizer::tables::at_current $table 1 0 0.1} message] $message
} -match glob -result {1 1 0 1 {ID 0 A is not a positive current*}}

# body tables
set body_path [file join $root tests cases table_sky130_nmos_body.tsv]
set body [::ronotasizer::tables::load_body $body_path sky130 nmos]

test tables-8.1 {the body shift is zero at zero VSB, the formula's 10 mV at 0.1 V and 5 mV halfway} -body {
    lmap vsb {0 0.1 0.05 0.2} {format %.5f [::ronotasizer::tables::body_shift $body 1.5 1e-8 $vsb]}
} -result {0.00000 0.01000 0.00500 0.02000}

test tables-8.2 {VSB just past the body table's top, an L outside it and a current outside a curve fail} -body {
    list [catch {::ronotasizer::tables::body_shift $body 1 1e-8 0.201}] \
        [catch {::ronotasizer::tables::body_shift $body 2.01 1e-8 0.1}] \
        [catch {::ronotasizer::tables::body_shift $body 1 1e-3 0.1} message] $message \
        [catch {::ronotasizer::tables::body_shift $body 1 0 0.1}]
} -match glob -result {1 1 1 {ID 1e-3 A is outside the body curve at L = 1 um, VSB = 0.000 V*} 1}

test tables-8.3 {a missing body table, one of another kit, garbled numbers and a missing curve each fail} -body {
    set missing [catch {::ronotasizer::tables::load_body [file join $work absent_body.tsv] sky130 nmos} first]
    set other [catch {::ronotasizer::tables::load_body $body_path sg13g2 nmos} second]
    set text [slurp $body_path]
    set path [file join $work garbled_body.tsv]
    set channel [open $path w]
    puts -nonewline $channel [regsub -line {^(1\t0\.100\t0\.250\t)\S+$} $text {\1nan}]
    close $channel
    set garbled [catch {::ronotasizer::tables::load_body $path sky130 nmos} third]
    set channel [open $path w]
    puts -nonewline $channel [regsub -all -line {^2\t0\.200\t.*\n} $text {}]
    close $channel
    set curve [catch {::ronotasizer::tables::load_body $path sky130 nmos} fourth]
    list $missing $first $other $second $garbled $third $curve $fourth
} -match glob -result {1 {body table * is missing} 1 {body table * is for kit 'sky130' device 'nmos', not kit 'sg13g2' device 'nmos'} 1 {*line * has 'nan', which is not a finite number} 1 {*has no curve at L = 2 um, VSB = 0.200 V}}

# tables of a kit description
test tables-6.1 {a built table filed under another corner is refused} -setup {
    set folder [file join $work testkit]
    set kit [dict create name testkit tables $folder finger_width 4]
    file mkdir $folder
    file copy -force [variant testkit {kit=sky130} {kit=testkit}] [file join $folder nmos_ss_hot.tsv]
} -body {
    ::ronotasizer::tables::kit_table $kit nmos ss_hot
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {table *nmos_ss_hot.tsv is for corner 'tt', not 'ss_hot'}

test tables-6.2 {a built table of another unit finger width is refused} -setup {
    set folder [file join $work testkit]
    set kit [dict create name testkit tables $folder finger_width 2]
    file mkdir $folder
    file copy -force [variant testkit {kit=sky130} {kit=testkit}] [file join $folder nmos_tt.tsv]
} -body {
    ::ronotasizer::tables::kit_table $kit nmos tt
} -cleanup {
    file delete -force $folder
} -returnCodes error -match glob -result {table *nmos_tt.tsv has fingers of 4 um, but the kit description's unit finger width is 2 um}

test tables-6.3 {a built table of the right corner and width loads} -setup {
    set folder [file join $work testkit]
    set kit [dict create name testkit tables $folder finger_width 4.0]
    file mkdir $folder
    file copy -force [variant testkit {kit=sky130} {kit=testkit}] [file join $folder nmos_tt.tsv]
} -body {
    dict get [::ronotasizer::tables::kit_table $kit nmos tt] header corner
} -cleanup {
    file delete -force $folder
} -result tt

test tables-6.4 {a crossing whose gm/gds is not positive is refused} -body {
    set path [variant zero_gain {^(1\t0\.3\t0\.1\t[^\t]+\t[^\t]+\t)[^\t]+} {\1-5}]
    ::ronotasizer::tables::lookup [::ronotasizer::tables::load $path sky130 nmos] 1 [lindex [row 1 0.3 0.1] 4] 0.1
} -returnCodes error -match glob -result {gm/gds is -5.0 at L = 1 um*so gds cannot be formed}

cleanupTests
