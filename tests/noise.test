source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory noise]
set boltzmann 1.380649e-23
set celsius 25
set kelvin 298.15
set gain 1e8
set feedback {r 72.4e9 c 453e-15}
set input {r 30.2e9 c 300e-12}
set voltage_resistance 1e7
set current_resistance 33e9
set ota [dict create \
    voltage [expr {4 * $boltzmann * $kelvin * $voltage_resistance}] \
    current [expr {4 * $boltzmann * $kelvin / $current_resistance}]]

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

proc mismatch {label value reference tolerance} {
    if {[within $value $reference $tolerance]} {
        return {}
    }
    list [format "%s: %.4g against %.4g" $label $value $reference]
}

# The OTA is a VCVS whose non-inverting input sits on R_v, and its current noise is that
# of R_i shorted by vsense, copied into the inverting node by a noiseless F element so
# that the node gains no conductance. Leaving current_resistance empty drops R_i.
proc bench {name options current_resistance feedback input {passive {}}} {
    global work celsius gain voltage_resistance
    set lines [list "* transimpedance bench $name" ".temp $celsius" ".option $options"]
    lappend lines "rv plus 0 $voltage_resistance" "eota out 0 plus minus $gain"
    lappend lines "rf out minus [dict get $feedback r] $passive" "cf out minus [dict get $feedback c]"
    lappend lines "rin minus 0 [dict get $input r] $passive" "cin minus 0 [dict get $input c]"
    if {$current_resistance ne ""} {
        lappend lines "ri sense 0 $current_resistance" "vsense sense 0 0" "fcurrent 0 minus vsense 1"
    }
    lappend lines "iin 0 minus dc 0 ac 1"
    lappend lines .control "noise v(out) iin lin 2 1 1e3" "setplot previous"
    lappend lines "let low = inoise_spectrum\[0\]^2" "let high = inoise_spectrum\[1\]^2"
    lappend lines "print frequency\[0\] frequency\[1\] low high" .endc .end

    set folder [file join $work $name]
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel {set num_threads=1}
    close $channel
    set channel [open [file join $folder bench.spice] w]
    puts $channel [join $lines \n]
    close $channel
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b bench.spice 2>@1} output]
    cd $here
    if {$status} {
        error "ngspice failed on the $name bench: $output"
    }

    set printed {}
    foreach {line vector value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set printed $vector $value
    }
    foreach vector {frequency[0] frequency[1] low high} {
        if {![dict exists $printed $vector] || ![::ronotasizer::tables::finite [dict get $printed $vector]]} {
            error "ngspice printed no number for $vector on the $name bench: $output"
        }
    }
    if {![within [dict get $printed frequency\[0\]] 1 1e-9] || ![within [dict get $printed frequency\[1\]] 1e3 1e-9]} {
        error "the $name bench ran at [dict get $printed frequency\[0\]] and [dict get $printed frequency\[1\]] Hz, not 1 Hz and 1 kHz"
    }
    dict create 1 [dict get $printed low] 1e3 [dict get $printed high]
}

# thesis floor
test noise-1.1 {a 72.4 GOhm feedback resistor at 298.15 K alone gives the thesis's 2.27e-31 A^2/Hz} -body {
    set terms [::ronotasizer::noise::terms 1 {voltage 0 current 0} {r 72.4e9} {} 298.15]
    list [within [dict get $terms feedback] 2.27e-31 0.005] [within [dict get $terms total] 2.27e-31 0.005]
} -result {1 1}

test noise-1.2 {the 0.5 % check refuses twice the floor and R_F taken in kOhm} -body {
    set twice [expr {2 * [dict get [::ronotasizer::noise::terms 1 {voltage 0 current 0} {r 72.4e9} {} 298.15] total]}]
    set kiloohm [dict get [::ronotasizer::noise::terms 1 {voltage 0 current 0} {r 72.4e6} {} 298.15] total]
    list [within $twice 2.27e-31 0.005] [within $kiloohm 2.27e-31 0.005]
} -result {0 0}

# second simulation
test noise-2.1 {at 1 Hz the current, voltage, input and feedback terms are 27, 32, 29 and 12 % of the total} -body {
    set terms [::ronotasizer::noise::terms 1 $ota $feedback $input $kelvin]
    lmap name {current voltage input feedback} {
        expr {round(100 * [dict get $terms $name] / [dict get $terms total])}
    }
} -result {27 32 29 12}

test noise-2.2 {at 1 kHz the voltage term is all but the whole total} -body {
    set terms [::ronotasizer::noise::terms 1e3 $ota $feedback $input $kelvin]
    within [dict get $terms voltage] [dict get $terms total] 1e-4
} -result 1

test noise-2.3 {ngspice's input-referred noise of the bench matches the model's total within 2 % at 1 Hz and 1 kHz} -body {
    set simulated [bench stage gmin=1e-20 $current_resistance $feedback $input]
    set failing {}
    foreach frequency {1 1e3} {
        set model [dict get [::ronotasizer::noise::terms $frequency $ota $feedback $input $kelvin] total]
        lappend failing {*}[mismatch "$frequency Hz" [dict get $simulated $frequency] $model 0.02]
    }
    set failing
} -result {}

test noise-2.4 {ngspice gives the same noise at its default gmin of 1e-12 S as at 1e-20 S} -body {
    set low [bench gmin_low gmin=1e-20 $current_resistance $feedback $input]
    set default [bench gmin_default gmin=1e-12 $current_resistance $feedback $input]
    set failing {}
    foreach frequency {1 1e3} {
        lappend failing {*}[mismatch "$frequency Hz" [dict get $default $frequency] [dict get $low $frequency] 1e-5]
    }
    set failing
} -result {}

# voltage term form
test noise-3.1 {with C_in = 10 pF at 1 Hz ngspice follows |1/Z_in + 1/Z_F|^2, not the thesis's 1/|Z_in|^2} -body {
    set small_input {r 30.2e9 c 10e-12}
    set code [dict get [::ronotasizer::noise::terms 1 $ota $feedback $small_input $kelvin] voltage]
    set thesis [expr {[dict get $ota voltage] * ((1 / [dict get $small_input r]) ** 2 \
        + (2 * acos(-1) * [dict get $small_input c]) ** 2)}]
    set simulated [dict get [bench voltage_only gmin=1e-20 {} $feedback $small_input noisy=0] 1]
    list [within $thesis $code 0.02] [within $simulated $code 0.02] [within $simulated $thesis 0.02]
} -result {0 1 0}

# bad inputs
test noise-4.1 {a negative feedback resistance fails} -body {
    ::ronotasizer::noise::terms 1 $ota {r -72.4e9} $input $kelvin
} -returnCodes error -result {the feedback resistance '-72.4e9' is not a positive number of ohms}

test noise-4.2 {a zero input resistance fails} -body {
    ::ronotasizer::noise::terms 1 $ota $feedback {r 0} $kelvin
} -returnCodes error -result {the input resistance '0' is not a positive number of ohms}

test noise-4.3 {a negative input capacitance fails} -body {
    ::ronotasizer::noise::terms 1 $ota $feedback {r 30.2e9 c -300e-12} $kelvin
} -returnCodes error -result {the input capacitance '-300e-12' is not a capacitance of zero or more farads}

test noise-4.4 {a garbled number fails} -body {
    ::ronotasizer::noise::terms 1 $ota {r 1e-1x} $input $kelvin
} -returnCodes error -result {the feedback resistance '1e-1x' is not a positive number of ohms}

test noise-4.5 {nan fails} -body {
    ::ronotasizer::noise::terms 1 {voltage nan current 0} $feedback $input $kelvin
} -returnCodes error -result {the OTA's voltage noise density 'nan' is not a density of zero or more}

test noise-4.6 {an unknown key fails} -body {
    ::ronotasizer::noise::terms 1 $ota {r 72.4e9 l 1e-9} $input $kelvin
} -returnCodes error -result {the feedback element has 'l', which is neither r nor c}

test noise-4.7 {a feedback element with no resistance fails} -body {
    ::ronotasizer::noise::terms 1 $ota {c 453e-15} $input $kelvin
} -returnCodes error -result {the feedback element has no resistance, so the stage has no DC feedback}

test noise-4.8 {a missing OTA density fails} -body {
    ::ronotasizer::noise::terms 1 {voltage 1e-15} $feedback $input $kelvin
} -returnCodes error -result {the OTA noise has no 'current' density}

test noise-4.9 {a zero frequency fails} -body {
    ::ronotasizer::noise::terms 0 $ota $feedback $input $kelvin
} -returnCodes error -result {the frequency '0' is not a positive number of hertz}

test noise-4.10 {a zero temperature fails} -body {
    ::ronotasizer::noise::terms 1 $ota $feedback $input 0
} -returnCodes error -result {the temperature '0' is not a positive number of kelvin}

# the OTA's densities over frequency
test noise-5.1 {the OTA's voltage density takes flicker noise as 1/f from its value at 1 kHz and adds the white noise, at 10 Hz and 100 kHz} -body {
    set prediction {voltage_flicker_1k 1e-15 voltage_white 1e-16 current 3e-31}
    set low [::ronotasizer::noise::ota_at $prediction 10]
    set high [::ronotasizer::noise::ota_at $prediction 1e5]
    list [within [dict get $low voltage] 1.001e-13 1e-12] [within [dict get $high voltage] 1.1e-16 1e-12] \
        [dict get $low current] [dict get $high current]
} -result {1 1 3e-31 3e-31}

test noise-5.2 {the spectrum runs from 10 mHz to 100 kHz at ten points a decade} -body {
    set frequencies [::ronotasizer::noise::spectrum_frequencies]
    list [llength $frequencies] [lindex $frequencies 0] [lindex $frequencies 10] [lindex $frequencies 40] [lindex $frequencies end]
} -result {71 0.01 0.1 100 1e+05}

test noise-5.3 {the spectrum's plot leaves out a term that is zero at every frequency, and its table keeps it} -body {
    set rows [list \
        1 {current 0.0 voltage 4e-31 input 1e-31 feedback 2e-31 total 7e-31} \
        10 {current 0.0 voltage 5e-31 input 1e-31 feedback 2e-31 total 8e-31}]
    set written [::ronotasizer::noise::write_spectrum test $rows {r 72.4e9} {} 300 [file join $work spectrum]]
    set table [split [string trim [slurp [dict get $written table]]] \n]
    set plot [slurp [dict get $written plot]]
    list [dict get $written left_out] [llength $table] [lindex $table 1] [lindex $table 3] \
        [regexp -all {<polyline } $plot]
} -result [list current 4 [join {frequency current voltage input feedback total} \t] [join {10 0 5e-31 1e-31 2e-31 8e-31} \t] 4]

test noise-5.4 {a term that is zero at only some frequencies is refused by the plot's log axis} -body {
    set rows [list \
        1 {current 0.0 voltage 4e-31 input 1e-31 feedback 2e-31 total 7e-31} \
        10 {current 1e-31 voltage 5e-31 input 1e-31 feedback 2e-31 total 9e-31}]
    ::ronotasizer::noise::write_spectrum test $rows {r 72.4e9} {} 300 [file join $work spectrum_gap]
} -returnCodes error -match glob -result {plot */noise_test.svg: series 'current' has y = 0.0, which a log axis cannot show}

cleanupTests
