source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory sizer]

proc run_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc candidate {area margin name} {
    dict create area $area margin $margin candidate $name
}

# choice between equal areas
test sizer-1.1 {of equal areas the larger worst margin wins, given in either order} -body {
    set first [candidate 1000.0 0.10 {in_l 1}]
    set second [candidate 1000.0 0.20 {in_l 2}]
    list [::ronotasizer::sizer::better $first $second] [::ronotasizer::sizer::better $second $first]
} -result {0 1}

test sizer-1.2 {areas within a thousandth of a square micrometre count as equal} -body {
    set first [candidate 1000.0 0.10 {in_l 1}]
    set second [candidate 1000.0005 0.20 {in_l 2}]
    list [::ronotasizer::sizer::better $first $second] [::ronotasizer::sizer::better $second $first]
} -result {0 1}

test sizer-1.3 {the smaller area wins whatever the margins, in either order} -body {
    set first [candidate 999.0 0.01 {in_l 1}]
    set second [candidate 1000.0 0.50 {in_l 2}]
    list [::ronotasizer::sizer::better $first $second] [::ronotasizer::sizer::better $second $first]
} -result {1 0}

test sizer-1.4 {equal areas and margins go to the candidate that sorts first, in either order} -body {
    set first [candidate 1000.0 0.10 {in_l 1}]
    set second [candidate 1000.0 0.10 {in_l 2}]
    list [::ronotasizer::sizer::better $first $second] [::ronotasizer::sizer::better $second $first]
} -result {1 0}

# margins and limits
test sizer-2.1 {a figure just past a minimum or a maximum has a negative margin} -body {
    set low [dict create min 60]
    set high [dict create max 100]
    list [expr {[::ronotasizer::sizer::margin $low 60.0 0] >= 0}] [expr {[::ronotasizer::sizer::margin $low 59.99 0] < 0}] \
        [expr {[::ronotasizer::sizer::margin $high 100.0 0] >= 0}] [expr {[::ronotasizer::sizer::margin $high 100.01 0] < 0}]
} -result {1 1 1 1}

test sizer-2.2 {a guard band narrows the limit on the safe side} -body {
    list [expr {[::ronotasizer::sizer::margin {min 60} 61 2] < 0}] [expr {[::ronotasizer::sizer::margin {max 100} 99 2] < 0}]
} -result {1 1}

test sizer-2.3 {the tightest limit of a model's rows, with guard bands, in either order} -body {
    set rows {a {model gain min 50} b {model gain min 55}}
    set reversed {b {model gain min 55} a {model gain min 50}}
    list [::ronotasizer::sizer::limit $rows {a 6} gain min] [::ronotasizer::sizer::limit $reversed {a 6} gain min] \
        [::ronotasizer::sizer::limit {a {model noise max 100} b {model noise max 90}} {} noise max] \
        [::ronotasizer::sizer::limit {b {model noise max 90} a {model noise max 100}} {} noise max]
} -result {56 56 90.0 90.0}

# what signoff sim printed
test sizer-3.1 {signoff sim lines are read per corner, per 'at' value and over samples} -body {
    set text "ac tt: gain_db=81.4, ugbw_mhz=7.1\nac tt mismatch: gain_db=80.9..81.9(sigma 0.2)\nswing ss_hot vdiff=-0.2: gain_swing_db=78.1\nswing ss_hot vdiff=0.2: gain_swing_db=78.3\nrow gain, met: 81.4 dB"
    list [::ronotasizer::sizer::simulated ac $text] [::ronotasizer::sizer::simulated swing $text]
} -result {{tt {gain_db 81.4 ugbw_mhz 7.1 samples {gain_db {80.9 81.9}}}} {ss_hot {gain_swing_db 78.1 gain_swing_db 78.3}}}

test sizer-3.2 {a figure that is not a number fails} -body {
    ::ronotasizer::sizer::simulated ac "ac tt: gain_db=nan, ugbw_mhz=7.1"
} -returnCodes error -match glob -result {*gain_db = 'nan'*}

test sizer-3.3 {a garbled figure fails} -body {
    ::ronotasizer::sizer::simulated ac "ac tt: gain_db 81.4"
} -returnCodes error -match glob -result {*not name=number*}

test sizer-3.4 {the worst of several values is the least for a minimum and the greatest for a maximum, in either order} -body {
    set figures {ss_hot {gain_swing_db 78.1 gain_swing_db 78.3 cm_error_swing_mv 2.0 cm_error_swing_mv 3.0}}
    set reversed {ss_hot {gain_swing_db 78.3 gain_swing_db 78.1 cm_error_swing_mv 3.0 cm_error_swing_mv 2.0}}
    set gain {figure swing.gain_swing_db samples 0 min 50}
    set error {figure swing.cm_error_swing_mv samples 0 max 20}
    list [::ronotasizer::sizer::worst_simulated $gain [dict create swing $figures] ss_hot] \
        [::ronotasizer::sizer::worst_simulated $gain [dict create swing $reversed] ss_hot] \
        [::ronotasizer::sizer::worst_simulated $error [dict create swing $figures] ss_hot] \
        [::ronotasizer::sizer::worst_simulated $error [dict create swing $reversed] ss_hot]
} -result {78.1 78.1 3.0 3.0}

test sizer-3.5 {a mismatch row takes the worst sample, and a missing figure gives nothing} -body {
    set figures {tt {cm_error_mv 1.9 samples {cm_error_mv {0.1 13.2}}}}
    set row {figure op.cm_error_mv samples 1 max 20}
    list [::ronotasizer::sizer::worst_simulated $row [dict create op $figures] tt] \
        [::ronotasizer::sizer::worst_simulated $row [dict create op $figures] ss_hot]
} -result {13.2 {}}

# inputs that end in an error and write nothing
foreach {number case expected} {
    4.1 limits_missing.toml {*limits file*limits_missing.toml is missing*}
    4.2 limits_garbled.toml {*cannot be read*}
    4.3 limits_nokit.toml {*no kit description serves the signoff kit 'nokit'*}
    4.4 limits_unknown_row.toml {*row slew (tran.slew_v_us), for which the sizer has no model*}
} {
    test sizer-$number "[file rootname $case] ends in its error and writes nothing" -body {
        set folder [file join $work [file rootname $case]]
        file delete -force $folder
        lassign [run_tool size [file join $root tests cases $case] -out $folder] status output
        list $status [string match $expected $output] [llength [glob -nocomplain -directory $folder *]]
    } -result {1 1 0}
}

test sizer-4.5 {a table that no size meets is reported from the first stage with its binding row and writes nothing} -body {
    set folder [file join $work unmeetable]
    file delete -force $folder
    lassign [run_tool size [file join $root tests cases limits_unmeetable.toml] -out $folder] status output
    list $status [regexp {first stage's bounds bind on noise: \d+ of \d+ choices miss it, best [0-9.]+ against at most 1} $output] \
        [llength [glob -nocomplain -directory $folder *]]
} -result {1 1 0}

test sizer-4.6 {a configuration that includes another limits file is refused} -body {
    ::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] [file join $root tests cases limits_unmeetable.toml]
} -returnCodes error -match glob -result {*does not include the limits file*}

# row models at one point against hand calculations from the table rows
set limits [::ronotasizer::limits::load [file join $root signoff fdota_sky130.limits.toml]]
set kit [dict get $limits kit]
set corners [::ronotasizer::sizer::corners $limits]
set tt [dict get $corners tt]
set point {input_current 8 fold_current 4 controlled_current 4 in_l 4 in_density 4 tail_l 8 tail_density 1
    src_l 16 src_density 1 srcctl_l 4 srcctl_density 1 pcas_l 0.5 pcas_density 1 ncas_l 1 ncas_density 1
    sink_l 20 sink_density 1 pstack_l 20 pstack_fingers 1 pstack_current 1 nstack_l 20 nstack_fingers 1
    nstack_current 3 cmfb_l 1 cmfb_fingers 2 cmdeg_l 109 comp_l 4 comp_fingers 22 vcm_fraction 0.5}
set figures [::ronotasizer::sizer::complete [::ronotasizer::sizer::evaluate $kit $point $tt 1e-6 0] 22]

# a device's whole row from the table itself, at the drain voltage the model found
proc whole {type l fingers current vds} {
    global tt
    set row [::ronotasizer::tables::at_current [dict get $tt tables $type] $l [expr {$current / $fingers}] $vds]
    foreach column {gm gds cdd cjd cgg cdg} {
        dict set row $column [expr {$fingers * [dict get $row $column]}]
    }
    return $row
}
set x [dict get $figures x]
set y [dict get $figures y]
set vcm 0.9
set f1 [expr {1.8 - $x}]
set tail [dict get $figures tail]
set m1 [whole nmos 4 32 8e-6 [expr {$f1 - $tail}]]
set m3a [whole pmos 16 8 8e-6 $x]
set m3b [whole pmos 4 4 4e-6 $x]
set m5 [whole pmos 0.5 4 4e-6 [expr {$f1 - $vcm}]]
set m7 [whole nmos 1 4 4e-6 [expr {$vcm - $y}]]
set m9 [whole nmos 20 4 4e-6 $y]

test sizer-5.1 {supply current: the reference, two mirror branches, both stacks, both folding nodes and four CMFB tails} -body {
    # 1 + 2 + 1 + 3 + 2 * (8 + 4) + 4 = 35 units of 1 uA
    format %.3f [dict get $figures supply_current]
} -result 35.000

test sizer-5.2 {gain: gm of the input pair times the two cascoded branches in parallel, within 0.5 dB} -body {
    set source [expr {1.0 / ([dict get $m1 gds] + [dict get $m3a gds] + [dict get $m3b gds])}]
    set up [expr {$source + (1 + [dict get $m5 gm] * $source) / [dict get $m5 gds]}]
    set sink [expr {1.0 / [dict get $m9 gds]}]
    set down [expr {$sink + (1 + [dict get $m7 gm] * $sink) / [dict get $m7 gds]}]
    set hand [expr {20 * log10([dict get $m1 gm] * $up * $down / ($up + $down))}]
    expr {abs([dict get $figures gain] - $hand) < 0.5 ? "agrees" : "model [dict get $figures gain] against $hand"}
} -result agrees

test sizer-5.3 {unity-gain frequency: gm of the input pair over 2 pi times the output load, within 2 %} -body {
    set comp [::ronotasizer::tables::at_vgs [dict get $tt tables nmos] 4 $vcm 0.05]
    set load [expr {1e-12 + [dict get $kit wiring output] + 22 * [dict get $comp cgg] + [dict get $m5 cdd] + [dict get $m5 cjd] \
        + [dict get $m7 cdd] + [dict get $m7 cjd] \
        + [dict get [whole nmos 1 2 1e-6 [expr {1.8 - 0.9 - 0.3}]] cgg]}]
    set hand [expr {[dict get $m1 gm] / (2 * acos(-1) * $load) / 1e6}]
    expr {abs([dict get $figures ugbw] / $hand - 1) < 0.02 ? "agrees" : "model [dict get $figures ugbw] against $hand"}
} -result agrees

test sizer-5.4 {phase margin: 90 degrees less the folding pole and the zero at gm_in / Cdg, within 1 degree} -body {
    set fold [expr {[dict get $kit wiring fold] + [dict get $m1 cdd] + [dict get $m1 cjd] + [dict get $m3a cdd] + [dict get $m3a cjd] \
        + [dict get $m3b cdd] + [dict get $m3b cjd] + [dict get $m5 cgg] + [dict get $m5 cjd]}]
    set two_pi [expr {2 * acos(-1)}]
    set pole [expr {[dict get $m5 gm] / ($two_pi * $fold)}]
    set zero [expr {[dict get $m1 gm] / ($two_pi * [dict get $m1 cdg])}]
    set u [expr {[dict get $figures ugbw] * 1e6}]
    set hand [expr {90 - (atan($u / $pole) + atan($u / $zero)) * 360 / $two_pi}]
    # the zero alone takes tens of degrees off when Cdg is counted; without it the margin would be near 80
    list [expr {abs([dict get $figures phase_margin] - $hand) < 1 ? "agrees" : "model [dict get $figures phase_margin] against $hand"}] \
        [expr {atan($u / $zero) * 360 / $two_pi > 5}]
} -result {agrees 1}

test sizer-5.5 {noise: both halves' flicker and thermal noise referred by (gm / gm_in)^2, within 2 %} -body {
    set total 0.0
    foreach {row l fingers} [list $m1 4 32 $m3a 16 8 $m3b 4 4 $m9 20 4] {
        set referred [expr {([dict get $row gm] / [dict get $m1 gm]) ** 2}]
        set total [expr {$total + 2 * $referred * ([dict get $row flicker_wl] / ($fingers * 4.0 * $l) \
            + 4 * 1.380649e-23 * 300.15 * [dict get $row gamma] / [dict get $row gm])}]
    }
    set hand [expr {sqrt($total) * 1e9}]
    expr {abs([dict get $figures noise] / $hand - 1) < 0.02 ? "agrees" : "model [dict get $figures noise] against $hand"}
} -result agrees

test sizer-5.6 {headroom: the fixed source keeps its drain voltage less its saturation voltage} -body {
    expr {abs([dict get $figures headroom M3A] - ($x - [dict get $m3a vdsat])) < 0.005}
} -result 1

test sizer-5.7 {the common-mode error's spread agrees with 200 mismatch samples of the first cut within 30 %} -body {
    # signoff sim on the first cut's schematic gave a signed sigma of 4.21 mV over 200 samples
    # (the mismatch report of the SKY130 kit); this point is the first cut in the sizer's terms
    expr {abs([dict get $figures cm_sigma] / 4.21 - 1) < 0.3 ? "agrees" : "model [dict get $figures cm_sigma] against 4.21"}
} -result agrees

# MiM output capacitors
# a passive device in ngspice at a section of the kit's library and a temperature, and what it printed
# one passive device in ngspice at sections of a kit's libraries, each a path and a section, and
# a temperature, and the value that it printed
proc passive_run {kit name libraries temp element measure} {
    global work
    set lines [list "* $name"]
    foreach {library section} $libraries {
        lappend lines ".lib [::ronotasizer::kit::path $library] $section"
    }
    set deck [join [list {*}$lines ".temp $temp" $element "V1 top 0 dc 0.1 ac 1" .control {*}$measure .endc .end] \n]
    set output [::ronotasizer::kit::simulate $kit [file join $work $name] $name.spice $deck]
    if {![regexp -line {^value\s+=\s+(\S+)} $output -> value]} {
        error "ngspice printed no value for $name: $output"
    }
    return $value
}

test sizer-5.8 {a MiM capacitor's capacitance agrees with ngspice on the kit's model at its typical, high and low corners within 0.5 %} -body {
    set element "XC1 top 0 [dict get $kit devices mim model] W=28 L=12 MF=1"
    set measure {{ac lin 1 1e6 1e6} {let value = imag(-i(V1)) / (2 * pi * 1e6)} {print value}}
    lmap {corner section} {typical tt high hh low ll} {
        set simulated [passive_run $kit mim_$corner [list [dict get $kit models library] $section] 27 $element $measure]
        set model [::ronotasizer::sizing::mim_capacitance $kit 28 12 $corner]
        expr {abs($model / $simulated - 1) < 0.005 ? "agrees" : "$corner: model $model against $simulated"}
    }
} -result {agrees agrees agrees}

test sizer-5.8.1 {the degeneration resistor agrees with ngspice at ss_hot's and ff_cold's passives and temperatures within 0.5 %} -body {
    set element "XR1 top 0 0 [dict get $kit devices res model] l=109 mult=1"
    set measure {op {let value = 0.1 / (-i(V1))} {print value}}
    lmap {corner section temp} {high hh 125 low ll -40} {
        set simulated [passive_run $kit res_$corner [list [dict get $kit models library] $section] $temp $element $measure]
        set model [::ronotasizer::sizing::resistance $kit 109 $corner $temp]
        expr {abs($model / $simulated - 1) < 0.005 ? "agrees" : "$corner: model $model against $simulated"}
    }
} -result {agrees agrees}

test sizer-5.8.4 {SG13G2's rhigh and cap_cmim agree with ngspice at their corners within 0.5 %} -body {
    set sg13g2 [::ronotasizer::kit::load sg13g2]
    set models [file dirname [dict get $sg13g2 models library]]
    lmap {corner temp} {typical 27 wcs 125 bcs -40} {
        set section [dict get {typical typ wcs wcs bcs bcs} $corner]
        set libraries [list $models/cornerRES.lib res_$section $models/cornerCAP.lib cap_$section]
        set ohms [passive_run $sg13g2 rhigh_$corner $libraries $temp "XR1 top 0 0 rhigh w=0.5e-6 l=30e-6 m=1 b=0" \
            {op {let value = 0.1 / (-i(V1))} {print value}}]
        set farads [passive_run $sg13g2 cmim_$corner $libraries $temp "XC1 top 0 cap_cmim w=28e-6 l=12e-6" \
            {{ac lin 1 1e6 1e6} {let value = imag(-i(V1)) / (2 * pi * 1e6)} {print value}}]
        set resistance [::ronotasizer::sizing::resistance $sg13g2 30 $corner $temp]
        set capacitance [::ronotasizer::sizing::mim_capacitance $sg13g2 28 12 $corner]
        expr {abs($resistance / $ohms - 1) < 0.005 && abs($capacitance / $farads - 1) < 0.005 ? "agrees" \
            : "$corner: $resistance against $ohms ohms, $capacitance against $farads F"}
    }
} -result {agrees agrees agrees}

test sizer-5.8.2 {a passive corner that the kit does not give fails} -body {
    ::ronotasizer::sizing::resistance $kit 109 wcs 27
} -returnCodes error -result {kit sky130 gives its res no ohms_per_um at the corner 'wcs'}

test sizer-5.8.3 {each corner of the table carries its passives' corner, typical where it names none} -body {
    lmap name {tt ss_hot ff_cold ss_cold ff_hot} {
        list [dict get $corners $name res] [dict get $corners $name cap]
    }
} -result {{typical typical} {high high} {low low} {high high} {low low}}

test sizer-5.9 {a MiM capacitance equal to a MOS capacitor's sets the same figures} -body {
    set rest [::ronotasizer::sizer::evaluate $kit $point $tt 1e-6 0]
    set unit [dict get $rest parts comp_unit]
    set mos [::ronotasizer::sizer::complete $rest 22]
    set mim [::ronotasizer::sizer::complete $rest 0 [expr {22 * $unit}]]
    list [expr {abs([dict get $mos ugbw] - [dict get $mim ugbw]) < 1e-9}] \
        [expr {abs([dict get $mos phase_margin] - [dict get $mim phase_margin]) < 1e-9}] \
        [expr {[dict get [::ronotasizer::sizer::complete $rest 0 [expr {44 * $unit}]] ugbw] < [dict get $mos ugbw]}]
} -result {1 1 1}

set rest_area [::ronotasizer::sizer::area $kit [dict merge $point {comp_type mim}]]
set widest [expr {int(floor(sqrt($rest_area / 2.0) - [dict get $kit devices mim pitch_extra]))}]

test sizer-5.10 {MiM capacitors add no gate area to a candidate} -body {
    expr {[::ronotasizer::sizer::area $kit $point] - $rest_area}
} -result [expr {2 * 22 * 4.0 * 4}]

test sizer-5.11 {two MiM capacitors fit up to the transistors' gate area, and one micrometre more does not} -body {
    list [::ronotasizer::sizer::mim_fits $kit $point $widest] [::ronotasizer::sizer::mim_fits $kit $point [expr {$widest + 1}]]
} -result {1 0}

test sizer-5.12 {a MiM candidate's sizing loads as a sizing of the kit} -body {
    set sizing [::ronotasizer::sizer::sizing $kit [dict merge $point {comp_type mim comp_side 20}] 1e-6]
    set path [file join $work mim_sizing.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$sizing]
    close $channel
    dict get [::ronotasizer::sizing::load $path $kit] devices MC2
} -result {type mim w 20 l 20}

# the candidate bound, on a grid around the sized block
set project [::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] [file join $root signoff fdota_sky130.limits.toml]]
set rows [::ronotasizer::sizer::rows $limits $project]
set saved_choices $::ronotasizer::sizer::choices
set saved_bound $::ronotasizer::sizer::bound
set ::ronotasizer::sizer::choices {
    ibias 1e-6
    input_current {6} fold_current {2} controlled_current {4}
    in {lengths {4} densities {3 4}} tail {lengths {2} densities {1 2}} src {lengths {8} densities {1}}
    srcctl {lengths {4} densities {1}} pcas {lengths {0.5} densities {1}} ncas {lengths {0.5} densities {2}}
    sink {lengths {8} densities {1}} pstack {lengths {4} fingers {1} currents {3}}
    nstack {lengths {16} fingers {1} currents {2}} cmfb {lengths {0.5} fingers {2}} cmdeg {lengths {109}}
    comp {lengths {4} fingers {1 64}} mim_step 1 vcm_step 0.005
}
set ::ronotasizer::sizer::bound 1000
set quiet {apply {{line} {}}}
set found [::ronotasizer::sizer::search $kit $corners $rows {} $quiet]
set needed $::ronotasizer::sizer::count

test sizer-6.1 {a bound equal to the candidates that the search evaluates lets it finish} -body {
    set ::ronotasizer::sizer::bound $needed
    set result [::ronotasizer::sizer::search $kit $corners $rows {} $quiet]
    list [expr {$needed > 0}] [expr {[dict get $result area] == [dict get $found area]}]
} -result {1 1}

test sizer-6.2 {a bound one short of it stops the search with the bound's message} -body {
    set ::ronotasizer::sizer::bound [expr {$needed - 1}]
    ::ronotasizer::sizer::search $kit $corners $rows {} $quiet
} -returnCodes error -match glob -result "the search passed its bound of [expr {$needed - 1}] evaluated candidates*"

test sizer-6.3 {the grid's order does not change the choice} -body {
    set ::ronotasizer::sizer::bound 1000
    set choices $::ronotasizer::sizer::choices
    dict set choices in densities {4 3}
    set ::ronotasizer::sizer::choices $choices
    set reordered [::ronotasizer::sizer::search $kit $corners $rows {} $quiet]
    expr {[dict get $reordered candidate] eq [dict get $found candidate]}
} -result 1

set ::ronotasizer::sizer::choices $saved_choices
set ::ronotasizer::sizer::bound $saved_bound

cleanupTests
