source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory extracted]
set pi 3.141592653589793

# The two-pole stand-in of tests/benches.test takes the extracted cell's place, with its
# parameters set ahead of it.
set amplifier {a0 1e5 vsat 0.4 f1 20 f2 4e6 rnoise 100e3 rpole 1e6 gpole 1000 idd 24e-6 cm0 0 cm1 0}
set cell [file join $work standin.spice]
set channel [open $cell w]
puts $channel ".param [join [lmap {name value} $amplifier {string cat $name = $value}]]"
puts -nonewline $channel [slurp [file join $root tests cases standin_amp.spice]]
close $channel

# SG13G2's benches, whose models load in well under a second
set benches [file join $work netlist]
::ronotasizer::schematic::write sg13g2 [file join $work schematic]
::ronotasizer::schematic::netlist sg13g2 [file join $work schematic] $benches

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance}
}

# the row of a table written by extracted::characterise at a frequency
proc table_row {path frequency} {
    set lines [split [string trim [slurp $path]] \n]
    foreach line [lrange $lines 2 end] {
        set fields [split $line \t]
        if {abs([lindex $fields 0] / $frequency - 1) < 1e-6} {
            return [lrange $fields 1 end]
        }
    }
    error "$path has no row at $frequency Hz"
}

# value of a number or its decade, as an axis of plot::write places it
proc axis_value {value log} {
    expr {$log ? log10($value) : double($value)}
}

# The y value that an SVG of plot::write draws at x, read back through the labels of its
# outer ticks. The curve must have a vertex within a hundredth of a pixel of x.
proc plotted {path x xlog ylog} {
    set text [slurp $path]
    set ticks {x {} y {}}
    foreach {all position label} [regexp -all -inline {<text x="([-0-9.]+)" y="[-0-9.]+" text-anchor="middle">([^<]+)</text>} $text] {
        if {[string is double -strict $label]} {
            dict lappend ticks x $position $label
        }
    }
    foreach {all position label} [regexp -all -inline {<text x="[-0-9.]+" y="([-0-9.]+)" text-anchor="end">([^<]+)</text>} $text] {
        if {[string is double -strict $label]} {
            dict lappend ticks y [expr {$position - 4}] $label
        }
    }
    foreach axis {x y} {
        if {[llength [dict get $ticks $axis]] < 4} {
            error "$path has fewer than two labelled ticks on its $axis axis"
        }
        set log [set ${axis}log]
        lassign [lrange [dict get $ticks $axis] 0 1] first_pixel first_value
        lassign [lrange [dict get $ticks $axis] end-1 end] last_pixel last_value
        set first_value [axis_value $first_value $log]
        set slope($axis) [expr {($last_pixel - $first_pixel) / ([axis_value $last_value $log] - $first_value)}]
        set origin($axis) [expr {$first_pixel - $slope($axis) * $first_value}]
    }
    if {![regexp {<polyline points="([^"]+)"} $text -> points]} {
        error "$path draws no curve"
    }
    set target [expr {$origin(x) + $slope(x) * [axis_value $x $xlog]}]
    foreach vertex $points {
        lassign [split $vertex ,] horizontal vertical
        if {abs($horizontal - $target) < 0.01} {
            set value [expr {($vertical - $origin(y)) / $slope(y)}]
            return [expr {$ylog ? 10 ** $value : $value}]
        }
    }
    error "$path has no point of its curve at x = $x"
}

set runs [file join $work runs]
set plots [file join $work plots]
set written [::ronotasizer::extracted::characterise sg13g2 $plots $cell $benches $runs]

# the stand-in's gain and noise by hand
dict with amplifier {
    set magnitude [expr {$a0 / sqrt((1 + (10.0 / $f1) ** 2) * (1 + (10.0 / $f2) ** 2))}]
    set gain [expr {20 * log10($magnitude)}]
    set phase [expr {-(atan(10.0 / $f1) + atan(10.0 / $f2)) * 180 / $pi}]
    set thermal [expr {4 * 1.380649e-23 * (273.15 + 27)}]
    set density [expr {sqrt($thermal * $rnoise + $thermal * $rpole * $gpole ** 2 * (1 + (1e3 / $f1) ** 2) / $a0 ** 2)}]
}

test extracted-1.1 {the cell's gain and phase at 10 Hz in the Bode table are the stand-in's by hand} -body {
    lassign [table_row [file join $runs bode.tsv] 10] table_gain table_phase
    list [within $table_gain $gain 0.001] [within $table_phase $phase 0.001]
} -result {1 1}

test extracted-1.2 {the gain and phase plots show the stand-in's gain and phase at 10 Hz} -body {
    list [within [plotted [file join $plots bode_gain.svg] 10 1 0] $gain 0.05] \
        [within [plotted [file join $plots bode_phase.svg] 10 1 0] $phase 0.05]
} -result {1 1}

test extracted-1.3 {the input-referred noise at 1 kHz in the noise table and its plot are the stand-in's by hand} -body {
    set table [lindex [table_row [file join $runs noise.tsv] 1e3] 0]
    set plot [plotted [file join $plots noise.svg] 1e3 1 1]
    list [within $table $density [expr {1e-4 * $density}]] [within $plot [expr {$density * 1e9}] [expr {0.005 * $density * 1e9}]]
} -result {1 1}

test extracted-1.4 {the plots and tables name the cell they were made from} -body {
    set names [lmap path [list {*}$written [file join $runs bode.tsv] [file join $runs noise.tsv]] {
        string match "*written by ronotasizer extracted sg13g2 from *standin.spice at tt*" [lindex [split [slurp $path] \n] 0]
    }]
    list [llength $written] [lsort -unique $names]
} -result {3 1}

# missing inputs
test extracted-2.1 {a missing cell netlist fails before any simulation} -body {
    ::ronotasizer::extracted::characterise sg13g2 [file join $work absent_plots] [file join $work absent.spice] $benches \
        [file join $work absent_runs]
} -returnCodes error -match glob -result {extracted netlist (made by signoff extract) */absent.spice is missing}

test extracted-2.2 {a folder without the netlisted benches fails} -body {
    ::ronotasizer::extracted::characterise sg13g2 [file join $work empty_plots] $cell [file join $work empty] \
        [file join $work empty_runs]
} -returnCodes error -match glob -result {bench */empty/tb_ac.spice is missing}

cleanupTests
