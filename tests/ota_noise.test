source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [makeDirectory ota_noise]
set kit [::ronotasizer::kit::load sky130]
set sg13g2 [::ronotasizer::kit::load sg13g2]
set charge 1.602176634e-19
set signal_path {M1 M3A M3B M9 M2 M4A M4B M10}

proc run_tool {args} {
    global root
    set status [catch {exec tclsh [file join $root bin ronotasizer] {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

proc within {value reference tolerance} {
    expr {abs($value - $reference) <= $tolerance * abs($reference)}
}

proc mismatch {label value reference tolerance} {
    if {[within $value $reference $tolerance]} {
        return {}
    }
    list [format "%s: %.4g against %.4g" $label $value $reference]
}

proc printed {output} {
    set values {}
    foreach {line vector value} [regexp -all -inline -line {^(\S+) = (\S+)$} $output] {
        dict set values $vector $value
    }
    return $values
}

# ngspice vector of a quantity or a noise source of a device inside x1, the cell's instance
proc device_vector {kit name template substitutions} {
    set model [dict get $kit devices [dict get [::ronotasizer::fdota::device $name] type] model]
    string tolower [string map [list @name 1.x[string tolower $name] @model $model {*}$substitutions] $template]
}

# Input-referred noise at 1 kHz of a netlisted noise bench, and each signal-path device's
# flicker and thermal parts with its gm and gate current. ngspice gives each device's
# contribution at the output, which the bench's own gain, onoise over inoise, refers to the
# input.
proc simulated_noise {kit deck folder} {
    global signal_path
    set spec [dict get $kit characterisation]
    set vectors {}
    foreach name $signal_path {
        foreach part {flicker thermal} {
            foreach source [dict get $spec noise $part] {
                lappend vectors $name $part [device_vector $kit $name [dict get $spec noise_vector] [list @source $source]]
            }
        }
        foreach quantity {gm ig} {
            if {[dict exists $spec quantities $quantity]} {
                lappend vectors $name $quantity [device_vector $kit $name [dict get $spec vector] \
                    [list @quantity [dict get $spec quantities $quantity]]]
            }
        }
    }
    set text [::ronotasizer::kit::with_control $deck [::ronotasizer::characterise::read_file $deck] [list \
        "noise v(outp,outn) vin lin 1 1k 1k 1" \
        "print inoise_spectrum onoise_spectrum [join [lmap {name part vector} $vectors {set vector}]]"]]
    set printed [printed [::ronotasizer::kit::simulate $kit $folder [file tail $deck] $text]]
    foreach vector [list inoise_spectrum onoise_spectrum {*}[lmap {name part vector} $vectors {set vector}]] {
        if {![dict exists $printed $vector] || ![::ronotasizer::tables::finite [dict get $printed $vector]]} {
            error "ngspice printed no number for $vector in $folder"
        }
    }
    set gain [expr {[dict get $printed onoise_spectrum] / [dict get $printed inoise_spectrum]}]
    set devices {}
    foreach {name part vector} $vectors {
        set value [dict get $printed $vector]
        if {$part in {flicker thermal}} {
            set value [expr {($value / $gain) ** 2}]
            if {[dict exists $devices $name $part]} {
                set value [expr {$value + [dict get $devices $name $part]}]
            }
        }
        dict set devices $name $part $value
    }
    dict create voltage [expr {[dict get $printed inoise_spectrum] ** 2}] devices $devices
}

# The predicted flicker and white parts against ngspice's, summed over the signal path and
# device by device. A device may be further off than the sums. On the SG13G2 design the
# model gives M9 and M10 18 % less of both parts than ngspice.
proc part_mismatches {prediction simulated sum_tolerance device_tolerance} {
    global signal_path
    set failing {}
    set flicker 0.0
    set white 0.0
    foreach name $signal_path {
        set predicted [dict get $prediction devices $name]
        set device [dict get $simulated devices $name]
        set flicker [expr {$flicker + [dict get $device flicker]}]
        set white [expr {$white + [dict get $device thermal]}]
        lappend failing {*}[mismatch "$name flicker" [dict get $predicted flicker_1k] [dict get $device flicker] $device_tolerance]
        lappend failing {*}[mismatch "$name white" [dict get $predicted white] [dict get $device thermal] $device_tolerance]
    }
    lappend failing {*}[mismatch flicker [dict get $prediction voltage_flicker_1k] $flicker $sum_tolerance]
    lappend failing {*}[mismatch white [dict get $prediction voltage_white] $white $sum_tolerance]
    return $failing
}

# schematics and netlisted benches of both committed designs
foreach name {sky130 sg13g2} {
    ::ronotasizer::schematic::write $name [file join $work schematic_$name]
    ::ronotasizer::schematic::netlist $name [file join $work schematic_$name] [file join $work netlist_$name]
}

set prediction [::ronotasizer::noise::design_prediction sky130 [file join $work predicted] [file join $work netlist_sky130]]
set simulated [simulated_noise $kit [file join $work netlist_sky130 tb_noise.spice] [file join $work bench]]
set other [::ronotasizer::noise::design_prediction sg13g2 [file join $work predicted_sg13g2] [file join $work netlist_sg13g2]]
set other_simulated [simulated_noise $sg13g2 [file join $work netlist_sg13g2 tb_noise.spice] [file join $work bench_sg13g2]]

# table prediction against the schematic
test ota_noise-1.1 {the predicted voltage noise of the sky130 schematic at 1 kHz and tt is within 20 % of ngspice's} -body {
    set predicted [expr {sqrt([dict get [::ronotasizer::noise::ota_at $prediction 1e3] voltage]) * 1e9}]
    mismatch nV/rtHz $predicted [expr {sqrt([dict get $simulated voltage]) * 1e9}] 0.2
} -result {}

test ota_noise-1.2 {each device's referral factor is (gm/gm_in)^2 with both gm from ngspice's operating point of the noise bench, on both kits} -body {
    set failing {}
    foreach {name predicted from} [list sky130 $prediction $simulated sg13g2 $other $other_simulated] {
        foreach device $signal_path {
            set input [expr {[lsearch $signal_path $device] < 4 ? "M1" : "M2"}]
            set factor [expr {([dict get $from devices $device gm] / [dict get $from devices $input gm]) ** 2}]
            lappend failing {*}[mismatch "$name $device" [dict get $predicted devices $device factor] $factor 0.01]
        }
    }
    set failing
} -result {}

test ota_noise-1.3 {the SKY130 models have no gate current, so the OTA current noise is zero} -body {
    dict get $prediction current
} -result 0.0

test ota_noise-1.4 {the predicted voltage noise of the SG13G2 schematic at 1 kHz and tt is within 20 % of ngspice's} -body {
    set predicted [expr {sqrt([dict get [::ronotasizer::noise::ota_at $other 1e3] voltage]) * 1e9}]
    mismatch nV/rtHz $predicted [expr {sqrt([dict get $other_simulated voltage]) * 1e9}] 0.2
} -result {}

# On the SKY130 design white noise is about 9 % of the power at 1 kHz, so the total alone
# would not see it doubled.
test ota_noise-1.5 {the predicted flicker and white noise of the sky130 schematic at 1 kHz are each within 10 % of ngspice's parts, and within 25 % device by device} -body {
    part_mismatches $prediction $simulated 0.1 0.25
} -result {}

test ota_noise-1.6 {the predicted flicker and white noise of the SG13G2 schematic at 1 kHz are each within 10 % of ngspice's parts, and within 25 % device by device} -body {
    part_mismatches $other $other_simulated 0.1 0.25
} -result {}

# current noise against the gate current of a second simulation

# The tables are swept with the source on the body. With the input pair's bodies on their
# sources the op bench puts M1 where the tables were taken.
test ota_noise-1.7 {with the input pair's bodies on their sources, the SG13G2 current noise is 2q times ngspice's gate current of M1 within 5 %} -body {
    set netlists [file join $work netlist_sg13g2_tied]
    file mkdir $netlists
    set text [slurp [file join $work netlist_sg13g2 tb_op.spice]]
    foreach {device drain gate} {XM1 f1 inp XM2 f2 inn} {
        if {![regsub -line "^($device $drain $gate tail) vss " $text {\1 tail } text]} {
            error "the SG13G2 op bench has no $device from $drain to tail on vss"
        }
    }
    set channel [open [file join $netlists tb_op.spice] w]
    puts $channel $text
    close $channel
    set tied [::ronotasizer::noise::design_prediction sg13g2 [file join $work predicted_tied] $netlists]

    set spec [dict get $sg13g2 characterisation]
    set vector [device_vector $sg13g2 M1 [dict get $spec vector] [list @quantity [dict get $spec quantities ig]]]
    set values [printed [::ronotasizer::kit::simulate $sg13g2 [file join $work gate_tied] tb_op.spice \
        [::ronotasizer::kit::with_control tb_op.spice $text [list op "print $vector"]]]]
    if {![dict exists $values $vector] || ![::ronotasizer::tables::finite [dict get $values $vector]]} {
        error "ngspice printed no gate current of M1 in the op bench"
    }
    mismatch "A^2/Hz" [dict get $tied current] [expr {2 * $charge * abs([dict get $values $vector])}] 0.05
} -result {}

test ota_noise-1.8 {the SG13G2 current noise is 2q times ngspice's gate current of M1 in the schematic within 25 %} -body {
    mismatch "A^2/Hz" [dict get $other current] [expr {2 * $charge * abs([dict get $other_simulated devices M1 ig])}] 0.25
} -result {}

# command inputs
test ota_noise-2.1 {a kit without an fdota design is refused} -body {
    set tree [file join $work tree]
    file delete -force $tree
    file mkdir $tree
    foreach folder {bin lib kits} {
        file copy [file join $root $folder] $tree
    }
    set status [catch {exec tclsh [file join $tree bin ronotasizer] noise sg13g2 -rf 1e9 2>@1} output]
    list $status $output
} -match glob -result {1 {ronotasizer: there is no fdota design for kit 'sg13g2': *designs/fdota_sg13g2/sizing.tcl is missing*}}

test ota_noise-2.2 {an unknown kit is refused} -body {
    run_tool noise nokit -rf 1e9
} -match glob -result {1 {ronotasizer: unknown kit 'nokit'*}}

test ota_noise-2.3 {a negative feedback resistance is refused before any simulation} -body {
    run_tool noise sky130 -rf -72.4e9
} -result {1 {ronotasizer: the feedback resistance '-72.4e9' is not a positive number of ohms}}

test ota_noise-2.4 {an empty spectrum is refused} -body {
    run_tool noise sky130 -rf 1e9 -f {}
} -result {1 {ronotasizer: the spectrum has no frequencies}}

test ota_noise-2.5 {a garbled frequency is refused} -body {
    run_tool noise sky130 -rf 1e9 -f {1 1k}
} -result {1 {ronotasizer: the frequency '1k' is not a positive number of hertz}}

# The command reads the op bench from build/sky130 of its tree, so it runs from a copy of
# the tree that holds this file's own netlist there and the suite's tables.
test ota_noise-2.6 {the command prints the split and writes the spectrum table and plot} -body {
    set tree [file join $work command]
    file delete -force $tree
    file mkdir [file join $tree build sky130]
    foreach folder {bin lib kits designs} {
        file copy [file join $root $folder] $tree
    }
    file copy [file join $work netlist_sky130 tb_op.spice] [file join $tree build sky130]
    file link -symbolic [file join $tree build tables] [file join $root build tables]
    set status [catch {exec tclsh [file join $tree bin ronotasizer] noise sky130 -rf 72.4e9 -cf 453e-15 \
        -cin 1e-11 -temp 25 -f {1 1000} -out [file join $work out] 2>@1} output]
    set table [slurp [file join $work out noise_sky130.tsv]]
    list $status [regexp -line {^\s+1000\s} $output] [string match "# written by ronotasizer noise:*" $table] \
        [llength [split [string trim $table] \n]] [file exists [file join $work out noise_sky130.svg]] \
        [regexp -line {^the current term is zero at every frequency and is not plotted$} $output]
} -result {0 1 1 73 1 1}

# an op bench whose control block is missing
test ota_noise-3.1 {an op bench without a control block is refused} -body {
    set deck [file join $work no_control.spice]
    set channel [open $deck w]
    puts $channel "* no control\n.end"
    close $channel
    ::ronotasizer::noise::operating_point $kit $deck [file join $work no_control]
} -returnCodes error -match glob -result {the bench * has no control block}

test ota_noise-3.2 {a design prediction from a folder without an op bench fails} -body {
    ::ronotasizer::noise::design_prediction sky130 [file join $work absent] [file join $work absent_netlists]
} -returnCodes error -match glob -result {the op bench */absent_netlists/tb_op.spice is missing}

cleanupTests
