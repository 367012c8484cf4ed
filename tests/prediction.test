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

# bench parameters
test prediction-2.1 {SPICE numbers with and without a suffix are read and a garbled one fails} -body {
    list [::ronotasizer::predict::spice_number 1p] [::ronotasizer::predict::spice_number 1.8] \
        [::ronotasizer::predict::spice_number 2meg] [catch {::ronotasizer::predict::spice_number 1x} message] $message
} -result {1e-12 1.8 2000000.0 1 {'1x' is not a SPICE number}}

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

# the check on the fixed sizing
test prediction-4.1 {the predictor meets every tolerance on the fixed sizing at tt} -body {
    lassign [run_tool check-prediction sky130 $fixed] status output
    list $status [lindex [split $output \n] end]
} -result {0 {prediction check passed}}

cleanupTests
