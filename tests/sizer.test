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

test sizer-1.5 {areas a thousandth of a square micrometre apart still tie, and just past that the smaller wins, in either order} -body {
    set small [candidate 1000.0 0.01 {in_l 1}]
    set inside [candidate 1000.0009 0.20 {in_l 2}]
    set past [candidate 1000.0011 0.20 {in_l 2}]
    list [::ronotasizer::sizer::better $small $inside] [::ronotasizer::sizer::better $inside $small] \
        [::ronotasizer::sizer::better $small $past] [::ronotasizer::sizer::better $past $small]
} -result {0 1 1 0}

test sizer-1.6 {a candidate whose area or margin is not a number, or that has no margin, fails as either argument} -body {
    set good [candidate 1000.0 0.10 {in_l 1}]
    lmap bad [list [candidate wide 0.10 {in_l 2}] [candidate 1000.0 nan {in_l 2}] [candidate NaN 0.10 {in_l 2}] \
            [dict remove [candidate 1000.0 0.10 {in_l 2}] margin]] {
        list [catch {::ronotasizer::sizer::better $good $bad}] [catch {::ronotasizer::sizer::better $bad $good}]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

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

# two rows at two corners, each margin a fraction of its limit
set judged_rows {
    gain {model gain figure ac.gain_db corners {tt ss_hot} samples 0 min 50}
    noise {model noise figure noise.vn_1k_nv corners {tt ss_hot} samples 0 max 100}
}
set reversed_rows {
    noise {model noise figure noise.vn_1k_nv corners {ss_hot tt} samples 0 max 100}
    gain {model gain figure ac.gain_db corners {ss_hot tt} samples 0 min 50}
}

test sizer-2.4 {judge keeps the least margin of two rows at two corners, with rows, corners and figures in either order} -body {
    # margins: gain 0.2 at tt and 0.04 at ss_hot, noise 0.2 at tt and 0.03 at ss_hot
    set figures {tt {gain 60 noise 80} ss_hot {gain 52 noise 97}}
    set reversed {ss_hot {noise 97 gain 52} tt {noise 80 gain 60}}
    lmap {rows values} [list $judged_rows $figures $reversed_rows $reversed $judged_rows $reversed $reversed_rows $figures] {
        lassign [::ronotasizer::sizer::judge $rows {} $values] worst misses
        list [format %.4f $worst] $misses
    }
} -result {{0.0300 {}} {0.0300 {}} {0.0300 {}} {0.0300 {}}}

test sizer-2.5 {judge keeps the least margin when it is the other row's, at the other corner, in either order} -body {
    # margins: gain 0.02 at tt and 0.1 at ss_hot, noise 0.05 at tt and 0.3 at ss_hot
    set figures {tt {gain 51 noise 95} ss_hot {gain 55 noise 70}}
    lmap rows [list $judged_rows $reversed_rows] {
        format %.4f [lindex [::ronotasizer::sizer::judge $rows {} $figures] 0]
    }
} -result {0.0200 0.0200}

test sizer-2.6 {a figure just past its limit, or a guard band that it does not clear, is a miss at that corner only} -body {
    set figures {tt {gain 60 noise 100.01} ss_hot {gain 51.9 noise 90}}
    lassign [::ronotasizer::sizer::judge $judged_rows {} $figures] worst plain
    lassign [::ronotasizer::sizer::judge $judged_rows {gain 2} $figures] guarded_worst guarded
    list [expr {$worst < 0}] $plain [format %.4f $guarded_worst] $guarded
} -result {1 {noise tt} -0.0020 {gain ss_hot noise tt}}

test sizer-2.7 {a corner without figures, or figures without the row's, fails} -body {
    list [catch {::ronotasizer::sizer::judge $judged_rows {} {tt {gain 60 noise 80}}}] \
        [catch {::ronotasizer::sizer::judge $judged_rows {} {tt {gain 60 noise 80} ss_hot {gain 55}}}]
} -result {1 1}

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

test sizer-3.6 {a garbled pair over the mismatch samples fails} -body {
    lmap pair {{gain_db=80.9..x(sigma 0.2)} {gain_db 80.9..81.9(sigma 0.2)} {gain_db=80.9..81.9(sigma}
            {3 of 20 runs failed: no convergence}} {
        list [catch {::ronotasizer::sizer::simulated ac "ac tt: gain_db=81.4\nac tt mismatch: $pair"} message] \
            [string match "*printed '$pair' over the samples of ac at tt, *" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test sizer-3.7 {a bound of nan or none over the mismatch samples fails} -body {
    lmap pair {{gain_db=nan..81.9(sigma 0.2)} {gain_db=80.9..nan(sigma 0.2)} gain_db=none gain_db=inf..81.9} {
        list [catch {::ronotasizer::sizer::simulated ac "ac tt mismatch: $pair"} message] \
            [string match "*whose bound * is not a number" $message]
    }
} -result {{1 1} {1 1} {1 1} {1 1}}

test sizer-3.8 {mismatch lines in signoff sim's order, with 'at' values before the word, keep the extremes over every line} -body {
    set text "swing tt vdiff=-0.2 mismatch: gain_swing_db=77.5..78.9(sigma 0.3), pm_swing_deg=61\nswing tt vdiff=0.2 mismatch: gain_swing_db=77.9..79.2(sigma 0.3), pm_swing_deg=60.5..62\nswing tt vdd=1.7 vdiff=0.2: gain_swing_db=78.1"
    ::ronotasizer::sizer::simulated swing $text
} -result {tt {samples {gain_swing_db {77.5 79.2} pm_swing_deg {60.5 62}} gain_swing_db 78.1}}

# A fake signoff on PATH that prints the given lines and writes its arguments beside itself. It
# exits 1, as signoff sim does when a row misses.
proc fake_signoff {name lines} {
    global work
    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set script [list #!/bin/sh "printf '%s\\n' \"\$*\" > [file join $folder arguments]"]
    foreach line $lines {
        lappend script "printf '%s\\n' '$line'"
    }
    lappend script {exit 1}
    set path [file join $folder signoff]
    set channel [open $path w]
    puts $channel [join $script \n]
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

set bench_rows {gain {model gain figure ac.gain_db corners {tt ss_hot} samples 0 min 50}}

test sizer-3.9 {signoff sim's figures at every corner of a row are read, from a fake signoff that gives both} -setup {
    set saved_path $env(PATH)
    set folder [fake_signoff both {{ac tt: gain_db=60, ugbw_mhz=7} {ac ss_hot: gain_db=55, ugbw_mhz=6} {row gain, met: 55 dB}}]
    set env(PATH) $folder:$saved_path
} -body {
    set figures [::ronotasizer::sizer::run_benches signoff/fdota_sky130.toml $bench_rows]
    list $figures [string trim [slurp [file join $folder arguments]]]
} -cleanup {
    set env(PATH) $saved_path
} -result {{ac {tt {gain_db 60 ugbw_mhz 7} ss_hot {gain_db 55 ugbw_mhz 6}}} {sim signoff/fdota_sky130.toml ac --samples 0}}

test sizer-3.10 {a fake signoff that prints one corner of the two fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [fake_signoff one {{ac tt: gain_db=60, ugbw_mhz=7}}]:$saved_path
} -body {
    ::ronotasizer::sizer::run_benches signoff/fdota_sky130.toml $bench_rows
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {*gave no figures at ss_hot*}

test sizer-3.11 {no signoff on PATH fails} -setup {
    set saved_path $env(PATH)
    set env(PATH) [makeDirectory sizer_empty_path]
} -body {
    ::ronotasizer::sizer::run_benches signoff/fdota_sky130.toml $bench_rows
} -cleanup {
    set env(PATH) $saved_path
} -returnCodes error -match glob -result {*gave no figures at tt*signoff*}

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

test sizer-5.7.1 {common-mode loop: its pole at cmc from M17, both M3B gates and both CMFB drains, and its margin, within 0.1 degree} -body {
    set two_pi [expr {2 * acos(-1)}]
    set vsg $vcm
    for {set pass 0} {$pass < 20} {incr pass} {
        set vsg [dict get [::ronotasizer::tables::at_current [dict get $tt tables pmos] 4 1e-6 $vsg] vgs]
    }
    set m17 [whole pmos 4 2 2e-6 $vsg]
    set m12 [whole nmos 1 2 1e-6 [expr {1.8 - $vsg - [dict get $figures ca]}]]
    set cmc [expr {[dict get $m17 cgg] + [dict get $m17 cdd] + [dict get $m17 cjd] + 2 * [dict get $m3b cgg] \
        + 2 * ([dict get $m12 cdd] + [dict get $m12 cjd])}]
    set pole [expr {[dict get $m17 gm] / ($two_pi * $cmc)}]
    set ohms [::ronotasizer::sizing::resistance $kit 109 typical 27]
    set loop_gm [expr {2 * [dict get $m3b gm] / [dict get $m17 gm] / ($ohms + 2 / [dict get $m12 gm])}]

    set comp [::ronotasizer::tables::at_vgs [dict get $tt tables nmos] 4 $vcm 0.05]
    set load [expr {1e-12 + [dict get $kit wiring output] + 22 * [dict get $comp cgg] + [dict get $m5 cdd] + [dict get $m5 cjd] \
        + [dict get $m7 cdd] + [dict get $m7 cjd] + [dict get $m12 cgg]}]
    set fold [expr {[dict get $kit wiring fold] + [dict get $m1 cdd] + [dict get $m1 cjd] + [dict get $m3a cdd] + [dict get $m3a cjd] \
        + [dict get $m3b cdd] + [dict get $m3b cjd] + [dict get $m5 cgg] + [dict get $m5 cjd]}]
    set fold_pole [expr {[dict get $m5 gm] / ($two_pi * $fold)}]
    set u [expr {$loop_gm / ($two_pi * $load)}]
    set hand [expr {90 - (atan($u / $pole) + atan($u / $fold_pole)) * 360 / $two_pi}]
    list [format %.1f [expr {$pole / 1e6}]] \
        [expr {abs([dict get $figures cm_phase_margin] - $hand) < 0.1 ? "agrees" : "model [dict get $figures cm_phase_margin] against $hand"}]
} -result {4.1 agrees}

test sizer-5.7.2 {headroom of the cascodes with each output at its end of the range, M5 at vcm + 0.1 V and M7 at vcm - 0.1 V, within 0.1 mV} -body {
    set swung [::ronotasizer::sizer::evaluate $kit $point $tt 1e-6 0.1]
    set high [expr {$vcm + 0.1}]
    set low [expr {$vcm - 0.1}]
    set m5_end [::ronotasizer::tables::at_current [dict get $tt tables pmos] 0.5 1e-6 [expr {$f1 - $high}]]
    set m7_end [::ronotasizer::tables::at_current [dict get $tt tables nmos] 1 1e-6 [expr {$low - $y}]]
    set hand [dict create M5 [expr {$f1 - $high - [dict get $m5_end vdsat]}] M7 [expr {$low - $y - [dict get $m7_end vdsat]}]]
    lmap name {M5 M7} {
        set model [dict get $swung headroom $name]
        expr {abs($model - [dict get $hand $name]) < 1e-4 ? "agrees" : "$name: model $model against [dict get $hand $name]"}
    }
} -result {agrees agrees}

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

# gate area of the sizer-5 point counted by hand, fingers of 4 um times length in um
set hand_count {
    M0 16 8  M1 32 4  M2 32 4  M3A 8 16  M4A 8 16  M3B 4 4  M4B 4 4  M5 4 0.5  M6 4 0.5
    M7 4 1  M8 4 1  M9 4 20  M10 4 20  M11 2 1  M12 2 1  M13 2 1  M14 2 1
    M15A 1 8  M15B 1 8  M16A 1 8  M16B 1 8  M17 2 4  M18 2 4
    MB1 1 8  MB2 1 8  MB6 1 8  MB3 1 16  MB4 1 16  MB9 3 16  MB5 1 20
    MB7 1 20  MB8 1 0.5  MB10 1 20  MB11 3 1
}
set transistor_area 0.0
foreach {name fingers l} $hand_count {
    set transistor_area [expr {$transistor_area + $fingers * 4.0 * $l}]
}

test sizer-5.10 {gate area against a hand count, with MOS output capacitors of 22 fingers at 4 um and with MiM ones} -body {
    list $transistor_area [::ronotasizer::sizer::area $kit $point] [::ronotasizer::sizer::area $kit [dict merge $point {comp_type mim}]]
} -result [list 4270.0 [expr {4270.0 + 2 * 22 * 4.0 * 4}] 4270.0]

test sizer-5.11 {two MiM capacitors, each with 2 um around its side, fit up to the transistors' gate area and not just past it} -body {
    # 2 (side + 2)^2 = 4270 um2 at a side of 44.206 um
    set widest [expr {sqrt($transistor_area / 2) - 2}]
    list [format %.3f $widest] [::ronotasizer::sizer::mim_fits $kit $point 44.20] [::ronotasizer::sizer::mim_fits $kit $point 44.21] \
        [::ronotasizer::sizer::mim_fits $kit $point 2] [::ronotasizer::sizer::mim_fits $kit $point 45]
} -result {44.206 1 0 1 0}

test sizer-5.12 {a MiM candidate's sizing loads as a sizing of the kit} -body {
    set sizing [::ronotasizer::sizer::sizing $kit [dict merge $point {comp_type mim comp_side 20}] 1e-6]
    set path [file join $work mim_sizing.tcl]
    set channel [open $path w]
    puts $channel [list dict create {*}$sizing]
    close $channel
    dict get [::ronotasizer::sizing::load $path $kit] devices MC2
} -result {type mim w 20 l 20}

# the candidate bound, on a grid around the sized block, with the kit's own narrowing left out
set project [::ronotasizer::limits::project [file join $root signoff fdota_sky130.toml] [file join $root signoff fdota_sky130.limits.toml]]
set rows [::ronotasizer::sizer::rows $limits $project]
set saved_choices $::ronotasizer::sizer::choices
set saved_bound $::ronotasizer::sizer::bound
set saved_shares $::ronotasizer::sizer::shares
set grid_kit [dict remove $kit choices]
set ::ronotasizer::sizer::choices {
    ibias 1e-6
    input_current {6} fold_ratios {0.3333} controlled_ratios {0.6667}
    in {lengths {4} fingers {20 24}} tail {lengths {2} densities {1 2}} src {lengths {8} densities {1}}
    srcctl {lengths {4} densities {1}} pcas {lengths {0.5} densities {1}} ncas {lengths {0.5} densities {2}}
    sink {lengths {8} densities {1}} pstack {lengths {4} fingers {1} currents {3}}
    nstack {lengths {16} fingers {1} currents {2}} cmfb {lengths {0.5} fingers {2}} cmdeg {lengths {109}}
    comp {lengths {4} fingers {1 64}} mim_step 1 vcm_step 0.005
}
set ::ronotasizer::sizer::bound 10000
set quiet {apply {{line} {}}}
set found [::ronotasizer::sizer::search $grid_kit $corners $rows {} $quiet]
set needed $::ronotasizer::sizer::passes

# a search with each pass's share of a bound of 10,000 set to a count
proc search_with {coarse fine} {
    global grid_kit corners rows quiet
    set ::ronotasizer::sizer::shares [dict create coarse [expr {$coarse / 10000.0}] fine [expr {$fine / 10000.0}]]
    ::ronotasizer::sizer::search $grid_kit $corners $rows {} $quiet
}

test sizer-6.1 {a coarse share equal to the candidates that the coarse pass evaluates lets it finish} -body {
    set result [search_with [dict get $needed coarse] 5000]
    list [expr {[dict get $needed coarse] > 0}] [expr {[dict get $result area] == [dict get $found area]}]
} -cleanup {
    set ::ronotasizer::sizer::shares $saved_shares
} -result {1 1}

test sizer-6.2 {a coarse share one short of it stops the search with the bound's message} -body {
    search_with [expr {[dict get $needed coarse] - 1}] 5000
} -cleanup {
    set ::ronotasizer::sizer::shares $saved_shares
} -returnCodes error -match glob -result "the search passed its bound of 10000 evaluated candidates: a pass reached its share of [expr {[dict get $needed coarse] - 1}] *"

test sizer-6.3 {the grid's order does not change the choice} -body {
    set choices $::ronotasizer::sizer::choices
    dict set choices tail densities {2 1}
    dict set choices in fingers {24 20}
    set ::ronotasizer::sizer::choices $choices
    set reordered [::ronotasizer::sizer::search $grid_kit $corners $rows {} $quiet]
    expr {[dict get $reordered candidate] eq [dict get $found candidate]}
} -cleanup {
    dict set ::ronotasizer::sizer::choices tail densities {1 2}
    dict set ::ronotasizer::sizer::choices in fingers {20 24}
} -result 1

test sizer-6.4 {a fine share equal to the candidates that the fine pass evaluates returns its block without a note} -body {
    set result [search_with [dict get $needed coarse] [dict get $needed fine]]
    list [expr {[dict get $needed fine] > 0}] [dict exists $result note] [expr {[dict get $result candidate] eq [dict get $found candidate]}]
} -cleanup {
    set ::ronotasizer::sizer::shares $saved_shares
} -result {1 0 1}

test sizer-6.5 {a fine share one short of it returns the coarse pass's block with a note naming the bound} -body {
    set result [search_with [dict get $needed coarse] [expr {[dict get $needed fine] - 1}]]
    list [dict get $result note] [expr {[dict get $result area] >= [dict get $found area]}]
} -cleanup {
    set ::ronotasizer::sizer::shares $saved_shares
} -match glob -result [list "the fine pass reached its share of [expr {[dict get $needed fine] - 1}] of the bound of 10000 *" 1]

set ::ronotasizer::sizer::choices $saved_choices
set ::ronotasizer::sizer::bound $saved_bound

# picks of the search
proc bias_item {name area cost} {
    list [dict create option $name] $area {} $cost [expr {-$cost}]
}

test sizer-7.1 {pareto keeps the items that no item of less or equal area beats on cost, given in either order} -body {
    # C is beaten by B, D ties A's cost and G B's with more area, E has A's area at a higher cost, and F is just
    # below B's cost
    set items [list [bias_item A 10 5] [bias_item B 20 3] [bias_item C 30 4] [bias_item D 20 5] [bias_item E 10 6] \
        [bias_item F 40 2.999] [bias_item G 25 3]]
    lmap order [list $items [lreverse $items]] {
        lmap item [::ronotasizer::sizer::pareto $order] {list [dict get [lindex $item 0] option] [lindex $item 1] [lindex $item 3]}
    }
} -result {{{A 10 -5} {B 20 -3} {F 40 -2.999}} {{A 10 -5} {B 20 -3} {F 40 -2.999}}}

test sizer-7.2 {pareto fails on an item whose area is not a number or that lacks its bound} -body {
    list [catch {::ronotasizer::sizer::pareto [list [bias_item A wide 5] [bias_item B 20 3]]}] \
        [catch {::ronotasizer::sizer::pareto [list [bias_item A 10 5] [lrange [bias_item B 20 3] 0 3]]}] \
        [::ronotasizer::sizer::pareto {}]
} -result {1 1 {}}

proc branch {input fold controlled density l room} {
    list [dict create input_current $input fold_current $fold controlled_current $controlled in_density $density in_l $l] 0.0 $room
}

test sizer-7.3 {the dive takes the most room on the first stage's rows first, then the branch that sorts first, given in either order} -body {
    # rooms of 0.3 against 0.2, a room just above 0.1, and two of 0.1 that tie
    set branches [list [branch 6 4 4 3 4 0.1] [branch 8 4 4 2 1 0.3] [branch 6 4 4 2 6 0.1000001] [branch 6 4 4 4 4 0.1] \
        [branch 4 2 2 4 2 0.2]]
    lmap order [list $branches [lreverse $branches]] {
        lmap item [lsort -decreasing -command ::ronotasizer::sizer::dive_order $order] {
            set partial [lindex $item 0]
            list [dict get $partial input_current] [dict get $partial in_density] [lindex $item 2]
        }
    }
} -result {{{8 2 0.3} {4 4 0.2} {6 2 0.1000001} {6 3 0.1} {6 4 0.1}} {{8 2 0.3} {4 4 0.2} {6 2 0.1000001} {6 3 0.1} {6 4 0.1}}}

test sizer-7.4 {a branch without a room, or with a room that is not a number, fails the dive's order in either place} -body {
    set good [branch 6 4 4 3 4 0.1]
    lmap bad [list [lrange [branch 8 4 4 2 1 0.3] 0 1] [branch 8 4 4 2 1 wide] [branch 8 4 4 2 1 NaN]] {
        list [catch {::ronotasizer::sizer::dive_order $good $bad}] [catch {::ronotasizer::sizer::dive_order $bad $good}]
    }
} -result {{1 1} {1 1} {1 1}}

proc crossings {limits} {
    set settings [::ronotasizer::sizer::corner_settings $limits]
    lmap name {ss_cold ff_hot} {
        lmap key {process table vdd temp res cap rows} {dict get $settings $name $key}
    }
}

test sizer-7.5 {the crossings take the lowest supply, the coldest and hottest temperatures and their process's passives, with the corners in either order} -body {
    set given [dict get $limits corners]
    set reversed [dict create]
    foreach name [lreverse [dict keys $given]] {
        dict set reversed $name [dict get $given $name]
    }
    set lowered $given
    dict set lowered ff_cold vdd 1.6199
    list [crossings $limits] [crossings [dict replace $limits corners $reversed]] [crossings [dict replace $limits corners $lowered]]
} -result {{{ss ss_cold 1.62 -40 high high 0} {ff ff_hot 1.62 125 low low 0}} {{ss ss_cold 1.62 -40 high high 0} {ff ff_hot 1.62 125 low low 0}} {{ss ss_cold 1.6199 -40 high high 0} {ff ff_hot 1.6199 125 low low 0}}}

test sizer-7.6 {a corner without vdd fails} -body {
    set given [dict get $limits corners]
    dict set given tt [dict remove [dict get $given tt] vdd]
    ::ronotasizer::sizer::corner_settings [dict replace $limits corners $given]
} -returnCodes error -result {corner tt of the limits has no 'vdd'}

# the grid's candidate at tt and ff_cold, at rest and with the outputs at the ends of the range
set chosen [dict get $found candidate]
set at_corners {}
foreach name {tt ff_cold} {
    dict set at_corners $name [list [::ronotasizer::sizer::evaluate $kit $chosen [dict get $corners $name] 1e-6 0] \
        [::ronotasizer::sizer::evaluate $kit $chosen [dict get $corners $name] 1e-6 0.1]]
}
set reversed_corners [dict create ff_cold [dict get $at_corners ff_cold] tt [dict get $at_corners tt]]
set mos_steps {}
for {set fingers 1} {$fingers <= 64} {incr fingers} {
    lappend mos_steps [list $fingers {tt 0.0 ff_cold 0.0}]
}
proc margin_at {name fingers} {
    global at_corners
    dict get [::ronotasizer::sizer::complete [lindex [dict get $at_corners $name] 0] $fingers] phase_margin
}

test sizer-7.7 {the least capacitor holds the phase margin at the corner that needs most, at its margin and just past it, in either order} -body {
    # ff_cold's margin is the lower, so at 40 fingers tt holds with room and ff_cold just holds
    set limit [margin_at ff_cold 40]
    lmap figures [list $at_corners $reversed_corners] {
        list [::ronotasizer::sizer::least_capacitor $figures [list phase_margin $limit] $mos_steps] \
            [::ronotasizer::sizer::least_capacitor $figures [list phase_margin [expr {$limit + 1e-9}]] $mos_steps] \
            [expr {[margin_at tt 39] >= $limit}]
    }
} -result {{39 40 1} {39 40 1}}

test sizer-7.8 {no step holds where one corner misses at the greatest, in either order, and steps without a corner fail} -body {
    # 64 fingers hold the limit at tt but not at ff_cold
    set limit [expr {[margin_at ff_cold 64] + 1e-9}]
    list [expr {[margin_at tt 64] > $limit}] \
        {*}[lmap figures [list $at_corners $reversed_corners] {
            ::ronotasizer::sizer::least_capacitor $figures [list phase_margin $limit] $mos_steps
        }] \
        [catch {::ronotasizer::sizer::least_capacitor $at_corners {phase_margin 60} [lmap step $mos_steps {list [lindex $step 0] {tt 0.0}}]}]
} -result {1 {} {} 1}

test sizer-7.9 {the nstack's bound on vcm: its drain voltage y, the swing, the NMOS cascode's saturation voltage at vcm - 0.1 V and 50 mV, within 0.1 mV} -body {
    # the bias bounds take vcm at 0.53 of the supply
    set low [expr {0.53 * 1.8 - 0.1}]
    set cascode [::ronotasizer::tables::at_current [dict get $tt tables nmos] 1 1e-6 [expr {$low - $y}]]
    set hand [expr {$y + 0.1 + [dict get $cascode vdsat] + 0.05}]
    lassign [lindex [::ronotasizer::sizer::bias_bounds $kit [dict create tt $tt] $point nstack [dict filter $point key nstack_*] 1e-6] 0] \
        lower upper
    list [expr {abs($lower - $hand) < 1e-4 ? "agrees" : "model $lower against $hand"}] $upper
} -result {agrees Inf}

# fractions of vcm at which every stack keeps its headroom at every corner, in steps of 0.002
proc headroom_fractions {candidate} {
    global kit corners
    set kept {}
    for {set step 250} {$step <= 310} {incr step} {
        set fraction [expr {$step * 0.002}]
        set worst Inf
        dict for {name corner} $corners {
            set figures [::ronotasizer::sizer::evaluate $kit [dict replace $candidate vcm_fraction $fraction] $corner 1e-6 0.1]
            set worst [expr {min($worst, [tcl::mathfunc::min {*}[dict values [dict get $figures headroom]]])}]
        }
        if {$worst >= 0.05} {
            lappend kept $fraction
        }
    }
    return $kept
}
set window [headroom_fractions $chosen]
set window_middle [expr {([lindex $window 0] + [lindex $window end]) / 2}]
set leaf_candidate [dict merge [dict remove $chosen comp_type comp_side] {comp_fingers 1}]

test sizer-7.10 {vcm goes to the step nearest the middle of its window, or to the middle itself where the window is narrower than a step} -setup {
    set saved_choices $::ronotasizer::sizer::choices
} -body {
    set fine [dict get [::ronotasizer::sizer::leaf $kit $corners $rows {} $leaf_candidate] candidate vcm_fraction]
    dict set ::ronotasizer::sizer::choices vcm_step 0.1
    set coarse [dict get [::ronotasizer::sizer::leaf $kit $corners $rows {} $leaf_candidate] candidate vcm_fraction]
    list [format %.3f $window_middle] [expr {abs($fine / 0.005 - round($fine / 0.005)) < 1e-9}] \
        [expr {abs($fine - $window_middle) <= 0.0035}] [expr {abs($coarse * 1e4 - round($coarse * 1e4)) < 1e-6}] \
        [expr {abs($coarse / 0.1 - round($coarse / 0.1)) > 0.01}] [expr {abs($coarse - $window_middle) <= 0.002}] \
        [expr {[lindex $window 0] <= $coarse && $coarse <= [lindex $window end]}]
} -cleanup {
    set ::ronotasizer::sizer::choices $saved_choices
} -result {0.560 1 1 1 1 1 1}

# the least phase margin over the three corners with a MOS capacitor of some fingers
proc least_margin {candidate fingers} {
    global kit corners
    tcl::mathfunc::min {*}[lmap name {tt ss_hot ff_cold} {
        dict get [::ronotasizer::sizer::complete [::ronotasizer::sizer::evaluate $kit $candidate [dict get $corners $name] 1e-6 0] \
            $fingers] phase_margin
    }]
}

test sizer-7.11 {without a MiM capacitor the default steps give the least MOS capacitor up to 64 fingers, none just past 64, and MOS where a MiM one would have held} -body {
    set mos_kit $kit
    dict unset mos_kit devices mim
    set row {model phase_margin figure ac.pm_deg corners {tt ss_hot ff_cold} samples 0}
    set limit [least_margin [dict replace $leaf_candidate vcm_fraction 0.56] 48]
    set result [::ronotasizer::sizer::leaf $mos_kit $corners [dict create phase_margin [dict merge $row [list min $limit]]] {} \
        $leaf_candidate]
    set sized [dict get $result candidate]
    set past [expr {[least_margin $sized 64] + 1e-9}]
    # The search above cached the capacitor steps of this kit's name with its MiM steps, which hold the
    # margin of 8 MOS fingers, about 1 pF.
    set small [least_margin $sized 8]
    list [dict get $sized vcm_fraction] [dict get $sized comp_type] [dict get $sized comp_fingers] \
        [expr {[least_margin $sized 47] < $limit}] \
        [::ronotasizer::sizer::leaf $mos_kit $corners [dict create phase_margin [dict merge $row [list min $past]]] {} $leaf_candidate] \
        [dict get [::ronotasizer::sizer::leaf $mos_kit $corners [dict create phase_margin [dict merge $row [list min $small]]] {} \
            $leaf_candidate] candidate comp_type]
} -result {0.56 mos 48 1 {} mos}

# the first stage on a fixed list of choices, every tenth of the locked table's coarse grid
set stage_rows [::ronotasizer::sizer::rows $limits]
set ranges [::ronotasizer::sizer::ranges $kit $corners $stage_rows {}]
set stage_choices {}
foreach choice [::ronotasizer::sizer::first_choices $ranges coarse {}] {
    if {[incr every] % 10 == 0} {
        lappend stage_choices $choice
    }
}

# one row of the table alone, with a limit
proc stage_row {model side limit} {
    set figure [dict get {gain ac.gain_db ugbw ac.ugbw_mhz phase_margin ac.pm_deg noise noise.vn_1k_nv
        supply_current op.idd_ua} $model]
    dict create $model [dict create model $model figure $figure corners {tt ss_hot ff_cold} samples 0 $side $limit]
}

# the first stage on rows, as the kept count or the refusal
proc stage {rows {choices ""}} {
    global kit corners ranges stage_choices
    if {$choices eq ""} {
        set choices $stage_choices
    }
    if {[catch {::ronotasizer::sizer::first_stage $kit $corners $rows {} $ranges $choices} result]} {
        return $result
    }
    return "kept [llength $result]"
}

# the best figure of a row over the choices, each at its own worst corner
proc best_of {rows name} {
    stage $rows
    dict get $::ronotasizer::sizer::first_best $name
}

test sizer-8.1 {the refusal's best figure is the best of each choice's worst corner, for two choices that meet the row at one corner and miss it at another, in either order} -body {
    set pair [list [lindex $stage_choices 0] [lindex $stage_choices 20]]
    set worsts {}
    set bests {}
    foreach choice $pair {
        set figures [lmap name {tt ss_hot ff_cold} {
            dict get [::ronotasizer::sizer::choice_bounds $kit [dict get $corners $name] $choice 1e-6 "" \
                [::ronotasizer::sizer::extremes $kit [dict get $corners $name] 1e-6]] ugbw
        }]
        lappend worsts [tcl::mathfunc::min {*}$figures]
        lappend bests [tcl::mathfunc::max {*}$figures]
    }
    # a limit above both worst corners and below both best ones
    set limit [expr {[tcl::mathfunc::max {*}$worsts] + 0.01}]
    set ugbw_rows [stage_row ugbw min $limit]
    lmap order [list $pair [lreverse $pair]] {
        set message [stage $ugbw_rows $order]
        list [expr {$limit < [tcl::mathfunc::min {*}$bests]}] \
            [string match "*bind on ugbw: 2 of 2 choices miss it, best [format %.4g [tcl::mathfunc::max {*}$worsts]] against at least*" $message] \
            [expr {[dict get $::ronotasizer::sizer::first_best ugbw] == [tcl::mathfunc::max {*}$worsts]}]
    }
} -result {{1 1 1} {1 1 1}}

# Each bounded row just past the first stage's edge, where no choice reaches it at its own worst
# corner, and just inside. The gain keeps the first stage's slack of 3 dB. The phase margin is
# bounded at the least unity-gain frequency, so it comes with a row of 1 MHz that every choice
# meets.
foreach {number model side slack} {
    8.2 ugbw min 0 8.3 ugbw max 0 8.4 noise max 0 8.5 phase_margin min 0 8.6 gain min 3 8.7 gain max 3
    8.8 supply_current max 0
} {
    test sizer-$number "$model as a $side row just past the first stage's edge is refused naming it, and just inside keeps a choice" -body {
        set extra [expr {$model eq "phase_margin" ? [stage_row ugbw min 1] : {}}]
        # the row is given once with a limit that every choice meets, to find the best figure
        set free [dict get {min -1e9 max 1e9} $side]
        set best [best_of [dict merge $extra [stage_row $model $side $free]] $model]
        set step [expr {max(1e-6, abs($best) * 1e-9)}]
        if {$side eq "min"} {
            set past [expr {$best + $slack + $step}]
            set inside [expr {$best + $slack - $step}]
        } else {
            set past [expr {$best - $slack - $step}]
            set inside [expr {$best - $slack + $step}]
        }
        list [expr {$model ne "phase_margin" || $best < 90}] \
            [string match "*bind on $model: * choices miss it, best *" [stage [dict merge $extra [stage_row $model $side $past]]]] \
            [string match "kept *" [stage [dict merge $extra [stage_row $model $side $inside]]]]
    } -result {1 1 1}
}

test sizer-8.9 {a row whose minimum lies above its maximum is refused naming it} -body {
    stage [dict create ugbw {model ugbw figure ac.ugbw_mhz corners {tt ss_hot ff_cold} samples 0 min 5 max 2}]
} -match glob -result {*bind on ugbw: no figure is at least 5 and at most 2*}

test sizer-8.10 {an input pair of 3 fingers a unit at 6 units, 18 fingers, is refused by the layout's finger rule, and 24 fingers are kept} -body {
    set base {input_current 6 fold_current 2 controlled_current 4 in_l 4}
    list [stage $stage_rows [list [dict merge $base {in_density 3}]]] [stage $stage_rows [list [dict merge $base {in_density 4}]]]
} -match glob -result {{*bind on layout_pair_fingers: 1 of 1 choices, the layout cannot draw the input pair*} {kept 1}}

test sizer-8.11 {the leaf rejects a candidate whose pair the layout cannot draw by name, and judges it at 4 fingers a unit} -body {
    array unset ::ronotasizer::sizer::rejected
    set ::ronotasizer::sizer::limit 10
    set ::ronotasizer::sizer::count 0
    set drawn [::ronotasizer::sizer::leaf $kit $corners $rows {} $leaf_candidate]
    set undrawn [::ronotasizer::sizer::leaf $kit $corners $rows {} [dict merge $leaf_candidate {in_density 3}]]
    list [expr {[::ronotasizer::sizer::pair_fingers $leaf_candidate] % 4}] [dict size $drawn] $undrawn \
        [::ronotasizer::sizer::rejections] $::ronotasizer::sizer::count
} -result {0 4 {} {layout_pair_fingers 1} 2}

test sizer-8.12 {a supply row below what the reference, the mirror branches, the stacks and the CMFB tails draw is refused naming it, and one just above them is ranged} -body {
    list [catch {::ronotasizer::sizer::ranges $kit $corners [stage_row supply_current max 8.99] {}} message] $message \
        [dict get [::ronotasizer::sizer::ranges $kit $corners [stage_row supply_current max 15] {}] input_coarse]
} -match glob -result {1 {*bind on supply_current: the reference, the mirror branches, the stacks and the CMFB tails alone draw 9 uA against at most 8.99} 2}

cleanupTests
