source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory prediction]
set fixed [file join $root tests cases prediction_sky130.tcl]
set reference {gm_in 100e-6 gain_db 80 ugbw_mhz 5 vn_1k_nv 70}

proc run_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# the reference figures with one of them changed
proc changed {figure value} {
    global reference
    dict replace $reference $figure $value
}

# tolerances
test prediction-1.1 {gm of the input pair 10 % off in either sense passes and just past it fails} -body {
    list [llength [::ronotasizer::predict::compare [changed gm_in 110e-6] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gm_in 90e-6] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gm_in 110.1e-6] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gm_in 89.9e-6] $reference]]
} -result {0 0 1 1}

test prediction-1.2 {the gain 3 dB off in either sense passes and just past it fails} -body {
    list [llength [::ronotasizer::predict::compare [changed gain_db 83] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 77] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 83.01] $reference]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 76.99] $reference]]
} -result {0 0 1 1}

test prediction-1.3 {the unity-gain frequency and the noise 20 % off pass and just past it fail} -body {
    list [llength [::ronotasizer::predict::compare [changed ugbw_mhz 6] $reference]] \
        [llength [::ronotasizer::predict::compare [changed ugbw_mhz 3.99] $reference]] \
        [llength [::ronotasizer::predict::compare [changed vn_1k_nv 56] $reference]] \
        [llength [::ronotasizer::predict::compare [changed vn_1k_nv 84.1] $reference]]
} -result {0 1 0 1}

test prediction-1.4 {a failure names the figure, both values and the tolerance} -body {
    ::ronotasizer::predict::compare [changed gm_in 50e-6] $reference
} -result {{gm of the input pair is 5e-05 predicted against 0.0001 simulated, 50.0 % apart, more than 10 %}}

test prediction-1.5 {a missing or garbled figure fails} -body {
    set missing [catch {::ronotasizer::predict::compare [dict remove $reference gain_db] $reference} first]
    set garbled [catch {::ronotasizer::predict::compare $reference [changed vn_1k_nv nan]} second]
    list $missing $first $garbled $second
} -result {1 {the predicted figures have no number for gain_db} 1 {the simulated figures have no number for vn_1k_nv}}

test prediction-1.6 {the unity-gain frequency and the noise 20 % off in the other sense pass and just past it fail} -body {
    list [llength [::ronotasizer::predict::compare [changed ugbw_mhz 4] $reference]] \
        [llength [::ronotasizer::predict::compare [changed ugbw_mhz 6.01] $reference]] \
        [llength [::ronotasizer::predict::compare [changed vn_1k_nv 84] $reference]] \
        [llength [::ronotasizer::predict::compare [changed vn_1k_nv 55.9] $reference]]
} -result {0 1 0 1}

# A relative tolerance is a share of the simulated figure, so two unequal figures can pass
# one way round and fail the other.
test prediction-1.7 {unequal figures are judged against the simulated one, given in either order} -body {
    set pairs {gm_in 111e-6 100e-6 ugbw_mhz 6.25 5 vn_1k_nv 87.5 70}
    set counts {}
    foreach {figure high low} $pairs {
        lappend counts [llength [::ronotasizer::predict::compare [changed $figure $high] [changed $figure $low]]] \
            [llength [::ronotasizer::predict::compare [changed $figure $low] [changed $figure $high]]]
    }
    set counts
} -result {1 0 1 0 1 0}

test prediction-1.8 {the gain's tolerance is in decibels whatever the level, given in either order} -body {
    list [llength [::ronotasizer::predict::compare [changed gain_db 13] [changed gain_db 10]]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 10] [changed gain_db 13]]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 13.01] [changed gain_db 10]]] \
        [llength [::ronotasizer::predict::compare [changed gain_db 10] [changed gain_db 13.01]]]
} -result {0 0 1 1}

test prediction-1.9 {every figure off its tolerance gives its sentence, in the order of the tolerances} -body {
    ::ronotasizer::predict::compare {gm_in 120e-6 gain_db 76.0 ugbw_mhz 2.5 vn_1k_nv 91.0} $reference
} -result {{gm of the input pair is 0.00012 predicted against 0.0001 simulated, 20.0 % apart, more than 10 %} {gain is 76 predicted against 80 simulated, 4.00 dB apart, more than 3 dB} {unity-gain frequency is 2.5 predicted against 5 simulated, 50.0 % apart, more than 20 %} {noise at 1 kHz is 91 predicted against 70 simulated, 30.0 % apart, more than 20 %}}

test prediction-1.10 {a simulated figure that is missing and predicted figures that are garbled, empty or infinite each fail} -body {
    set messages {}
    foreach {predicted simulated} [list $reference [dict remove $reference ugbw_mhz] \
        [changed vn_1k_nv 7o] $reference [changed gain_db {}] $reference [changed gm_in inf] $reference] {
        lappend messages [catch {::ronotasizer::predict::compare $predicted $simulated} message] $message
    }
    set messages
} -result {1 {the simulated figures have no number for ugbw_mhz} 1 {the predicted figures have no number for vn_1k_nv} 1 {the predicted figures have no number for gain_db} 1 {the predicted figures have no number for gm_in}}

test prediction-1.11 {figures written as whole numbers are compared as reals, in either order} -body {
    list [::ronotasizer::predict::compare [changed vn_1k_nv 91] $reference] \
        [::ronotasizer::predict::compare $reference [changed vn_1k_nv 91]]
} -result {{{noise at 1 kHz is 91 predicted against 70 simulated, 30.0 % apart, more than 20 %}} {{noise at 1 kHz is 70 predicted against 91 simulated, 23.1 % apart, more than 20 %}}}

# bench parameters
test prediction-2.1 {SPICE numbers with and without a suffix are read and a garbled one fails} -body {
    list [::ronotasizer::predict::spice_number 1p] [::ronotasizer::predict::spice_number 1.8] \
        [::ronotasizer::predict::spice_number 2meg] [catch {::ronotasizer::predict::spice_number 1x} message] $message
} -result {1e-12 1.8 2000000.0 1 {'1x' is not a SPICE number}}

test prediction-2.2 {a bench that prints one of its figures and not the other fails} -body {
    set deck [file join $work bench.spice]
    set channel [open $deck w]
    puts $channel "* one figure\nv1 a 0 1\nr1 a 0 1\n.control\nop\nlet gain_db = 2*v(a)\nprint gain_db\n.endc\n.end"
    close $channel
    set kit [::ronotasizer::kit::load sg13g2]
    set printed [::ronotasizer::predict::run_bench $kit $deck [file join $work one_figure] gain_db]
    list $printed [catch {::ronotasizer::predict::run_bench $kit $deck [file join $work two_figures] {gain_db ugbw_mhz}} message] $message
} -match glob -result {{gain_db 2.000000e+00} 1 {bench.spice printed no number for ugbw_mhz in */two_figures}}

# command inputs
test prediction-3.1 {a missing sizing fails before any simulation} -body {
    run_tool check-prediction sky130 [file join $work absent.tcl]
} -match glob -result {1 {ronotasizer: sizing dictionary */absent.tcl is missing}}

test prediction-3.2 {a garbled sizing fails} -body {
    run_tool check-prediction sky130 [file join $root tests cases sizing_garbled.tcl]
} -match glob -result {1 {ronotasizer: sizing dictionary *sizing_garbled.tcl cannot be read: *}}

test prediction-3.3 {an unknown kit fails} -body {
    run_tool check-prediction nokit $fixed
} -match glob -result {1 {ronotasizer: unknown kit 'nokit'*}}

# The command writes its runs under build/prediction of its tree, so it runs from a copy of
# the tree under this file's folder that reads the suite's tables.
test prediction-4.1 {the predictor meets every tolerance on the fixed sizing at tt} -body {
    set tree [file join $work tree]
    file delete -force $tree
    file mkdir [file join $tree build]
    foreach folder {bin lib kits} {
        file copy [file join $root $folder] $tree
    }
    file link -symbolic [file join $tree build tables] [file join $root build tables]
    set status [catch {exec tclsh [file join $tree bin ronotasizer] check-prediction sky130 $fixed 2>@1} output]
    list $status [lindex [split $output \n] end] [file isdirectory [file join $tree build prediction sky130 noise]]
} -result {0 {prediction check passed} 1}

cleanupTests
